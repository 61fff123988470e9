Comparator-gate common mode
===========================

The gate common mode is read at every strobe of the 128-cycle conversion bench (three
conversions at -90 %, +90 % and 0 of full scale, each after a channel switch) on the whole
circuit with its logic and the extracted integrator core. It is (GP + GN)/2 less VCMO, where
the strobe passes a tenth of the supply, before the comparator's kickback.

Runs of 2026-12-23, read from their folders by ``tools/gate_cm.py --read``:

- ``signoff sim signoff/neptic.toml conv128 --corner ss_cold --out build/gate_cm/ss_cold``
- ``signoff sim signoff/neptic.toml conv128 --corner ff_hot --out build/gate_cm/ff_hot``

The circuit is that of commit 310eef9, before the chopper switches were added to the integrator core.

Over a conversion the common mode moves at most 3.5 mV from its value at the
first strobe.

=======  =====  =======  =========  ==========  ===========  ==============
corner   input  strobes  first, mV  lowest, mV  highest, mV  gates, V      
=======  =====  =======  =========  ==========  ===========  ==============
ss_cold  -90 %  129      -0.6       -3.0        -0.6         0.806 to 0.809
ss_cold  +90 %  129      -0.8       -3.1        -0.8         0.806 to 0.809
ss_cold  0      129      -0.5       -2.6        -0.5         0.807 to 0.809
ff_hot   -90 %  129      -30.3      -33.8       -30.3        0.956 to 0.962
ff_hot   +90 %  129      -30.4      -33.8       -30.4        0.956 to 0.961
ff_hot   0      129      -30.4      -33.7       -30.4        0.956 to 0.961
=======  =====  =======  =========  ==========  ===========  ==============

Codes (16-bit DOUT) and the figures of the conversion bench:

=======  ========  ========  ========  ===========  ============  ============
corner   dout_neg  dout_pos  dout_mid  mid_err_lsb  offset_codes  gain_err_pct
=======  ========  ========  ========  ===========  ============  ============
ss_cold  -29476    29476     0         0            0             -0.0515     
ff_hot   -29487    29487     0         0            0             -0.0142     
=======  ========  ========  ========  ===========  ============  ============

===========  =======  =======
figure       ss_cold  ff_hot 
===========  =======  =======
cm_start_mv  2.4152   7.0103 
flips        0        0      
g_fit        1.00249  1.00238
slips        0        0      
undecided    0        0      
===========  =======  =======
