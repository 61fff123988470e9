Offset split
============

Without mismatch the loop is odd-symmetric and a conversion of 0 V reads
exactly 0. With mismatch each block adds an offset where it acts on the
loop, and the loop passes each one on with its own weight. In the adder's
terms (units of VREF, the loop equations of the plan with ab = c = g = 1)
the offsets enter as follows:

======  ===============================================  =========  ==========
offset  where it enters                                  share, 32  share, 128
======  ===============================================  =========  ==========
ox      integrator input, as u does                      0.901      0.985
ou      adder node, added to z in every cycle            0.081      0.015
oz      comparator threshold, in z                       -0.0026    -0.0001
x0      integrator state after the reset, as ab x reads  0.081      0.015
======  ===============================================  =========  ==========

The shares are the mean shift of A2/W per unit offset over inputs spread
across 16 LSB12 around 0 (``benches/offset/loop_share.py``). A code at 0 V
is 32768/0.75 times the shift, so 16 codes are one LSB12 and 18.3 uV at the
input. The OTA's offset enters both as ox and, once, as x0, because after
the reset the outputs sit at the input offset with no charge on Ci. An
offset at the comparator's gates in volts is divided by the adder's
attenuation (0.0838 at tt) and VREF to give ou or oz, so a buffer or
switch offset at the gates weighs about as much, per volt, as an offset at
the input: the noise-coupling path adds it again in every cycle.

Samples
-------

``signoff sim ... --samples N`` runs sample k (k = 1 to N) at the typical
corner with ``.option seed=k`` and ``MC_MM_SWITCH=1``, and with the
``ngbehavior=hsa`` setting of the run folder's ``.spiceinit``. ngspice takes
each device's mismatch draw as it expands the netlist, in netlist order, so
a seed gives the same draws only to decks that hold the same devices in the
same order, with the same settings. The conversion benches (conv32, conv128,
offset128) and the bench ``zero32`` of ``benches/offset/offset.toml`` hold
the same circuit and harness and differ only in their stimulus sources, so
sample k is the same circuit in each of them. The block benches (the
model's block simulations, ota_pm, settle) hold other devices, and their
sample k is another draw. Here the block benches therefore take the
sample's draws by name from the zero32 run (each transistor's ``delvto``
and each capacitor's value, from ngspice's expanded listing of the run's
own deck), with every other device nominal (``benches/offset/draws.py``,
``benches/offset/split.py``). The bias cell's resistor keeps its nominal
value there, since its mismatch sits in a model card of its own. Applied
to the OTA of the integrator bench, the draws of samples 4 and 5 give
5.44 and -13.59 mV between the summing nodes, where the whole circuit
reads 5.56 and -13.41 mV.

Adding devices to the circuit (the chopper switches, for example) changes
every sample's draws, and so does redrawing a cell, whose extracted devices
then come out in another order. The figures below hold for the circuit of
commit 310eef9.

Offsets on the two worst samples
--------------------------------

A 32-cycle conversion of 0 V on the 10 samples read, in order, -165, 165,
0, -827, 827, -496, -165, 165, -331 and -165 codes. At 32 cycles the code
moves in steps of 165.5, so samples 4 and 5 are the worst, at 51.7 LSB12
(15.1 mV) each. The table gives each block's offset on those two samples,
with the code at 0 V that it gives through the shares above at 32 and at
128 cycles. Offsets marked ox are at the integrator input, ou and oz at the
comparator's gates (per cycle for ou).

================================  =========  ========  =========  ========  ========  =========  =======
block                             sample 4   code, 32  code, 128  sample 5  code, 32  code, 128  CHOP
================================  =========  ========  =========  ========  ========  =========  =======
OTA, whole (ox)                   -5.98 mV   -361      -334       14.57 mV  878       815        removes
OTA input pair                    -3.02 mV                        14.63 mV                       removes
OTA sinks (CMFB-driven)           -1.60 mV                        0.27 mV                        removes
OTA mirror sources, tail          -0.90 mV                        -0.62 mV                       removes
OTA cascodes, references          -0.47 mV                        0.28 mV                        removes
OTA CMFB switches, capacitors     0.00 mV                         0.00 mV                        removes
noise-coupling buffers (ou)       -10.23 mV  -539      -103       -0.59 mV  -31       -6         leaves
adder switches, capacitors (ou)   -0.26 mV   -14       -3         -0.48 mV  -25       -5         leaves
intcap switches, capacitors (ox)  -0.02 mV   -1.5      -1.3       -0.03 mV  -1.3      -1.5       leaves
comparator threshold (oz)         -4.45 mV   8         0.3        4.74 mV   -8        -0.3       leaves
kickback and clkgen (ou)          0.04 mV    2         0.4        -0.03 mV  -2        -0.3       leaves
bias cell                         0.00 mV    0         0          0.00 mV   0         0          leaves
sum                                          -905      -440                 811       802
whole circuit (zero32)                       -827                           827
================================  =========  ========  =========  ========  ========  =========  =======

The OTA's parts add up to its total within 0.1 mV. The sums agree with the whole circuit within
half a 32-cycle step (83 codes). A fit of the loop equations to the whole
circuit's node record (``benches/offset/insitu.py``) gives the same split:
integrator input -5.93 and 14.50 mV, of which the summing nodes show 5.56
and -13.41 mV, adder node -9.85 and -1.09 mV, and a code sum of -872 and
804.

Runs
----

All runs are at the typical corner on 2026-12-23, on the circuit of commit
310eef9 built into a copy of the tree, with the schematic netlists of every
cell except the OTA and intcap, which are extracted from their layout.

- ``signoff sim benches/offset/offset.toml zero32 --corner tt --samples 10
  -j 2 --out /tmp/runs/C-zero32mc``: the codes of the 10 samples and their
  node records.
- ``python3 benches/offset/insitu.py RUN/spec/zero32/tt_sample_N``: the
  fit of the loop equations to the node record of samples 4 and 5.
- ``python3 benches/offset/split.py RUN/spec/zero32/tt_sample_N
  /tmp/runs/C-splitN`` (N = 4, 5): the block offsets with the sample's
  draws.
- ``python3 benches/offset/shares.py /tmp/runs/C-splitN/split.json``: the
  codes of the table, with the shares of ``benches/offset/loop_share.py``.

``split.py`` runs the model's integrator deck with u = 0 and alternating
bits (the OTA, intcap and bias cell each alone, the OTA's parts alone), the
model's comparator-ramp deck, and a copy of the adder's deck at u = 0 with
x held (``benches/offset/adder_zero.sp``) for the adder, buffers,
comparator, clock generator and bias each alone. The adder-node offset is
the change of the gate voltage's step from cycle 1 to cycle 4, divided by
three.

Conclusion
----------

On sample 5 the OTA makes the whole offset, almost all of it from its
input pair (878 of 811 codes, with 56 taken back by the buffers and the
adder), and CHOP removes it. On sample 4 the noise-coupling buffers make
most of it at 32 cycles: 539 of 905 codes come from a 10.2 mV difference
between the offsets of the two ncbuf halves, which enters the stored error
at every capture, and the OTA gives 361. CHOP leaves the buffers' share, so sample 4 would still read
about -544 codes (34 LSB12, 10 mV) at 32 cycles and -106 codes (6.6 LSB12)
at 128 cycles. The switches of intcap and the adder, the comparator's
threshold and the bias give at most 25 codes each at 32 cycles on these
samples. What the chopper switches inject is not in these figures.

A buffer offset that changes sign with c[n] enters the loop as c[n] ou,
and the loop equations give it a share of 0.0027 at 32 cycles and 0.0001
at 128 (against 0.081 and 0.015), as for the OTA. Exchanging the two
buffers' inputs and outputs with the OTA's chopper would remove their part
too. That has been checked in the loop equations only.
