Crossings
=========

Run of 2026-12-22 by ``make crossings`` (tools/crossings.py, which writes this file), on the
schematics of the leaf cells and the extracted integrator core, as signoff/neptic.toml lists
them. Each block's shortest bench ran once at each of these corners:

==========  ================================================
corner      process, supply, temperature, passives          
==========  ================================================
ss_cold     ss, 1.62 V, -40 C, resistors and capacitors high
ss_cold_hv  ss, 1.98 V, -40 C, resistors and capacitors high
ff_hot_lv   ff, 1.62 V, 125 C, resistors and capacitors low 
ss_rc_low   ss, 1.62 V, -40 C, resistors and capacitors low 
ff_rc_high  ff, 1.98 V, 125 C, resistors and capacitors high
==========  ================================================

tg
--

====================  =========  ==========  =========  =========  ==========
figure                ss_cold    ss_cold_hv  ff_hot_lv  ss_rc_low  ff_rc_high
====================  =========  ==========  =========  =========  ==========
ron_capture_kohm      7.618      2.201       2.146      7.618      1.279     
ron_cmfb_out_kohm     84.28      25.1        19.23      84.28      11.46     
ron_cmfb_ref_kohm     84.28      25.1        19.23      84.28      13.95     
ron_input_kohm        5.668      1.384       2.179      5.668      1.309     
ron_ota_x_kohm        16.69      4.789       4.454      16.69      2.884     
ron_out_join_kohm     7.618      2.201       2.146      7.618      1.395     
ron_plate_join_kohm   7.618      1.439       1.55       7.618      0.8884    
ron_pre_supply_kohm   0.3335     0.2098      0.3073     0.3335     0.2324    
ron_pre_vcmi_kohm     4.192      2.753       5.835      4.192      4.266     
ron_pre_vcmo_kohm     23.21      6.997       12.95      23.21      7.677     
ron_series_gate_kohm  16.69      4.789       4.454      16.69      2.639     
ron_series_node_kohm  7.617      1.96        1.852      7.617      0.9935    
ron_tg_cell_kohm      3.37       1.006       1.037      3.37       0.6869    
ron_vcmi_cv_kohm      1.511      1.08        1.582      1.511      1.251     
ron_vcmi_kick_kohm    1.203e+04  16.46       60.87      1.203e+04  4.361     
ron_vcmi_kohm         1.979      1.241       1.924      1.979      1.407     
ron_vcmo_reset_kohm   16.63      2.872       2.859      16.63      1.711     
ron_vref_cv_kohm      16.26      1.688       2.785      16.26      1.411     
ron_vref_dac_kohm     6.947      0.7556      1.363      6.947      0.6979    
ron_vss_cv_kohm       0.9395     0.8145      1.12       0.9395     0.9867    
ron_vss_dac_kohm      1.016      0.8434      1.215      1.016      1.039     
====================  =========  ==========  =========  =========  ==========

bias_start
----------

============  =========  ==========  =========  =========  ==========
figure        ss_cold    ss_cold_hv  ff_hot_lv  ss_rc_low  ff_rc_high
============  =========  ==========  =========  =========  ==========
err_pct       0.0001408  6.295e-05   4.235e-05  0.000207   4.422e-05 
ibb_ua        1.416      1.588       2.842      1.932      2.261     
ibo_ua        3.55       3.982       7.083      4.843      5.636     
itotal_ua     7.242      8.372       13.29      9.801      10.89     
vcmi_err_pct  0.03074    0.02717     0.005951   0.002272   0.1403    
vcmi_v        0.405      0.495       0.405      0.405      0.495     
vcmo_err_pct  0.01933    0.01713     0.003716   0.001432   0.0944    
vcmo_v        0.81       0.99        0.81       0.81       0.9899    
============  =========  ==========  =========  =========  ==========

Row: schematic bias: worst output current's distance from its final value 20 us after a 10 us supply ramp from 0 V. Limit at most 1 %, worst 0.00020703 at ss_rc_low: met on the schematic.

clkgen
------

===================  =======  ==========  =========  =========  ==========
figure               ss_cold  ss_cold_hv  ff_hot_lv  ss_rc_low  ff_rc_high
===================  =======  ==========  =========  =========  ==========
edge_max_ns          2.512    1.49        1.535      3.433      1.22      
first_cycle_ok       1        1           1          1          1         
gap_max_ns           18.33    14.4        8.847      12.09      14.49     
gap_min_ns           18.06    14.23       8.679      11.85      14.31     
idd_ua               4.622    5.853       5.272      3.986      12.17     
logic_ok             1        1           1          1          1         
p1d_lag_ns           4.654    3.604       2.857      2.992      4.119     
p2_before_pa_ns      21.91    17.44       11.05      14.01      18.03     
p2d_lag_ns           3.404    2.859       2.046      1.736      3.45      
pc_after_capture_ns  4.771    3.697       1.966      2.796      3.679     
pc_before_s_ns       40.95    36.12       29.96      27.02      44.73     
pc_ok                1        1           1          1          1         
retime_ok            1        1           1          1          1         
s_before_pa_ns       3.94     3.178       2.453      2.262      3.828     
strobe_lead_ns       48.35    43          36.02      30.86      54.61     
strobe_ns            9.025    7.801       6.965      5.475      10.55     
===================  =======  ==========  =========  =========  ==========

comp
----

============  =======  ==========  =========  =========  ==========
figure        ss_cold  ss_cold_hv  ff_hot_lv  ss_rc_low  ff_rc_high
============  =======  ==========  =========  =========  ==========
gate_cm_v     0.8081   0.9761      0.7972     0.8078     0.9649    
kick_diff_mv  11.97    15.82       13.78      11.89      17.84     
kick_mv       38.85    50.12       50.12      36         67.03     
q_ok          1        1           1          1          1         
t_decide_ns   2.45     0.7263      0.9826     2.467      0.5936    
t_fall_ns     2.311    0.6281      0.8613     2.343      0.5092    
t_rise_ns     2.45     0.7263      0.9826     2.467      0.5936    
vcmo_v        0.8098   0.99        0.8075     0.8099     0.9866    
vin_min_mv    1.063    1.045       0.9437     0.9718     1.042     
============  =======  ==========  =========  =========  ==========

ncbuf
-----

==========  =======  ==========  =========  =========  ==========
figure      ss_cold  ss_cold_hv  ff_hot_lv  ss_rc_low  ff_rc_high
==========  =======  ==========  =========  =========  ==========
a0_db       66.71    67.77       65.7       67.44      64.75     
g_buf       0.9995   0.9996      0.9995     0.9996     0.9994    
g_buf_min   0.9995   0.9996      0.9994     0.9995     0.9994    
ibuf_ua     7.905    9.177       16.39      10.73      13.43     
pm_deg      84.04    82.7        75.39      81.73      82.76     
pm_min_deg  78.41    73.75       67.3       77.38      73.88     
settle_ns   374.8    314.2       189.4      220.6      224.3     
ugf_mhz     3.47     4.533       6.472      5.661      4.715     
==========  =======  ==========  =========  =========  ==========

adder_g
-------

===============  =======  ==========  =========  =========  ==========
figure           ss_cold  ss_cold_hv  ff_hot_lv  ss_rc_low  ff_rc_high
===============  =======  ==========  =========  =========  ==========
attenuation      0.08845  0.08693     0.08005    0.08168    0.08719   
capture_gain     1.004    1.007       1.013      1.005      1.008     
capture_kick_mv  0        0           -0.0001    0          0         
capture_lead_ns  5.631    4.199       2.395      3.668      4.001     
g_a              1.004    1.002       1.011      1.005      1.007     
g_b              1.006    1.012       1.021      1.009      1.013     
g_b_again        1.004    1.004       1.011      1.005      1.007     
gate_drift_pct   7.81     15.62       22.04      8.347      22.64     
gate_step_mv     -0.2172  -0.1977     -0.0603    -0.3628    -0.0767   
kick_buf_mv      5.159    4.645       6.301      5.759      8.433     
kick_gate_mv     26.19    22.17       17.29      25.12      17.38     
phases_ok        1        1           1          1          1         
series_lag_ns    38.08    34.57       28.48      24.13      43.66     
weight_v         1        1.011       1          1          1.001     
weight_x         2.479    2.494       2.551      2.55       2.482     
===============  =======  ==========  =========  =========  ==========

settle
------

========  ========  ==========  =========  =========  ==========
figure    ss_cold   ss_cold_hv  ff_hot_lv  ss_rc_low  ff_rc_high
========  ========  ==========  =========  =========  ==========
err_pct   0.007043  0.0007924   0.002861   0.0001444  0.0004865 
x_step_v  0.5552    0.5553      0.5522     0.5539     0.555     
========  ========  ==========  =========  =========  ==========

Row: extracted integrator (ota and intcap), from the state after reset: error of the worst full-scale charge packet 400 ns after the integrating phase opens, as a share of its final step. Limit at most 0.025 %, worst 0.0070427 at ss_cold: met on the schematic.

resid
-----

==========  =======  ==========  =========  =========  ==========
figure      ss_cold  ss_cold_hv  ff_hot_lv  ss_rc_low  ff_rc_high
==========  =======  ==========  =========  =========  ==========
residue_mv  0.263    0.2369      0.5418     0.3413     0.2957    
==========  =======  ==========  =========  =========  ==========

ota_pm
------

===========  ========  ==========  =========  =========  ==========
figure       ss_cold   ss_cold_hv  ff_hot_lv  ss_rc_low  ff_rc_high
===========  ========  ==========  =========  =========  ==========
fc_mhz       8.085     8.967       9.583      10.94      8.405     
gain_db      64.28     66.17       52.82      64.66      60.96     
itotal_ua    15.27     17.26       30.94      20.82      24.78     
op_check_mv  0.001302  0.001636    0.001989   0.001175   0.001464  
pm_deg       90.18     88.55       89.3       90.17      88.82     
===========  ========  ==========  =========  =========  ==========

Row: extracted OTA in its integrating phase, with the integrator's feedback network and loads: phase margin of the differential loop. Limit at least 60 deg, worst 88.547 at ss_cold_hv: met on the schematic.

cmfb_pm
-------

===========  ========  ==========  =========  =========  ==========
figure       ss_cold   ss_cold_hv  ff_hot_lv  ss_rc_low  ff_rc_high
===========  ========  ==========  =========  =========  ==========
fc_mhz       5.562     6.15        6.978      6.669      6.324     
itotal_ua    15.27     17.26       30.94      20.82      24.78     
loop_dc_db   39.11     41.19       36.94      36.38      41.21     
op_check_mv  0.001302  0.001636    0.001988   0.001175   0.001458  
pm_deg       85.86     85.81       86.86      86.41      86.03     
===========  ========  ==========  =========  =========  ==========

Row: the same OTA and phase: phase margin of the common-mode feedback loop. Limit at least 45 deg, worst 85.807 at ss_cold_hv: met on the schematic.

The Row lines quote the table of ``signoff sim``, which words the verdict of every
simulation run as met on the schematic. Every bench that holds ota or intcap ran on their
extracted netlists all the same, as in the sign-off run.
