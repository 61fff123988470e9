* noise-coupled first-order modulator: everything analog, with the kit buffers at the logic's edge
.subckt modulator VDD VSS VREF INP INN CLK RSTL SELL CHL VBIT
xbias VDD VSS IBO IBB VCMI VCMO bias

xclk VDD VSS CLK V RSTQ SELQ PA PAB PC P1 P1B P1D P1DB P2 P2B DP DPB DN DNB CV1 CV1B CV0 CV0B
+ RST RSTB SA SAB CA CAB ZA ZAB SB SBB CB CBB ZB ZBB CHQ CH CHB clkgen

xint VDD VSS INP INN VREF VCMI VCMO IBO OUTP OUTN P1 P1B P1D P1DB P2 P2B DP DPB DN DNB RST RSTB CH CHB integrator

xadd VDD VSS INP INN OUTP OUTN VREF VCMI VCMO GP GN BUFP BUFN PA PAB P2 P2B CV1 CV1B CV0 CV0B
+ RST RSTB SA SAB CA CAB ZA ZAB SB SBB CB CBB ZB ZBB adder
xbuf VDD VSS GP GN BUFP BUFN IBB CH CHB ncbuf
xcmp VDD VSS GP GN PC V VB comp

* logic edge: the logic's outputs enter and the bit leaves through kit buffers
xbr RSTL VSS VSS VDD VDD RSTQ sky130_fd_sc_hd__buf_1
xbs SELL VSS VSS VDD VDD SELQ sky130_fd_sc_hd__buf_1
xbc CHL VSS VSS VDD VDD CHQ sky130_fd_sc_hd__buf_1
xbv V VSS VSS VDD VDD VBIT sky130_fd_sc_hd__buf_1

* wire-load estimates on the joining nets
cwg1 GP VSS 5f
cwg2 GN VSS 5f
cwb1 BUFP VSS 5f
cwb2 BUFN VSS 5f

* clock wire-load estimates, about 0.16 fF/um: phases to the integrator core and the adder
* run about 250 um, those to one block about 150 um, the strobe about 60 um
cwc1 P1 VSS 40f
cwc2 P1B VSS 40f
cwc3 P2 VSS 40f
cwc4 P2B VSS 40f
cwc5 RST VSS 40f
cwc6 RSTB VSS 40f
cwc7 P1D VSS 25f
cwc8 P1DB VSS 25f
cwc9 DP VSS 25f
cwc10 DPB VSS 25f
cwc11 DN VSS 25f
cwc12 DNB VSS 25f
cwc13 PA VSS 25f
cwc14 PAB VSS 25f
cwc15 CV1 VSS 25f
cwc16 CV1B VSS 25f
cwc17 CV0 VSS 25f
cwc18 CV0B VSS 25f
cwc19 SA VSS 25f
cwc20 SAB VSS 25f
cwc21 CA VSS 25f
cwc22 CAB VSS 25f
cwc23 ZA VSS 25f
cwc24 ZAB VSS 25f
cwc25 SB VSS 25f
cwc26 SBB VSS 25f
cwc27 CB VSS 25f
cwc28 CBB VSS 25f
cwc29 ZB VSS 25f
cwc30 ZBB VSS 25f
cwc31 PC VSS 10f
cwc32 CH VSS 40f
cwc33 CHB VSS 40f
.ends
