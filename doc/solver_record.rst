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
