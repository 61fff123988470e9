Design review
=============

The plan was reviewed before any circuit was designed, by reviewers who had
only the specification and the plan, and again after the first cut, from a
second reading of the plan. Each finding below is a concrete failing case.
The last column names the bench or test that covers it. The benches of locked
rows (conv128, conv32, settle, ota_pm, cmfb_pm, bias_start, logic) run in every
sign-off; the block benches without a locked row (tg, adder_g, ncbuf, comp,
clkgen, resid) run with ``make blocks`` at the three corners, outside CI.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - id
     - failing case
     - severity
     - fix, or the reason for none
     - covered by
   * - DR1
     - One noise-coupling capacitor cannot hold -e[n-1] in series and capture
       e[n] in the same phase. Capture by charge sharing gives g < 1 (g = 0.5
       leaves 12 LSB12 of residue).
     - blocks conv128_mid and the model rows
     - Two capacitors a half, used in alternate cycles and both cleared by the
       conversion reset. The capture is driven by a unity-gain buffer (see
       R2-1), so g is the buffer's gain.
     - ``adder_g`` bench (g of each capacitor), ``conv128_mid``
   * - DR2
     - At g = 0.95 the loop alone gives 1.7 LSB12 of histogram INL and about
       70 dB.
     - blocks model_inl, model_sndr
     - Window 0.98 <= g <= 1.02.
     - ``tests/test_model.py`` (SQNR against g), ``adder_g``, and the model
       bench, which simulates g of each capacitor at every corner and runs
       the real-number model with it (``model_inl``, ``model_sndr``)
   * - DR3
     - The stretch 74 dB is out of reach with the plain weights (74.1 dB with
       no noise at all).
     - stretch row unmet
     - None within these weights. An optimal decimation filter is the route.
     - ``model_sndr_stretch``, printed by the model bench (73.2 dB at tt in
       the sign-off run, below its 74 dB)
   * - DR4
     - Standard-Vt transmission gates have a dead band near mid-supply at
       ss_cold, where VREF, VCMO and the OTA outputs sit.
     - blocks settle and conv32 at ss_cold
     - Low-Vt devices on every switch whose node lies between 0.6 and 1.1 V.
     - ``tg`` bench (Ron over 0 to 1.3 V at every corner)
   * - DR5
     - State left on Ci after the reset enters the result unshaped.
     - blocks conv32_mid at ss_cold
     - At most 0.8 mV after reset at ss_cold. Conversions are ordered -90 %,
       +90 %, 0.
     - ``resid`` bench, ``conv32_mid``
   * - DR6
     - Shorting Ci leaves the OTA a follower with its PMOS inputs at VCMO.
     - costs margin
     - The reset ties the input plates of Ci to VCMI and its output plates to
       VCMO.
     - ``settle`` starts from the state after reset
   * - DR7
     - settle was bound to the OTA, while switches and arrays are in intcap.
     - breaks settle
     - settle is bound to intcap, and every integrator bench holds both cells.
     - the locked row
   * - DR8
     - In the integrating phase the summing nodes and the CMFB node have no DC
       path, so an AC bench's operating point is wrong.
     - breaks ota_pm, cmfb_pm
     - Fixtures that are shorts at DC and opens in AC, and an operating-point
       check against the transient within 5 mV.
     - ``ota_pm``, ``cmfb_pm``
   * - DR9
     - A comparator strobed at the end of p1 may still be deciding when p2
       opens.
     - costs settling margin
     - The strobe comes at the falling clock edge and p1 ends about 40 ns
       later; the gap is at least 5 ns at ff_hot.
     - ``clkgen`` bench (gap and strobe lead), ``settle``
   * - DR10
     - The transients may not fit the CI time.
     - costs margin
     - A CPU budget for each bench, faults aimed at short rows, power from 20
       cycles, and the model's long records in Verilator (about 7 s of CPU
       for the ramp and the sine together).
     - README table of CPU time
   * - DR11
     - Truncated codes put the endpoint line half a code off.
     - costs margin
     - The error is taken from all 16 bits of DOUT.
     - ``tests/test_conversion_error.py``
   * - DR12
     - The integrator state peak of 1.84 was b x, not x.
     - cosmetic
     - Relabelled.
     - ``tests/test_model.py`` (peaks of b x, y and e)

Second review
-------------

These cases came from a second reading of the plan, without simulation. Each
was checked against the first cut by the shortest run that shows it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - id
     - failing case
     - severity
     - fix, or the reason for none
     - covered by
   * - R2-1
     - Capturing the error from the floating comparator gate onto an equal
       capacitor shares its charge, so g <= 0.5, and the old charge of the
       capturing capacitor stays in.
     - blocks every conversion row
     - The capturing capacitor is cleared in the phase before it captures and
       then tracks the gate through the unity-gain buffer ``ncbuf`` (gain
       0.9994 to 0.9996 over the corners). The gate is cleared only by the
       conversion reset, so its own capacitance keeps a charge that matches
       the stored error. g reads 0.995 to 1.009 at tt, ss_cold and ff_hot
       (schematic, ``make blocks`` of 2026-12-21).
     - ``adder_g`` (g of each capacitor), ``ncbuf`` (g_buf), ``conv128_mid``
   * - R2-2
     - The noise-coupling path integrates common-mode error, 7 mV a cycle for
       a 10 mV OTA output offset, which reaches a rail within 128 cycles.
     - blocks conversions at corners
     - The two bottom plates of the capturing capacitor are joined and left
       floating while it tracks, after both plates were cleared to VCMO, so it
       stores only the difference of the two halves. The adder node is
       cleared every cycle, and the gate's common mode follows it with a leak
       of about 0.03 a cycle.
     - ``conv128_mid`` at tt and ``conv32_mid`` at every corner. A 128-cycle
       run at ss_cold and ff_hot is not done yet and stays on the pending
       list.
   * - R2-3
     - The captured error subtracts a full-scale DAC level from an attenuated
       y, adding a term -2.5 v[n-1] and up to 1.5 LSB12.
     - costs accuracy
     - The capture stores the gate voltage alone. The adder has a branch Cv,
       equal to the input branch, that subtracts v[n-1] at the adder's own
       attenuation.
     - ``adder_g`` (schematic at tt: weight_v = 1.000, weight_x = 2.515)
   * - R2-4
     - Capacitor select and reset change on the clock edge that ends P2,
       racing the switches.
     - corrupts the error each cycle
     - The clock generator retimes SEL and RST with kit latches so that they
       change only between the fall of P2D and the rise of P1.
     - ``clkgen`` (retime_ok), conversion benches
   * - R2-5
     - bias_start passes when the bias never starts, since a current stuck at
       10 pA is also its own final value.
     - hides a dead bias
     - The final value comes from an operating point of the same circuit that
       must conduct (each current above half its design value), and a current
       that never reaches it gives a large error.
     - ``bias_start``, and the planted fault ``bias_startup_sense``

Review of the first cut
-----------------------

The first transistor cut was read as netlists and rerun with extra saved
nodes, and the plan's two changes (no held bit, a reset that restores the
common mode) were reviewed again. The rows below give each finding, what was
built for it, and the figure that now covers it. Figures named here come
from the schematic.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - id
     - failing case
     - severity
     - fix, or the reason for none
     - covered by
   * - FC1
     - At reltol = 1e-3 the latched StrongARM changed state about 30 ns into
       its strobe in about one strobe in ten at ff_hot, with nothing moving.
     - blocks every conversion row
     - The strobe lasts 6 to 10 ns and is suppressed in reset, and the
       conversion benches run at reltol = 1e-4 with ngspice's usual step
       control (``xtrtol`` = 7). No comparator decision has changed in a
       sign-off run since, but the sel retiming latch of the clock
       generator, a kit latch, still took its input with its gate closed
       in two of the ten 32-cycle mismatch runs of 2026-12-22 (not at
       reltol = 1e-5, which the CPU budget does not allow). That latch is
       now made of static gates, and the next sign-off run showed no slip
       (see the design failure notes).
     - rows ``conv128_flips``, ``conv32_flips`` and ``conv32_flips_mc`` on
       ``flips``, counted from the saved comparator nodes, and
       ``conv128_slips``, ``conv32_slips`` and ``conv32_slips_mc`` on
       ``slips``, counted from the saved series switches
       (``benches/strobes.py``, ``tests/test_strobes.py``); ``fit_rms_mv``
       printed for the loop as a whole; the codes at ten times tighter
       reltol in "Solver tolerance of the conversion runs"
   * - FC2
     - The operating point fell back to a transient and the OTA outputs
       started near a rail, recovering at about 30 mV a cycle.
     - blocks the conversion rows
     - The conversion reset ties the CMFB node to its reference while the
       outputs are held at VCMO, and the integrator waits in reset while the
       converter is idle. The conversion benches ramp VDD from 0 V and make
       their first START 20 us after the ramp.
     - ``cm_start_mv`` printed by the conversion benches; ``cm_reset_mv``
       of ``resid``
   * - FC3
     - The bit decided on shorted inputs in the reset cycle entered the
       adder and the decimator separately.
     - blocks conv32_mid
     - No held bit. The v[n-1] branch stays off through the first cycle and
       A2 starts at zero; the model's default follows.
     - ``clkgen`` (``first_cycle_ok``), logic bench, ``tests/test_model.py``
   * - FC4
     - The whole circuit fitted g = 1.020 to 1.029, because PC and the
       series switch fell within a gate delay, and PA rose before P2 fell.
     - g above its window
     - The capture ends as CLK falls and the strobe starts 2.1 to 4.8 ns
       later; the strobe ends 27 to 41 ns before the series switch opens;
       PA follows P1D, so it rises 11 to 22 ns after P2 falls and falls 2.3
       to 4 ns after the series switch opens; the v[n-1] branch closes with
       the capture. ``adder_g`` runs with the generated phases and reads g
       1.004 to 1.016 on the schematic, and the whole circuit fits g_fit =
       1.0000 to 1.0065 over the corners and the mismatch samples.
     - ``clkgen`` (``pc_after_capture_ns``, ``pc_before_s_ns``,
       ``s_before_pa_ns``, ``p2_before_pa_ns``); ``adder_g``; ``g_fit``
       printed by the conversion benches
   * - FC5
     - The IP's switches are written at sizes other than the tg cell's, and
       the README and comments claim 3.4 kOhm for all of them.
     - false claims, settling margin at ss_cold
     - Every size in use is benched at the node it passes, and the false
       comments were corrected. Most sizes miss the plan's 5 kOhm at
       ss_cold (up to 84 kOhm for the minimum CMFB gates) while settle and
       the conversions are met, so the budget stays open.
     - ``tg``; ``signoff/pending`` (switch-sizes)
   * - FC6
     - VCMI and VCMO settled with a 6 us time constant and were 5 to 14 %
       off 20 us after the ramp; bias_start judged only the currents.
     - hides a slow common-mode start
     - A timed fast divider precharges both taps at power-up.
       ``bias_start`` prints their errors and loads the cell with copies of
       the OTA's and ncbuf's bias diodes.
     - ``bias_start`` (``vcmi_err_pct``, ``vcmo_err_pct``)
   * - FC7
     - Block benches took bias and references from ideal sources.
     - block figures in conditions the IP does not give
     - settle, ota_pm, cmfb_pm and resid take IBO, VCMI and VCMO from the
       bias cell. adder_g, ncbuf and comp run with the real clkgen, bias,
       buffer, comparator and adder switches around them.
     - the benches named
   * - FC8
     - settle could not resolve its own limit, and its DAC moved with P2.
     - the row could not fail for the right reason
     - reltol = 1e-6 with tight abstol and chgtol; DN follows P2 by 3 ns as
       P2D does.
     - ``settle``
   * - FC9
     - Clock nets run across the arrays with no wire-load estimate.
     - timing margin at ff_hot
     - 10 to 40 fF a clock net in the modulator level; the clkgen bench
       loads each output with estimated gate load plus that wire load, and
       the gap at ff_hot reads 8.8 ns.
     - ``clkgen``
   * - FC10
     - The leaf cells were written by Python scripts.
     - maintainability
     - The scripts are gone and the .sch files are the sources.
     - the build netlists the .sch files
   * - FC11
     - CI took 28.8 min on 8 cores with conv128 at 29 min of CPU.
     - costs the CI aim
     - See the README's CPU table for the present figures.
     - README
   * - CH1
     - A first-cycle gate retimed like RST would switch the v[n-1] branch
       off only after PA rose.
     - blocks conv32_mid
     - The gate (HOLDB) comes from a kit latch open only while PA is low.
     - ``clkgen`` (``first_cycle_ok``)
   * - CH2
     - A hold raised by the logic would be retimed into cycle 1.
     - blocks the conversion rows
     - The gate is made in the clock generator, and the real-number model
       in the logic bench zeroes v[n-1] only in the first cycle, so that a
       gated cycle one cycle late fails the bench.
     - logic bench

Review of the modes change
--------------------------

The plan's sections on the modes (FILT, CHOP and CH) and the drawn blocks
were reviewed before the modes were built.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - id
     - failing case
     - severity
     - fix, or the reason for none
     - covered by
   * - MD1
     - Sign-off took 184 of its 200 core-minutes, and the new configurations
       and whole-circuit devices bring it to about 210. The CPU column still
       held first estimates (conv128 20 min where 29.6 were measured).
     - breaks CI's ceiling and the 2-core margin inside 120 minutes
     - The CPU table carries measured figures. Every new or changed run is
       timed before it joins CI, and room is made by cutting the work of a
       run, never by dropping a check.
     - the README's CPU table, and the core-minutes of each CI run
   * - MD2
     - The plan let the chopper change either between the strobe and P2D or
       as SEL is retimed, one cycle apart. The first window is not idle (the
       adder still reads x, and P2 closes Cs onto the summing node), and a
       one-cycle slip leaves 1.6 % of the offset at 128 cycles and 6 % at
       32.
     - CHOP misses its purpose with no sign, and settling through a
       reversal is not checked
     - The chopper changes at SEL's instant through the same static latch,
       the logic registers c[n] one edge ahead as it does SEL, and c = +1 in
       the reset cycle. A reversal has P1 up to the strobe to settle.
     - ``clkgen`` (``clkgen_ch_window``, ``clkgen_ch_cycle``),
       ``settle_chop``, logic bench (chopper sequence and lead)
   * - MD3
     - The locked rows judge the base mode, so a chopper that exchanges the
       outputs but not the inputs (2,646 LSB12 of midscale error at 128
       cycles) passes every row, and LVS matches a schematic with the same
       slip. The model had no chopper and no offset, so the logic bench could
       not see a slip of the sequence. Only channel 0 converts, so a swapped
       channel passes.
     - a broken chopper or multiplexer passes sign-off
     - The agreement bench converts on transistors with CHOP and FILT high at
       every corner, against the model in the same modes and on inputs that
       are neither symmetric nor round. The model applies c[n] vos, and the
       logic bench checks with a large vos that CHOP removes it and that a
       one-cycle slip does not. A planted slip of the sequence is caught.
       The channel changes of the agreement bench come with the multiplexer.
     - ``agree``, ``logic_bench``, the planted fault ``logic_chop_slip``
   * - MD4
     - Leaf schematics carry estimates for routes that leave the cell (bias
       20 fF on IBO and IBB, adder 10 fF a gate, ncbuf 20 fF an output).
       Dropping every wire load of a drawn cell deletes routes that no layout
       holds.
     - optimistic figures on drawn cells
     - Estimates for routes that leave a cell move up to the modulator level
       when the cell is drawn. Only the integrator core is drawn so far, and
       its joining-net estimates already sit in the integrator and modulator
       levels. The other cells keep their estimates until they are drawn.
     - the whole-circuit benches; the modulator level
