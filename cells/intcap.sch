v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -100 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -60 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -20 0 0 {name=p3 lab=INP}
C {ipin.sym} -400 20 0 0 {name=p4 lab=INN}
C {ipin.sym} -400 60 0 0 {name=p5 lab=VREF}
C {ipin.sym} -400 100 0 0 {name=p6 lab=VCMI}
C {iopin.sym} -400 180 0 0 {name=p8 lab=SUMP}
C {iopin.sym} -400 220 0 0 {name=p9 lab=SUMN}
C {iopin.sym} -400 260 0 0 {name=p10 lab=OUTP}
C {iopin.sym} -400 300 0 0 {name=p11 lab=OUTN}
C {ipin.sym} -400 340 0 0 {name=p12 lab=P1}
C {ipin.sym} -400 380 0 0 {name=p13 lab=P1D}
C {ipin.sym} -400 420 0 0 {name=p14 lab=P1DB}
C {ipin.sym} -400 460 0 0 {name=p15 lab=P2}
C {ipin.sym} -400 500 0 0 {name=p16 lab=DP}
C {ipin.sym} -400 540 0 0 {name=p17 lab=DPB}
C {ipin.sym} -400 580 0 0 {name=p18 lab=DN}
C {ipin.sym} -400 620 0 0 {name=p19 lab=DNB}
C {ipin.sym} -400 660 0 0 {name=p20 lab=RST}
C {ipin.sym} -400 700 0 0 {name=p21 lab=RSTB}
C {iopin.sym} -400 740 0 0 {name=p22 lab=OIP}
C {iopin.sym} -400 780 0 0 {name=p23 lab=OIN}
C {iopin.sym} -400 820 0 0 {name=p24 lab=OOP}
C {iopin.sym} -400 860 0 0 {name=p25 lab=OON}
C {ipin.sym} -400 900 0 0 {name=p26 lab=CH}
C {ipin.sym} -400 940 0 0 {name=p27 lab=CHB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1440 200 0 0 {name=MIPN L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1460 170 0 0 {name=l9 lab=BP}
C {lab_pin.sym} 1420 200 0 1 {name=l10 lab=P1D}
C {lab_pin.sym} 1460 230 0 0 {name=l11 lab=INP}
C {lab_pin.sym} 1460 200 0 0 {name=l12 lab=VSS}
T {input tg, 0.1 to 0.7 V} 1400 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 200 0 0 {name=MIPP L=0.35 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 230 0 0 {name=l13 lab=INP}
C {lab_pin.sym} 1780 200 0 1 {name=l14 lab=P1DB}
C {lab_pin.sym} 1820 170 0 0 {name=l15 lab=BP}
C {lab_pin.sym} 1820 200 0 0 {name=l16 lab=VDD}
T {input tg, 0.1 to 0.7 V} 1760 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 460 0 0 {name=MINN L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 430 0 0 {name=l17 lab=BN}
C {lab_pin.sym} -20 460 0 1 {name=l18 lab=P1D}
C {lab_pin.sym} 20 490 0 0 {name=l19 lab=INN}
C {lab_pin.sym} 20 460 0 0 {name=l20 lab=VSS}
T {input tg, 0.1 to 0.7 V} -40 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 360 460 0 0 {name=MINP L=0.35 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 380 490 0 0 {name=l21 lab=INN}
C {lab_pin.sym} 340 460 0 1 {name=l22 lab=P1DB}
C {lab_pin.sym} 380 430 0 0 {name=l23 lab=BN}
C {lab_pin.sym} 380 460 0 0 {name=l24 lab=VDD}
T {input tg, 0.1 to 0.7 V} 320 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 460 0 0 {name=MRPN L=0.15 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 430 0 0 {name=l25 lab=BP}
C {lab_pin.sym} 700 460 0 1 {name=l26 lab=DP}
C {lab_pin.sym} 740 490 0 0 {name=l27 lab=VREF}
C {lab_pin.sym} 740 460 0 0 {name=l28 lab=VSS}
T {low-Vt tg on VREF, 7 kOhm at ss_cold (tg bench), settles the dac packet well within p2} 680 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1080 460 0 0 {name=MRPP L=0.35 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1100 490 0 0 {name=l29 lab=VREF}
C {lab_pin.sym} 1060 460 0 1 {name=l30 lab=DPB}
C {lab_pin.sym} 1100 430 0 0 {name=l31 lab=BP}
C {lab_pin.sym} 1100 460 0 0 {name=l32 lab=VDD}
T {low-Vt tg on VREF, 7 kOhm at ss_cold (tg bench), settles the dac packet well within p2} 1040 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1440 460 0 0 {name=MRNN L=0.15 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1460 430 0 0 {name=l33 lab=BN}
C {lab_pin.sym} 1420 460 0 1 {name=l34 lab=DN}
C {lab_pin.sym} 1460 490 0 0 {name=l35 lab=VREF}
C {lab_pin.sym} 1460 460 0 0 {name=l36 lab=VSS}
T {low-Vt tg on VREF} 1400 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 460 0 0 {name=MRNP L=0.35 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 490 0 0 {name=l37 lab=VREF}
C {lab_pin.sym} 1780 460 0 1 {name=l38 lab=DNB}
C {lab_pin.sym} 1820 430 0 0 {name=l39 lab=BN}
C {lab_pin.sym} 1820 460 0 0 {name=l40 lab=VDD}
T {low-Vt tg on VREF} 1760 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 720 0 0 {name=MGP L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 690 0 0 {name=l41 lab=BP}
C {lab_pin.sym} -20 720 0 1 {name=l42 lab=DN}
C {lab_pin.sym} 20 750 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} 20 720 0 0 {name=l44 lab=VSS}
T {nmos to ground is enough} -40 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 720 0 0 {name=MGN L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 690 0 0 {name=l45 lab=BN}
C {lab_pin.sym} 340 720 0 1 {name=l46 lab=DP}
C {lab_pin.sym} 380 750 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 380 720 0 0 {name=l48 lab=VSS}
T {nmos to ground is enough} 320 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 720 0 0 {name=MCP L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 690 0 0 {name=l49 lab=TP}
C {lab_pin.sym} 700 720 0 1 {name=l50 lab=P1}
C {lab_pin.sym} 740 750 0 0 {name=l51 lab=VCMI}
C {lab_pin.sym} 740 720 0 0 {name=l52 lab=VSS}
T {nmos, VCMI stays near 0.45 V} 680 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 720 0 0 {name=MCN L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 690 0 0 {name=l53 lab=TN}
C {lab_pin.sym} 1060 720 0 1 {name=l54 lab=P1}
C {lab_pin.sym} 1100 750 0 0 {name=l55 lab=VCMI}
C {lab_pin.sym} 1100 720 0 0 {name=l56 lab=VSS}
T {nmos, VCMI stays near 0.45 V} 1040 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 720 0 0 {name=MTP L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 690 0 0 {name=l57 lab=TP}
C {lab_pin.sym} 1420 720 0 1 {name=l58 lab=P2}
C {lab_pin.sym} 1460 750 0 0 {name=l59 lab=SUMN}
C {lab_pin.sym} 1460 720 0 0 {name=l60 lab=VSS}
T {nmos, the summing node stays near VCMI} 1400 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 720 0 0 {name=MTN L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 690 0 0 {name=l61 lab=TN}
C {lab_pin.sym} 1780 720 0 1 {name=l62 lab=P2}
C {lab_pin.sym} 1820 750 0 0 {name=l63 lab=SUMP}
C {lab_pin.sym} 1820 720 0 0 {name=l64 lab=VSS}
T {nmos, the summing node stays near VCMI} 1760 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 980 0 0 {name=MZSP L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 950 0 0 {name=l65 lab=SUMP}
C {lab_pin.sym} -20 980 0 1 {name=l66 lab=RST}
C {lab_pin.sym} 20 1010 0 0 {name=l67 lab=VCMI}
C {lab_pin.sym} 20 980 0 0 {name=l68 lab=VSS}
T {reset of the summing node to VCMI} -40 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 980 0 0 {name=MZSN L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 950 0 0 {name=l69 lab=SUMN}
C {lab_pin.sym} 340 980 0 1 {name=l70 lab=RST}
C {lab_pin.sym} 380 1010 0 0 {name=l71 lab=VCMI}
C {lab_pin.sym} 380 980 0 0 {name=l72 lab=VSS}
T {reset of the summing node to VCMI} 320 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 980 0 0 {name=MZON L=0.15 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 950 0 0 {name=l73 lab=OUTP}
C {lab_pin.sym} 700 980 0 1 {name=l74 lab=RST}
C {lab_pin.sym} 740 1010 0 0 {name=l75 lab=OUTN}
C {lab_pin.sym} 740 980 0 0 {name=l76 lab=VSS}
T {low-Vt tg joins the output plates; the ota's own cmfb keeps their common mode, so no dc flows into vcmo while idle} 680 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1080 980 0 0 {name=MZOP L=0.35 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1100 1010 0 0 {name=l77 lab=OUTN}
C {lab_pin.sym} 1060 980 0 1 {name=l78 lab=RSTB}
C {lab_pin.sym} 1100 950 0 0 {name=l79 lab=OUTP}
C {lab_pin.sym} 1100 980 0 0 {name=l80 lab=VDD}
T {low-Vt tg, as above} 1040 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1240 0 0 {name=CSP1 model=cap_mim_m3_1 W=6.9 L=6.9 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 1210 0 0 {name=l105 lab=TP}
C {lab_pin.sym} 0 1270 0 0 {name=l106 lab=BP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 120 1240 0 0 {name=CSP2 model=cap_mim_m3_1 W=6.9 L=6.9 MF=1 spiceprefix=X}
C {lab_pin.sym} 120 1210 0 0 {name=l107 lab=TP}
C {lab_pin.sym} 120 1270 0 0 {name=l108 lab=BP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 1240 0 0 {name=CSP3 model=cap_mim_m3_1 W=6.9 L=6.9 MF=1 spiceprefix=X}
C {lab_pin.sym} 240 1210 0 0 {name=l109 lab=TP}
C {lab_pin.sym} 240 1270 0 0 {name=l110 lab=BP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 1240 0 0 {name=CSP4 model=cap_mim_m3_1 W=6.9 L=6.9 MF=1 spiceprefix=X}
C {lab_pin.sym} 360 1210 0 0 {name=l111 lab=TP}
C {lab_pin.sym} 360 1270 0 0 {name=l112 lab=BP}
T {Cs as 4 units of 0.1 pF, top plate on the summing side. Cs and Ci share one unit size, so Cs/Ci is 0.4 exactly} -40 1300 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 1240 0 0 {name=CSN1 model=cap_mim_m3_1 W=6.9 L=6.9 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 1210 0 0 {name=l113 lab=TN}
C {lab_pin.sym} 1600 1270 0 0 {name=l114 lab=BN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1720 1240 0 0 {name=CSN2 model=cap_mim_m3_1 W=6.9 L=6.9 MF=1 spiceprefix=X}
C {lab_pin.sym} 1720 1210 0 0 {name=l115 lab=TN}
C {lab_pin.sym} 1720 1270 0 0 {name=l116 lab=BN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1840 1240 0 0 {name=CSN3 model=cap_mim_m3_1 W=6.9 L=6.9 MF=1 spiceprefix=X}
C {lab_pin.sym} 1840 1210 0 0 {name=l117 lab=TN}
C {lab_pin.sym} 1840 1270 0 0 {name=l118 lab=BN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1960 1240 0 0 {name=CSN4 model=cap_mim_m3_1 W=6.9 L=6.9 MF=1 spiceprefix=X}
C {lab_pin.sym} 1960 1210 0 0 {name=l119 lab=TN}
C {lab_pin.sym} 1960 1270 0 0 {name=l120 lab=BN}
T {Cs, as above} 1560 1300 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1500 0 0 {name=CIP1 model=cap_mim_m3_1 W=6.9 L=6.9 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 1470 0 0 {name=l121 lab=SUMN}
C {lab_pin.sym} 0 1530 0 0 {name=l122 lab=OUTP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 120 1500 0 0 {name=CIP2 model=cap_mim_m3_1 W=6.9 L=6.9 MF=1 spiceprefix=X}
C {lab_pin.sym} 120 1470 0 0 {name=l123 lab=SUMN}
C {lab_pin.sym} 120 1530 0 0 {name=l124 lab=OUTP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 1500 0 0 {name=CIP3 model=cap_mim_m3_1 W=6.9 L=6.9 MF=1 spiceprefix=X}
C {lab_pin.sym} 240 1470 0 0 {name=l125 lab=SUMN}
C {lab_pin.sym} 240 1530 0 0 {name=l126 lab=OUTP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 1500 0 0 {name=CIP4 model=cap_mim_m3_1 W=6.9 L=6.9 MF=1 spiceprefix=X}
C {lab_pin.sym} 360 1470 0 0 {name=l127 lab=SUMN}
C {lab_pin.sym} 360 1530 0 0 {name=l128 lab=OUTP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 1500 0 0 {name=CIP5 model=cap_mim_m3_1 W=6.9 L=6.9 MF=1 spiceprefix=X}
C {lab_pin.sym} 480 1470 0 0 {name=l129 lab=SUMN}
C {lab_pin.sym} 480 1530 0 0 {name=l130 lab=OUTP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 1500 0 0 {name=CIP6 model=cap_mim_m3_1 W=6.9 L=6.9 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 1470 0 0 {name=l131 lab=SUMN}
C {lab_pin.sym} 600 1530 0 0 {name=l132 lab=OUTP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 1500 0 0 {name=CIP7 model=cap_mim_m3_1 W=6.9 L=6.9 MF=1 spiceprefix=X}
C {lab_pin.sym} 720 1470 0 0 {name=l133 lab=SUMN}
C {lab_pin.sym} 720 1530 0 0 {name=l134 lab=OUTP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 1500 0 0 {name=CIP8 model=cap_mim_m3_1 W=6.9 L=6.9 MF=1 spiceprefix=X}
C {lab_pin.sym} 840 1470 0 0 {name=l135 lab=SUMN}
C {lab_pin.sym} 840 1530 0 0 {name=l136 lab=OUTP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 1500 0 0 {name=CIP9 model=cap_mim_m3_1 W=6.9 L=6.9 MF=1 spiceprefix=X}
C {lab_pin.sym} 960 1470 0 0 {name=l137 lab=SUMN}
C {lab_pin.sym} 960 1530 0 0 {name=l138 lab=OUTP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1080 1500 0 0 {name=CIP10 model=cap_mim_m3_1 W=6.9 L=6.9 MF=1 spiceprefix=X}
C {lab_pin.sym} 1080 1470 0 0 {name=l139 lab=SUMN}
C {lab_pin.sym} 1080 1530 0 0 {name=l140 lab=OUTP}
T {Ci as 10 units of 0.1 pF, top plate on the summing node} -40 1560 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1760 0 0 {name=CIN1 model=cap_mim_m3_1 W=6.9 L=6.9 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 1730 0 0 {name=l141 lab=SUMP}
C {lab_pin.sym} 0 1790 0 0 {name=l142 lab=OUTN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 120 1760 0 0 {name=CIN2 model=cap_mim_m3_1 W=6.9 L=6.9 MF=1 spiceprefix=X}
C {lab_pin.sym} 120 1730 0 0 {name=l143 lab=SUMP}
C {lab_pin.sym} 120 1790 0 0 {name=l144 lab=OUTN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 1760 0 0 {name=CIN3 model=cap_mim_m3_1 W=6.9 L=6.9 MF=1 spiceprefix=X}
C {lab_pin.sym} 240 1730 0 0 {name=l145 lab=SUMP}
C {lab_pin.sym} 240 1790 0 0 {name=l146 lab=OUTN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 1760 0 0 {name=CIN4 model=cap_mim_m3_1 W=6.9 L=6.9 MF=1 spiceprefix=X}
C {lab_pin.sym} 360 1730 0 0 {name=l147 lab=SUMP}
C {lab_pin.sym} 360 1790 0 0 {name=l148 lab=OUTN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 1760 0 0 {name=CIN5 model=cap_mim_m3_1 W=6.9 L=6.9 MF=1 spiceprefix=X}
C {lab_pin.sym} 480 1730 0 0 {name=l149 lab=SUMP}
C {lab_pin.sym} 480 1790 0 0 {name=l150 lab=OUTN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 1760 0 0 {name=CIN6 model=cap_mim_m3_1 W=6.9 L=6.9 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 1730 0 0 {name=l151 lab=SUMP}
C {lab_pin.sym} 600 1790 0 0 {name=l152 lab=OUTN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 1760 0 0 {name=CIN7 model=cap_mim_m3_1 W=6.9 L=6.9 MF=1 spiceprefix=X}
C {lab_pin.sym} 720 1730 0 0 {name=l153 lab=SUMP}
C {lab_pin.sym} 720 1790 0 0 {name=l154 lab=OUTN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 1760 0 0 {name=CIN8 model=cap_mim_m3_1 W=6.9 L=6.9 MF=1 spiceprefix=X}
C {lab_pin.sym} 840 1730 0 0 {name=l155 lab=SUMP}
C {lab_pin.sym} 840 1790 0 0 {name=l156 lab=OUTN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 1760 0 0 {name=CIN9 model=cap_mim_m3_1 W=6.9 L=6.9 MF=1 spiceprefix=X}
C {lab_pin.sym} 960 1730 0 0 {name=l157 lab=SUMP}
C {lab_pin.sym} 960 1790 0 0 {name=l158 lab=OUTN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1080 1760 0 0 {name=CIN10 model=cap_mim_m3_1 W=6.9 L=6.9 MF=1 spiceprefix=X}
C {lab_pin.sym} 1080 1730 0 0 {name=l159 lab=SUMP}
C {lab_pin.sym} 1080 1790 0 0 {name=l160 lab=OUTN}
T {Ci, as above} -40 1820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 2100 0 0 {name=MHIPN L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 2070 0 0 {name=l161 lab=SUMP}
C {lab_pin.sym} -20 2100 0 1 {name=l162 lab=CHB}
C {lab_pin.sym} 20 2130 0 0 {name=l163 lab=OIP}
C {lab_pin.sym} 20 2100 0 0 {name=l164 lab=VSS}
T {input chopper, straight: low-Vt tg on the summing node, the input size (5.7 kOhm at ss_cold over 0.1 to 0.7 V, tg bench); it drives only the ota's input gates, and a small switch keeps the charge it moves at each reversal small} -40 2160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 2100 0 0 {name=MHIPP L=0.35 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 2070 0 0 {name=l165 lab=OIP}
C {lab_pin.sym} 700 2100 0 1 {name=l166 lab=CH}
C {lab_pin.sym} 740 2130 0 0 {name=l167 lab=SUMP}
C {lab_pin.sym} 740 2100 0 0 {name=l168 lab=VDD}
T {input chopper, straight} 680 2160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1440 2100 0 0 {name=MHINN L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1460 2070 0 0 {name=l169 lab=SUMN}
C {lab_pin.sym} 1420 2100 0 1 {name=l170 lab=CHB}
C {lab_pin.sym} 1460 2130 0 0 {name=l171 lab=OIN}
C {lab_pin.sym} 1460 2100 0 0 {name=l172 lab=VSS}
T {input chopper, straight} 1400 2160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2160 2100 0 0 {name=MHINP L=0.35 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2180 2070 0 0 {name=l173 lab=OIN}
C {lab_pin.sym} 2140 2100 0 1 {name=l174 lab=CH}
C {lab_pin.sym} 2180 2130 0 0 {name=l175 lab=SUMN}
C {lab_pin.sym} 2180 2100 0 0 {name=l176 lab=VDD}
T {input chopper, straight} 2120 2160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 2460 0 0 {name=MHXPN L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 2430 0 0 {name=l177 lab=SUMP}
C {lab_pin.sym} -20 2460 0 1 {name=l178 lab=CH}
C {lab_pin.sym} 20 2490 0 0 {name=l179 lab=OIN}
C {lab_pin.sym} 20 2460 0 0 {name=l180 lab=VSS}
T {input chopper, crossed; the same size as the straight pair, so each summing node sees one switch open as the other closes and their charge cancels} -40 2520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 2460 0 0 {name=MHXPP L=0.35 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 2430 0 0 {name=l181 lab=OIN}
C {lab_pin.sym} 700 2460 0 1 {name=l182 lab=CHB}
C {lab_pin.sym} 740 2490 0 0 {name=l183 lab=SUMP}
C {lab_pin.sym} 740 2460 0 0 {name=l184 lab=VDD}
T {input chopper, crossed} 680 2520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1440 2460 0 0 {name=MHXNN L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1460 2430 0 0 {name=l185 lab=SUMN}
C {lab_pin.sym} 1420 2460 0 1 {name=l186 lab=CH}
C {lab_pin.sym} 1460 2490 0 0 {name=l187 lab=OIP}
C {lab_pin.sym} 1460 2460 0 0 {name=l188 lab=VSS}
T {input chopper, crossed} 1400 2520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2160 2460 0 0 {name=MHXNP L=0.35 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2180 2430 0 0 {name=l189 lab=OIP}
C {lab_pin.sym} 2140 2460 0 1 {name=l190 lab=CHB}
C {lab_pin.sym} 2180 2490 0 0 {name=l191 lab=SUMN}
C {lab_pin.sym} 2180 2460 0 0 {name=l192 lab=VDD}
T {input chopper, crossed} 2120 2520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 2820 0 0 {name=MHOPN L=0.15 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 2790 0 0 {name=l193 lab=OUTP}
C {lab_pin.sym} -20 2820 0 1 {name=l194 lab=CHB}
C {lab_pin.sym} 20 2850 0 0 {name=l195 lab=OOP}
C {lab_pin.sym} 20 2820 0 0 {name=l196 lab=VSS}
T {output chopper, straight: low-Vt tg in series with the ota output, the output-join size (7.6 kOhm at ss_cold over vcmo +-0.3 V, tg bench); with the ota's own output node it adds a pole near 200 MHz, twenty times the loop's crossover} -40 2880 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 2820 0 0 {name=MHOPP L=0.35 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 2790 0 0 {name=l197 lab=OOP}
C {lab_pin.sym} 700 2820 0 1 {name=l198 lab=CH}
C {lab_pin.sym} 740 2850 0 0 {name=l199 lab=OUTP}
C {lab_pin.sym} 740 2820 0 0 {name=l200 lab=VDD}
T {output chopper, straight} 680 2880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1440 2820 0 0 {name=MHONN L=0.15 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1460 2790 0 0 {name=l201 lab=OUTN}
C {lab_pin.sym} 1420 2820 0 1 {name=l202 lab=CHB}
C {lab_pin.sym} 1460 2850 0 0 {name=l203 lab=OON}
C {lab_pin.sym} 1460 2820 0 0 {name=l204 lab=VSS}
T {output chopper, straight} 1400 2880 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2160 2820 0 0 {name=MHONP L=0.35 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2180 2790 0 0 {name=l205 lab=OON}
C {lab_pin.sym} 2140 2820 0 1 {name=l206 lab=CH}
C {lab_pin.sym} 2180 2850 0 0 {name=l207 lab=OUTN}
C {lab_pin.sym} 2180 2820 0 0 {name=l208 lab=VDD}
T {output chopper, straight} 2120 2880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 3180 0 0 {name=MHYPN L=0.15 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 3150 0 0 {name=l209 lab=OUTN}
C {lab_pin.sym} -20 3180 0 1 {name=l210 lab=CH}
C {lab_pin.sym} 20 3210 0 0 {name=l211 lab=OOP}
C {lab_pin.sym} 20 3180 0 0 {name=l212 lab=VSS}
T {output chopper, crossed, as the straight pair} -40 3240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 3180 0 0 {name=MHYPP L=0.35 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 3150 0 0 {name=l213 lab=OOP}
C {lab_pin.sym} 700 3180 0 1 {name=l214 lab=CHB}
C {lab_pin.sym} 740 3210 0 0 {name=l215 lab=OUTN}
C {lab_pin.sym} 740 3180 0 0 {name=l216 lab=VDD}
T {output chopper, crossed} 680 3240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1440 3180 0 0 {name=MHYNN L=0.15 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1460 3150 0 0 {name=l217 lab=OUTP}
C {lab_pin.sym} 1420 3180 0 1 {name=l218 lab=CH}
C {lab_pin.sym} 1460 3210 0 0 {name=l219 lab=OON}
C {lab_pin.sym} 1460 3180 0 0 {name=l220 lab=VSS}
T {output chopper, crossed} 1400 3240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2160 3180 0 0 {name=MHYNP L=0.35 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2180 3150 0 0 {name=l221 lab=OON}
C {lab_pin.sym} 2140 3180 0 1 {name=l222 lab=CHB}
C {lab_pin.sym} 2180 3210 0 0 {name=l223 lab=OUTP}
C {lab_pin.sym} 2180 3180 0 0 {name=l224 lab=VDD}
T {output chopper, crossed} 2120 3240 0 0 0.2 0.2 {}
