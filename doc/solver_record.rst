Solver tolerance of the conversion runs
=======================================

The conversion benches run at reltol = 1e-4 with ngspice's usual step
control (``set xtrtol=7``). The reasons are in the design failure notes
(latched comparator and kit latch changing state in the solver at the
default tolerance). The record below checks the codes once, outside CI, at
a tolerance ten times tighter: each deck of the sign-off run of 2026-12-22
was run again by ngspice with reltol = 1e-5 and nothing else changed. The
figures come from the schematic.

.. list-table::
   :header-rows: 1

   * - bench and corner
     - codes at reltol = 1e-4 (sign-off run)
     - codes at reltol = 1e-5
     - largest difference
     - flips at 1e-5
     - CPU time at 1e-5
   * - conv32, ff_hot
     - -29458, +29458, 0
     - -29458, +29458, 0
     - 0 A2 units
     - 0
     - 17.6 min
   * - conv128, tt
     - -29487, +29487, 0
     - -29487, +29487, 0
     - 0 A2 units
     - 0
     - 54.5 min

One A2 unit is 82.7 codes at 32 cycles and 5.3 codes at 128 cycles.

Device bypass
-------------

The conversion benches now also set ``bypass=1``. In the ``signoff run`` of
2026-12-22 on the extracted core, conv32 at ff_hot gave -29458, +29458, 0 and
conv128 at tt gave -29487, +29487, 0, the codes of the table above, and a
conv32 run at ff_hot run with and without bypass side by side gave the same
three codes.

The same tighter tolerance was used on one mismatch deck of that run
(sample 4 of conv32, at tt, extracted core), whose fit residual showed a
retiming latch changing state. At reltol = 1e-4 it gave -29623, +29127, 0
with one slip; at reltol = 1e-5, -29623, +29458, 0 with none, a difference
of 4 A2 units in the +90 % code, in 18.9 minutes against 9 minutes.
