* integrator: folded-cascode OTA around the switched-capacitor network
.subckt integrator VDD VSS INP INN VREF VCMI VCMO IB OUTP OUTN
+ P1 P1B P1D P1DB P2 P2B DP DPB DN DNB RST RSTB CH CHB
xota VDD VSS OIP OIN OOP OON VCMO IB P1 P1B P2 P2B ota
xnet VDD VSS INP INN VREF VCMI SUMP SUMN OUTP OUTN P1 P1D P1DB P2 DP DPB DN DNB RST RSTB
+ OIP OIN OOP OON CH CHB intcap

* wire-load estimates on the joining nets: the ota's terminals to the chopper, and the outputs.
* the routes to the ota's inputs must keep away from those to its outputs: every reversal of
* the chopper moves the charge of a capacitance between them, which follows x, onto a summing node
cws1 OIP VSS 5f
cws2 OIN VSS 5f
cwt1 OOP VSS 10f
cwt2 OON VSS 10f
cwo1 OUTP VSS 10f
cwo2 OUTN VSS 10f
.ends
