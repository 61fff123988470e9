# Neptic

Neptic is a 12-bit incremental delta-sigma ADC for the housekeeping channel of
a SKY130 power-management chip. One integrator, a passive adder with a direct
input branch and a single-bit quantizer form a first-order loop. The quantizer
error of each cycle is stored on a capacitor and subtracted at the adder in
the next cycle (noise coupling), which shapes it by (1 - z^-1)^2. The direct
branch makes the signal transfer function one, so the integrator carries only
shaped noise. A conversion is a reset and 128 clock cycles at 1 MHz (12 bits),
or 32 cycles (8 bits) with FAST high, and returns a 16-bit two's complement
code. Two further inputs taken at START choose a third decimation accumulator
(FILT) and fractal chopping of the integrator's OTA and the noise-coupling
buffers (CHOP).

```
 INP,INN --+--[intcap: Cs, DAC, Ci]--[ota]-- x --+
           |                                      [adder]-- N --[Ca | Cb]-- G --[comp]-- v --+--> neptic_ctrl --> DOUT, DRDY
           +--------- direct branch (Cu) ---------+           ^      |                       |
           VREF,VSS -- v[n-1] branch (Cv) --------+           |   [ncbuf] (captures G)       |
           VREF,VSS <-- DAC level chosen by v[n] --------------------------------------------+
 CLK --[clkgen]--> PA PC P1 P1D P2 P2D, switch controls    VDD --[bias + start-up]--> IBO, IBB, VCMI, VCMO
```

## Results

The integrator core (`ota` and `intcap`) is drawn and extracted, with the
OTA's chopper in `intcap`, and every bench that holds it simulates its
extracted netlists. The other cells are schematics. The rows below come from
the `signoff run signoff/neptic.toml` of `.ci/run` in a fresh clone of
28cdb6c (2026-12-23), in which every row of the spec check passed. Its
verdict was SIGNOFF FAIL on one planted fault that was not caught at every
corner (`ncbuf_miller_size`, below and in `signoff/pending`). The locked rows
judge the base mode (FILT and CHOP low). Every conversion run starts from a
supply ramp and makes its first START 20 us after the ramp. The model rows
come from the real-number model with the block parameters that the same run
simulated at each corner.

| row | limit | value | corner | from | status |
|---|---|---|---|---|---|
| conv128_mid | <= 2 LSB12 | 0.00 (codes -29487, +29487, 0) | tt | schematic, extracted core, whole circuit with its logic | met |
| conv32_mid | <= 1.5 LSB8 | 0.00, 0.00, 0.00 (codes -29458, +29458, 0 at each) | tt, ss_cold, ff_hot | as above | met |
| conv32_mid_mc | <= 1.5 LSB8 | 0.00 to 0.33 | tt, 10 mismatch samples | as above | met |
| conv128_flips, conv32_flips, conv32_flips_mc (the project's rows) | 0 strobes | 0 in every run | tt; tt, ss_cold, ff_hot; 10 samples | as above | met |
| conv128_slips, conv32_slips, conv32_slips_mc (the project's rows) | 0 cycles | 0 in every run | tt; tt, ss_cold, ff_hot; 10 samples | as above | met |
| settle | <= 0.025 % | 0.00031, 0.0201, 0.00040 | tt, ss_cold, ff_hot | extracted ota and intcap with the chopper switches closed | met |
| settle_chop (the project's row) | <= 0.025 % | 0.00032, 0.0094, 0.00025 | tt, ss_cold, ff_hot | extracted ota and intcap, a chopper reversal at the peak of x | met |
| settle_chop_shift (the project's row) | <= 1 mV | 0.15, 0.38, 0.16 | tt, ss_cold, ff_hot | as above: change of x across the reversal | met |
| ota_pm | >= 60 deg | 87.96, 87.36, 88.34 | tt, ss_cold, ff_hot | extracted ota and intcap | met |
| cmfb_pm | >= 45 deg | 87.97, 89.52, 88.11 | tt, ss_cold, ff_hot | extracted ota and intcap | met |
| bias_start | <= 1 % | 0.00020, 0.00014, 0.00017 | tt, ss_cold, ff_hot | schematic | met |
| model_inl | <= 2 LSB12 | 0.75, 0.65, 0.70 | tt, ss_cold, ff_hot | model with block parameters from the schematic and the extracted core | met |
| model_sndr | >= 70 dB | 73.16, 73.77, 72.54 | tt, ss_cold, ff_hot | as above, thermal noise estimated from .noise | met |
| model_sndr_stretch (stretch) | >= 74 dB | 73.16 | tt | as above | missed, printed only |
| model_sndr_filt (the project's row) | >= 74 dB | 78.79, 79.27, 77.27 (upper bounds that count flicker noise as white) | tt, ss_cold, ff_hot | as above, FILT high | met |
| model_inl_filt (the project's row) | <= 2 LSB12 | 0.43, 0.54, 0.33 | tt, ss_cold, ff_hot | as above, FILT high | met |
| agree | <= 2 codes | 0, 0, 0 | tt, ss_cold, ff_hot | model against the whole circuit, 32 cycles, CHOP and FILT high, five inputs | met |
| agree_flips, agree_slips (the project's rows) | 0 | 0 in every run | tt, ss_cold, ff_hot | as above | met |
| clkgen_ch_window, clkgen_ch_cycle (the project's rows) | 0 | 0, 0, 0 | tt, ss_cold, ff_hot | schematic of the clock generator | met |
| power | <= 180 uW | 91.6 (analog 75.0 from the transistors, logic 16.6 from the routed netlist with FILT and CHOP high) | tt | schematic with extracted core; routed logic | met |
| logic_bench | 0 failures | 0 | one run | logic in Icarus around the real-number model | met |
| logic_reset | 0 unknown bits | 0 | one run | logic in Icarus | met |
| flow_violations | 0 | 0 | one run | OpenROAD-flow-scripts, sky130_fd_sc_hd | met |
| flow_slack_slow, flow_slack_fast | >= 0 ns | 0.81 (hold), 0.21 (hold) | ss, -40 C, 1.60 V; ff, -40 C, 1.95 V; 5 % derate | routed logic with its parasitics | met |

The five agreement inputs (`tests/cases/agree_inputs.txt`) are -90 %, +90 %
and 0 of full scale and two that are neither symmetric nor round (u =
-0.5617 and +0.2843). At tt the transistors read -29453, +29453, -24459,
+12354 and 29, and the model the same but 0 at midscale.

Four planted faults are caught: a start-up slip in the bias cell
(`bias_start`), a missing via on one Ci unit of the drawn core (LVS of
`intcap`), A1 left uncleared between conversions in the logic
(`logic_bench`), and the chopper sequence applied one cycle late
(`logic_bench`). The fifth, Miller capacitors of the noise-coupling buffer
drawn seven times too large, moves the model's SNDR to 6.2 dB at tt and
67.4 dB at ss_cold, but at ff_hot the model bench cannot measure the adder
with the slow buffer and gives no value, which the sign-off does not count
as a catch (`signoff/pending`). The datasheet (`doc/datasheet.md`) gives the block
parameters per corner and the plots.

Without mismatch the midscale code is 0. The codes at -90 % and +90 % can
land one step (10.6 codes at 128 cycles) apart in size, a midscale error of
0.33 LSB12. With no held bit A2 is always even, so a 32-cycle code moves in
steps of 165.5 (0.65 LSB8).

With the kit latch that once retimed sel, two of the 30 conversions of a
mismatch run had a cycle in which the latch took its new input inside the
solver while its gate was closed, and the series capacitors swapped after
the strobe (Design failures, section "Retiming latch changed state inside
the conversion runs"). The conversion benches count such cycles as `slips`,
and the latch is now made of static gates.

Figures of the same sign-off run that hold no locked row:

| figure | tt | ss_cold | ff_hot | mismatch samples | target |
|---|---|---|---|---|---|
| noise-coupling gain fitted to the gate voltages, g_fit (conv32; conv128 at tt) | 1.0027 (1.0019) | 1.0065 | 1.0021 | 0.9989 to 1.0060 | 0.98 to 1.02 |
| fit residual of the loop equation, fit_rms_mv (conv32; conv128 at tt) | 0.60 (0.33) mV | 0.60 mV | 0.60 mV | 0.69 to 2.79 mV | |
| OTA output common mode at the first strobe, cm_start_mv (conv32; conv128 at tt) | 3.98 (3.98) mV | 2.17 mV | 7.47 mV | 0.57 to 9.11 mV | <= 5 mV |
| offset before trim, offset_codes (DOUT at 0 V; conv32; conv128 at tt) | 0 (0) | 0 | 0 | -827 to +496 | |
| gain error before trim, gain_err_pct (from the codes at -90 % and +90 %; conv32; conv128 at tt) | -0.113 % (-0.014 %) | -0.113 % | -0.113 % | -0.676 to -0.113 % | |

At 32 cycles the code moves in steps of 165.5 and the offset of a mismatch
sample is read to that step: -827 codes are 51.7 LSB12 (15.1 mV at the
input). At 128 cycles the offsets run (`make offsets`, `doc/offsets.rst`)
reads the 10 samples to 10.6 codes. The gain error at 32 cycles is mostly
the quantization of the two end codes, which the ideal loop gives as
-0.11 %; the samples at -0.39 and -0.68 % are one and two steps of 165.5
codes further in.

Block figures without a locked row come from `make blocks` (`signoff sim`
of the named bench at each corner) on 2026-12-23, on commit 28cdb6c, on the
schematic with the extracted core where a bench holds it. The crossings
beyond the three corners are in `doc/crossings.rst`.

| figure | tt | ss_cold | ff_hot | target |
|---|---|---|---|---|
| noise-coupling gain g, capacitors A and B, with the clock generator's phases (`adder_g`) | 1.004, 1.012 | 1.004, 1.006 | 1.008, 1.016 | 0.98 to 1.02 |
| weight of the v[n-1] branch / of the x branch (`adder_g`) | 0.999 / 2.514 | 1.000 / 2.479 | 1.000 / 2.552 | 1 / 2.5 |
| buffer gain g_buf, CH low (`ncbuf`) | 0.9996 | 0.9995 | 0.9995 | 0.997 to 1.003 |
| switch sizes that miss the settling budget of 10.6 time constants in their phase (`tg`, switch_short) | 0 | 1 (vcmi_kick) | 0 | 0 (see `signoff/pending`, switch-sizes) |
| reset offset left on the extracted core (`resid`) | 0.43 mV | 0.35 mV | 0.51 mV | <= 0.8 mV |
| comparator decision, 1 mV (`comp`) | 0.8 ns | 2.5 ns | 0.6 ns | <= 20 ns |
| non-overlap gap (`clkgen`) | 11.3 to 11.4 ns | 18.1 to 18.3 ns | 8.8 to 8.9 ns | 5 to 30 ns |
| strobe lead before P1 ends (`clkgen`) | 38.5 ns | 48.3 ns | 32.9 ns | >= 25 ns |
| strobe length (`clkgen`) | 7.1 ns | 9.0 ns | 6.1 ns | |
| strobe start after the capture ends (`clkgen`) | 2.8 ns | 4.8 ns | 2.1 ns | > 0 |
| strobe end before the series switch opens (`clkgen`) | 32.3 ns | 40.9 ns | 27.4 ns | >= 1 ns |
| series switch open before PA falls (`clkgen`) | 2.7 ns | 3.9 ns | 2.3 ns | > 0 |
| P2 fall before PA rise (`clkgen`) | 14.0 ns | 21.9 ns | 11.0 ns | > 0 |
| chopper change after P2D falls / before P1 rises (`clkgen`) | 0.53 / 9.9 ns | 0.97 / 15.7 ns | 0.39 / 7.7 ns | > 0 |
| v[n-1] branch off through the first cycle (`clkgen`, first_cycle_ok) | 1 | 1 | 1 | 1 |
| VCMI / VCMO error 20 us after a 10 us ramp (`bias_start`) | 0.014 / 0.009 % | 0.031 / 0.019 % | 0.011 / 0.007 % | <= 0.1 % |

The slowest edge of the clock generator is 2.51 ns at ss_cold (P2 rising
into its load), above the plan's 2 ns edge budget, as it was before the
chopper was added.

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

The two configurations of the drawn core (`signoff/ota.toml`,
`signoff/intcap.toml`) are signed off (SIGNOFF PASS). `signoff/neptic.toml`
meets every row, but one planted fault is not caught at every corner, so it
is not signed off now (SIGNOFF OPEN with that fault on the pending list). The whole circuit converts on transistors at every corner and on the
mismatch run, with its integrator core drawn and extracted
(`doc/ota_layout.png`, `doc/intcap_layout.png`). FILT and CHOP are built in
the logic, the model and the transistors: the model's estimate, an upper
bound that counts flicker noise as white, gives 74 dB or more with FILT
high at every corner, and the transistors agree with the model with both
modes high at every corner. The real-number model runs with block
parameters simulated at each corner, and the logic is placed and routed
with no violation and no negative slack. The comparator-gate common mode
over 128 cycles at ss_cold and ff_hot is in `doc/gate_cm.rst`, and the
crossings beyond the three corners ran on 2026-12-22 (`make crossings`,
`doc/crossings.rst`). Still open, with their reasons in `signoff/pending`,
are items of the plan that hold no locked row: the output common mode at the
first strobe, one switch of the settling budget at ss_cold, the
noise-coupling gain of capacitor B at ff, 125 C, 1.62 V, and the OTA's gain
at ff_hot (58.97 dB against 60 dB), each with its recorded attempts. The
channel multiplexer and the drawing of the other cells with their LEF are
the next work. The stretch row (74 dB in the base mode) is missed at
73.16 dB. The last CI run took 231.5 core-minutes, over the project's ceiling of 200, and its neptic verdict failed on one planted fault (see "CPU time of the benches").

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
| FILT | input | taken at START: 1 takes DOUT from a third accumulator (see Modes) |
| CHOP | input | taken at START: 1 chops the OTA and the noise-coupling buffers with the fractal sequence (see Modes) |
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

### Modes

FILT and CHOP are taken at START, as FAST is. With both low Neptic is the
converter above, and every row of the specification is judged in that mode.

| pin | low | high |
|---|---|---|
| FILT | DOUT = A2 x 32768 / (0.75 W) | a third accumulator A3 += A2 (20 bits with its sign), DOUT = A3 x 32768 / (0.75 W3) with W3 = M(M+1)(M+2)/6 |
| CHOP | nothing is chopped | in the cycles where c[n] = -1 the OTA's inputs and outputs are exchanged, and each noise-coupling buffer exchanges the roles of its two input transistors and of its two mirror devices |

With FILT the error is the sum of e[m] over the conversion divided by W3,
in place of e[M-1]/W, and the loop and its bits do not change. CHOP uses
the fractal sequence c[n] = (-1)^(number of ones in n), n counted from 0 in
each conversion, which cancels an offset that enters as c[n] vos in A2 and
in A3 when M is a multiple of 8. The logic registers c[n] one rising edge
ahead of cycle n, as it does SEL, and the clock generator retimes it through
the same static latch, so that the chopper changes only after P2D falls and
before P1 rises. In the reset cycle c = +1. The input chopper sits between
the summing nodes and the OTA's gates, and the output chopper between the
OTA's outputs and Ci, both low-Vt transmission gates of sizes already in
use. The buffers are chopped inside, because exchanging whole buffers moved
charge between the comparator's floating gates and lost 6 % of the stored
error (Design failures, "Chopped noise-coupling buffers lost 6 % of the
stored error").

| figure | FILT low | FILT high | from |
|---|---|---|---|
| SNDR at -1 dBFS, 128 cycles (tt, ss_cold, ff_hot) | 73.16, 73.77, 72.54 dB | 78.79, 79.27, 77.27 dB (upper bounds that count flicker noise as white) | model bench of the CI run |
| INL after endpoint correction, 128 cycles | 0.75, 0.65, 0.70 LSB12 | 0.43, 0.54, 0.33 LSB12 | model bench of the CI run |
| gain error before trim, from the codes at -90 % and +90 %, 128 and 32 cycles | -0.050 %, -0.11 % | -0.036 %, -0.48 % | ideal loop (`model/loop.py`) |

| figure | CHOP low | CHOP high | from |
|---|---|---|---|
| offset at 0 V, 128 cycles, on the 10 mismatch samples | -635 to +519 codes (up to 39.7 LSB12, 11.6 mV) | -11 to +11 codes (0.7 LSB12, 0.2 mV), one code step of 10.6 or none | offsets run of 2026-12-23 (`doc/offsets.rst`) |
| agreement of the model and the transistors, 32 cycles, FILT high | | code_diff 0 at tt, ss_cold and ff_hot | `agree` of the CI run |

The chopper removes the OTA's offset and the buffers' differential offset.
What it leaves comes from the blocks that it does not chop (the adder's
switches and capacitors, the comparator's threshold and the switches of
intcap) and from what the chopper switches inject at each reversal. The
split of the offset among the blocks, measured on the two worst mismatch
samples before the chopper was built, is in `doc/offset_split.rst`.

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
| `offsets/`, `tools/offsets.py` | the offsets run outside CI (`make offsets`): a 128-cycle conversion of 0 V on the 10 mismatch samples with CHOP low and high, written to `doc/offsets.rst` |
| `tools/gate_cm.py` | `make gate-cm`: conv128 at ss_cold and ff_hot, with the comparator-gate common mode written to `doc/gate_cm.rst` |
| `benches/offset/` | the offset split of `doc/offset_split.rst`: a 32-cycle conversion of 0 V (`zero32.sp`, `offset.toml`), the block benches with a mismatch sample's own draws (`draws.py`, `split.py`, `adder_zero.sp`), the fit of the loop equations to a run (`insitu.py`) and the loop's share of each offset (`loop_share.py`, `shares.py`) |
| `crossings/`, `tools/crossings.py` | corners beyond the sign-off's, and the script of `make crossings`, which writes `doc/crossings.rst` |
| `doc/` | the datasheet (`datasheet.md`, with plots made by `tools/datasheet_plots.py`), design review, design failure notes, the solver tolerance record, the crossings (`crossings.rst`, written by `make crossings`), the offset split (`offset_split.rst`), the offsets run (`offsets.rst`) and the gate common mode at the corners (`gate_cm.rst`) |
| `tests/` | unit tests of the model and the measurements, and the planted faults (`tests/faults/`) |

## CPU time of the benches

`.ci/run` in a fresh clone of 28cdb6c with an empty HOME took 40.7
minutes of wall time and 231.5 core-minutes (user and system time of all
its processes) on an 8-core machine on 2026-12-23, and passed with SIGNOFF
PASS for ota and intcap. For neptic every row passed and the verdict was
SIGNOFF FAIL on the planted fault `ncbuf_miller_size`, which is now listed in
`signoff/pending`, so that the verdict reads SIGNOFF OPEN until the fault is
caught at every corner. The run is over the project's ceiling of 200
core-minutes (MD1), by the agreement runs with five conversions (about 15
core-minutes a corner against 10 before), the chopper's devices in every
whole-circuit run and the larger logic in the flow; room has not yet been
made. A second `.ci/run` in a fresh clone of 214caa9, with that fault on the pending list, took 36.3 minutes and 209 core-minutes and passed (SIGNOFF PASS for ota and intcap, SIGNOFF OPEN for neptic). The times a run below are wall times of each run in the run of 28cdb6c, with
up to eight runs at once. Before the modes, conv32 took 8.8 to 11.5 minutes
a run and agree 9.8 to 10.9.

| bench | runs | time a run |
|---|---|---|
| conv128 (431 us of the whole circuit from a supply ramp) | 1 (tt) | 32.0 min |
| conv32 (143 us of the whole circuit from a supply ramp) | 3 corners and 10 mismatch samples | 9.1 to 12.3 min |
| agree (block simulations, the model, then 219 us of the whole circuit with five conversions, CHOP and FILT high) | 3 corners | 14.9 to 16.2 min |
| model (block simulations, then the model's sine and ramp in Verilator, with FILT low and high) | 3 corners | 1.8 to 2.3 min |
| power (54 us of the whole circuit from a supply ramp, then the flow, a gate-level run of two conversions and the power report) | 1 (tt) | 6.2 min |
| flow (OpenROAD-flow-scripts and the timing of each corner) | 1 | 3.2 min |
| clkgen (eight cycles of the clock generator with the chopper level) | 3 corners | 0.3 min |
| settle, settle_chop, ota_pm, cmfb_pm, bias_start | 3 corners each | under 30 s |
| logic (Icarus) | 1 | under 1 s |
| planted faults (bias_start and model at 3 corners, the two logic faults, the layout fault) | 5 | 3.0 min in all for the first four |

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
