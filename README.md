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

RESULTS_TABLE

## Use

A fresh machine needs the tools listed below. From the repository's root:

| command | what it does |
|---|---|
| `make convert` | builds the netlists and the logic, runs three 128-cycle conversions (-90 %, +90 %, 0 of full scale) on the whole transistor circuit at the typical corner and prints their DOUT codes and the midscale error |
| `.ci/run` | installs what is missing, builds everything, runs the unit tests and `signoff run` on every configuration in `signoff/`, and prints `signoff/pending` (this is `make test` behind a tool check) |

The project needs: xschem, ngspice 45 built with d_cosim and Icarus support
(`ivlng`), Icarus Verilog 13, the sky130A PDK under `$PDK_ROOT`, Python 3 with
NumPy and pytest, GNU make, and `signoff`, the sign-off command. The last line
of `signoff run` is the verdict. Only SIGNOFF PASS is signed off; SIGNOFF OPEN
means that everything that failed is listed in `signoff/pending`.

## Design

The loop, per cycle n, with signals normalised to VREF (u = (INP-INN)/VREF,
|u| <= 0.75 at full scale), a = Cs/Ci = 0.4, b = 1/a and g the noise-coupling
gain:

    z[n]   = b x[n] + u[n] - v[n-1] + g z[n-1]     adder, at the comparator's inputs
    v[n]   = sgn(z[n])
    x[n+1] = x[n] + a (u[n] - v[n])                integrator

With g = 1 this is the plan's loop with e[n] = v[n] - z[n]. Summed over a
conversion from x[0] = 0 and z[-1] = 0, the adder output gives

    sum_{k=0}^{M-1} (M - k) v[k] + v[-1] = u M(M+1)/2 + e[M-1]

v[-1] is the bit that the comparator holds through the conversion reset. The
decimator is A1 += v, A2 += A1 with A2 preset to v[-1], and
DOUT = A2 * 32768 / (0.75 W) with W = M(M+1)/2, rounded and clipped. The
numpy model in `model/loop.py` derives these weights from the adder output
and checks them against the difference equations (`tests/test_model.py`).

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

A conversion takes M + 3 cycles from the sampled START to DRDY: the logic's
reset request, the analog reset (the clock generator retimes the request by
one cycle, so that it changes only between P2D and P1), M cycles, and the
result.

### Timing of one cycle

| phase | high | use |
|---|---|---|
| PA | CLK high | adder inputs, capture of the error through `ncbuf` |
| PC | from the falling CLK edge to the fall of P1 | comparator strobe |
| P1, P1D | after P2D falls plus a gap, until about 40 ns after the falling CLK edge | Cs samples the input (top plate on P1, bottom plate on P1D) |
| P2, P2D | after P1D falls plus a gap, until the rising CLK edge | integration, DAC on P2D |

### Files

| path | content |
|---|---|
| `cells/*.sch` | leaf cells in xschem: tg, intcap, ota, adder, ncbuf, comp, clkgen, bias |
| `tools/schematics/` | the scripts that write the leaf schematics |
| `spice/` | hand-written levels above: integrator, modulator, neptic |
| `rtl/neptic_ctrl.sv` | conversion control and decimation |
| `benches/` | ngspice testbenches, the conversion error measurement, and the logic's self-checking bench and reset test in Icarus (`benches/logic/`) |
| `model/loop.py` | difference-equation model of the loop and its decimation |
| `signoff/` | sign-off configuration, locked limits and the pending list |
| `doc/` | design review and design failure notes |
| `tests/` | unit tests of the model and the measurement, and the planted faults (`tests/faults/`) |

## CPU time of the benches

CPU_TABLE
