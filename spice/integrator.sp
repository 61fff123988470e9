* integrator: folded-cascode OTA around the switched-capacitor network
.subckt integrator VDD VSS INP INN VREF VCMI VCMO IB OUTP OUTN
+ P1 P1B P1D P1DB P2 P2B DP DPB DN DNB RST RSTB
xota VDD VSS SUMP SUMN OUTP OUTN VCMO IB P1 P1B P2 P2B ota
xnet VDD VSS INP INN VREF VCMI SUMP SUMN OUTP OUTN P1 P1D P1DB P2 DP DPB DN DNB RST RSTB intcap

* wire-load estimates on the joining nets
cws1 SUMP VSS 5f
cws2 SUMN VSS 5f
cwo1 OUTP VSS 10f
cwo2 OUTN VSS 10f
.ends
