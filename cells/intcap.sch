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
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 200 0 0 {name=CSP model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 170 0 0 {name=l1 lab=TP}
C {lab_pin.sym} 0 230 0 0 {name=l2 lab=BP}
T {Cs 0.4 pF, top plate on the summing side} -40 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 200 0 0 {name=CSN model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {lab_pin.sym} 360 170 0 0 {name=l3 lab=TN}
C {lab_pin.sym} 360 230 0 0 {name=l4 lab=BN}
T {Cs 0.4 pF} 320 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 200 0 0 {name=CIP model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 720 170 0 0 {name=l5 lab=SUMN}
C {lab_pin.sym} 720 230 0 0 {name=l6 lab=OUTP}
T {Ci 1.0 pF, top plate on the summing node} 680 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1080 200 0 0 {name=CIN model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 1080 170 0 0 {name=l7 lab=SUMP}
C {lab_pin.sym} 1080 230 0 0 {name=l8 lab=OUTN}
T {Ci 1.0 pF} 1040 260 0 0 0.2 0.2 {}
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
T {low-Vt tg on VREF, Ron below 5 kOhm at ss_cold} 680 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1080 460 0 0 {name=MRPP L=0.35 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1100 490 0 0 {name=l29 lab=VREF}
C {lab_pin.sym} 1060 460 0 1 {name=l30 lab=DPB}
C {lab_pin.sym} 1100 430 0 0 {name=l31 lab=BP}
C {lab_pin.sym} 1100 460 0 0 {name=l32 lab=VDD}
T {low-Vt tg on VREF, Ron below 5 kOhm at ss_cold} 1040 520 0 0 0.2 0.2 {}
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
C {capa.sym} 0 1240 0 0 {name=CWSUMP m=1 value=5f}
C {lab_pin.sym} 0 1210 0 0 {name=l89 lab=SUMP}
C {lab_pin.sym} 0 1270 0 0 {name=l90 lab=VSS}
T {wire-load estimate} -40 1300 0 0 0.2 0.2 {}
C {capa.sym} 360 1240 0 0 {name=CWSUMN m=1 value=5f}
C {lab_pin.sym} 360 1210 0 0 {name=l91 lab=SUMN}
C {lab_pin.sym} 360 1270 0 0 {name=l92 lab=VSS}
T {wire-load estimate} 320 1300 0 0 0.2 0.2 {}
C {capa.sym} 720 1240 0 0 {name=CWTP m=1 value=5f}
C {lab_pin.sym} 720 1210 0 0 {name=l93 lab=TP}
C {lab_pin.sym} 720 1270 0 0 {name=l94 lab=VSS}
T {wire-load estimate} 680 1300 0 0 0.2 0.2 {}
C {capa.sym} 1080 1240 0 0 {name=CWTN m=1 value=5f}
C {lab_pin.sym} 1080 1210 0 0 {name=l95 lab=TN}
C {lab_pin.sym} 1080 1270 0 0 {name=l96 lab=VSS}
T {wire-load estimate} 1040 1300 0 0 0.2 0.2 {}
C {capa.sym} 1440 1240 0 0 {name=CWBP m=1 value=10f}
C {lab_pin.sym} 1440 1210 0 0 {name=l97 lab=BP}
C {lab_pin.sym} 1440 1270 0 0 {name=l98 lab=VSS}
T {wire-load estimate} 1400 1300 0 0 0.2 0.2 {}
C {capa.sym} 1800 1240 0 0 {name=CWBN m=1 value=10f}
C {lab_pin.sym} 1800 1210 0 0 {name=l99 lab=BN}
C {lab_pin.sym} 1800 1270 0 0 {name=l100 lab=VSS}
T {wire-load estimate} 1760 1300 0 0 0.2 0.2 {}
C {capa.sym} 0 1500 0 0 {name=CWOUTP m=1 value=10f}
C {lab_pin.sym} 0 1470 0 0 {name=l101 lab=OUTP}
C {lab_pin.sym} 0 1530 0 0 {name=l102 lab=VSS}
T {wire-load estimate} -40 1560 0 0 0.2 0.2 {}
C {capa.sym} 360 1500 0 0 {name=CWOUTN m=1 value=10f}
C {lab_pin.sym} 360 1470 0 0 {name=l103 lab=OUTN}
C {lab_pin.sym} 360 1530 0 0 {name=l104 lab=VSS}
T {wire-load estimate} 320 1560 0 0 0.2 0.2 {}
