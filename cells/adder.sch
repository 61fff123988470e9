v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -1960 0 0 {name=p1 lab=VDD}
C {iopin.sym} -600 -1920 0 0 {name=p2 lab=VSS}
C {ipin.sym} -600 -1880 0 0 {name=p3 lab=INP}
C {ipin.sym} -600 -1840 0 0 {name=p4 lab=INN}
C {ipin.sym} -600 -1800 0 0 {name=p5 lab=OUTP}
C {ipin.sym} -600 -1760 0 0 {name=p6 lab=OUTN}
C {ipin.sym} -600 -1720 0 0 {name=p7 lab=VREF}
C {ipin.sym} -600 -1680 0 0 {name=p8 lab=VCMI}
C {ipin.sym} -600 -1640 0 0 {name=p9 lab=VCMO}
C {iopin.sym} -600 -1600 0 0 {name=p10 lab=GP}
C {iopin.sym} -600 -1560 0 0 {name=p11 lab=GN}
C {ipin.sym} -600 -1520 0 0 {name=p12 lab=BUFP}
C {ipin.sym} -600 -1480 0 0 {name=p13 lab=BUFN}
C {ipin.sym} -600 -1440 0 0 {name=p14 lab=PA}
C {ipin.sym} -600 -1400 0 0 {name=p15 lab=PAB}
C {ipin.sym} -600 -1360 0 0 {name=p16 lab=P2}
C {ipin.sym} -600 -1320 0 0 {name=p17 lab=P2B}
C {ipin.sym} -600 -1280 0 0 {name=p18 lab=CV1}
C {ipin.sym} -600 -1240 0 0 {name=p19 lab=CV1B}
C {ipin.sym} -600 -1200 0 0 {name=p20 lab=CV0}
C {ipin.sym} -600 -1160 0 0 {name=p21 lab=CV0B}
C {ipin.sym} -600 -1120 0 0 {name=p22 lab=RST}
C {ipin.sym} -600 -1080 0 0 {name=p23 lab=RSTB}
C {ipin.sym} -600 -1040 0 0 {name=p24 lab=SA}
C {ipin.sym} -600 -1000 0 0 {name=p25 lab=SAB}
C {ipin.sym} -600 -960 0 0 {name=p26 lab=CA}
C {ipin.sym} -600 -920 0 0 {name=p27 lab=CAB}
C {ipin.sym} -600 -880 0 0 {name=p28 lab=ZA}
C {ipin.sym} -600 -840 0 0 {name=p29 lab=ZAB}
C {ipin.sym} -600 -800 0 0 {name=p30 lab=SB}
C {ipin.sym} -600 -760 0 0 {name=p31 lab=SBB}
C {ipin.sym} -600 -720 0 0 {name=p32 lab=CB}
C {ipin.sym} -600 -680 0 0 {name=p33 lab=CBB}
C {ipin.sym} -600 -640 0 0 {name=p34 lab=ZB}
C {ipin.sym} -600 -600 0 0 {name=p35 lab=ZBB}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=CUP model=cap_mim_m3_1 W=4.8 L=4.8 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l36 lab=NP}
C {lab_pin.sym} 0 30 0 0 {name=l37 lab=UP}
T {direct branch, sets the weight of u (4.8 x 4.8 um, 50 fF)} 30 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 0 0 0 {name=CXP model=cap_mim_m3_1 W=7.7 L=7.7 MF=1 spiceprefix=X}
C {lab_pin.sym} 260 -30 0 0 {name=l38 lab=NP}
C {lab_pin.sym} 260 30 0 0 {name=l39 lab=XP}
T {integrator branch, b = Ci/Cs = 2.5 times CU (124 fF)} 290 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 0 0 0 {name=CVP model=cap_mim_m3_1 W=4.8 L=4.8 MF=1 spiceprefix=X}
C {lab_pin.sym} 520 -30 0 0 {name=l40 lab=NP}
C {lab_pin.sym} 520 30 0 0 {name=l41 lab=VP}
T {dac branch equal to CU, so v[n-1] enters at the weight of u} 550 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 0 0 0 {name=CLP model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {lab_pin.sym} 780 -30 0 0 {name=l42 lab=NP}
C {lab_pin.sym} 780 30 0 0 {name=l43 lab=VSS}
T {ballast, brings the attenuation to about 0.1 to bound the swing at G} 810 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 0 0 0 {name=SUPN L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 0 {name=l44 lab=INP}
C {lab_pin.sym} 1020 0 0 0 {name=l45 lab=PA}
C {lab_pin.sym} 1060 30 0 0 {name=l46 lab=UP}
C {lab_pin.sym} 1060 0 0 0 {name=l47 lab=VSS}
T {input sample, node 0.1 to 0.7 V} 1070 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 0 0 0 {name=SUPP L=0.35 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 0 {name=l48 lab=INP}
C {lab_pin.sym} 1280 0 0 0 {name=l49 lab=PAB}
C {lab_pin.sym} 1320 30 0 0 {name=l50 lab=UP}
C {lab_pin.sym} 1320 0 0 0 {name=l51 lab=VDD}
T {pair of SUPN} 1330 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 160 0 0 {name=RUP L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 130 0 0 {name=l52 lab=UP}
C {lab_pin.sym} -20 160 0 0 {name=l53 lab=P2}
C {lab_pin.sym} 20 190 0 0 {name=l54 lab=VCMI}
C {lab_pin.sym} 20 160 0 0 {name=l55 lab=VSS}
T {plate reset to VCMI, node below 0.5 V} 30 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 160 0 0 {name=SXPN L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 280 130 0 0 {name=l56 lab=OUTP}
C {lab_pin.sym} 240 160 0 0 {name=l57 lab=PA}
C {lab_pin.sym} 280 190 0 0 {name=l58 lab=XP}
C {lab_pin.sym} 280 160 0 0 {name=l59 lab=VSS}
T {OTA output, 0.6 to 1.2 V, low-Vt} 290 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 160 0 0 {name=SXPP L=0.35 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 130 0 0 {name=l60 lab=OUTP}
C {lab_pin.sym} 500 160 0 0 {name=l61 lab=PAB}
C {lab_pin.sym} 540 190 0 0 {name=l62 lab=XP}
C {lab_pin.sym} 540 160 0 0 {name=l63 lab=VDD}
T {pair of SXPN} 550 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 780 160 0 0 {name=RXPN L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 800 130 0 0 {name=l64 lab=XP}
C {lab_pin.sym} 760 160 0 0 {name=l65 lab=P2}
C {lab_pin.sym} 800 190 0 0 {name=l66 lab=VCMO}
C {lab_pin.sym} 800 160 0 0 {name=l67 lab=VSS}
T {plate reset to VCMO, mid-supply} 810 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 160 0 0 {name=RXPP L=0.35 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 130 0 0 {name=l68 lab=XP}
C {lab_pin.sym} 1020 160 0 0 {name=l69 lab=P2B}
C {lab_pin.sym} 1060 190 0 0 {name=l70 lab=VCMO}
C {lab_pin.sym} 1060 160 0 0 {name=l71 lab=VDD}
T {pair of RXPN} 1070 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 160 0 0 {name=D1P L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1320 130 0 0 {name=l72 lab=VP}
C {lab_pin.sym} 1280 160 0 0 {name=l73 lab=CV1}
C {lab_pin.sym} 1320 190 0 0 {name=l74 lab=VSS}
C {lab_pin.sym} 1320 160 0 0 {name=l75 lab=VSS}
T {dac plate to VSS} 1330 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 320 0 0 {name=D0PN L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 290 0 0 {name=l76 lab=VP}
C {lab_pin.sym} -20 320 0 0 {name=l77 lab=CV0}
C {lab_pin.sym} 20 350 0 0 {name=l78 lab=VREF}
C {lab_pin.sym} 20 320 0 0 {name=l79 lab=VSS}
T {dac plate to VREF, 0.8 V needs low-Vt} 30 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 320 0 0 {name=D0PP L=0.35 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 280 290 0 0 {name=l80 lab=VP}
C {lab_pin.sym} 240 320 0 0 {name=l81 lab=CV0B}
C {lab_pin.sym} 280 350 0 0 {name=l82 lab=VREF}
C {lab_pin.sym} 280 320 0 0 {name=l83 lab=VDD}
T {pair of D0PN} 290 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 320 0 0 {name=RVP L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 290 0 0 {name=l84 lab=VP}
C {lab_pin.sym} 500 320 0 0 {name=l85 lab=P2}
C {lab_pin.sym} 540 350 0 0 {name=l86 lab=VCMI}
C {lab_pin.sym} 540 320 0 0 {name=l87 lab=VSS}
T {dac plate reset} 550 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 780 320 0 0 {name=RNPN L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 800 290 0 0 {name=l88 lab=NP}
C {lab_pin.sym} 760 320 0 0 {name=l89 lab=P2}
C {lab_pin.sym} 800 350 0 0 {name=l90 lab=VCMO}
C {lab_pin.sym} 800 320 0 0 {name=l91 lab=VSS}
T {adder node reset to VCMO} 810 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 320 0 0 {name=RNPP L=0.35 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 290 0 0 {name=l92 lab=NP}
C {lab_pin.sym} 1020 320 0 0 {name=l93 lab=P2B}
C {lab_pin.sym} 1060 350 0 0 {name=l94 lab=VCMO}
C {lab_pin.sym} 1060 320 0 0 {name=l95 lab=VDD}
T {pair of RNPN} 1070 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 320 0 0 {name=RGPN L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1320 290 0 0 {name=l96 lab=GP}
C {lab_pin.sym} 1280 320 0 0 {name=l97 lab=RST}
C {lab_pin.sym} 1320 350 0 0 {name=l98 lab=VCMO}
C {lab_pin.sym} 1320 320 0 0 {name=l99 lab=VSS}
T {gate cleared at conversion reset only} 1330 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 480 0 0 {name=RGPP L=0.35 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 450 0 0 {name=l100 lab=GP}
C {lab_pin.sym} -20 480 0 0 {name=l101 lab=RSTB}
C {lab_pin.sym} 20 510 0 0 {name=l102 lab=VCMO}
C {lab_pin.sym} 20 480 0 0 {name=l103 lab=VDD}
T {pair of RGPN} 30 520 0 0 0.2 0.2 {}
C {capa.sym} 260 480 0 0 {name=CWNP m=1 value=8f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 260 450 0 0 {name=l104 lab=NP}
C {lab_pin.sym} 260 510 0 0 {name=l105 lab=VSS}
T {wire-load estimate, adder node} 290 520 0 0 0.2 0.2 {}
C {capa.sym} 520 480 0 0 {name=CWGP m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 520 450 0 0 {name=l106 lab=GP}
C {lab_pin.sym} 520 510 0 0 {name=l107 lab=VSS}
T {wire-load estimate, comparator and buffer inputs} 550 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 480 0 0 {name=CAP model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 780 450 0 0 {name=l108 lab=TAP}
C {lab_pin.sym} 780 510 0 0 {name=l109 lab=KAP}
T {noise-coupling capacitor A, 1 pF against about 30 fF at the gate} 810 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 480 0 0 {name=SAKPN L=0.15 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 450 0 0 {name=l110 lab=KAP}
C {lab_pin.sym} 1020 480 0 0 {name=l111 lab=SA}
C {lab_pin.sym} 1060 510 0 0 {name=l112 lab=NP}
C {lab_pin.sym} 1060 480 0 0 {name=l113 lab=VSS}
T {series connection, bottom plate to the adder node} 1070 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 480 0 0 {name=SAKPP L=0.35 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1320 450 0 0 {name=l114 lab=KAP}
C {lab_pin.sym} 1280 480 0 0 {name=l115 lab=SAB}
C {lab_pin.sym} 1320 510 0 0 {name=l116 lab=NP}
C {lab_pin.sym} 1320 480 0 0 {name=l117 lab=VDD}
T {pair of SAKPN} 1330 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 640 0 0 {name=SATPN L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 610 0 0 {name=l118 lab=TAP}
C {lab_pin.sym} -20 640 0 0 {name=l119 lab=SA}
C {lab_pin.sym} 20 670 0 0 {name=l120 lab=GP}
C {lab_pin.sym} 20 640 0 0 {name=l121 lab=VSS}
T {series connection, top plate to the gate} 30 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 640 0 0 {name=SATPP L=0.35 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 280 610 0 0 {name=l122 lab=TAP}
C {lab_pin.sym} 240 640 0 0 {name=l123 lab=SAB}
C {lab_pin.sym} 280 670 0 0 {name=l124 lab=GP}
C {lab_pin.sym} 280 640 0 0 {name=l125 lab=VDD}
T {pair of SATPN} 290 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 640 0 0 {name=CATPN L=0.15 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 610 0 0 {name=l126 lab=TAP}
C {lab_pin.sym} 500 640 0 0 {name=l127 lab=CA}
C {lab_pin.sym} 540 670 0 0 {name=l128 lab=BUFP}
C {lab_pin.sym} 540 640 0 0 {name=l129 lab=VSS}
T {capture from the buffer} 550 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 640 0 0 {name=CATPP L=0.35 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 800 610 0 0 {name=l130 lab=TAP}
C {lab_pin.sym} 760 640 0 0 {name=l131 lab=CAB}
C {lab_pin.sym} 800 670 0 0 {name=l132 lab=BUFP}
C {lab_pin.sym} 800 640 0 0 {name=l133 lab=VDD}
T {pair of CATPN} 810 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 640 0 0 {name=ZAKPN L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 610 0 0 {name=l134 lab=KAP}
C {lab_pin.sym} 1020 640 0 0 {name=l135 lab=ZA}
C {lab_pin.sym} 1060 670 0 0 {name=l136 lab=VCMO}
C {lab_pin.sym} 1060 640 0 0 {name=l137 lab=VSS}
T {clear bottom plate} 1070 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 640 0 0 {name=ZAKPP L=0.35 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1320 610 0 0 {name=l138 lab=KAP}
C {lab_pin.sym} 1280 640 0 0 {name=l139 lab=ZAB}
C {lab_pin.sym} 1320 670 0 0 {name=l140 lab=VCMO}
C {lab_pin.sym} 1320 640 0 0 {name=l141 lab=VDD}
T {pair of ZAKPN} 1330 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 800 0 0 {name=ZATPN L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l142 lab=TAP}
C {lab_pin.sym} -20 800 0 0 {name=l143 lab=ZA}
C {lab_pin.sym} 20 830 0 0 {name=l144 lab=VCMO}
C {lab_pin.sym} 20 800 0 0 {name=l145 lab=VSS}
T {clear top plate} 30 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 800 0 0 {name=ZATPP L=0.35 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 280 770 0 0 {name=l146 lab=TAP}
C {lab_pin.sym} 240 800 0 0 {name=l147 lab=ZAB}
C {lab_pin.sym} 280 830 0 0 {name=l148 lab=VCMO}
C {lab_pin.sym} 280 800 0 0 {name=l149 lab=VDD}
T {pair of ZATPN} 290 840 0 0 0.2 0.2 {}
C {capa.sym} 520 800 0 0 {name=CWKAP m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 520 770 0 0 {name=l150 lab=KAP}
C {lab_pin.sym} 520 830 0 0 {name=l151 lab=VSS}
T {wire-load estimate, bottom plate} 550 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 800 0 0 {name=CBP model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 780 770 0 0 {name=l152 lab=TBP}
C {lab_pin.sym} 780 830 0 0 {name=l153 lab=KBP}
T {noise-coupling capacitor B, 1 pF against about 30 fF at the gate} 810 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 800 0 0 {name=SBKPN L=0.15 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 770 0 0 {name=l154 lab=KBP}
C {lab_pin.sym} 1020 800 0 0 {name=l155 lab=SB}
C {lab_pin.sym} 1060 830 0 0 {name=l156 lab=NP}
C {lab_pin.sym} 1060 800 0 0 {name=l157 lab=VSS}
T {series connection, bottom plate to the adder node} 1070 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 800 0 0 {name=SBKPP L=0.35 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1320 770 0 0 {name=l158 lab=KBP}
C {lab_pin.sym} 1280 800 0 0 {name=l159 lab=SBB}
C {lab_pin.sym} 1320 830 0 0 {name=l160 lab=NP}
C {lab_pin.sym} 1320 800 0 0 {name=l161 lab=VDD}
T {pair of SBKPN} 1330 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 960 0 0 {name=SBTPN L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 930 0 0 {name=l162 lab=TBP}
C {lab_pin.sym} -20 960 0 0 {name=l163 lab=SB}
C {lab_pin.sym} 20 990 0 0 {name=l164 lab=GP}
C {lab_pin.sym} 20 960 0 0 {name=l165 lab=VSS}
T {series connection, top plate to the gate} 30 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 960 0 0 {name=SBTPP L=0.35 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 280 930 0 0 {name=l166 lab=TBP}
C {lab_pin.sym} 240 960 0 0 {name=l167 lab=SBB}
C {lab_pin.sym} 280 990 0 0 {name=l168 lab=GP}
C {lab_pin.sym} 280 960 0 0 {name=l169 lab=VDD}
T {pair of SBTPN} 290 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 960 0 0 {name=CBTPN L=0.15 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 930 0 0 {name=l170 lab=TBP}
C {lab_pin.sym} 500 960 0 0 {name=l171 lab=CB}
C {lab_pin.sym} 540 990 0 0 {name=l172 lab=BUFP}
C {lab_pin.sym} 540 960 0 0 {name=l173 lab=VSS}
T {capture from the buffer} 550 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 960 0 0 {name=CBTPP L=0.35 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 800 930 0 0 {name=l174 lab=TBP}
C {lab_pin.sym} 760 960 0 0 {name=l175 lab=CBB}
C {lab_pin.sym} 800 990 0 0 {name=l176 lab=BUFP}
C {lab_pin.sym} 800 960 0 0 {name=l177 lab=VDD}
T {pair of CBTPN} 810 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 960 0 0 {name=ZBKPN L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 930 0 0 {name=l178 lab=KBP}
C {lab_pin.sym} 1020 960 0 0 {name=l179 lab=ZB}
C {lab_pin.sym} 1060 990 0 0 {name=l180 lab=VCMO}
C {lab_pin.sym} 1060 960 0 0 {name=l181 lab=VSS}
T {clear bottom plate} 1070 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 960 0 0 {name=ZBKPP L=0.35 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1320 930 0 0 {name=l182 lab=KBP}
C {lab_pin.sym} 1280 960 0 0 {name=l183 lab=ZBB}
C {lab_pin.sym} 1320 990 0 0 {name=l184 lab=VCMO}
C {lab_pin.sym} 1320 960 0 0 {name=l185 lab=VDD}
T {pair of ZBKPN} 1330 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1120 0 0 {name=ZBTPN L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1090 0 0 {name=l186 lab=TBP}
C {lab_pin.sym} -20 1120 0 0 {name=l187 lab=ZB}
C {lab_pin.sym} 20 1150 0 0 {name=l188 lab=VCMO}
C {lab_pin.sym} 20 1120 0 0 {name=l189 lab=VSS}
T {clear top plate} 30 1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 1120 0 0 {name=ZBTPP L=0.35 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 280 1090 0 0 {name=l190 lab=TBP}
C {lab_pin.sym} 240 1120 0 0 {name=l191 lab=ZBB}
C {lab_pin.sym} 280 1150 0 0 {name=l192 lab=VCMO}
C {lab_pin.sym} 280 1120 0 0 {name=l193 lab=VDD}
T {pair of ZBTPN} 290 1160 0 0 0.2 0.2 {}
C {capa.sym} 520 1120 0 0 {name=CWKBP m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 520 1090 0 0 {name=l194 lab=KBP}
C {lab_pin.sym} 520 1150 0 0 {name=l195 lab=VSS}
T {wire-load estimate, bottom plate} 550 1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 1120 0 0 {name=CUN model=cap_mim_m3_1 W=4.8 L=4.8 MF=1 spiceprefix=X}
C {lab_pin.sym} 780 1090 0 0 {name=l196 lab=NN}
C {lab_pin.sym} 780 1150 0 0 {name=l197 lab=UN}
T {direct branch, sets the weight of u (4.8 x 4.8 um, 50 fF)} 810 1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 1120 0 0 {name=CXN model=cap_mim_m3_1 W=7.7 L=7.7 MF=1 spiceprefix=X}
C {lab_pin.sym} 1040 1090 0 0 {name=l198 lab=NN}
C {lab_pin.sym} 1040 1150 0 0 {name=l199 lab=XN}
T {integrator branch, b = Ci/Cs = 2.5 times CU (124 fF)} 1070 1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 1120 0 0 {name=CVN model=cap_mim_m3_1 W=4.8 L=4.8 MF=1 spiceprefix=X}
C {lab_pin.sym} 1300 1090 0 0 {name=l200 lab=NN}
C {lab_pin.sym} 1300 1150 0 0 {name=l201 lab=VN}
T {dac branch equal to CU, so v[n-1] enters at the weight of u} 1330 1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1280 0 0 {name=CLN model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 1250 0 0 {name=l202 lab=NN}
C {lab_pin.sym} 0 1310 0 0 {name=l203 lab=VSS}
T {ballast, brings the attenuation to about 0.1 to bound the swing at G} 30 1320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 1280 0 0 {name=SUNN L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 280 1250 0 0 {name=l204 lab=INN}
C {lab_pin.sym} 240 1280 0 0 {name=l205 lab=PA}
C {lab_pin.sym} 280 1310 0 0 {name=l206 lab=UN}
C {lab_pin.sym} 280 1280 0 0 {name=l207 lab=VSS}
T {input sample, node 0.1 to 0.7 V} 290 1320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 1280 0 0 {name=SUNP L=0.35 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 1250 0 0 {name=l208 lab=INN}
C {lab_pin.sym} 500 1280 0 0 {name=l209 lab=PAB}
C {lab_pin.sym} 540 1310 0 0 {name=l210 lab=UN}
C {lab_pin.sym} 540 1280 0 0 {name=l211 lab=VDD}
T {pair of SUNN} 550 1320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 780 1280 0 0 {name=RUN L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 800 1250 0 0 {name=l212 lab=UN}
C {lab_pin.sym} 760 1280 0 0 {name=l213 lab=P2}
C {lab_pin.sym} 800 1310 0 0 {name=l214 lab=VCMI}
C {lab_pin.sym} 800 1280 0 0 {name=l215 lab=VSS}
T {plate reset to VCMI, node below 0.5 V} 810 1320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 1280 0 0 {name=SXNN L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 1250 0 0 {name=l216 lab=OUTN}
C {lab_pin.sym} 1020 1280 0 0 {name=l217 lab=PA}
C {lab_pin.sym} 1060 1310 0 0 {name=l218 lab=XN}
C {lab_pin.sym} 1060 1280 0 0 {name=l219 lab=VSS}
T {OTA output, 0.6 to 1.2 V, low-Vt} 1070 1320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 1280 0 0 {name=SXNP L=0.35 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1320 1250 0 0 {name=l220 lab=OUTN}
C {lab_pin.sym} 1280 1280 0 0 {name=l221 lab=PAB}
C {lab_pin.sym} 1320 1310 0 0 {name=l222 lab=XN}
C {lab_pin.sym} 1320 1280 0 0 {name=l223 lab=VDD}
T {pair of SXNN} 1330 1320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1440 0 0 {name=RXNN L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1410 0 0 {name=l224 lab=XN}
C {lab_pin.sym} -20 1440 0 0 {name=l225 lab=P2}
C {lab_pin.sym} 20 1470 0 0 {name=l226 lab=VCMO}
C {lab_pin.sym} 20 1440 0 0 {name=l227 lab=VSS}
T {plate reset to VCMO, mid-supply} 30 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 1440 0 0 {name=RXNP L=0.35 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 280 1410 0 0 {name=l228 lab=XN}
C {lab_pin.sym} 240 1440 0 0 {name=l229 lab=P2B}
C {lab_pin.sym} 280 1470 0 0 {name=l230 lab=VCMO}
C {lab_pin.sym} 280 1440 0 0 {name=l231 lab=VDD}
T {pair of RXNN} 290 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 1440 0 0 {name=D0N L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 1410 0 0 {name=l232 lab=VN}
C {lab_pin.sym} 500 1440 0 0 {name=l233 lab=CV0}
C {lab_pin.sym} 540 1470 0 0 {name=l234 lab=VSS}
C {lab_pin.sym} 540 1440 0 0 {name=l235 lab=VSS}
T {dac plate to VSS} 550 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 780 1440 0 0 {name=D1NN L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 800 1410 0 0 {name=l236 lab=VN}
C {lab_pin.sym} 760 1440 0 0 {name=l237 lab=CV1}
C {lab_pin.sym} 800 1470 0 0 {name=l238 lab=VREF}
C {lab_pin.sym} 800 1440 0 0 {name=l239 lab=VSS}
T {dac plate to VREF, 0.8 V needs low-Vt} 810 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 1440 0 0 {name=D1NP L=0.35 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 1410 0 0 {name=l240 lab=VN}
C {lab_pin.sym} 1020 1440 0 0 {name=l241 lab=CV1B}
C {lab_pin.sym} 1060 1470 0 0 {name=l242 lab=VREF}
C {lab_pin.sym} 1060 1440 0 0 {name=l243 lab=VDD}
T {pair of D1NN} 1070 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 1440 0 0 {name=RVN L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1320 1410 0 0 {name=l244 lab=VN}
C {lab_pin.sym} 1280 1440 0 0 {name=l245 lab=P2}
C {lab_pin.sym} 1320 1470 0 0 {name=l246 lab=VCMI}
C {lab_pin.sym} 1320 1440 0 0 {name=l247 lab=VSS}
T {dac plate reset} 1330 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1600 0 0 {name=RNNN L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1570 0 0 {name=l248 lab=NN}
C {lab_pin.sym} -20 1600 0 0 {name=l249 lab=P2}
C {lab_pin.sym} 20 1630 0 0 {name=l250 lab=VCMO}
C {lab_pin.sym} 20 1600 0 0 {name=l251 lab=VSS}
T {adder node reset to VCMO} 30 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 1600 0 0 {name=RNNP L=0.35 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 280 1570 0 0 {name=l252 lab=NN}
C {lab_pin.sym} 240 1600 0 0 {name=l253 lab=P2B}
C {lab_pin.sym} 280 1630 0 0 {name=l254 lab=VCMO}
C {lab_pin.sym} 280 1600 0 0 {name=l255 lab=VDD}
T {pair of RNNN} 290 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 1600 0 0 {name=RGNN L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 1570 0 0 {name=l256 lab=GN}
C {lab_pin.sym} 500 1600 0 0 {name=l257 lab=RST}
C {lab_pin.sym} 540 1630 0 0 {name=l258 lab=VCMO}
C {lab_pin.sym} 540 1600 0 0 {name=l259 lab=VSS}
T {gate cleared at conversion reset only} 550 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 1600 0 0 {name=RGNP L=0.35 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 800 1570 0 0 {name=l260 lab=GN}
C {lab_pin.sym} 760 1600 0 0 {name=l261 lab=RSTB}
C {lab_pin.sym} 800 1630 0 0 {name=l262 lab=VCMO}
C {lab_pin.sym} 800 1600 0 0 {name=l263 lab=VDD}
T {pair of RGNN} 810 1640 0 0 0.2 0.2 {}
C {capa.sym} 1040 1600 0 0 {name=CWNN m=1 value=8f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1040 1570 0 0 {name=l264 lab=NN}
C {lab_pin.sym} 1040 1630 0 0 {name=l265 lab=VSS}
T {wire-load estimate, adder node} 1070 1640 0 0 0.2 0.2 {}
C {capa.sym} 1300 1600 0 0 {name=CWGN m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1300 1570 0 0 {name=l266 lab=GN}
C {lab_pin.sym} 1300 1630 0 0 {name=l267 lab=VSS}
T {wire-load estimate, comparator and buffer inputs} 1330 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1760 0 0 {name=CAN model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 1730 0 0 {name=l268 lab=TAN}
C {lab_pin.sym} 0 1790 0 0 {name=l269 lab=KAN}
T {noise-coupling capacitor A, 1 pF against about 30 fF at the gate} 30 1800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 1760 0 0 {name=SAKNN L=0.15 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 280 1730 0 0 {name=l270 lab=KAN}
C {lab_pin.sym} 240 1760 0 0 {name=l271 lab=SA}
C {lab_pin.sym} 280 1790 0 0 {name=l272 lab=NN}
C {lab_pin.sym} 280 1760 0 0 {name=l273 lab=VSS}
T {series connection, bottom plate to the adder node} 290 1800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 1760 0 0 {name=SAKNP L=0.35 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 1730 0 0 {name=l274 lab=KAN}
C {lab_pin.sym} 500 1760 0 0 {name=l275 lab=SAB}
C {lab_pin.sym} 540 1790 0 0 {name=l276 lab=NN}
C {lab_pin.sym} 540 1760 0 0 {name=l277 lab=VDD}
T {pair of SAKNN} 550 1800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 780 1760 0 0 {name=SATNN L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 800 1730 0 0 {name=l278 lab=TAN}
C {lab_pin.sym} 760 1760 0 0 {name=l279 lab=SA}
C {lab_pin.sym} 800 1790 0 0 {name=l280 lab=GN}
C {lab_pin.sym} 800 1760 0 0 {name=l281 lab=VSS}
T {series connection, top plate to the gate} 810 1800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 1760 0 0 {name=SATNP L=0.35 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 1730 0 0 {name=l282 lab=TAN}
C {lab_pin.sym} 1020 1760 0 0 {name=l283 lab=SAB}
C {lab_pin.sym} 1060 1790 0 0 {name=l284 lab=GN}
C {lab_pin.sym} 1060 1760 0 0 {name=l285 lab=VDD}
T {pair of SATNN} 1070 1800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 1760 0 0 {name=CATNN L=0.15 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1320 1730 0 0 {name=l286 lab=TAN}
C {lab_pin.sym} 1280 1760 0 0 {name=l287 lab=CA}
C {lab_pin.sym} 1320 1790 0 0 {name=l288 lab=BUFN}
C {lab_pin.sym} 1320 1760 0 0 {name=l289 lab=VSS}
T {capture from the buffer} 1330 1800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1920 0 0 {name=CATNP L=0.35 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1890 0 0 {name=l290 lab=TAN}
C {lab_pin.sym} -20 1920 0 0 {name=l291 lab=CAB}
C {lab_pin.sym} 20 1950 0 0 {name=l292 lab=BUFN}
C {lab_pin.sym} 20 1920 0 0 {name=l293 lab=VDD}
T {pair of CATNN} 30 1960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 1920 0 0 {name=ZAKNN L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 280 1890 0 0 {name=l294 lab=KAN}
C {lab_pin.sym} 240 1920 0 0 {name=l295 lab=ZA}
C {lab_pin.sym} 280 1950 0 0 {name=l296 lab=VCMO}
C {lab_pin.sym} 280 1920 0 0 {name=l297 lab=VSS}
T {clear bottom plate} 290 1960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 1920 0 0 {name=ZAKNP L=0.35 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 1890 0 0 {name=l298 lab=KAN}
C {lab_pin.sym} 500 1920 0 0 {name=l299 lab=ZAB}
C {lab_pin.sym} 540 1950 0 0 {name=l300 lab=VCMO}
C {lab_pin.sym} 540 1920 0 0 {name=l301 lab=VDD}
T {pair of ZAKNN} 550 1960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 780 1920 0 0 {name=ZATNN L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 800 1890 0 0 {name=l302 lab=TAN}
C {lab_pin.sym} 760 1920 0 0 {name=l303 lab=ZA}
C {lab_pin.sym} 800 1950 0 0 {name=l304 lab=VCMO}
C {lab_pin.sym} 800 1920 0 0 {name=l305 lab=VSS}
T {clear top plate} 810 1960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 1920 0 0 {name=ZATNP L=0.35 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 1890 0 0 {name=l306 lab=TAN}
C {lab_pin.sym} 1020 1920 0 0 {name=l307 lab=ZAB}
C {lab_pin.sym} 1060 1950 0 0 {name=l308 lab=VCMO}
C {lab_pin.sym} 1060 1920 0 0 {name=l309 lab=VDD}
T {pair of ZATNN} 1070 1960 0 0 0.2 0.2 {}
C {capa.sym} 1300 1920 0 0 {name=CWKAN m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1300 1890 0 0 {name=l310 lab=KAN}
C {lab_pin.sym} 1300 1950 0 0 {name=l311 lab=VSS}
T {wire-load estimate, bottom plate} 1330 1960 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 2080 0 0 {name=CBN model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 2050 0 0 {name=l312 lab=TBN}
C {lab_pin.sym} 0 2110 0 0 {name=l313 lab=KBN}
T {noise-coupling capacitor B, 1 pF against about 30 fF at the gate} 30 2120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 2080 0 0 {name=SBKNN L=0.15 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 280 2050 0 0 {name=l314 lab=KBN}
C {lab_pin.sym} 240 2080 0 0 {name=l315 lab=SB}
C {lab_pin.sym} 280 2110 0 0 {name=l316 lab=NN}
C {lab_pin.sym} 280 2080 0 0 {name=l317 lab=VSS}
T {series connection, bottom plate to the adder node} 290 2120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 2080 0 0 {name=SBKNP L=0.35 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 2050 0 0 {name=l318 lab=KBN}
C {lab_pin.sym} 500 2080 0 0 {name=l319 lab=SBB}
C {lab_pin.sym} 540 2110 0 0 {name=l320 lab=NN}
C {lab_pin.sym} 540 2080 0 0 {name=l321 lab=VDD}
T {pair of SBKNN} 550 2120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 780 2080 0 0 {name=SBTNN L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 800 2050 0 0 {name=l322 lab=TBN}
C {lab_pin.sym} 760 2080 0 0 {name=l323 lab=SB}
C {lab_pin.sym} 800 2110 0 0 {name=l324 lab=GN}
C {lab_pin.sym} 800 2080 0 0 {name=l325 lab=VSS}
T {series connection, top plate to the gate} 810 2120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 2080 0 0 {name=SBTNP L=0.35 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 2050 0 0 {name=l326 lab=TBN}
C {lab_pin.sym} 1020 2080 0 0 {name=l327 lab=SBB}
C {lab_pin.sym} 1060 2110 0 0 {name=l328 lab=GN}
C {lab_pin.sym} 1060 2080 0 0 {name=l329 lab=VDD}
T {pair of SBTNN} 1070 2120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 2080 0 0 {name=CBTNN L=0.15 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1320 2050 0 0 {name=l330 lab=TBN}
C {lab_pin.sym} 1280 2080 0 0 {name=l331 lab=CB}
C {lab_pin.sym} 1320 2110 0 0 {name=l332 lab=BUFN}
C {lab_pin.sym} 1320 2080 0 0 {name=l333 lab=VSS}
T {capture from the buffer} 1330 2120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 2240 0 0 {name=CBTNP L=0.35 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 2210 0 0 {name=l334 lab=TBN}
C {lab_pin.sym} -20 2240 0 0 {name=l335 lab=CBB}
C {lab_pin.sym} 20 2270 0 0 {name=l336 lab=BUFN}
C {lab_pin.sym} 20 2240 0 0 {name=l337 lab=VDD}
T {pair of CBTNN} 30 2280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 2240 0 0 {name=ZBKNN L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 280 2210 0 0 {name=l338 lab=KBN}
C {lab_pin.sym} 240 2240 0 0 {name=l339 lab=ZB}
C {lab_pin.sym} 280 2270 0 0 {name=l340 lab=VCMO}
C {lab_pin.sym} 280 2240 0 0 {name=l341 lab=VSS}
T {clear bottom plate} 290 2280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 2240 0 0 {name=ZBKNP L=0.35 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 2210 0 0 {name=l342 lab=KBN}
C {lab_pin.sym} 500 2240 0 0 {name=l343 lab=ZBB}
C {lab_pin.sym} 540 2270 0 0 {name=l344 lab=VCMO}
C {lab_pin.sym} 540 2240 0 0 {name=l345 lab=VDD}
T {pair of ZBKNN} 550 2280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 780 2240 0 0 {name=ZBTNN L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 800 2210 0 0 {name=l346 lab=TBN}
C {lab_pin.sym} 760 2240 0 0 {name=l347 lab=ZB}
C {lab_pin.sym} 800 2270 0 0 {name=l348 lab=VCMO}
C {lab_pin.sym} 800 2240 0 0 {name=l349 lab=VSS}
T {clear top plate} 810 2280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 2240 0 0 {name=ZBTNP L=0.35 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 2210 0 0 {name=l350 lab=TBN}
C {lab_pin.sym} 1020 2240 0 0 {name=l351 lab=ZBB}
C {lab_pin.sym} 1060 2270 0 0 {name=l352 lab=VCMO}
C {lab_pin.sym} 1060 2240 0 0 {name=l353 lab=VDD}
T {pair of ZBTNN} 1070 2280 0 0 0.2 0.2 {}
C {capa.sym} 1300 2240 0 0 {name=CWKBN m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1300 2210 0 0 {name=l354 lab=KBN}
C {lab_pin.sym} 1300 2270 0 0 {name=l355 lab=VSS}
T {wire-load estimate, bottom plate} 1330 2280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 2400 0 0 {name=JAN L=0.15 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 2370 0 0 {name=l356 lab=KAP}
C {lab_pin.sym} -20 2400 0 0 {name=l357 lab=CA}
C {lab_pin.sym} 20 2430 0 0 {name=l358 lab=KAN}
C {lab_pin.sym} 20 2400 0 0 {name=l359 lab=VSS}
T {joins both bottom plates while capturing, so only the difference is stored} 30 2440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 2400 0 0 {name=JAP L=0.35 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 280 2370 0 0 {name=l360 lab=KAP}
C {lab_pin.sym} 240 2400 0 0 {name=l361 lab=CAB}
C {lab_pin.sym} 280 2430 0 0 {name=l362 lab=KAN}
C {lab_pin.sym} 280 2400 0 0 {name=l363 lab=VDD}
T {pair of JAN} 290 2440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 2400 0 0 {name=JBN L=0.15 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 2370 0 0 {name=l364 lab=KBP}
C {lab_pin.sym} 500 2400 0 0 {name=l365 lab=CB}
C {lab_pin.sym} 540 2430 0 0 {name=l366 lab=KBN}
C {lab_pin.sym} 540 2400 0 0 {name=l367 lab=VSS}
T {joins both bottom plates while capturing, so only the difference is stored} 550 2440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 2400 0 0 {name=JBP L=0.35 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 800 2370 0 0 {name=l368 lab=KBP}
C {lab_pin.sym} 760 2400 0 0 {name=l369 lab=CBB}
C {lab_pin.sym} 800 2430 0 0 {name=l370 lab=KBN}
C {lab_pin.sym} 800 2400 0 0 {name=l371 lab=VDD}
T {pair of JBN} 810 2440 0 0 0.2 0.2 {}
