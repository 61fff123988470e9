Offsets
=======

Each mismatch sample converted 0 V once at 128 cycles, from a supply ramp with the first START
20 us after it, on the whole circuit with its logic and the extracted integrator core, at the
typical corner. The samples are those of the 32-cycle mismatch rows (fixed seeds 1 to 10). The
code is the 16-bit DOUT, and the input-referred figures scale it by 0.75 VREF / 32768 with
VREF = 0.8 V (LSB12 is 16 codes, 18.3 uV a code).

Run of 2026-12-23: ``signoff sim offsets/neptic.toml offset128 -j 4 --out build/offsets``, written by ``make offsets``.

The circuit is that of commit 0262755, with the OTA and the noise-coupling buffers chopped. With CHOP high every sample reads 0 or one code step (10.6 codes at 128 cycles) from 0.

======  ========  =====  ======  =========  =====  =====  =====  =====
sample  CHOP low  LSB12  mV      CHOP high  LSB12  mV     flips  slips
======  ========  =====  ======  =========  =====  =====  =====  =====
1       265       16.6   4.85    -11        -0.7   -0.20  0 / 0  0 / 0
2       -116      -7.2   -2.12   0          0.0    0.00   0 / 0  0 / 0
3       -296      -18.5  -5.42   0          0.0    0.00   0 / 0  0 / 0
4       222       13.9   4.06    0          0.0    0.00   0 / 0  0 / 0
5       -635      -39.7  -11.63  0          0.0    0.00   0 / 0  0 / 0
6       -42       -2.6   -0.77   0          0.0    0.00   0 / 0  0 / 0
7       519       32.4   9.50    0          0.0    0.00   0 / 0  0 / 0
8       191       11.9   3.50    0          0.0    0.00   0 / 0  0 / 0
9       307       19.2   5.62    11         0.7    0.20   0 / 0  0 / 0
10      -265      -16.6  -4.85   -11        -0.7   -0.20  0 / 0  0 / 0
======  ========  =====  ======  =========  =====  =====  =====  =====

Flips and slips are the solver-integrity counts of the conversion benches (a decision that
changed after it was taken, a cycle in which the series switches did not hand over once),
given as CHOP low / CHOP high where both ran. A code counts only where both are 0.
