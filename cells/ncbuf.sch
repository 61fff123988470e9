v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -280 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 -240 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 -200 0 0 {name=p3 lab=INP}
C {ipin.sym} -300 -160 0 0 {name=p4 lab=INN}
C {opin.sym} -300 -120 0 0 {name=p5 lab=OUTP}
C {opin.sym} -300 -80 0 0 {name=p6 lab=OUTN}
C {iopin.sym} -300 -40 0 0 {name=p7 lab=IB}
C {ipin.sym} -300 0 0 0 {name=p8 lab=CH}
C {ipin.sym} -300 40 0 0 {name=p9 lab=CHB}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MPB L=2 W=8 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 1 {name=l2 lab=IB}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=IB}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {takes IB (2 uA), four unit fingers} 50 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 0 0 0 {name=MPN L=2 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 440 -30 0 0 {name=l5 lab=VDD}
C {lab_pin.sym} 400 0 0 1 {name=l6 lab=IB}
C {lab_pin.sym} 440 30 0 0 {name=l7 lab=VBN}
C {lab_pin.sym} 440 0 0 0 {name=l8 lab=VDD}
T {one finger: 0.5 uA for the NMOS bias} 470 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 0 0 0 {name=MNB L=4 W=2 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 -30 0 0 {name=l9 lab=VBN}
C {lab_pin.sym} 820 0 0 1 {name=l10 lab=VBN}
C {lab_pin.sym} 860 30 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 860 0 0 0 {name=l12 lab=VSS}
T {NMOS bias diode, unit 1/4 fingers, long L for mirror accuracy} 890 45 0 0 0.2 0.2 {}
C {capa.sym} 1260 0 0 0 {name=CWB m=1 value=10f}
C {lab_pin.sym} 1260 -30 0 0 {name=l13 lab=VBN}
C {lab_pin.sym} 1260 30 0 0 {name=l14 lab=VSS}
T {wire-load estimate, VBN to both buffers} 1310 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 0 0 0 {name=MTP L=4 W=4 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 -30 0 0 {name=l15 lab=TP}
C {lab_pin.sym} 1660 0 0 1 {name=l16 lab=VBN}
C {lab_pin.sym} 1700 30 0 0 {name=l17 lab=VSS}
C {lab_pin.sym} 1700 0 0 0 {name=l18 lab=VSS}
T {tail 1 uA, weak inversion so it holds with 0.1 V at 0.6 V input} 1730 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 0 0 0 {name=MIP1 L=1 W=8 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 0 {name=l19 lab=D1P}
C {lab_pin.sym} 2080 0 0 1 {name=l20 lab=G1P}
C {lab_pin.sym} 2120 30 0 0 {name=l21 lab=TP}
C {lab_pin.sym} 2120 0 0 0 {name=l22 lab=VSS}
T {low-Vt pair in weak inversion: 0.6 to 1.2 V input at 1.62 V. feedback side with ch low, input side with ch high} 2150 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 300 0 0 {name=MIP2 L=1 W=8 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l23 lab=D2P}
C {lab_pin.sym} -20 300 0 1 {name=l24 lab=G2P}
C {lab_pin.sym} 20 330 0 0 {name=l25 lab=TP}
C {lab_pin.sym} 20 300 0 0 {name=l26 lab=VSS}
T {input side with ch low, feedback side with ch high} 50 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 300 0 0 {name=MLP1 L=1 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 440 270 0 0 {name=l27 lab=VDD}
C {lab_pin.sym} 400 300 0 1 {name=l28 lab=GMP}
C {lab_pin.sym} 440 330 0 0 {name=l29 lab=D1P}
C {lab_pin.sym} 440 300 0 0 {name=l30 lab=VDD}
T {low-Vt load keeps the pair drains high enough. diode with ch low} 470 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 300 0 0 {name=MLP2 L=1 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 860 270 0 0 {name=l31 lab=VDD}
C {lab_pin.sym} 820 300 0 1 {name=l32 lab=GMP}
C {lab_pin.sym} 860 330 0 0 {name=l33 lab=D2P}
C {lab_pin.sym} 860 300 0 0 {name=l34 lab=VDD}
T {mirror load with ch low, diode with ch high} 890 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1260 300 0 0 {name=MOP L=1 W=13 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1280 270 0 0 {name=l35 lab=VDD}
C {lab_pin.sym} 1240 300 0 1 {name=l36 lab=XP}
C {lab_pin.sym} 1280 330 0 0 {name=l37 lab=OUTP}
C {lab_pin.sym} 1280 300 0 0 {name=l38 lab=VDD}
T {6.5 times the load: no systematic offset} 1310 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 300 0 0 {name=MSP L=4 W=13 nf=13 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 270 0 0 {name=l39 lab=OUTP}
C {lab_pin.sym} 1660 300 0 1 {name=l40 lab=VBN}
C {lab_pin.sym} 1700 330 0 0 {name=l41 lab=VSS}
C {lab_pin.sym} 1700 300 0 0 {name=l42 lab=VSS}
T {sink 3.25 uA sets the falling slew into 1 pF} 1730 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2100 300 0 0 {name=RZP W=0.35 L=80 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2100 270 0 0 {name=l43 lab=XP}
C {lab_pin.sym} 2100 330 0 0 {name=l44 lab=ZP}
C {lab_pin.sym} 2080 300 0 1 {name=l45 lab=VSS}
T {about 80 kOhm: zero near the output pole at 1 pF} 2150 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 600 0 0 {name=CCP model=cap_mim_m3_1 W=13 L=13 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 570 0 0 {name=l46 lab=ZP}
C {lab_pin.sym} 0 630 0 0 {name=l47 lab=OUTP}
T {Miller capacitor, about 0.36 pF} 50 645 0 0 0.2 0.2 {}
C {capa.sym} 420 600 0 0 {name=CWXP m=1 value=5f}
C {lab_pin.sym} 420 570 0 0 {name=l48 lab=XP}
C {lab_pin.sym} 420 630 0 0 {name=l49 lab=VSS}
T {wire-load estimate, first-stage output} 470 645 0 0 0.2 0.2 {}
C {capa.sym} 840 600 0 0 {name=CWOP m=1 value=20f}
C {lab_pin.sym} 840 570 0 0 {name=l50 lab=OUTP}
C {lab_pin.sym} 840 630 0 0 {name=l51 lab=VSS}
T {wire-load estimate, output to the capture switch} 890 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 600 0 0 {name=MTN L=4 W=4 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 570 0 0 {name=l52 lab=TN}
C {lab_pin.sym} 1240 600 0 1 {name=l53 lab=VBN}
C {lab_pin.sym} 1280 630 0 0 {name=l54 lab=VSS}
C {lab_pin.sym} 1280 600 0 0 {name=l55 lab=VSS}
T {tail 1 uA, weak inversion so it holds with 0.1 V at 0.6 V input} 1310 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1680 600 0 0 {name=MIN1 L=1 W=8 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1700 570 0 0 {name=l56 lab=D1N}
C {lab_pin.sym} 1660 600 0 1 {name=l57 lab=G1N}
C {lab_pin.sym} 1700 630 0 0 {name=l58 lab=TN}
C {lab_pin.sym} 1700 600 0 0 {name=l59 lab=VSS}
T {low-Vt pair in weak inversion: 0.6 to 1.2 V input at 1.62 V. feedback side with ch low} 1730 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 600 0 0 {name=MIN2 L=1 W=8 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 570 0 0 {name=l60 lab=D2N}
C {lab_pin.sym} 2080 600 0 1 {name=l61 lab=G2N}
C {lab_pin.sym} 2120 630 0 0 {name=l62 lab=TN}
C {lab_pin.sym} 2120 600 0 0 {name=l63 lab=VSS}
T {input side with ch low} 2150 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 900 0 0 {name=MLN1 L=1 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 870 0 0 {name=l64 lab=VDD}
C {lab_pin.sym} -20 900 0 1 {name=l65 lab=GMN}
C {lab_pin.sym} 20 930 0 0 {name=l66 lab=D1N}
C {lab_pin.sym} 20 900 0 0 {name=l67 lab=VDD}
T {low-Vt load keeps the pair drains high enough. diode with ch low} 50 945 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 900 0 0 {name=MLN2 L=1 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 440 870 0 0 {name=l68 lab=VDD}
C {lab_pin.sym} 400 900 0 1 {name=l69 lab=GMN}
C {lab_pin.sym} 440 930 0 0 {name=l70 lab=D2N}
C {lab_pin.sym} 440 900 0 0 {name=l71 lab=VDD}
T {mirror load with ch low} 470 945 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 900 0 0 {name=MON L=1 W=13 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 860 870 0 0 {name=l72 lab=VDD}
C {lab_pin.sym} 820 900 0 1 {name=l73 lab=XN}
C {lab_pin.sym} 860 930 0 0 {name=l74 lab=OUTN}
C {lab_pin.sym} 860 900 0 0 {name=l75 lab=VDD}
T {6.5 times the load: no systematic offset} 890 945 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 900 0 0 {name=MSN L=4 W=13 nf=13 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 870 0 0 {name=l76 lab=OUTN}
C {lab_pin.sym} 1240 900 0 1 {name=l77 lab=VBN}
C {lab_pin.sym} 1280 930 0 0 {name=l78 lab=VSS}
C {lab_pin.sym} 1280 900 0 0 {name=l79 lab=VSS}
T {sink 3.25 uA sets the falling slew into 1 pF} 1310 945 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1680 900 0 0 {name=RZN W=0.35 L=80 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1680 870 0 0 {name=l80 lab=XN}
C {lab_pin.sym} 1680 930 0 0 {name=l81 lab=ZN}
C {lab_pin.sym} 1660 900 0 1 {name=l82 lab=VSS}
T {about 80 kOhm: zero near the output pole at 1 pF} 1730 945 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 900 0 0 {name=CCN model=cap_mim_m3_1 W=13 L=13 MF=1 spiceprefix=X}
C {lab_pin.sym} 2100 870 0 0 {name=l83 lab=ZN}
C {lab_pin.sym} 2100 930 0 0 {name=l84 lab=OUTN}
T {Miller capacitor, about 0.36 pF} 2150 945 0 0 0.2 0.2 {}
C {capa.sym} 0 1200 0 0 {name=CWXN m=1 value=5f}
C {lab_pin.sym} 0 1170 0 0 {name=l85 lab=XN}
C {lab_pin.sym} 0 1230 0 0 {name=l86 lab=VSS}
T {wire-load estimate, first-stage output} 50 1245 0 0 0.2 0.2 {}
C {capa.sym} 420 1200 0 0 {name=CWON m=1 value=20f}
C {lab_pin.sym} 420 1170 0 0 {name=l87 lab=OUTN}
C {lab_pin.sym} 420 1230 0 0 {name=l88 lab=VSS}
T {wire-load estimate, output to the capture switch} 470 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1500 0 0 {name=MH2IPN L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1470 0 0 {name=l90 lab=INP}
C {lab_pin.sym} -20 1500 0 1 {name=l91 lab=CHB}
C {lab_pin.sym} 20 1530 0 0 {name=l92 lab=G2P}
C {lab_pin.sym} 20 1500 0 0 {name=l93 lab=VSS}
T {pair chopper: low-Vt tg between the comparator gate and a pair gate, smallest size (76 kOhm at ss_cold). it charges only that gate, and both pair gates sit within the buffer's offset of each other, so a reversal moves almost no charge onto the comparator gate} -40 1560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 1500 0 0 {name=MH2IPP L=0.35 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 1470 0 0 {name=l94 lab=G2P}
C {lab_pin.sym} 700 1500 0 1 {name=l95 lab=CH}
C {lab_pin.sym} 740 1530 0 0 {name=l96 lab=INP}
C {lab_pin.sym} 740 1500 0 0 {name=l97 lab=VDD}
T {pair chopper, smallest size} 680 1560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1860 0 0 {name=MH2FPN L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1830 0 0 {name=l98 lab=OUTP}
C {lab_pin.sym} -20 1860 0 1 {name=l99 lab=CH}
C {lab_pin.sym} 20 1890 0 0 {name=l100 lab=G2P}
C {lab_pin.sym} 20 1860 0 0 {name=l101 lab=VSS}
T {pair chopper, feedback to the input-side transistor with ch high} -40 1920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 1860 0 0 {name=MH2FPP L=0.35 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 1830 0 0 {name=l102 lab=G2P}
C {lab_pin.sym} 700 1860 0 1 {name=l103 lab=CHB}
C {lab_pin.sym} 740 1890 0 0 {name=l104 lab=OUTP}
C {lab_pin.sym} 740 1860 0 0 {name=l105 lab=VDD}
T {pair chopper} 680 1920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 2220 0 0 {name=MH1FPN L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 2190 0 0 {name=l106 lab=OUTP}
C {lab_pin.sym} -20 2220 0 1 {name=l107 lab=CHB}
C {lab_pin.sym} 20 2250 0 0 {name=l108 lab=G1P}
C {lab_pin.sym} 20 2220 0 0 {name=l109 lab=VSS}
T {pair chopper, feedback to the feedback-side transistor with ch low} -40 2280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 2220 0 0 {name=MH1FPP L=0.35 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 2190 0 0 {name=l110 lab=G1P}
C {lab_pin.sym} 700 2220 0 1 {name=l111 lab=CH}
C {lab_pin.sym} 740 2250 0 0 {name=l112 lab=OUTP}
C {lab_pin.sym} 740 2220 0 0 {name=l113 lab=VDD}
T {pair chopper} 680 2280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 2580 0 0 {name=MH1IPN L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 2550 0 0 {name=l114 lab=INP}
C {lab_pin.sym} -20 2580 0 1 {name=l115 lab=CH}
C {lab_pin.sym} 20 2610 0 0 {name=l116 lab=G1P}
C {lab_pin.sym} 20 2580 0 0 {name=l117 lab=VSS}
T {pair chopper, the same size as its straight switch, so the comparator gate sees one switch open as the other closes and their charge cancels} -40 2640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 2580 0 0 {name=MH1IPP L=0.35 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 2550 0 0 {name=l118 lab=G1P}
C {lab_pin.sym} 700 2580 0 1 {name=l119 lab=CHB}
C {lab_pin.sym} 740 2610 0 0 {name=l120 lab=INP}
C {lab_pin.sym} 740 2580 0 0 {name=l121 lab=VDD}
T {pair chopper} 680 2640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 2940 0 0 {name=MHD1P L=0.35 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 2910 0 0 {name=l122 lab=GMP}
C {lab_pin.sym} -20 2940 0 1 {name=l123 lab=CH}
C {lab_pin.sym} 20 2970 0 0 {name=l124 lab=D1P}
C {lab_pin.sym} 20 2940 0 0 {name=l125 lab=VDD}
T {mirror chopper: pmos only. the drains sit at 0.9 V at ss_cold and up to 1.7 V at ff_hot, where an nmos would not conduct. it carries only the mirror gates' charge, so the smallest size (54 kOhm at ss_cold)} -40 3000 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 2940 0 0 {name=MHD2P L=0.35 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 2910 0 0 {name=l126 lab=GMP}
C {lab_pin.sym} 700 2940 0 1 {name=l127 lab=CHB}
C {lab_pin.sym} 740 2970 0 0 {name=l128 lab=D2P}
C {lab_pin.sym} 740 2940 0 0 {name=l129 lab=VDD}
T {mirror chopper, diode with ch high} 680 3000 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 3300 0 0 {name=MHX2P L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 3270 0 0 {name=l130 lab=XP}
C {lab_pin.sym} -20 3300 0 1 {name=l131 lab=CH}
C {lab_pin.sym} 20 3330 0 0 {name=l132 lab=D2P}
C {lab_pin.sym} 20 3300 0 0 {name=l133 lab=VDD}
T {stage chopper: first-stage output to the output device with ch low. no dc current. 24 kOhm at ss_cold adds to the 80 kOhm of the Miller branch and costs 5 degrees of margin there} -40 3360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 3300 0 0 {name=MHX1P L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 3270 0 0 {name=l134 lab=XP}
C {lab_pin.sym} 700 3300 0 1 {name=l135 lab=CHB}
C {lab_pin.sym} 740 3330 0 0 {name=l136 lab=D1P}
C {lab_pin.sym} 740 3300 0 0 {name=l137 lab=VDD}
T {stage chopper, ch high} 680 3360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1440 1500 0 0 {name=MH2INN L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1460 1470 0 0 {name=l138 lab=INN}
C {lab_pin.sym} 1420 1500 0 1 {name=l139 lab=CHB}
C {lab_pin.sym} 1460 1530 0 0 {name=l140 lab=G2N}
C {lab_pin.sym} 1460 1500 0 0 {name=l141 lab=VSS}
T {pair chopper, as MH2IPN} 1400 1560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2160 1500 0 0 {name=MH2INP L=0.35 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2180 1470 0 0 {name=l142 lab=G2N}
C {lab_pin.sym} 2140 1500 0 1 {name=l143 lab=CH}
C {lab_pin.sym} 2180 1530 0 0 {name=l144 lab=INN}
C {lab_pin.sym} 2180 1500 0 0 {name=l145 lab=VDD}
T {pair chopper, smallest size} 2120 1560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1440 1860 0 0 {name=MH2FNN L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1460 1830 0 0 {name=l146 lab=OUTN}
C {lab_pin.sym} 1420 1860 0 1 {name=l147 lab=CH}
C {lab_pin.sym} 1460 1890 0 0 {name=l148 lab=G2N}
C {lab_pin.sym} 1460 1860 0 0 {name=l149 lab=VSS}
T {pair chopper} 1400 1920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2160 1860 0 0 {name=MH2FNP L=0.35 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2180 1830 0 0 {name=l150 lab=G2N}
C {lab_pin.sym} 2140 1860 0 1 {name=l151 lab=CHB}
C {lab_pin.sym} 2180 1890 0 0 {name=l152 lab=OUTN}
C {lab_pin.sym} 2180 1860 0 0 {name=l153 lab=VDD}
T {pair chopper} 2120 1920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1440 2220 0 0 {name=MH1FNN L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1460 2190 0 0 {name=l154 lab=OUTN}
C {lab_pin.sym} 1420 2220 0 1 {name=l155 lab=CHB}
C {lab_pin.sym} 1460 2250 0 0 {name=l156 lab=G1N}
C {lab_pin.sym} 1460 2220 0 0 {name=l157 lab=VSS}
T {pair chopper} 1400 2280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2160 2220 0 0 {name=MH1FNP L=0.35 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2180 2190 0 0 {name=l158 lab=G1N}
C {lab_pin.sym} 2140 2220 0 1 {name=l159 lab=CH}
C {lab_pin.sym} 2180 2250 0 0 {name=l160 lab=OUTN}
C {lab_pin.sym} 2180 2220 0 0 {name=l161 lab=VDD}
T {pair chopper} 2120 2280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1440 2580 0 0 {name=MH1INN L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1460 2550 0 0 {name=l162 lab=INN}
C {lab_pin.sym} 1420 2580 0 1 {name=l163 lab=CH}
C {lab_pin.sym} 1460 2610 0 0 {name=l164 lab=G1N}
C {lab_pin.sym} 1460 2580 0 0 {name=l165 lab=VSS}
T {pair chopper} 1400 2640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2160 2580 0 0 {name=MH1INP L=0.35 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2180 2550 0 0 {name=l166 lab=G1N}
C {lab_pin.sym} 2140 2580 0 1 {name=l167 lab=CHB}
C {lab_pin.sym} 2180 2610 0 0 {name=l168 lab=INN}
C {lab_pin.sym} 2180 2580 0 0 {name=l169 lab=VDD}
T {pair chopper} 2120 2640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1440 2940 0 0 {name=MHD1N L=0.35 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1460 2910 0 0 {name=l170 lab=GMN}
C {lab_pin.sym} 1420 2940 0 1 {name=l171 lab=CH}
C {lab_pin.sym} 1460 2970 0 0 {name=l172 lab=D1N}
C {lab_pin.sym} 1460 2940 0 0 {name=l173 lab=VDD}
T {mirror chopper, diode with ch low} 1400 3000 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2160 2940 0 0 {name=MHD2N L=0.35 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2180 2910 0 0 {name=l174 lab=GMN}
C {lab_pin.sym} 2140 2940 0 1 {name=l175 lab=CHB}
C {lab_pin.sym} 2180 2970 0 0 {name=l176 lab=D2N}
C {lab_pin.sym} 2180 2940 0 0 {name=l177 lab=VDD}
T {mirror chopper, diode with ch high} 2120 3000 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1440 3300 0 0 {name=MHX2N L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1460 3270 0 0 {name=l178 lab=XN}
C {lab_pin.sym} 1420 3300 0 1 {name=l179 lab=CH}
C {lab_pin.sym} 1460 3330 0 0 {name=l180 lab=D2N}
C {lab_pin.sym} 1460 3300 0 0 {name=l181 lab=VDD}
T {stage chopper, ch low} 1400 3360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2160 3300 0 0 {name=MHX1N L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2180 3270 0 0 {name=l182 lab=XN}
C {lab_pin.sym} 2140 3300 0 1 {name=l183 lab=CHB}
C {lab_pin.sym} 2180 3330 0 0 {name=l184 lab=D1N}
C {lab_pin.sym} 2180 3300 0 0 {name=l185 lab=VDD}
T {stage chopper, ch high} 2120 3360 0 0 0.2 0.2 {}
