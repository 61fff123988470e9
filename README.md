# Neptic

Neptic is a 12-bit incremental delta-sigma ADC for the housekeeping channel of
a SKY130 power-management chip. One integrator, a passive adder with a direct
input branch and a single-bit quantizer form a first-order loop. The quantizer
error of each cycle is stored on a capacitor and subtracted at the adder in
the next cycle (noise coupling), which shapes it by (1 - z^-1)^2. The direct
branch makes the signal transfer function one, so the integrator carries only
shaped noise. A conversion is a reset and 128 clock cycles at 1 MHz (12 bits),
or 32 cycles (8 bits) with FAST high, and returns a 16-bit two's complement
code.

```
 INP,INN --+--[intcap: Cs, DAC, Ci]--[ota]-- x --+
           |                                      [adder]-- N --[Ca | Cb]-- G --[comp]-- v --+--> neptic_ctrl --> DOUT, DRDY
           +--------- direct branch (Cu) ---------+           ^      |                       |
           VREF,VSS -- v[n-1] branch (Cv) --------+           |   [ncbuf] (captures G)       |
           VREF,VSS <-- DAC level chosen by v[n] --------------------------------------------+
 CLK --[clkgen]--> PA PC P1 P1D P2 P2D, switch controls    VDD --[bias + start-up]--> IBO, IBB, VCMI, VCMO
```

## Results

The integrator core (`ota` and `intcap`) is drawn and extracted; its rows
below come from `signoff run signoff/ota.toml` and `signoff run
signoff/intcap.toml` of 2026-12-22 on the extracted core (the bias cell, no
part of the core, as its schematic). The conversion rows come from the
schematic of the first clock generator, before the core was drawn, in the
sign-off run of 2026-12-22 (`.ci/run` in a fresh clone with an empty HOME,
which runs `signoff run signoff/neptic.toml`). Every conversion run starts
from a supply ramp, makes its first START 20 us after the ramp, and printed
no flip of the comparator.

| row | limit | value | corner | from | status |
|---|---|---|---|---|---|
| conv128_mid | <= 2 LSB12 | 0.00 (codes -29487, +29487, 0) | tt | schematic, whole circuit with its logic | met |
| conv32_mid | <= 1.5 LSB8 | 0.00, 0.00, 0.00 (codes -29458, +29458, 0 at each) | tt, ss_cold, ff_hot | schematic, whole circuit with its logic | met |
| conv32_mid_mc | <= 1.5 LSB8 | 0.00 to 0.65 | tt, 10 mismatch samples | schematic, whole circuit with its logic | met |
| conv128_flips, conv32_flips, conv32_flips_mc (the project's rows) | 0 strobes | 0 in every run | tt; tt, ss_cold, ff_hot; 10 samples | schematic | met |
| settle | <= 0.025 % | 0.00020 to 0.0070 (worst at ss_cold) | tt, ss_cold, ff_hot | extracted ota and intcap | met |
| ota_pm | >= 60 deg | 88.75 to 90.18 | tt, ss_cold, ff_hot | extracted ota and intcap | met |
| cmfb_pm | >= 45 deg | 86.1, 85.7, 86.7 | tt, ss_cold, ff_hot | schematic | met on the schematic |
| bias_start | <= 1 % | 0.00020, 0.00014, 0.00017 | tt, ss_cold, ff_hot | schematic | met |
| logic_bench | 0 failures | 0 | one run | logic in Icarus around a difference-equation model of the loop | met |
| logic_reset | 0 unknown bits | 0 | one run | logic in Icarus | met |
| power | <= 180 uW | analog share 71.7 uW (logic share not yet available) | tt | schematic | pending |
| model_inl, model_sndr, agree | | not built | | | pending |
| flow_violations, flow_slack_slow, flow_slack_fast | | not built | | | pending |
| model_sndr_stretch (stretch) | >= 74 dB | not built; 74.0 dB from the numpy model with no noise | tt | model | printed only |

Without mismatch the circuit is symmetric and the loop is odd-symmetric, so
the midscale code is exactly 0 and the midscale error exactly 0 at every
corner. With no held bit A2 is always even, so a 32-cycle code moves in steps
of 165.5 (0.65 LSB8); the mismatch samples give 0, 0.32 or 0.65 LSB8.

Block figures without a locked row come from `signoff sim` runs of the named
bench on the schematic on 2026-12-22, except those marked (2026-12-21), whose
cells have not changed since the `make blocks` run of that day.

| figure | tt | ss_cold | ff_hot | target |
|---|---|---|---|---|
| noise-coupling gain g, capacitors A and B, ideal phases (`adder_g`, 2026-12-21) | 1.004, 1.009 | 1.005, 1.007 | 1.003, 0.995 to 1.005 | 0.98 to 1.02 |
| weight of the v[n-1] branch / of the x branch (`adder_g`, 2026-12-21) | 1.000 / 2.515 | 1.000 / 2.481 | 1.000 / 2.551 | 1 / 2.5 |
| buffer gain g_buf (`ncbuf`, 2026-12-21) | 0.9996 | 0.9995 | 0.9994 | 0.997 to 1.003 |
| switch Ron, worst size in use (`tg`, every size at the node it passes, 2026-12-22) | 21.5 kOhm | 84 kOhm | 13.9 kOhm | plan: <= 5 kOhm (see `signoff/pending`, switch-sizes) |
| reset offset on the extracted core (`resid`, 2026-12-22) | 1.51 mV | 1.31 mV | 1.75 mV | <= 0.8 mV |
| comparator decision, 1 mV (`comp`, 2026-12-21) | 0.8 ns | 1.4 ns | 0.8 ns | <= 20 ns |
| reset residue on Ci (`resid`) | 0.00002 mV | 0.007 mV | 0.0003 mV | <= 0.8 mV |
| non-overlap gap (`clkgen`) | 10.6 ns | 16.9 ns | 8.2 ns | 5 to 30 ns |
| strobe lead before P1 ends (`clkgen`) | 40.5 ns | 51.4 ns | 34.3 ns | >= 25 ns |
| strobe length (`clkgen`) | 7.3 ns | 10.3 ns | 6.0 ns | |
| strobe end before the series switch opens (`clkgen`) | 33.6 ns | 41.9 ns | 28.6 ns | >= 1 ns |
| P2 fall before PA rise (`clkgen`) | 0.56 ns | 0.97 ns | 0.44 ns | > 0 |
| v[n-1] branch off through the first cycle (`clkgen`, first_cycle_ok) | 1 | 1 | 1 | 1 |
| VCMI / VCMO error 20 us after a 10 us ramp (`bias_start`) | 0.014 / 0.009 % | 0.031 / 0.019 % | 0.011 / 0.007 % | <= 0.1 % |
| noise-coupling gain fitted to the gate voltages, g_fit (conv32; conv128 at tt) | 1.014 (1.009) | 1.007 | 1.026 | 0.98 to 1.02 |
| fit residual of the loop equation, fit_rms_mv (conv32) | 0.46 mV | 0.57 mV | 0.72 mV | |
| OTA output common mode at the first strobe, cm_start_mv (conv32; conv128 at tt) | 1.8 (1.6) mV | 3.0 mV | 7.5 mV | <= 5 mV |

The three figures above come from the sign-off run's conversion benches. On
the ten mismatch samples g_fit reads 1.007 to 1.019, fit_rms_mv 0.5 to 4.0 mV
and cm_start_mv up to 14.7 mV.

Loop figures from the model (`tests/test_model.py`, g = 1, no held bit):
largest residue 1.56 LSB12 at 128 cycles, 1.37 LSB8 at 32, SQNR 74.0 dB at
-1 dBFS.

## Use

A fresh machine needs the tools listed below. From the repository's root:

| command | what it does |
|---|---|
| `make convert` | builds the netlists and the logic, runs three 128-cycle conversions (-90 %, +90 %, 0 of full scale) on the whole transistor circuit at the typical corner and prints their DOUT codes and the midscale error |
| `.ci/run` | checks that the tools below are present (installing make, NumPy and pytest where missing), then runs `make test`: builds everything, runs the unit tests and `signoff run` on every configuration in `signoff/`, and prints `signoff/pending` |

The project needs: xschem, Magic 8.3 (the drawn core), ngspice 45 built with d_cosim and Icarus support
(`ivlng`), Icarus Verilog 13, the sky130A PDK under `$PDK_ROOT`, Python 3 with
NumPy and pytest, GNU make, and `signoff`, the sign-off command. The last line
of `signoff run` is the verdict. Only SIGNOFF PASS is signed off; SIGNOFF OPEN
means that everything that failed is listed in `signoff/pending`.

## Status

The whole circuit converts on transistors at every corner. The integrator
core is drawn (`doc/ota_layout.png`, `doc/intcap_layout.png`), passes DRC and
LVS, and meets settle and ota_pm extracted at every corner; the whole-circuit
benches now simulate the extracted core. The clock generator was changed so
that the noise-coupling capture ends before the strobe; the conversion rows
of the previous sign-off run were met with the first clock generator, and a
32-cycle run of the changed circuit at tt and ff_hot (before the v[n-1]
branch was moved onto the capture window) gave the same codes with no flip.
Still open, with their reasons in `signoff/pending`: the behavioural model
and its rows, the OpenROAD flow and the logic share of power, the datasheet,
the crossings, the layout fault, the noise-coupling gain and output common
mode of the whole circuit, the switch budget, the reset offset of the drawn
core, and the CPU budget.

## Design

The loop, per cycle n, with signals normalised to VREF (u = (INP-INN)/VREF,
|u| <= 0.75 at full scale), a = Cs/Ci = 0.4, b = 1/a and g the noise-coupling
gain:

    z[n]   = b x[n] + u[n] - v[n-1] + g z[n-1]     adder, at the comparator's inputs
    v[n]   = sgn(z[n])
    x[n+1] = x[n] + a (u[n] - v[n])                integrator

With g = 1 this is the plan's loop with e[n] = v[n] - z[n]. No bit is held
into a conversion: in the first cycle after the reset the v[n-1] branch stays
off, so v[-1] = 0, and with x[0] = 0 and z[-1] = 0 the adder output at the end
of a conversion gives

    sum_{k=0}^{M-1} (M - k) v[k] = u M(M+1)/2 + e[M-1]

The decimator is A1 += v, A2 += A1, both starting at zero, and
DOUT = A2 * 32768 / (0.75 W) with W = M(M+1)/2, rounded and clipped. The
numpy model in `model/loop.py` derives these weights from the adder output
and checks them against the difference equations (`tests/test_model.py`).
With no held bit the loop is odd-symmetric, so conversions of +u and -u give
codes of equal size and opposite sign.

Each half of the adder has a direct branch Cu (50 fF), an integrator branch
Cx = b Cu, a branch Cv = Cu that subtracts v[n-1] at the adder's own
attenuation, a ballast capacitor that sets the attenuation to about 0.085,
and two 1 pF noise-coupling capacitors A and B. In each cycle one of them is
in series between the adder node and the comparator input (carrying the last
error), while the other tracks the comparator input through the unity-gain
buffer `ncbuf` until the strobe, with its two bottom plates joined so that it
stores only the difference. The roles swap every cycle. The comparator input
is cleared only by the conversion reset, so the charge that it holds between
uses matches the stored error and g is the buffer's gain.

### Ports

| port | direction | description |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| VREF | input | 0.8 V reference |
| INP, INN | input | +-0.6 V differential full scale, common mode 0.4 V |
| CLK | input | 1 MHz, 50 % duty |
| RST_N | input | asynchronous reset of the logic, active low |
| START | input | a rising edge sampled by CLK starts a conversion, and restarts one in progress |
| FAST | input | taken at START: 0 for 128 cycles and 12 bits, 1 for 32 cycles and 8 bits |
| DOUT[15:0] | output | two's complement, +32767 at +0.6 V; the 12-bit code is DOUT[15:4] |
| DRDY | output | high for one CLK cycle when DOUT is new |
| BUSY | output | high from START until DRDY |
| OVR | output | with DRDY, the result was clipped |

While the converter is idle, and while RST_N is low, the integrator is held
in reset: the summing nodes sit at VCMI, the OTA outputs are joined, the
noise-coupling capacitors and the comparator inputs are cleared, and the
comparator is not strobed. The OTA's switched-capacitor common-mode feedback
keeps running, so its sense capacitors hold their nominal charge when a
conversion starts. A conversion takes M + 3 cycles from the sampled START to
DRDY: the logic's reset request, the last reset cycle (the clock generator
retimes the request by one cycle, so that it changes only between P2D and P1),
M cycles, and the result. The first START may come 20 us after the start of
a supply ramp of up to 10 us, by which time the bias cell has precharged VCMI
and VCMO.

### Timing of one cycle

| phase | high | use |
|---|---|---|
| PA | P1D high, once P2 has fallen | adder inputs; falls 2.3 to 4 ns after the series switch opens |
| capture (CA or CB) | PA and CLK high | capture of the error through `ncbuf`, with the v[n-1] branch; ends as CLK falls |
| PC | 6 to 9 ns, starting 2.1 to 4.8 ns after the capture ends, not in reset | comparator strobe, which ends 27 to 41 ns before the series switch opens |
| P1, P1D | after P2D falls plus a gap, until about 40 ns after the falling CLK edge | Cs samples the input (top plate on P1, bottom plate on P1D) |
| P2, P2D | after P1D falls plus a gap, until the rising CLK edge | integration, DAC on P2D |

### Files

| path | content |
|---|---|
| `cells/*.sch` | leaf cells in xschem: tg, intcap, ota, adder, ncbuf, comp, clkgen, bias |
| `spice/` | hand-written levels above: integrator, modulator, neptic |
| `rtl/neptic_ctrl.sv` | conversion control and decimation |
| `benches/` | ngspice testbenches, the conversion error and strobe measurements (`conversion_error.py`, `strobes.py`, `conversion_figures.py`), and the logic's self-checking bench and reset test in Icarus (`benches/logic/`) |
| `model/loop.py` | difference-equation model of the loop and its decimation |
| `layout/` | Magic Tcl scripts of the drawn core (`ota.tcl`, `intcap.tcl`) and `plot.py`, which makes `doc/*_layout.png` |
| `signoff/` | sign-off configurations (`neptic.toml`, and `ota.toml` and `intcap.toml` of kind analog), locked limits and the pending list |
| `crossings/`, `tools/crossings.py` | corners beyond the sign-off's, and the script of `make crossings`, which writes `doc/crossings.rst` |
| `doc/` | design review and design failure notes |
| `tests/` | unit tests of the model and the measurements, and the planted faults (`tests/faults/`) |

## CPU time of the benches

The machine of 2026-12-22 is about 2.5 times slower than that of the run
below: the committed circuit's conv32 at ff_hot took 28 minutes there, with
the same codes, and a conv32 run of the present circuit takes about 30
minutes, conv128 about 90. The whole-circuit benches now limit the step to
20 ns (it was 5 ns) and allow 60 and 120 minutes. The sign-off run of 2026-12-22
(`.ci/run` in a fresh clone, empty HOME, exit 0, SIGNOFF OPEN) took 95
minutes of wall time and 582 core-minutes on this machine
(`signoff/pending`, cpu-budget). In that run, on the extracted core and the
changed clock generator, every conversion row was met with no flip, g_fit
read 1.003 (tt), 1.007 (ss_cold), 1.002 (ff_hot) and 1.002 (conv128), and
cm_start_mv 4.1, 2.2 and 7.3 mV.

Measured in the sign-off run of 2026-12-22 (`.ci/run` in a fresh clone) on
an 8-core machine, one thread a simulation, with up to eight of its own
simulations at once and, for its first 28 minutes, one more simulation from
outside it. The whole of `.ci/run` took 33 minutes of wall time and 166
core-minutes (user time of all its processes). The times a run are wall
times of each simulation in that run; a 32-cycle run alone took 9.4 minutes
(ss_cold).

| bench | runs | time a run | budget a run |
|---|---|---|---|
| conv128 (431 us of the whole circuit from a supply ramp) | 1 (tt) | 32.5 min | 20 min |
| conv32 (143 us of the whole circuit from a supply ramp) | 3 corners and 10 mismatch samples | 10.5 to 11.6 min | 5 min |
| power (54 us of the whole circuit from a supply ramp) | 1 (tt) | 4.0 min | 3 min |
| settle, ota_pm, cmfb_pm, bias_start | 3 corners each | under 10 s | 1 min |
| logic (Icarus) | 1 | under 1 s | 5 min |
| planted faults (bias_start at 3 corners, logic) | 2 | 1 s | |

The whole-circuit benches run over their budgets. The clock edges dominate:
a conversion cycle costs about 700 time points, three quarters of them in the
80 ns around the two clock edges, where the kit cells of the clock generator
switch. The conversion benches run at reltol = 1e-4 with ngspice's usual
step control, which costs the same as the default reltol with the tighter
step control that ngspice sets for XSPICE devices.
