* neptic: the modulator with its control and decimation logic in d_cosim
* the deck defines the model neptic_logic (d_cosim, simulation="ivlng") with the compiled neptic_ctrl
.subckt neptic VDD VSS VREF INP INN CLK RST_N START FAST FILT CHOP
+ D15 D14 D13 D12 D11 D10 D9 D8 D7 D6 D5 D4 D3 D2 D1 D0 DRDY BUSY OVR
xmod VDD VSS VREF INP INN CLK RSTL SELL CHL VBIT modulator

* bridges at VDD/2; their delays are set, since the default of 1 ns would shift the logic
ain [CLK RST_N START FAST FILT CHOP VBIT] [dclk drst_n dstart dfast dfilt dchop dbit] neptic_in
.model neptic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* digital nets get names of their own: SPICE names ignore case, so d15 would be the port D15
alogic [dclk drst_n dstart dfast dfilt dchop dbit]
+ [drstl dsel dchl q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 ddrdy dbusy dovr] neptic_logic

aout [drstl dsel dchl q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 ddrdy dbusy dovr]
+ [RSTL SELL CHL D15 D14 D13 D12 D11 D10 D9 D8 D7 D6 D5 D4 D3 D2 D1 D0 DRDY BUSY OVR] neptic_out
.model neptic_out dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n
.ends
