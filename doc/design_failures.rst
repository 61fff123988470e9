Design failures
===============

Each note gives what went wrong while the first cut was built, its cause and
the fix. Figures are from schematic runs of the named bench.

Noise-coupling gain above the window with the real comparator
-------------------------------------------------------------
With the comparator and buffer cells in place, ``adder_g`` at tt read
g = 1.022 to 1.026, against 0.998 with ideal stand-ins. The comparator was
clocked through the whole low half of CLK, so it precharged while the gate
node floated on its own 30 fF. The change of the input pair's channel charge
then moved the floating gate by an amount that follows the signal, and the
next series connection added it to the stored error. The strobe (PC) now ends
when P1 falls, so both comparator transitions happen while the series
capacitor still holds the gate. g then reads 1.003 to 1.009.

Capture by charge sharing cannot reach g = 1
--------------------------------------------
A second capacitor switched onto the floating comparator gate receives at most
half of the stored error, as the plan's second review showed (g <= 0.5). The
capture is driven by a unity-gain buffer (``ncbuf``) instead, and the gate node
is no longer cleared every cycle, so the charge it keeps between uses matches
the stored error and the series connection loses nothing to the gate's own
capacitance. g is then set by the buffer's gain (0.9996 at tt).

Comparator kept its previous answer
-----------------------------------
The NAND latch was first driven straight from the StrongARM outputs. The NAND
input that conducts loads its node more than the one that is off, which gave
over 1 mV of hysteresis, so Q stayed at 0 for +-1 mV inputs. Two inverters
now sit between each StrongARM output and the latch.

Clock delays spread too far over the corners
--------------------------------------------
The RC delays first ended in a falling edge into an inverter. The weaker PMOS
at ss_cold lowers the threshold, which lengthened the delay, so the strobe
lead was 59 ns and P1D lagged 5.5 ns at ss_cold. Each RC now ends in a rising
edge, where a lower threshold shortens the delay and partly cancels the larger
RC. The strobe lead spans 33.6 to 49.7 ns over the three corners.

Retiming flip-flops raced through
---------------------------------
The first clock generator retimed RSTL and SELL with two kit flip-flops each,
the second clocked on the falling edge of P2D. At the conversion bench's step
(up to 5 ns, default tolerances) the second flip-flop passed its input on the
clock's other edge, when P2 rose, so the analog reset came half a cycle early
and SEL toggled twice a cycle. A 0.2 ns step or reltol = 1e-4 hid it, at twice
the CPU time of the whole ADC. The retiming now uses kit latches on gates that
never overlap: the first is open while the comparator is strobed (PC), the
second only between the fall of P2D and the rise of P1 while CLK is high. Two
first tries failed. A second latch open in both non-overlap gaps raced at the
rise of P2 in the same way. A first latch open during P2 still took RSTL in
the same cycle at ss_cold, because P2 falls a few ns after the rising CLK edge
and the logic's output moves 1 ns after it.

Bias core would not start at ss_cold
------------------------------------
With a standard-Vt PMOS mirror the beta multiplier needs about 1.2 V of Vsg
plus 0.63 V of Vgs, more than 1.62 V. The NMOS went into triode, IBO stayed at
0.86 uA and the ramp never started the core. A low-Vt PMOS mirror (0.75 V of
Vsg at ss_cold) fixed it.

Start-up held partly on
-----------------------
A single 0.42/20 pull-up drew 0.5 to 0.8 uA and left the start-up node near
mid-rail, so the injector stayed partly on. Three stacked pull-ups and a 4/1
sense device bring the node to about 8 mV and the static current to 0.18 uA.

Buffer phase margin read too high
---------------------------------
The first ``ncbuf`` bench measured 81 degrees with the capture switch open in
the operating point, so the 1 pF load was missing. With the load it was 49
degrees. The bench now sets the switch states through the sources' DC values,
and an 80 kOhm nulling resistor with a wider output stage gives 76 degrees.

Buffer mirror ratios off
------------------------
Mirrors with unequal finger widths and drain voltages gave 15.5 uA instead of
11.5 uA. Equal unit fingers and L = 4 um NMOS bias devices fixed the ratios.

Class-AB buffer output dropped
------------------------------
Coupling the first-stage output into the sink gate through a capacitor with a
1 MOhm bias resistor made a slow RC tail that stretched settling to 520 to
770 ns. The class-A output stage was kept.

First transmission gate too weak
--------------------------------
The first-guess switch (low-Vt 2/0.15 and 4/0.35) read 7.6 kOhm at 0.84 V at
ss_cold. It is now 4/0.15 and 8/0.35, 3.4 kOhm at worst.

Margin benches with the wrong operating point
---------------------------------------------
Holding the summing and CMFB nodes of the OTA at fixed voltages made the DC
solution open loop (about 1700 differential and 6000 common-mode gain), so
microvolt leakage at 125 C showed up as 20 mV at the outputs and the .op check
failed. The fixtures now hold the charge on Ci and on the CMFB sense
capacitors instead of the node voltages. A 1e13 Ohm start-up tie on the CMFB
node lost to the switches' junction gmin and a 1e12 H fixture added solver
noise, so the benches start the CMFB node from its reference through a bench
switch that opens at 20 ns. The replica load's 1 GOhm return drew 0.1 nA and
moved the output 3 mV, so that node is held by a switch fixture too.

Bias bench load wired backwards
-------------------------------
The first ``bias_start`` load PMOS had its drain on VDD, so no current flowed.
The bench's check that the operating point conducts caught it and printed
err_pct = 100.

Latched comparator flipped in the solver
----------------------------------------
With the conversion bench's largest step raised from 5 ns to 20 ns to save
time, the StrongARM comparator, fully latched and with its strobe still high,
changed state after a 12 ns step in about one conversion cycle in ten. The
loop took the flipped bit as a decision, the adder state ran to 20 times its
normal peak, and the 32-cycle codes came out at half scale at every corner.
No such flip happens with steps of 5 ns, so the conversion and power benches
keep 5 ns.

Power bench ran twice
---------------------
The first power bench took its averages with ``.meas`` lines in the netlist
and computed the power in the control block, where those results are not
vectors. The control block failed, batch mode then ran the transient a second
time, and in that run the logic's co-simulation came up with no ports. The
averages are now taken in the control block.

DOUT bits read as unknown
-------------------------
The first whole-circuit runs returned codes of half the expected size, with
odd half codes, at every corner. The loop itself was right: over 32 cycles at
u = -0.675 the bits averaged -0.6875. Inside ``neptic`` the logic's digital
output nets were named d15 to d0 and the analog ports D15 to D0, which SPICE
takes as the same names, so every DOUT bridge output sat at its unknown level,
half the supply. The digital nets are now q15 to q0.

First conversion before the CMFB had settled
--------------------------------------------
With the first start at 10 us after power-up, mismatch sample 2 of the
32-cycle run missed its row by 1.91 LSB8. In its first conversion the OTA's
output common mode was still at 0.55 V, since the switched-capacitor CMFB had
not yet settled, and through the integrator branch it pulled the comparator
inputs down to 0.57 V. The later conversions of the same run were normal. The
conversion benches now start 20 us after power-up, and all ten samples stay
within 1.29 LSB8.

Conversion error follows the bit pattern
----------------------------------------
Moving the first conversion from 10 us to 20 us after power-up changed
conv128_mid at tt from 0.37 to 2.28 LSB12 and conv32_mid at ff_hot from 0.002
to 1.94 LSB8. Both misses are about 3 A2 units a conversion, more than the
loop's own residue (at most about one unit in the three-point error from the
model with random offset and gain). The suspected cause is the comparator
decision in the analog reset cycle: the gates are cleared to VCMO, so the
StrongARM sees exactly balanced inputs and can stay metastable, and the held
bit v[-1] that the adder's DAC branch uses in the first cycle can then differ
from the one the logic presets into A2. A first try at a fix suppressed the
strobe in the reset cycle (PC gated by RSTB), so that the latch would keep its
last clean decision. Run once on conv128 at tt in a separate copy, it made
every code read -32768, so it was not kept, and both rows stay pending.
