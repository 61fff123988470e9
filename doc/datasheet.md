# Neptic datasheet

Neptic is a 12-bit incremental delta-sigma ADC for one housekeeping channel of
a SKY130 power-management chip. It converts one differential sample from reset
in 128 clock cycles (12 bits) or, with FAST high, in 32 cycles (8 bits), and
returns a 16-bit two's complement code. A first-order loop with noise coupling
shapes the quantization error by (1 - z^-1)^2, and a direct input branch
keeps the signal out of the integrator, so that the linearity does not rest on
the integrator's gain or swing. The supply is 1.62 to 1.98 V, the temperature
range -40 to 125 C, the clock 1 MHz and the reference 0.8 V.

## Block diagram

```
 INP,INN --+--[intcap: Cs, DAC, Ci]--[ota]-- x --+
           |                                      [adder]-- N --[Ca | Cb]-- G --[comp]-- v --+--> neptic_ctrl --> DOUT, DRDY, BUSY, OVR
           +--------- direct branch (Cu) ---------+           ^      |                       |
           VREF,VSS -- v[n-1] branch (Cv) --------+           |   [ncbuf] (captures G)       |
           VREF,VSS <-- DAC level chosen by v[n] --------------------------------------------+
 CLK --[clkgen]--> phases, strobe, switch controls      VDD --[bias + start-up]--> IBO, IBB, VCMI, VCMO
```

| block | function |
|---|---|
| intcap | input sampling on Cs (bottom plate), DAC on the same Cs, integrating capacitor Ci, reset switches; drawn, common centroid |
| ota | folded-cascode OTA with switched-capacitor common-mode feedback; drawn |
| adder | passive adder: direct branch, integrator branch, v[n-1] branch and two noise-coupling capacitors a half |
| ncbuf | unity-gain buffer that copies the comparator input onto the capturing noise-coupling capacitor |
| comp | StrongARM comparator with an SR latch |
| clkgen | non-overlapping phases, the strobe and the retimed reset and capacitor select, from CLK (kit cells) |
| bias | beta multiplier with start-up, VCMI and VCMO |
| neptic_ctrl | conversion control and decimation (sky130_fd_sc_hd, placed and routed) |

## Pins

| pin | direction | description |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| VREF | input | 0.8 V reference against VSS |
| INP, INN | input | differential input, +-0.6 V full scale (u = (INP - INN)/VREF, +-0.75), common mode 0.4 V |
| CLK | input | 1 MHz, 50 % duty |
| RST_N | input | asynchronous reset of the logic, active low |
| START | input | a rising edge, sampled by CLK, starts a conversion; one during a conversion restarts it; held high, it starts one |
| FAST | input | taken at START: 0 for 128 cycles and 12 bits, 1 for 32 cycles and 8 bits |
| FILT | input | taken at START: 0 for the plain decimation (A2), 1 for the third accumulator (A3), see Modes |
| CHOP | input | taken at START: 1 chops the OTA with the fractal sequence, see Modes |
| DOUT[15:0] | output | two's complement, left-justified, +32767 at +0.6 V; the 12-bit code is DOUT[15:4], the 8-bit code DOUT[15:8]; held until the next result |
| DRDY | output | high for one CLK cycle when DOUT is new |
| BUSY | output | high from the sampled START until DRDY |
| OVR | output | with DRDY: the result was clipped to full scale |

## Conversion timing

Every conversion starts from reset. The rising CLK edge that samples START
raises BUSY and requests the reset. The clock generator retimes the request
by one cycle, so that the analog reset changes only between the end of P2 and
the start of P1. In the reset cycle the summing nodes and the noise-coupling
capacitors are cleared and the OTA's common mode is restored. In the first
cycle after it the v[n-1] branch is held off, so no bit is carried into the
conversion. M cycles follow (128, or 32 with FAST high), and DOUT, DRDY and
OVR change M + 3 CLK cycles after the edge that sampled START (131 us or
35 us at 1 MHz). BUSY falls with DRDY. A new START may come at any time. One
during a conversion abandons it, and no DRDY is given for it.

| CLK cycle after the sampled START | activity |
|---|---|
| 0 | BUSY rises, the logic requests the reset |
| 1 | analog reset (retimed request) |
| 2 to M + 1 | M conversion cycles; A1 += v, A2 += A1 and A3 += A2 at each rising edge |
| M + 2 | A2 (FILT low) or A3 (FILT high) scaled to DOUT, rounded and clipped |
| M + 3 | DOUT, OVR and DRDY change; BUSY falls |

In each cycle CLK high is the sampling phase (P1) and CLK low the integrating
phase (P2). The comparator is strobed 33 to 48 ns before P1 ends, and the
non-overlap gap between the phases is 8.8 to 18.3 ns over the corners (the
clkgen bench, `signoff sim` at each corner on 2026-12-22, schematic).

Between conversions, and while RST_N is low, the integrator is held in reset
and the comparator is not strobed. DOUT keeps the last result. RST_N clears
DOUT, DRDY, BUSY and OVR at once.

## Power-up

The bias cell starts by itself and precharges VCMI and VCMO. The first START
may come 20 us after the end of a supply ramp of up to 10 us, with RST_N
released at least one CLK cycle before it. This is what every conversion
bench does: VDD ramps from 0 V in 10 us, RST_N rises 2 us after the ramp and
the first START comes 20.2 us after it. An earlier START has not been
simulated.

## Modes

FILT and CHOP are taken at START, as FAST is. With both low Neptic is the
converter described above, and every row of the specification is judged in
that mode.

| pin | low | high |
|---|---|---|
| FILT | DOUT = A2 x 32768 / (0.75 W), W = M(M+1)/2 | DOUT = A3 x 32768 / (0.75 W3), W3 = M(M+1)(M+2)/6 (357,760 at 128 cycles, 5,984 at 32), with A3 += A2 (20 bits with its sign) |
| CHOP | nothing is chopped | in the cycles where c[n] = -1 the OTA's inputs and outputs are exchanged, and each noise-coupling buffer exchanges the roles of its two input transistors and of its two mirror devices |

FILT is a choice of the logic alone. The loop and its bits do not change,
and the error becomes the sum of e[m] over the conversion divided by W3 in
place of e[M-1]/W. The scale is applied as a multiplication by 128,055 and a
shift of 20 at 128 cycles, and by 119,624 and a shift of 14 at 32.

CHOP uses the fractal sequence c[n] = (-1)^(number of ones in n), with n
counted from 0 in each conversion (1, -1, -1, 1, -1, 1, 1, -1, ...). Over
every eight cycles it cancels the zeroth, first and second moments, so an
offset that enters as c[n] vos leaves no trace in A2 or A3 when M is a
multiple of 8. The logic registers c[n] one rising edge ahead of cycle n, as
it does SEL, and the clock generator retimes it through the same static
latch, so the chopper changes only after P2D falls and before P1 rises. In
the reset cycle c = +1. A one-cycle slip of the sequence would leave 1.5 %
of the offset at 128 cycles and 5.7 % at 32 with A2 (2.3 % and 8.3 % with
A3), which the logic bench checks against.

The input chopper sits between the summing nodes and the OTA's gates and the
output chopper between the OTA's outputs and Ci, both low-Vt transmission
gates of sizes already in use (1/0.15 with 2/0.35, and 2/0.15 with 4/0.35).
The OTA then has P1, up to the strobe, to finish a reversal. Each
noise-coupling buffer is chopped inside, by exchanging the roles of its two
input transistors and of its two mirror devices, so that its input and
output nodes never change and no charge moves between the comparator's
floating gates.

| figure | tt | ss_cold | ff_hot | from |
|---|---|---|---|---|
| SNDR at -1 dBFS, 128 cycles, FILT high | 78.79 dB (upper bound, see Block parameters of the model) | 79.27 dB (upper bound) | 77.27 dB (upper bound) | model |
| INL at 128 cycles, FILT high | 0.43 LSB12 | 0.54 LSB12 | 0.33 LSB12 | model |
| agreement with CHOP and FILT high, five inputs, 32 cycles | 0 codes | 0 codes | 0 codes | model against the whole circuit |
| settling after a reversal at the peak of x | 0.00032 % | 0.0094 % | 0.00025 % | extracted core |

FILT's gain error before trim in the ideal loop is -0.036 % at 128 cycles
and -0.48 % at 32 (-0.050 % and -0.11 % with FILT low), from the codes at
-90 % and +90 %. The offsets with CHOP low and high are under Offset and
gain error.

## Performance

Every figure in this section comes from one run, the `signoff run
signoff/neptic.toml` of `.ci/run` in a fresh clone of 28cdb6c of
2026-12-23 (the sign-off run), unless its row says otherwise. Every row
of its spec check passed, and its verdict was SIGNOFF FAIL on the planted
fault `ncbuf_miller_size`, which was not caught at ff_hot (see Planted
faults). "Extracted core" means that the OTA and the integrator
network with the OTA's chopper (`ota`, `intcap`) are simulated from their
extracted layout and the other blocks from their schematics. Model figures
come from the real-number model with the block parameters that the same run
simulated at that corner. The rows of the specification judge the base mode
(FILT and CHOP low); the rows marked as the project's own judge the modes.

| row | limit | tt | ss_cold | ff_hot | source |
|---|---|---|---|---|---|
| conv128_mid, midscale error at 128 cycles | <= 2 LSB12 | 0.00 | | | whole circuit with its logic, extracted core |
| conv32_mid, midscale error at 32 cycles | <= 1.5 LSB8 | 0.00 | 0.00 | 0.00 | as above |
| conv32_mid_mc, 10 mismatch samples | <= 1.5 LSB8 | 0.00 to 0.33 | | | as above |
| settle, error 400 ns into the integrating phase | <= 0.025 % | 0.00031 | 0.0201 | 0.00040 | extracted core |
| settle_chop (project), the same after a chopper reversal at the peak of x | <= 0.025 % | 0.00032 | 0.0094 | 0.00025 | extracted core |
| settle_chop_shift (project), change of x across that reversal | <= 1 mV | 0.15 | 0.38 | 0.16 | extracted core |
| ota_pm, differential phase margin | >= 60 deg | 87.96 | 87.36 | 88.34 | extracted core |
| cmfb_pm, common-mode phase margin | >= 45 deg | 87.97 | 89.52 | 88.11 | extracted core |
| bias_start, current error 20 us after a 10 us ramp | <= 1 % | 0.00020 | 0.00014 | 0.00017 | schematic |
| model_inl, INL at 128 cycles after endpoint correction | <= 2 LSB12 | 0.75 | 0.65 | 0.70 | model |
| model_sndr, SNDR at -1 dBFS, 128 cycles, thermal noise on | >= 70 dB | 73.16 | 73.77 | 72.54 | model |
| model_sndr_stretch (stretch row) | >= 74 dB | 73.16 | | | model |
| model_sndr_filt (project), as model_sndr with FILT high | >= 74 dB | 78.79 (upper bound, see Block parameters of the model) | 79.27 (upper bound) | 77.27 (upper bound) | model |
| model_inl_filt (project), as model_inl with FILT high | <= 2 LSB12 | 0.43 | 0.54 | 0.33 | model |
| agree, largest difference of the 8-bit codes, CHOP and FILT high | <= 2 codes | 0 | 0 | 0 | model against the whole circuit |
| clkgen_ch_window, clkgen_ch_cycle (project), chopper edges outside SEL's window, cycles with the wrong level | 0 | 0, 0 | 0, 0 | 0, 0 | schematic |
| power at 1 MHz, converting | <= 180 uW | 91.6 | | | analog 75.0 uW from the whole circuit (schematic, extracted core), logic 16.6 uW from the routed netlist with FILT and CHOP high |
| logic_bench, failures of the self-checking bench | 0 | 0 | | | logic in Icarus around the model |
| logic_reset, unknown output bits after reset | 0 | 0 | | | logic in Icarus |
| flow_violations, left after detailed routing | 0 | 0 | | | OpenROAD-flow-scripts, sky130_fd_sc_hd |
| flow_slack_slow, worst setup or hold slack, 5 % derate | >= 0 ns | 0.81 (ss, -40 C, 1.60 V) | | | routed logic with its parasitics |
| flow_slack_fast, worst setup or hold slack, 5 % derate | >= 0 ns | 0.21 (ff, -40 C, 1.95 V) | | | routed logic with its parasitics |

The corners are tt (27 C, 1.8 V), ss_cold (ss, -40 C, 1.62 V, high
resistors and capacitors) and ff_hot (ff, 125 C, 1.98 V, low resistors and
capacitors). The transistor conversions read -29487, +29487 and 0 at 128
cycles and -29458, +29458 and 0 at 32 cycles at every corner, with the
inputs driven through 1 kOhm and 2 pF at each pin. In other runs a code at
-90 % or +90 % can land one step (10.6 codes at 128 cycles) further. The
three-point error is taken after endpoint correction through the codes at
-90 % and +90 % of full scale. The power comprises the analog supply and
reference currents over 20 converting cycles and the logic's internal,
switching and leakage power at the typical corner with the switching
activity of a gate-level run of the routed netlist through a 128-cycle and
a 32-cycle conversion with FILT and CHOP high, the mode with the most logic
activity. In that run the bit comes from a first-order loop of a constant
input written in the testbench, not from the real-number model. At 91.6 uW
a conversion takes 12.0 nJ at 128 cycles (131 us from START to DRDY) and
3.2 nJ at 32 cycles (35 us).

### Offset and gain error

Offset and gain error are not trimmed and bind nothing. The offset is DOUT
at 0 V, and the gain error comes from the codes at -90 % and +90 % of full
scale.

| figure | tt | ss_cold | ff_hot | 10 mismatch samples |
|---|---|---|---|---|
| offset at 32 cycles (conv32) | 0 | 0 | 0 | -827 to +496 codes (up to 51.7 LSB12, 15.1 mV) |
| gain error at 32 cycles (conv32) | -0.113 % | -0.113 % | -0.113 % | -0.676 to -0.113 % |
| offset at 128 cycles (conv128; mismatch from the offsets run) | 0 | | | -635 to +519 codes with CHOP low (up to 39.7 LSB12, 11.6 mV), -11 to +11 with CHOP high (0.7 LSB12) |
| gain error at 128 cycles (conv128) | -0.014 % | | | |

Without mismatch the offset is 0. At 32 cycles the code moves in steps of
165.5, so the offset of a mismatch sample is read to that step, and the gain
error is mostly the quantization of the two end codes (the ideal loop gives
-0.11 %). The offsets run (`make offsets`, `doc/offsets.rst`) converts 0 V
at 128 cycles on the 10 samples with CHOP low and high. Where the offset
comes from is in `doc/offset_split.rst`: on the two worst samples (of the
circuit before the chopper) the OTA's input pair and the difference of the
two noise-coupling buffers' offsets made almost all of it.

## Drawn cells

| cell | area | drawn by |
|---|---|---|
| intcap (Cs, Ci, the reset, DAC and chopper switches) | 16,455 um2 | `layout/intcap.tcl` |
| ota (folded cascode with switched-capacitor CMFB) | 5,252 um2 | `layout/ota.tcl` |

The areas are those that the sign-off's LVS check measured. The other cells
are schematics.

## Block parameters of the model

The model runs the loop once a cycle, with x the integrator's output and z
the adder's output in the adder's own terms, both in units of VREF:

    z[n]   = k x[n] + u[n] + nu[n] - c v[n-1] + g z[n-1] + nz[n]
    v[n]   = +1 if z[n] > offset, else -1
    x[n+1] = p x[n] + a (u[n] + nx[n] - d v[n])

g is g_a when noise-coupling capacitor A is in series and g_b for B. The
decimation is the logic's own (`rtl/neptic_ctrl.sv`). Each parameter is
simulated at the corner from the blocks, in the sign-off run: k, c, g_a and
g_b from three transients of the adder with the clock generator, the
buffer and the comparator; a and d from ten cycles of the extracted
integrator; p from the OTA's DC gain (p = 1/(1 + a/A0)); the offset from a
slow ramp on the comparator; the noise from `.noise` of each phase's
network.

The table below comes from the sign-off run of 4bd79ca (2026-12-22), before
the chopper switches were added. The model rows of Performance come from the
present run, with the parameters that it simulated, which its model bench
prints.

| parameter | tt | ss_cold | ff_hot |
|---|---|---|---|
| a, integrator step | 0.3959 | 0.3963 | 0.3951 |
| k, weight of the integrator branch | 2.513 | 2.479 | 2.552 |
| ab = a k | 0.9947 | 0.9825 | 1.0083 |
| c, weight of the v[n-1] branch | 0.9987 | 1.0003 | 0.9998 |
| d, DAC gain | 1.0000 | 0.9999 | 1.0001 |
| g_a, g_b, noise-coupling gain | 1.0043, 1.0127 | 1.0037, 1.0062 | 1.0078, 1.0166 |
| OTA gain in its integrating configuration | 64.06 dB | 64.28 dB | 58.98 dB |
| p, integrator leak | 0.99975 | 0.99976 | 0.99956 |
| comparator threshold (offset referred to z) | 0.034 mV (5.1e-4) | 0.034 mV (4.9e-4) | 0.035 mV (5.4e-4) |
| adder attenuation | 0.0838 | 0.0884 | 0.0803 |
| noise_x, integrator input, rms a cycle | 3.65e-4 | 2.97e-4 | 4.58e-4 |
| noise_u, adder input, rms a cycle | 1.64e-3 | 1.38e-3 | 1.99e-3 |
| noise_z, comparator gates, rms a cycle | 8.16e-3 | 6.21e-3 | 1.01e-2 |
| thermal noise after decimation at 128 cycles | 0.105 LSB12 | 0.085 LSB12 | 0.132 LSB12 |

ngspice has no periodic noise analysis, so the noise is an estimate: the
stationary `.noise` of each phase's network, integrated and taken as one
sample a cycle. This counts the OTA's flicker noise as white. Flicker noise
changes little over a conversion and passes the decimation almost whole, so
the model's SNDR figures are upper bounds, most of all with FILT high, where
the thermal noise dominates. Noise that enters the integrator's input (the
sampling on Cs and the integrating OTA) leaves the loop unshaped and makes
up most of the total (0.100 of 0.105 LSB12 at tt). Noise at the adder and at
the comparator's gates is shaped by the loop. The comparator's own noise is
not included, because a latch has no small-signal operating point. The
corners run without mismatch, so the offset is the nominal comparator's
threshold.

The OTA's gain at ff_hot is 1 dB under the plan's 60 dB. The model rows at
ff_hot are met with that corner's leak (p = 0.99956).

## Stretch row

The stretch row asks for 74 dB at tt in the base mode. The model reads
73.18 dB there. With no noise at all the loop's plain decimation weights
give 74.1 dB, so the 0.105 LSB12 of thermal noise and the block errors leave
no room. With FILT high the estimate, an upper bound, reads 78.79 dB at tt
(see Modes), but the row judges the base mode and stays missed.

## Open items

These items hold no locked row and stay open, with their reasons and the
attempts made in `signoff/pending`:

- The OTA's output common mode at the first strobe of a conversion reads
  3.98 (tt), 2.17 (ss_cold) and 7.47 mV (ff_hot), and up to 9.11 mV on the
  mismatch samples, against the plan's 5 mV.
- One switch misses the settling budget at ss_cold in the tg bench (the
  top-plate switch to VCMI, read with both terminals at the kicked level),
  while settle and the conversions are met.
- At ff, 125 C, 1.62 V, a crossing beyond the three corners, capacitor B's
  noise-coupling gain read 1.021 against the 0.98 to 1.02 window (crossings
  run of 2026-12-22). The whole circuit has not been run there.
- The OTA's gain at ff_hot is 58.97 dB against the plan's 60 dB.
- The channel multiplexer is not built, and only the integrator core is
  drawn. No cell has a LEF yet.

## Planted faults

Each fault is a patch that the sign-off applies to a copy of the design. It
must turn the named row from met to missed. `ncbuf_miller_size` does so at
tt and ss_cold, but at ff_hot the model bench cannot measure the adder with
the slow buffer and gives no value, which the sign-off does not count as a
catch; it is listed in `signoff/pending`.

| fault | slip | caught by |
|---|---|---|
| `bias_startup_sense` | the start-up sense transistor of the bias cell takes its gate from the wrong node, so the core can stay at zero current | `bias_start` |
| `ncbuf_miller_size` | both Miller capacitors of the noise-coupling buffer drawn 35 um square instead of 13 um, about seven times too large | `model_sndr`: at tt the adder bench fits g_b = -2.7 (the buffer no longer copies the gates) and the model reads 6.2 dB; at ss_cold g_b falls to 0.818 and the model reads 67.4 dB |
| `intcap_missing_via` | a via left out on one Ci unit of the drawn integrator network | LVS of `intcap` |
| `logic_a1_kept` | the logic clears A2 and A3 but not A1 between conversions | `logic_bench` |
| `logic_chop_slip` | the logic applies the chopper sequence one cycle late, c[n-1] in cycle n | `logic_bench`: with a large integrator offset in the model, CHOP no longer removes it |

## Plots

The first three were made by `tools/datasheet_plots.py` from the sign-off
run of 4bd79ca. The layouts were drawn by `layout/plot.py` from the GDS that
`make layout` builds.

| plot | content |
|---|---|
| ![INL](model_inl.png) | model INL against the 12-bit code at tt, from a ramp of 68 conversions a code |
| ![spectrum](model_spectrum.png) | model spectrum of a -1 dBFS sine at tt, 4096 conversions, 67 periods, rectangular window |
| ![settling](settle.png) | extracted integrator's settling error after the integrating phase opens, at each corner |
| ![ota](ota_layout.png) | drawn OTA |
| ![intcap](intcap_layout.png) | drawn integrator network |
