* noise-coupled first-order modulator: everything analog, with the kit buffers at the logic's edge
.subckt modulator VDD VSS VREF INP INN CLK RSTL SELL VBIT
xbias VDD VSS IBO IBB VCMI VCMO bias

xclk VDD VSS CLK V RSTQ SELQ PA PAB PC P1 P1B P1D P1DB P2 P2B DP DPB DN DNB CV1 CV1B CV0 CV0B
+ RST RSTB SA SAB CA CAB ZA ZAB SB SBB CB CBB ZB ZBB clkgen

xint VDD VSS INP INN VREF VCMI VCMO IBO OUTP OUTN P1 P1B P1D P1DB P2 P2B DP DPB DN DNB RST RSTB integrator

xadd VDD VSS INP INN OUTP OUTN VREF VCMI VCMO GP GN BUFP BUFN PA PAB P2 P2B CV1 CV1B CV0 CV0B
+ RST RSTB SA SAB CA CAB ZA ZAB SB SBB CB CBB ZB ZBB adder
xbuf VDD VSS GP GN BUFP BUFN IBB ncbuf
xcmp VDD VSS GP GN PC V VB comp

* logic edge: the logic's outputs enter and the bit leaves through kit buffers
xbr RSTL VSS VSS VDD VDD RSTQ sky130_fd_sc_hd__buf_1
xbs SELL VSS VSS VDD VDD SELQ sky130_fd_sc_hd__buf_1
xbv V VSS VSS VDD VDD VBIT sky130_fd_sc_hd__buf_1

* wire-load estimates on the joining nets
cwg1 GP VSS 5f
cwg2 GN VSS 5f
cwb1 BUFP VSS 5f
cwb2 BUFN VSS 5f
.ends
