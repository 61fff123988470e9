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
C {opin.sym} -400 60 0 0 {name=p5 lab=OUTP}
C {opin.sym} -400 100 0 0 {name=p6 lab=OUTN}
C {ipin.sym} -400 140 0 0 {name=p7 lab=VCMO}
C {iopin.sym} -400 180 0 0 {name=p8 lab=IB}
C {ipin.sym} -400 220 0 0 {name=p9 lab=P1}
C {ipin.sym} -400 260 0 0 {name=p10 lab=P1B}
C {ipin.sym} -400 300 0 0 {name=p11 lab=P2}
C {ipin.sym} -400 340 0 0 {name=p12 lab=P2B}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=MB L=1 W=4 nf=1 mult=5 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l1 lab=IB}
C {lab_pin.sym} -20 200 0 1 {name=l2 lab=IB}
C {lab_pin.sym} 20 170 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 20 200 0 0 {name=l4 lab=VDD}
T {diode for the 5 uA reference, 1 uA a unit, long L for matching} -40 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 200 0 0 {name=MT L=1 W=4 nf=1 mult=8 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 230 0 0 {name=l5 lab=TAIL}
C {lab_pin.sym} 340 200 0 1 {name=l6 lab=IB}
C {lab_pin.sym} 380 170 0 0 {name=l7 lab=VDD}
C {lab_pin.sym} 380 200 0 0 {name=l8 lab=VDD}
T {tail 8 uA} 320 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 200 0 0 {name=MTP L=1 W=4 nf=1 mult=3 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 230 0 0 {name=l9 lab=PCA}
C {lab_pin.sym} 700 200 0 1 {name=l10 lab=IB}
C {lab_pin.sym} 740 170 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} 740 200 0 0 {name=l12 lab=VDD}
T {output branch source 3 uA} 680 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 200 0 0 {name=MTN L=1 W=4 nf=1 mult=3 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 230 0 0 {name=l13 lab=PCB}
C {lab_pin.sym} 1060 200 0 1 {name=l14 lab=IB}
C {lab_pin.sym} 1100 170 0 0 {name=l15 lab=VDD}
C {lab_pin.sym} 1100 200 0 0 {name=l16 lab=VDD}
T {output branch source 3 uA} 1040 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 200 0 0 {name=MPCN L=0.5 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 230 0 0 {name=l17 lab=OUTN}
C {lab_pin.sym} 1420 200 0 1 {name=l18 lab=VCP}
C {lab_pin.sym} 1460 170 0 0 {name=l19 lab=PCA}
C {lab_pin.sym} 1460 200 0 0 {name=l20 lab=VDD}
T {pmos cascode, wide for a small saturation voltage} 1400 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 200 0 0 {name=MPCP L=0.5 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 230 0 0 {name=l21 lab=OUTP}
C {lab_pin.sym} 1780 200 0 1 {name=l22 lab=VCP}
C {lab_pin.sym} 1820 170 0 0 {name=l23 lab=PCB}
C {lab_pin.sym} 1820 200 0 0 {name=l24 lab=VDD}
T {pmos cascode, wide for a small saturation voltage} 1760 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 460 0 0 {name=M1 L=0.5 W=4 nf=1 mult=2 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 490 0 0 {name=l25 lab=FA}
C {lab_pin.sym} -20 460 0 1 {name=l26 lab=INP}
C {lab_pin.sym} 20 430 0 0 {name=l27 lab=TAIL}
C {lab_pin.sym} 20 460 0 0 {name=l28 lab=TAIL}
T {input pair, low-Vt and weak inversion for gm and headroom at 0.45 V input; two 4 um units each, interleaved with M2 in the layout} -40 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 360 460 0 0 {name=M2 L=0.5 W=4 nf=1 mult=2 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 380 490 0 0 {name=l29 lab=FB}
C {lab_pin.sym} 340 460 0 1 {name=l30 lab=INN}
C {lab_pin.sym} 380 430 0 0 {name=l31 lab=TAIL}
C {lab_pin.sym} 380 460 0 0 {name=l32 lab=TAIL}
T {input pair, body tied to source} 320 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 460 0 0 {name=MSA L=2 W=1 nf=1 mult=7 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 430 0 0 {name=l33 lab=FA}
C {lab_pin.sym} 700 460 0 1 {name=l34 lab=CMFB}
C {lab_pin.sym} 740 490 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} 740 460 0 0 {name=l36 lab=VSS}
T {sink 7 uA, gate driven by the cmfb} 680 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 460 0 0 {name=MSB L=2 W=1 nf=1 mult=7 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 430 0 0 {name=l37 lab=FB}
C {lab_pin.sym} 1060 460 0 1 {name=l38 lab=CMFB}
C {lab_pin.sym} 1100 490 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 1100 460 0 0 {name=l40 lab=VSS}
T {sink 7 uA, gate driven by the cmfb} 1040 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 460 0 0 {name=MNCN L=0.5 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 430 0 0 {name=l41 lab=OUTN}
C {lab_pin.sym} 1420 460 0 1 {name=l42 lab=VCN}
C {lab_pin.sym} 1460 490 0 0 {name=l43 lab=FA}
C {lab_pin.sym} 1460 460 0 0 {name=l44 lab=VSS}
T {nmos cascode} 1400 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 460 0 0 {name=MNCP L=0.5 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 430 0 0 {name=l45 lab=OUTP}
C {lab_pin.sym} 1780 460 0 1 {name=l46 lab=VCN}
C {lab_pin.sym} 1820 490 0 0 {name=l47 lab=FB}
C {lab_pin.sym} 1820 460 0 0 {name=l48 lab=VSS}
T {nmos cascode} 1760 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 720 0 0 {name=MBN L=1 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 750 0 0 {name=l49 lab=BN}
C {lab_pin.sym} -20 720 0 1 {name=l50 lab=IB}
C {lab_pin.sym} 20 690 0 0 {name=l51 lab=VDD}
C {lab_pin.sym} 20 720 0 0 {name=l52 lab=VDD}
T {1 uA into the sink reference} -40 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 720 0 0 {name=MNB L=2 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 690 0 0 {name=l53 lab=BNX}
C {lab_pin.sym} 340 720 0 1 {name=l54 lab=BN}
C {lab_pin.sym} 380 750 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 380 720 0 0 {name=l56 lab=VSS}
T {sink reference diode, also the cmfb reference; its drain sits below a cascode} 320 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 720 0 0 {name=MBC L=1 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 750 0 0 {name=l57 lab=VCN}
C {lab_pin.sym} 700 720 0 1 {name=l58 lab=IB}
C {lab_pin.sym} 740 690 0 0 {name=l59 lab=VDD}
C {lab_pin.sym} 740 720 0 0 {name=l60 lab=VDD}
T {1 uA into the nmos cascode bias} 680 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 720 0 0 {name=MNCB L=8 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 690 0 0 {name=l61 lab=VCN}
C {lab_pin.sym} 1060 720 0 1 {name=l62 lab=VCN}
C {lab_pin.sym} 1100 750 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 1100 720 0 0 {name=l64 lab=VSS}
T {narrow long diode sets VCN a saturation voltage above the sink gate} 1040 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 720 0 0 {name=MNP L=2 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 690 0 0 {name=l65 lab=VCP}
C {lab_pin.sym} 1420 720 0 1 {name=l66 lab=BN}
C {lab_pin.sym} 1460 750 0 0 {name=l67 lab=VSS}
C {lab_pin.sym} 1460 720 0 0 {name=l68 lab=VSS}
T {1 uA out of the pmos cascode bias} 1400 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 720 0 0 {name=MPCB L=4 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 750 0 0 {name=l69 lab=VCP}
C {lab_pin.sym} 1780 720 0 1 {name=l70 lab=VCP}
C {lab_pin.sym} 1820 690 0 0 {name=l71 lab=VDD}
C {lab_pin.sym} 1820 720 0 0 {name=l72 lab=VDD}
T {narrow long diode for VCP} 1760 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 980 0 0 {name=CCP model=cap_mim_m3_1 W=5.0 L=5.0 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 950 0 0 {name=l73 lab=OUTP}
C {lab_pin.sym} 0 1010 0 0 {name=l74 lab=CMFB}
T {cmfb sense} -40 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 980 0 0 {name=CCN model=cap_mim_m3_1 W=5.0 L=5.0 MF=1 spiceprefix=X}
C {lab_pin.sym} 360 950 0 0 {name=l75 lab=OUTN}
C {lab_pin.sym} 360 1010 0 0 {name=l76 lab=CMFB}
T {cmfb sense} 320 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 980 0 0 {name=CRP model=cap_mim_m3_1 W=3.5 L=3.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 720 950 0 0 {name=l77 lab=RTP}
C {lab_pin.sym} 720 1010 0 0 {name=l78 lab=RBP}
T {switched cmfb capacitor} 680 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1080 980 0 0 {name=CRN model=cap_mim_m3_1 W=3.5 L=3.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1080 950 0 0 {name=l79 lab=RTN}
C {lab_pin.sym} 1080 1010 0 0 {name=l80 lab=RBN}
T {switched cmfb capacitor} 1040 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1440 980 0 0 {name=MRTPN L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1460 950 0 0 {name=l81 lab=RTP}
C {lab_pin.sym} 1420 980 0 1 {name=l82 lab=P1}
C {lab_pin.sym} 1460 1010 0 0 {name=l83 lab=VCMO}
C {lab_pin.sym} 1460 980 0 0 {name=l84 lab=VSS}
T {minimum low-Vt tg, the node is near 0.9 V} 1400 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 980 0 0 {name=MRTPP L=0.35 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 1010 0 0 {name=l85 lab=VCMO}
C {lab_pin.sym} 1780 980 0 1 {name=l86 lab=P1B}
C {lab_pin.sym} 1820 950 0 0 {name=l87 lab=RTP}
C {lab_pin.sym} 1820 980 0 0 {name=l88 lab=VDD}
T {minimum low-Vt tg, the node is near 0.9 V} 1760 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1240 0 0 {name=MRTNN L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1210 0 0 {name=l89 lab=RTN}
C {lab_pin.sym} -20 1240 0 1 {name=l90 lab=P1}
C {lab_pin.sym} 20 1270 0 0 {name=l91 lab=VCMO}
C {lab_pin.sym} 20 1240 0 0 {name=l92 lab=VSS}
T {minimum low-Vt tg} -40 1300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 360 1240 0 0 {name=MRTNP L=0.35 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 380 1270 0 0 {name=l93 lab=VCMO}
C {lab_pin.sym} 340 1240 0 1 {name=l94 lab=P1B}
C {lab_pin.sym} 380 1210 0 0 {name=l95 lab=RTN}
C {lab_pin.sym} 380 1240 0 0 {name=l96 lab=VDD}
T {minimum low-Vt tg} 320 1300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 1240 0 0 {name=MRBPN L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 1210 0 0 {name=l97 lab=RBP}
C {lab_pin.sym} 700 1240 0 1 {name=l98 lab=P1}
C {lab_pin.sym} 740 1270 0 0 {name=l99 lab=BN}
C {lab_pin.sym} 740 1240 0 0 {name=l100 lab=VSS}
T {minimum low-Vt tg} 680 1300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1080 1240 0 0 {name=MRBPP L=0.35 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1100 1270 0 0 {name=l101 lab=BN}
C {lab_pin.sym} 1060 1240 0 1 {name=l102 lab=P1B}
C {lab_pin.sym} 1100 1210 0 0 {name=l103 lab=RBP}
C {lab_pin.sym} 1100 1240 0 0 {name=l104 lab=VDD}
T {minimum low-Vt tg} 1040 1300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1440 1240 0 0 {name=MRBNN L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1460 1210 0 0 {name=l105 lab=RBN}
C {lab_pin.sym} 1420 1240 0 1 {name=l106 lab=P1}
C {lab_pin.sym} 1460 1270 0 0 {name=l107 lab=BN}
C {lab_pin.sym} 1460 1240 0 0 {name=l108 lab=VSS}
T {minimum low-Vt tg} 1400 1300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 1240 0 0 {name=MRBNP L=0.35 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 1270 0 0 {name=l109 lab=BN}
C {lab_pin.sym} 1780 1240 0 1 {name=l110 lab=P1B}
C {lab_pin.sym} 1820 1210 0 0 {name=l111 lab=RBN}
C {lab_pin.sym} 1820 1240 0 0 {name=l112 lab=VDD}
T {minimum low-Vt tg} 1760 1300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1500 0 0 {name=MSTPN L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1470 0 0 {name=l113 lab=RTP}
C {lab_pin.sym} -20 1500 0 1 {name=l114 lab=P2}
C {lab_pin.sym} 20 1530 0 0 {name=l115 lab=OUTP}
C {lab_pin.sym} 20 1500 0 0 {name=l116 lab=VSS}
T {minimum low-Vt tg on the output} -40 1560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 360 1500 0 0 {name=MSTPP L=0.35 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 380 1530 0 0 {name=l117 lab=OUTP}
C {lab_pin.sym} 340 1500 0 1 {name=l118 lab=P2B}
C {lab_pin.sym} 380 1470 0 0 {name=l119 lab=RTP}
C {lab_pin.sym} 380 1500 0 0 {name=l120 lab=VDD}
T {minimum low-Vt tg on the output} 320 1560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 1500 0 0 {name=MSTNN L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 1470 0 0 {name=l121 lab=RTN}
C {lab_pin.sym} 700 1500 0 1 {name=l122 lab=P2}
C {lab_pin.sym} 740 1530 0 0 {name=l123 lab=OUTN}
C {lab_pin.sym} 740 1500 0 0 {name=l124 lab=VSS}
T {minimum low-Vt tg on the output} 680 1560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1080 1500 0 0 {name=MSTNP L=0.35 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1100 1530 0 0 {name=l125 lab=OUTN}
C {lab_pin.sym} 1060 1500 0 1 {name=l126 lab=P2B}
C {lab_pin.sym} 1100 1470 0 0 {name=l127 lab=RTN}
C {lab_pin.sym} 1100 1500 0 0 {name=l128 lab=VDD}
T {minimum low-Vt tg on the output} 1040 1560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1440 1500 0 0 {name=MSBPN L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1460 1470 0 0 {name=l129 lab=RBP}
C {lab_pin.sym} 1420 1500 0 1 {name=l130 lab=P2}
C {lab_pin.sym} 1460 1530 0 0 {name=l131 lab=CMFB}
C {lab_pin.sym} 1460 1500 0 0 {name=l132 lab=VSS}
T {minimum low-Vt tg} 1400 1560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 1500 0 0 {name=MSBPP L=0.35 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 1530 0 0 {name=l133 lab=CMFB}
C {lab_pin.sym} 1780 1500 0 1 {name=l134 lab=P2B}
C {lab_pin.sym} 1820 1470 0 0 {name=l135 lab=RBP}
C {lab_pin.sym} 1820 1500 0 0 {name=l136 lab=VDD}
T {minimum low-Vt tg} 1760 1560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1760 0 0 {name=MSBNN L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1730 0 0 {name=l137 lab=RBN}
C {lab_pin.sym} -20 1760 0 1 {name=l138 lab=P2}
C {lab_pin.sym} 20 1790 0 0 {name=l139 lab=CMFB}
C {lab_pin.sym} 20 1760 0 0 {name=l140 lab=VSS}
T {minimum low-Vt tg} -40 1820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 360 1760 0 0 {name=MSBNP L=0.35 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 380 1790 0 0 {name=l141 lab=CMFB}
C {lab_pin.sym} 340 1760 0 1 {name=l142 lab=P2B}
C {lab_pin.sym} 380 1730 0 0 {name=l143 lab=RBN}
C {lab_pin.sym} 380 1760 0 0 {name=l144 lab=VDD}
T {minimum low-Vt tg} 320 1820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 2020 0 0 {name=MNBC L=0.5 W=0.7 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 1990 0 0 {name=l163 lab=BN}
C {lab_pin.sym} 1060 2020 0 1 {name=l164 lab=VCN}
C {lab_pin.sym} 1100 2050 0 0 {name=l165 lab=BNX}
C {lab_pin.sym} 1100 2020 0 0 {name=l166 lab=VSS}
T {holds the reference drain at the sinks' drain voltage, so cmfb near bn balances the output branches and the output common mode sits close to vcmo; current density of the nmos cascode} 1040 2080 0 0 0.2 0.2 {}
