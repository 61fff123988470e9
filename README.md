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

The integrator core (`ota` and `intcap`) is drawn and extracted, and every
bench that holds it simulates its extracted netlists. The rows below come
from `signoff run signoff/neptic.toml` on commit 4bd79ca (2026-12-22), whose
verdict was SIGNOFF PASS. Every conversion run starts from a supply ramp and
makes its first START 20 us after the ramp. The model rows come from the
real-number model with the block parameters that the same run simulated at
each corner.

| row | limit | value | corner | from | status |
|---|---|---|---|---|---|
| conv128_mid | <= 2 LSB12 | 0.00 (codes -29487, +29487, 0) | tt | schematic, extracted core, whole circuit with its logic | met |
| conv32_mid | <= 1.5 LSB8 | 0.00, 0.00, 0.00 (codes -29458, +29458, 0 at each) | tt, ss_cold, ff_hot | as above | met |
| conv32_mid_mc | <= 1.5 LSB8 | 0.00 to 0.65 | tt, 10 mismatch samples | as above | met |
| conv128_flips, conv32_flips, conv32_flips_mc (the project's rows) | 0 strobes | 0 in every run | tt; tt, ss_cold, ff_hot; 10 samples | as above | met |
| conv128_slips, conv32_slips, conv32_slips_mc (the project's rows) | 0 cycles | 0 in every run | tt; tt, ss_cold, ff_hot; 10 samples | as above | met |
| settle | <= 0.025 % | 0.00020, 0.0070, 0.00043 | tt, ss_cold, ff_hot | extracted ota and intcap | met |
| ota_pm | >= 60 deg | 88.75, 90.18, 88.82 | tt, ss_cold, ff_hot | extracted ota and intcap | met |
| cmfb_pm | >= 45 deg | 86.39, 85.86, 86.83 | tt, ss_cold, ff_hot | extracted ota | met |
| bias_start | <= 1 % | 0.00020, 0.00014, 0.00017 | tt, ss_cold, ff_hot | schematic | met |
| model_inl | <= 2 LSB12 | 0.68, 0.72, 0.72 | tt, ss_cold, ff_hot | model with block parameters from the schematic and the extracted core | met |
| model_sndr | >= 70 dB | 73.18, 73.75, 72.55 | tt, ss_cold, ff_hot | as above, thermal noise estimated from .noise | met |
| model_sndr_stretch (stretch) | >= 74 dB | 73.18 | tt | as above | missed, printed only |
| agree | <= 2 codes | 0, 0, 0 (8-bit codes -116, +115, 0 from both) | tt, ss_cold, ff_hot | model against the whole circuit, 32 cycles | met |
| power | <= 180 uW | 85.1 (analog 74.8 from the transistors, logic 10.3 from the routed netlist) | tt | schematic with extracted core; routed logic | met |
| logic_bench | 0 failures | 0 | one run | logic in Icarus around the real-number model | met |
| logic_reset | 0 unknown bits | 0 | one run | logic in Icarus | met |
| flow_violations | 0 | 0 | one run | OpenROAD-flow-scripts, sky130_fd_sc_hd | met |
| flow_slack_slow, flow_slack_fast | >= 0 ns | 0.78 (hold), 0.20 (hold) | ss, -40 C, 1.60 V; ff, -40 C, 1.95 V; 5 % derate | routed logic with its parasitics | met |

Four planted faults are caught: a start-up slip in the bias cell
(`bias_start`), Miller capacitors of the noise-coupling buffer drawn seven
times too large, which moves the model's SNDR to 67.3 dB and its INL to 2.75
LSB12 at ss_cold (`model_sndr`), a missing via on one Ci unit of the drawn
core (LVS of `intcap`), and A1 left uncleared between conversions in the
logic (`logic_bench`). The datasheet (`doc/datasheet.md`) gives the block
parameters per corner and the plots.

Without mismatch the circuit is symmetric and the loop is odd-symmetric, so
the midscale code is exactly 0 and the midscale error exactly 0 at every
corner. With no held bit A2 is always even, so a 32-cycle code moves in steps
of 165.5 (0.65 LSB8).

With the kit latch that once retimed sel, two of the 30 conversions of a
mismatch run had a cycle in which the latch took its new input inside the
solver while its gate was closed, and the series capacitors swapped after
the strobe (Design failures, section "Retiming latch changed state inside
the conversion runs"). The conversion benches count such cycles as `slips`,
and the latch is now made of static gates.

Figures of the same sign-off run that hold no locked row:

| figure | tt | ss_cold | ff_hot | mismatch samples | target |
|---|---|---|---|---|---|
| noise-coupling gain fitted to the gate voltages, g_fit (conv32; conv128 at tt) | 1.0026 (1.0021) | 1.0065 | 1.0018 | 1.0000 to 1.0052 | 0.98 to 1.02 |
| fit residual of the loop equation, fit_rms_mv (conv32; conv128 at tt) | 0.62 (0.34) mV | 0.61 mV | 0.61 mV | 0.62 to 1.77 mV | |
| OTA output common mode at the first strobe, cm_start_mv (conv32; conv128 at tt) | 3.94 (3.96) mV | 2.45 mV | 7.01 mV | 0.85 to 10.96 mV | <= 5 mV |

Block figures without a locked row come from `signoff sim` runs of the named
bench on 2026-12-22, on the schematic with the extracted core where a bench
holds it. The adder, buffer and comparator benches ran with the clock
generator's static sel latch. The crossings beyond the three
corners are in `doc/crossings.rst`.

| figure | tt | ss_cold | ff_hot | target |
|---|---|---|---|---|
| noise-coupling gain g, capacitors A and B, with the clock generator's phases (`adder_g`) | 1.005, 1.013 | 1.004, 1.006 | 1.008, 1.016 | 0.98 to 1.02 |
| weight of the v[n-1] branch / of the x branch (`adder_g`) | 0.999 / 2.514 | 1.000 / 2.479 | 0.999 / 2.552 | 1 / 2.5 |
| buffer gain g_buf (`ncbuf`) | 0.9996 | 0.9995 | 0.9995 | 0.997 to 1.003 |
| switch Ron, worst size in use (`tg`, every size at the node it passes) | 21.5 kOhm | 84 kOhm | 13.9 kOhm | plan: <= 5 kOhm (see `signoff/pending`, switch-sizes) |
| reset offset left on the extracted core (`resid`) | 0.32 mV | 0.26 mV | 0.39 mV | <= 0.8 mV |
| comparator decision, 1 mV (`comp`) | 0.8 ns | 2.5 ns | 0.6 ns | <= 20 ns |
| non-overlap gap (`clkgen`) | 11.3 to 11.4 ns | 18.1 to 18.3 ns | 8.8 to 8.9 ns | 5 to 30 ns |
| strobe lead before P1 ends (`clkgen`) | 38.5 ns | 48.4 ns | 32.9 ns | >= 25 ns |
| strobe length (`clkgen`) | 7.2 ns | 9.0 ns | 6.1 ns | |
| strobe start after the capture ends (`clkgen`) | 2.8 ns | 4.8 ns | 2.1 ns | > 0 |
| strobe end before the series switch opens (`clkgen`) | 32.3 ns | 40.9 ns | 27.4 ns | >= 1 ns |
| series switch open before PA falls (`clkgen`) | 2.7 ns | 3.9 ns | 2.3 ns | > 0 |
| P2 fall before PA rise (`clkgen`) | 14.0 ns | 21.9 ns | 11.0 ns | > 0 |
| v[n-1] branch off through the first cycle (`clkgen`, first_cycle_ok) | 1 | 1 | 1 | 1 |
| VCMI / VCMO error 20 us after a 10 us ramp (`bias_start`) | 0.014 / 0.009 % | 0.031 / 0.019 % | 0.011 / 0.007 % | <= 0.1 % |

Loop figures from the model (`tests/test_model.py`, g = 1, no held bit):
largest residue 1.56 LSB12 at 128 cycles, 1.37 LSB8 at 32, SQNR 74.0 dB at
-1 dBFS.

## Use

A fresh machine needs the tools listed below. From the repository's root:

| command | what it does |
|---|---|
| `make convert` | builds the netlists and the logic, runs three 128-cycle conversions (-90 %, +90 %, 0 of full scale) on the whole transistor circuit at the typical corner and prints their DOUT codes and the midscale error |
| `.ci/run` | checks that the tools below are present (installing make, NumPy and pytest where missing), then runs `make test`: builds everything, runs the unit tests and `signoff run` on every configuration in `signoff/`, and prints `signoff/pending` |

The project needs: xschem, Magic 8.3 (the drawn core), ngspice 45 built with
d_cosim and Icarus support (`ivlng`), Icarus Verilog 13, Verilator 5 (the
behavioural model), Yosys with `read_slang` and OpenROAD with
OpenROAD-flow-scripts under `$FLOW_HOME` (the logic's flow), the sky130A PDK
under `$PDK_ROOT`, Python 3 with NumPy and pytest, GNU make, and `signoff`, the
sign-off command. The datasheet's plots need matplotlib
(`tools/datasheet_plots.py`, not run by CI). The last line of `signoff run` is
the verdict. Only SIGNOFF PASS is signed off; SIGNOFF OPEN means that
everything that failed is listed in `signoff/pending`.

## Status

`signoff/neptic.toml` and the two configurations of the drawn core
(`signoff/ota.toml`, `signoff/intcap.toml`) are signed off (SIGNOFF PASS).
The whole circuit converts on transistors at every corner and on the
mismatch run, with its integrator core drawn and extracted
(`doc/ota_layout.png`, `doc/intcap_layout.png`). The real-number model runs
with block parameters simulated at each corner and agrees with the
transistors, and the logic is placed and routed with no violation and no
negative slack. The crossings beyond the three corners ran on 2026-12-22
(`make crossings`, `doc/crossings.rst`). Still open, with their reasons in
`signoff/pending`, are items of the plan that hold no locked row: the output
common mode at the first strobe, the switch budget, the noise-coupling gain
of capacitor B at ff, 125 C, 1.62 V, the OTA's gain at ff_hot (58.98 dB
against 60 dB), and 128-cycle transistor runs of the gate's common mode at
ss_cold and ff_hot. The stretch row (74 dB) is missed at 73.18 dB.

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
M cycles, and the result. The first START may come 20 us after the end of a
supply ramp of up to 10 us, by which time the bias cell has precharged VCMI
and VCMO (the conversion benches start there; an earlier START has not been
simulated).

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
| `model/` | the real-number model (`neptic_model.sv`, with `neptic_main.cpp` to drive it in Verilator), its runner (`run_model.py`: ramp, sine and single conversions), the INL and SNDR measurements (`linearity.py`), and the numpy difference-equation model (`loop.py`) |
| `flow/` | the logic through OpenROAD-flow-scripts (`run.sh`, the `flow` bench), its configuration and constraints, and the logic's power from the routed netlist (`power.sh`, the `power` bench's second step) |
| `benches/` | ngspice testbenches, the conversion error and strobe measurements (`conversion_error.py`, `strobes.py`, `conversion_figures.py`), the model bench (`model.sh`, with the block simulations that give its parameters in `benches/model/`), the agreement bench (`agree.py`), and the logic's self-checking bench and reset test in Icarus (`benches/logic/`) |
| `layout/` | Magic Tcl scripts of the drawn core (`ota.tcl`, `intcap.tcl`, and `common.tcl` with the drawing helpers both source) and `plot.py`, which makes `doc/*_layout.png` |
| `signoff/` | sign-off configurations (`neptic.toml`, and `ota.toml` and `intcap.toml` of kind analog), locked limits and the pending list |
| `crossings/`, `tools/crossings.py` | corners beyond the sign-off's, and the script of `make crossings`, which writes `doc/crossings.rst` |
| `doc/` | the datasheet (`datasheet.md`, with plots made by `tools/datasheet_plots.py`), design review, design failure notes, the solver tolerance record and the crossings (`crossings.rst`, written by `make crossings`) |
| `tests/` | unit tests of the model and the measurements, and the planted faults (`tests/faults/`) |

## CPU time of the benches

`.ci/run` in a fresh clone of d3ccbd3 with an empty HOME took 29.9 minutes
of wall time and 184 core-minutes (user and system time of all its
processes) on an 8-core machine on 2026-12-22, and passed with SIGNOFF PASS
for neptic, ota and intcap. Its figures equal those of the `signoff run` of
4bd79ca, which took 33.4 minutes and 198 core-minutes for
`signoff/neptic.toml` alone on the same machine. That is within the project's
ceiling of 200 core-minutes, which keeps a 2-core machine of this speed
inside CI's 120 minutes, but with little margin. The times a run below are
wall times of each run in the `signoff run` of 4bd79ca, with up to eight
runs at once.

| bench | runs | time a run |
|---|---|---|
| conv128 (431 us of the whole circuit from a supply ramp) | 1 (tt) | 29.6 min |
| conv32 (143 us of the whole circuit from a supply ramp) | 3 corners and 10 mismatch samples | 8.8 to 11.5 min |
| agree (block simulations, then the conv32 deck and the model's three conversions) | 3 corners | 9.8 to 10.9 min |
| model (block simulations, then the model's ramp and sine in Verilator) | 3 corners | 1.6 to 2.0 min, of which the ramp and sine take about 5.5 s |
| power (54 us of the whole circuit from a supply ramp, then the flow, a gate-level run of two conversions and the power report) | 1 (tt) | 5.1 min |
| flow (OpenROAD-flow-scripts and the timing of each corner) | 1 | 2.2 min |
| settle, ota_pm, cmfb_pm, bias_start | 3 corners each | under 10 s |
| logic (Icarus) | 1 | under 1 s |
| planted faults (bias_start and model at 3 corners, logic; the layout fault) | 4 | 3.2 min in all for the first three |

The block simulations of the model bench take about 1.5 minutes a corner,
most of it in the adder's three transients with the clock generator. They
run without device bypass, which moved g by 0.004 to 0.005.

The clock edges dominate. A cycle costs about 670 time points while the
converter idles in reset and about 800 while it converts, most of them in
the 20 ns after each clock edge, where the kit cells of the clock generator
switch one after another (about 130 node transitions a cycle). The
conversion benches run at reltol = 1e-4 with ngspice's usual step control,
and with device bypass, which skips the model of a transistor whose terminal
voltages have not moved beyond the tolerances. Bypass leaves the time
points and the codes as they were and cuts a conv32 run by about 21 %.
Trapezoidal integration cut another fifth but gave a wrong midscale code, so
Gear integration stays. Machine speed varies: the same conv32 run took 2.3
times longer on the machine of the morning of 2026-12-22. On 2 cores of the
speed measured here, the present run would take about 95 minutes.
