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
next series connection added it to the stored error. The strobe (PC) was
made to end when P1 falls, so both comparator transitions happen while the
series capacitor still holds the gate, and g then read 1.003 to 1.009. In
the clock generator, though, PC and the series switch fell within a gate
delay of each other, and the whole circuit fitted g = 1.02 to 1.03. The
strobe now lasts 6 to 10 ns and ends 28 to 42 ns before the series switch
opens.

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
ss_cold. The tg cell was widened to 4/0.15 and 8/0.35 (3.4 kOhm at worst), but
the cells kept their own switches at the first-guess size and smaller. The tg
bench now covers every size in use at the node it passes (7.6 kOhm for the
2/4 gates, up to 16.7 kOhm for the adder's 1/2 gates near VCMO and 84 kOhm
for the OTA's minimum CMFB gates, all at ss_cold); settle and the conversions
are met with them.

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
The conversion and power benches keep a largest step of 5 ns.

Latched comparator changed state at the default tolerance
---------------------------------------------------------
Even with 5 ns steps, the latched StrongARM changed state about 30 ns into
its 40 ns strobe in about one strobe in ten at ff_hot, at the default
reltol of 1e-3. The change came in a single time step of 3 to 4 ns, taken
just as the clock generator's P1 delay began to switch, with no input of the
comparator moving. A 43 us run of conv32 at ff_hot counted 3 such strobes
out of 43. The strobe now ends 6 to 10 ns after it starts (an RC delay in
the clock generator, ``strobe_ns`` in the clkgen bench), so the StrongARM is
latched only briefly and the SR latch of kit cells holds the bit for the
rest of the cycle. The same 43 us run then counted no change. With the step
control relaxed (ngspice's ``xtrtol`` of 7 instead of the 1 that it uses with
XSPICE devices) it counted 3 again, one of them 4 ns into the short strobe
after a 3 ns step, and whole conversions at reltol = 1e-3 still showed such
changes on the strobes of the reset cycle, where both inputs are equal.

Kit latch changed state in the solver
-------------------------------------
A 32-cycle run at ss_cold and reltol = 1e-3, with the short strobe and no
comparator flip, read +29292 for the +90 % conversion where -29458 came out
for -90 %. The fit of the loop equation left 13 mV rms against 0.5 mV in a
clean run. Saving the clock generator's nodes showed the SEL latch (a kit
dlxtp, closed at the time) taking its input in one time step as P2 began to
rise, so the same noise-coupling capacitor served two cycles and one stored
error was lost. The design has no race there: SEL1 had changed during the
strobe, 70 ns earlier, and the latch gate stayed low. Like the comparator,
any bistable cell of the kit can change state inside the solver at the
default tolerance. The conversion benches therefore run at reltol = 1e-4,
which gave the same codes at ss_cold (-29458, +29458, 0) with 0.6 mV of fit
residual. To pay for it, ngspice's step control goes back from the trtol
of 1 that it forces with XSPICE devices to its usual 7 (``set xtrtol=7``):
the 32-cycle run at ss_cold took 563 s at reltol = 1e-4 with trtol = 7,
560 s at 1e-3 with trtol = 1, 736 s at 3e-4 with trtol = 1 and about
1050 s at 1e-4 with trtol = 1. The benches print ``flips`` for the
comparator and ``fit_rms_mv`` for the loop as a whole.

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
conversion benches then started 20 us after power-up, and all ten samples
stayed within 1.29 LSB8. The reset now restores the common mode (below).

Conversion error followed the bit pattern
-----------------------------------------
Moving the first conversion from 10 us to 20 us after power-up changed
conv128_mid at tt from 0.37 to 2.28 LSB12 and conv32_mid at ff_hot from 0.002
to 1.94 LSB8. The comparator changing state inside the solver (see above)
and a common mode still recovering at the first conversion account for both
misses. The common-mode feedback capacitors kept whatever charge they had,
so after power-up the OTA outputs started near a rail and recovered at about
30 mV a cycle. The held bit v[-1], decided on shorted inputs in the reset
cycle, was a third hazard. The OTA now restores its common-mode feedback
charge in the conversion reset, the integrator waits in reset while the
converter is idle, and no bit is held into a conversion: the clock generator
keeps the v[n-1] branch off through the whole first cycle, and A2 starts at
zero. A first try at suppressing the strobe in the reset cycle made every
code read -32768, because the latch that retimes the end of the reset was
clocked by the same strobe, so the reset never ended. The strobe is now
suppressed in reset after the latch has taken its own copy.

Common-mode jump at the release of the reset
--------------------------------------------
With CMFB tied to its reference BN during the reset, the output common mode
still jumped by 6 to 11 mV when the reset ended. The reference diode's drain
sat at about 0.7 V while the sinks' drains sat at 0.27 V, so CMFB = BN left
170 nA a side unbalanced, which the sense capacitors multiplied before the
first refresh. A cascode on the reference diode (MNBC, biased from VCN)
brings the drains together and the jump to 0.1 to 1.4 mV (``resid``).

One reset cycle cannot recover from a power-up state
----------------------------------------------------
Starting with the OTA outputs near VDD, a single reset cycle left the output
common mode 30 to 87 mV from VCMO at the next strobe. Clearing Ci dumps
about 1.8 pC onto VCMO, whose divider then recovers over several
microseconds while the OTA already follows the new value. The logic now
holds the integrator in reset whenever it is idle (and while RST_N is low),
so the outputs never leave VCMO between conversions and the first
conversion after power-up starts after some 20 us of reset.

Common-mode divider too slow at power-up
----------------------------------------
VCMI and VCMO came from a divider of four 586 kOhm resistors with 10.8 pF on
each tap, 9 to 14 % off 20 us after a 10 us supply ramp. A single divider
cannot meet 0.1 % at ss_cold within the bias cell's 15 uA at ff_hot, since
the resistors change little between corners and the slow mode is about
1.4 RC. A fast divider of four 50 kOhm resistors now precharges both taps
through two switches while an RC timer from VDD (2.4 MOhm and 10.8 pF) holds
them on, until 15 to 20 us after the ramp starts, and the 300 kOhm divider
holds the taps afterwards. The first timer ended too early, because the
first inverter switches near 0.39 VDD, and a 10/0.15 supply switch leaked
1 uA at ff_hot; a 2.4 MOhm timer and a 40/0.5 switch fixed both. The
precharge leaves the taps within 0.031 % at 30 us (``bias_start``).

Noise-coupling capture caught the strobe's kickback
---------------------------------------------------
In the whole circuit at ff_hot the strobe, the fall of PA and the end of the
capture came within a nanosecond of one another. The buffer output moved by
up to 10 mV while the capture switch opened, and the adder node moved with
the opening input switches, so the stored error was 1.011 times the gate
before PA fell while the decision saw 1.037 times it, with 3 mV rms of
scatter (saved nodes of a two-conversion run). g_fit read 1.026. The clock
generator now ends the capture as CLK falls, strobes 2.1 to 4.8 ns later,
keeps PA (and with it the input and x switches) closed until the series
capacitor has let the gate go, and lets PA fall 2.3 to 4 ns after that.

New bit reached the adder through the v[n-1] branch
---------------------------------------------------
With PA held through the strobe, CV1 and CV0 (PA and V and HOLDB) switched to
the new bit while the series capacitor still held the gate. adder_g with the
generated phases read a v[n-1] weight of 1.10 to 1.13 against 1, and the
whole circuit's fit residual rose from 0.5 to 3.9 mV. CV1 and CV0 now take
the capture window (PAS) in place of PA, so the branch closes as CLK falls,
before the strobe.

Larger CMFB capacitors slowed the integrator
--------------------------------------------
The output common mode at the first strobe reads up to 7.5 mV from VCMO at
ff_hot. It comes from the charge that the minimum CMFB switches inject into
the 25 fF switched capacitors, which also refresh the sensing capacitors only
slowly (about 10 us). Capacitors four times larger brought it to 1.6 mV (tt)
and 3.7 mV (ff_hot) in conv32, but raised the extracted settle error at
ss_cold from 0.0065 % to 0.035 %, over its 0.025 % limit. They were taken
back and the common-mode figure stays open.

Drawn integrator left an offset after the reset
-----------------------------------------------
On the extracted core resid reads 1.3 to 1.75 mV where the schematic reads
0.0085 mV, and the same with either stored state, so it is an offset made
after the reset and not memory. The extraction shows about 2.2 fF from each
summing node to its own Cs bottom plate, which bypasses the top-plate switch
when the bottom plates return from the DAC levels in the first cycle. It
stayed open against the plan's 0.8 mV.

A later run (``signoff sim`` of resid at tt, ss_cold and ff_hot on
2026-12-22, extracted core built from the committed scripts) reads 0.32, 0.26
and 0.39 mV. Both committed versions of ``layout/intcap.tcl`` extract alike,
so the earlier figures could not be reproduced. What remains comes from
0.46 to 0.48 fF between each summing node and its own Cs bottom plate: with
those two couplings set to zero in a copy of the extracted netlist, resid at
tt reads 0.035 mV. Mirroring the Cs units lowered it by 15 % only and was not
kept.

Machine slower than the previous sign-off run
---------------------------------------------
The committed circuit's conv32 run at ff_hot took 28 minutes on this machine,
against 11 minutes in the previous sign-off run, with identical codes. A
conversion cycle costs about 770 time points, of which about 200 came from
the 5 ns step limit in the quiet parts of each phase. The whole-circuit
benches now limit the step to 20 ns.

Retiming latch changed state inside the solver
----------------------------------------------
In the crossings run of 2026-12-22, ``adder_g`` at ss, -40 C with low
resistors and capacitors read g_b = 1.63 and a v[n-1] weight of 1.95. Its
saved nodes showed the sel retiming latch of the clock generator (a kit
dlxtp_1) change state 26 ns after the strobe with its gate closed and no
input moving, so the B capacitor closed in the wrong cycle. The same bench
at reltol = 1e-5 reads g_b = 1.009 and a weight of 1.000, and a run of the
same deck that saved every node from 2.3 us did not flip either, so the
state change is the solver's and not the circuit's. The bench now runs at
reltol = 1e-5.

Trapezoidal integration gave a wrong conversion
-----------------------------------------------
To cut the conversion benches' CPU time, conv32 at ff_hot was run with
trapezoidal integration and device bypass. It took 38 % less time (a 40 us
run from power-up needed 31 % fewer time points), but read a midscale code
of -1655 (6.5 LSB8) where Gear integration reads 0. Gear integration was
kept. Device bypass alone gives the same three codes as before (-29458,
29458, 0) in 21 % less time.

Retiming latch changed state inside the conversion runs
-------------------------------------------------------
In a ``signoff run`` of 2026-12-22 on the uncommitted benches with device
bypass, the 32-cycle run of mismatch sample 4 fitted the loop equation with
18 mV of residual against 0.6 to 1.5 mV elsewhere, all of it in one strobe
(77.5 us); sample 10 read 14.9 mV, and in the sign-off run of cf7e149
samples 1 and 4 read 15.5 and 16.1 mV. A rerun of sample 4's deck with the
phases saved showed the sel retiming latch take its new input 32 ns after
the strobe, with its gate closed, so SB
opened and SA closed while P1 was still high, and ZA cleared the wrong
capacitor. The comparator did not change its decision, so ``flips`` stayed
at 0, and the code still met its row (0.97 LSB8). The conversion benches now
save SA and SB and print ``slips``, the cycles in which the two series
switches did not hand over exactly once, and rows hold it at 0.

The kit latch (dlxtp_1) holds its state through a clocked inverter and
leaves two nodes floating between series transistors while its gate is
closed; after a change of its input one of them sat 0.4 V above the supply
for tens of nanoseconds. The sel latch is now made of static gates (an
inverter and four nand2_1 cells, a gated set-reset latch), so every node is
driven at all times. In the next ``signoff run`` (2026-12-22) no run showed
a slip, on the three corners, conv128 and the ten mismatch samples, whose
draws changed with the added devices. Since the solver's state changes are
chaotic, zero slips in that run is evidence and not proof, and the rows stay
in place. The other kit latches of the clock generator (the master latch of
sel, the reset retiming and HOLDB) are unchanged; a change of state in the
master latch would also show as a slip.


Noise deck started from a false operating point
-----------------------------------------------
The first deck for the noise at the comparator's gates held the
capacitor-only nodes of the adder through 1 TOhm. The operating point did not
converge, ngspice fell back to a transient start, and the two gates sat
40 mV apart, so ``.noise`` was taken about a point the circuit never has.
With 1 GOhm the leakage at ff_hot moved them by 90 mV. The deck now uses
100 MOhm, whose noise above 500 kHz is about 3 uV rms a node, and the model
bench stops when a gate sits more than 20 mV from VCMO (9 mV at ff_hot).

Device bypass moved the noise-coupling gain
-------------------------------------------
The model bench's adder run takes most of its CPU time, so it was tried
with device bypass, as the conversion benches use. g moved by 0.004 to
0.005, which is a tenth of the window's half-width, so the adder run goes
without bypass. It runs at reltol = 1e-4 instead of the 1e-5 of
``adder_g``, which reads g about 0.001 lower at tt (1.0043 and 1.0127
against 1.0053 and 1.0133).

Thermal noise entered where the loop shapes it
----------------------------------------------
The first model added the whole input-referred noise to u at the adder only.
There the loop shapes it like the quantization error, so 0.2 LSB12 of noise
a cycle left the SNDR at 74.1 dB. Noise of the sampling on Cs and of the
integrating OTA enters the integrator's input and leaves the loop unshaped,
so the model carries it apart (``noise_x``, 0.10 to 0.13 LSB12 after
decimation), next to the adder's own noise (``noise_u``) and the noise at
the comparator's gates (``noise_z``).

Agreement run stopped on a model check at ss_cold
-------------------------------------------------
The agreement bench first wrote its own copy of the conv32 deck and ngspice
settings. At ss_cold ngspice stopped at the parameter check of a binned PMOS
model in the bias cell (Pclm negative) and ran no transient, while the
sign-off's own decks pass with the kit's settings (``ngbehavior=hsa``,
``ng_nomodcheck``). The deck now runs through the same runner as the model's
block simulations, which sets them and fails on an aborted run.

Planted buffer fault left no figure
-----------------------------------
With the buffer's Miller capacitors drawn 40 um square, the adder
measurement of the model bench read a negative attenuation at ss_cold, so
that corner gave no figure and the sign-off counted an error, not a caught
fault. At 35 um every corner gives its figures and ss_cold misses
``model_sndr`` (67.3 dB).

Chopper latch slowed the clock generator bench
----------------------------------------------
The chopper's retiming latch and its two output inverters added 8 kit cells
to the clock generator, and the ``clkgen`` bench at tt went from 24 to 33 CPU
seconds with the same number of time points (about 10,600). The deck ran
with ngspice's default maximum step, which equals its 1 ns print step, so
about 40 % of the points fell in the quiet half cycles. The bench now
allows a 10 ns step between edges and runs with device bypass and KLU. It
takes 15 to 18 s at the three corners, and no time figure moved by more
than 5 ps.

Top-plate switch misses its settling budget at the top of the kick
------------------------------------------------------------------
In the settling form of the switch budget, the standard-Vt 1/0.15 switch
between the top plate of Cs and the summing node (``vcmi_kick`` in the
``tg`` bench) needs 58 us at ss_cold against the 425 ns of P2. The tg bench
puts both terminals at the node's level, and at the top of the kick
(VCMI + 0.5 V, 0.9 V at 1.62 V) the device is off (12 MOhm). In the circuit
the summing node stays close to VCMI while the top plate kicks, so the
switch should conduct from its lower terminal, which is what the ``settle``
bench exercises. The budget figure stays unmet until the sweep follows the
summing node or the switch gets a low-Vt or complementary device.

Chopper wiring slowed the integrator
------------------------------------
The first drawing of the OTA's chopper ran the four tracks to the OTA's
terminals across the whole cell at the control tracks' 0.8 um pitch, with an
output beside CHB. The extraction put about 40 fF on each OTA output and
30 fF on each OTA input, 8.5 fF of it between the two inputs, and settle at
ss_cold rose from 0.0070 % to 0.0196 % (extracted core, 2026-12-23). Tracks
that run only between their drops, with wider gaps to their neighbours, gave
0.017 %. Two other arrangements were worse and were not kept. All switches
of one OTA output on one side ran OUTP and OUTN side by side across the cell
(12.5 fF between them, 3.8 fF from OUTN to SUMN, 0.022 %), and the input
switches beside the summing-node switches, with the others moved outward,
lengthened the top-plate rows (0.0175 %). The shields of the next note add
ground capacitance to the OTA's inputs, and settle at ss_cold now reads
0.020 %.

Summing-node rows beside the bottom plates
------------------------------------------
Carried out to the chopper, the summing-node rows ran beside the
bottom-plate rows, and the extraction showed 2.0 fF from each summing node
to its own Cs bottom plate (0.48 fF before), which raised resid at tt from
0.32 to 1.45 mV by the mechanism of the offset after the reset above. With
the summing-node rows above the top-plate rows resid read 0.68 mV, but only
the right summing node then ran beside an output row, so the two Ci differed
by 1.9 fF. The top-plate rows now run on beneath the summing-node rows as far
as the bottom-plate rows reach, and beside each summing-node row the output
row of that side widens over the other output's row. The extraction shows
0.62 fF to the bottom plate and the two Ci within 0.25 fF, and resid reads
0.43, 0.35 and 0.51 mV at tt, ss_cold and ff_hot (0.32, 0.26 and 0.39 mV
before the chopper).

Chopper reversal moved x by 8 mV
--------------------------------
In one drawing each OTA input track lay beside the OTA output track whose Ci
it feeds, which helped settle because the coupling adds to Ci. settle_chop
was met, but x moved by -7.4 to -9.3 mV at the reversal on the extracted
core, against 0.04 to 0.40 mV on the schematic (``reversal_mv``). A
capacitance between an OTA input and an OTA output holds a charge that
follows x, and a reversal exchanges the output's level, so that charge
(7.7 fF times 0.58 V on each side) lands on a summing node. It acts as a
leak of x at every change of c. With the extracted couplings between the
OTA's input and output nets removed from a copy of the netlist, the shift
was 0.06 mV. The OTA's outputs now run above its inputs with a grounded
track between them and another below, and each input drop crosses both
output tracks, so the shift reads -0.15 mV at tt and -0.38 mV at ss_cold,
the schematic's figures, which come from the OTA's own offset changing sign.

Chopped noise-coupling buffers lost 6 % of the stored error
-----------------------------------------------------------
The buffers were first chopped by exchanging the two halves, with cross
switches at their inputs and outputs. A copy of ``adder_g`` whose chopper
level follows SEL, so that CH changes in every cycle, read g_b = 0.937 and
g_a = 0.934 at tt (0.939 at ss_cold), against 1.015 and 1.007 with CH held
low. At each exchange a buffer's input node (its pair gate, the switch
junctions and the wiring) still held the voltage of one comparator gate
when it was connected to the other, and the charge it carried over shrank
the difference of the floating gates, which holds the stored error. The
output switches also sat outside the loop with the capturing capacitor, and
their PMOS, with 0.15 V of overdrive at ss_cold, lengthened the capture's
settling from 375 to 416 ns. Each buffer is now chopped inside instead: the
roles of its two pair transistors and of its two mirror devices are
exchanged, so the input and output nodes never change and both pair gates
sit within the buffer's offset of each other. The same copy of the bench
then read g_b = 1.013 and g_a = 1.005 at tt, as with CH low, and the
settling at ss_cold was 370 ns.

OTA gain at ff_hot with the outputs apart
-----------------------------------------
``ota_pm`` reads the OTA's gain at the operating point that the integrating
phase leaves, with the outputs 0.32 V apart. At ff_hot the lower output sits
0.37 V above its folding node, where the input pair (L = 0.5 um) loads the
node with 4.9 uS and the sinks with 1.4 uS, so the gain reads 58.98 dB
against the plan's 60 dB. Three changes were tried, each taken back:

- NMOS cascodes of L = 1 um (the reference cascode scaled alike) gave only
  59.79 dB at ff_hot on the schematic, because the pair's conductance
  dominates at the folding node.
- An input pair of L = 1 um read 66.98, 66.62 and 63.73 dB on the extracted
  core at tt, ss_cold and ff_hot, with ota_pm at 88.4 to 89.9 deg and
  settle at ss_cold 0.0115 % on the committed core (0.0070 % before). On
  the core with the chopper switches, whose own settle error at ss_cold is
  0.0201 %, it read 0.031 % against the 0.025 % limit, from the pair's
  larger gate capacitance on the summing nodes.
- A pair of L = 0.75 um read 62.38 dB at ff_hot and settle 0.0241 % at
  ss_cold on the chopped core, and ota_pm at ss_cold found its crossing at
  14 MHz with -283 deg. A pair of L = 1 um and W = 2 um, with the old gate
  area, read 61.89 dB but settle 0.108 %.

The gain stays at 58.98 dB at ff_hot.

Common-mode start error after the reset, attempts 3 to 5
--------------------------------------------------------
These were run on the committed core with the L = 1 um input pair above,
where a 32-cycle conversion of 0 V (``benches/offset/zero32.sp``) read
``cm_start_mv`` = 3.84 (tt), 2.06 (ss_cold) and 6.82 mV (ff_hot) on the
extracted core. Each was taken back with the pair.

- The NMOS of the four CMFB switches on the 0.9 V nodes (VCMO and the
  outputs) got L = 0.35 um, as their PMOS, since the PMOS channel held
  about twice the NMOS charge there: 3.58, 2.00 and 6.15 mV.
- With that, switched capacitors four times larger and joined to the
  outputs in p1 instead of p2, out of the integrating phase: settle at
  ss_cold improved to 0.0055 %, but the figure read 4.44, 2.58 and
  7.42 mV. The common mode settled within 1 mV of VCMO in p2, and the
  larger capacitors' connection in the strobe's phase moved it by about
  -3.6 mV.
- With the first change, switched capacitors twice as large (5 by 5 um) in
  their old phase: 2.11, 0.97 and 4.26 mV, and 1.28 to 3.45 mV on mismatch
  samples 1 to 5 (whose draws differ from the committed core's, since the
  redrawn OTA extracts its devices in another order). Settle at ss_cold
  read 0.0202 % on the committed core but 0.050 % on the core with the
  chopper switches.

The figure stays at 3.94, 2.45 and 7.01 mV (conv32 of 2026-12-22).
