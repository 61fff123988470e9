v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -240 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 -200 0 0 {name=p2 lab=VSS}
C {opin.sym} -300 -160 0 0 {name=p3 lab=IBO}
C {opin.sym} -300 -120 0 0 {name=p4 lab=IBB}
C {opin.sym} -300 -80 0 0 {name=p5 lab=VCMI}
C {opin.sym} -300 -40 0 0 {name=p6 lab=VCMO}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MP1 L=2 W=8 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 1 {name=l2 lab=VGP}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=VGN}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {low-Vt mirror: the core needs Vsg + Vgs under 1.62 V at ss_cold} 50 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 0 0 0 {name=MP2 L=2 W=8 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 440 -30 0 0 {name=l5 lab=VDD}
C {lab_pin.sym} 400 0 0 1 {name=l6 lab=VGP}
C {lab_pin.sym} 440 30 0 0 {name=l7 lab=VGP}
C {lab_pin.sym} 440 0 0 0 {name=l8 lab=VDD}
T {core mirror, diode side} 470 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 0 0 0 {name=MN1 L=4 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 -30 0 0 {name=l9 lab=VGN}
C {lab_pin.sym} 820 0 0 1 {name=l10 lab=VGN}
C {lab_pin.sym} 860 30 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 860 0 0 0 {name=l12 lab=VSS}
T {unit NMOS 4/4, 0.5 uA, long L for the output mirrors} 890 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 0 0 0 {name=MN2 L=4 W=16 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 -30 0 0 {name=l13 lab=VGP}
C {lab_pin.sym} 1240 0 0 1 {name=l14 lab=VGN}
C {lab_pin.sym} 1280 30 0 0 {name=l15 lab=RS}
C {lab_pin.sym} 1280 0 0 0 {name=l16 lab=VSS}
T {four units, K = 4} 1310 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1680 0 0 0 {name=RS W=0.35 L=118 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1680 -30 0 0 {name=l17 lab=RS}
C {lab_pin.sym} 1680 30 0 0 {name=l18 lab=VSS}
C {lab_pin.sym} 1660 0 0 1 {name=l19 lab=VSS}
T {about 120 kOhm: 0.5 uA in the core at tt} 1730 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 0 0 0 {name=MPS1 L=20 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 0 {name=l20 lab=VDD}
C {lab_pin.sym} 2080 0 0 1 {name=l21 lab=VSS}
C {lab_pin.sym} 2120 30 0 0 {name=l22 lab=SA}
C {lab_pin.sym} 2120 0 0 0 {name=l23 lab=VDD}
T {start-up pull-up, a stack of three for 0.2 uA static} 2150 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=MPS2 L=20 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l24 lab=SA}
C {lab_pin.sym} -20 300 0 1 {name=l25 lab=VSS}
C {lab_pin.sym} 20 330 0 0 {name=l26 lab=SB}
C {lab_pin.sym} 20 300 0 0 {name=l27 lab=VDD}
T {start-up pull-up} 50 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 300 0 0 {name=MPS3 L=20 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 270 0 0 {name=l28 lab=SB}
C {lab_pin.sym} 400 300 0 1 {name=l29 lab=VSS}
C {lab_pin.sym} 440 330 0 0 {name=l30 lab=SU}
C {lab_pin.sym} 440 300 0 0 {name=l31 lab=VDD}
T {start-up pull-up} 470 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 300 0 0 {name=MNS2 L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 270 0 0 {name=l32 lab=SU}
C {lab_pin.sym} 820 300 0 1 {name=l33 lab=VGN}
C {lab_pin.sym} 860 330 0 0 {name=l34 lab=VSS}
C {lab_pin.sym} 860 300 0 0 {name=l35 lab=VSS}
T {strong against the stack: SU near 0 V once VGN is up} 890 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 300 0 0 {name=MNS3 L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 270 0 0 {name=l36 lab=VGP}
C {lab_pin.sym} 1240 300 0 1 {name=l37 lab=SU}
C {lab_pin.sym} 1280 330 0 0 {name=l38 lab=VGN}
C {lab_pin.sym} 1280 300 0 0 {name=l39 lab=VSS}
T {injects into VGP and VGN until the core conducts, then off} 1310 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1680 300 0 0 {name=MP3 L=2 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1700 270 0 0 {name=l40 lab=VDD}
C {lab_pin.sym} 1660 300 0 1 {name=l41 lab=VGP}
C {lab_pin.sym} 1700 330 0 0 {name=l42 lab=VCN}
C {lab_pin.sym} 1700 300 0 0 {name=l43 lab=VDD}
T {half a core branch for the cascode bias} 1730 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 300 0 0 {name=MNC L=8 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 270 0 0 {name=l44 lab=VCN}
C {lab_pin.sym} 2080 300 0 1 {name=l45 lab=VCN}
C {lab_pin.sym} 2120 330 0 0 {name=l46 lab=VSS}
C {lab_pin.sym} 2120 300 0 0 {name=l47 lab=VSS}
T {low W/L diode: VCN about 0.75 V} 2150 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MNO1 L=4 W=40 nf=10 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l48 lab=XO}
C {lab_pin.sym} -20 600 0 1 {name=l49 lab=VGN}
C {lab_pin.sym} 20 630 0 0 {name=l50 lab=VSS}
C {lab_pin.sym} 20 600 0 0 {name=l51 lab=VSS}
T {ten units: IBO 5 uA} 50 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 600 0 0 {name=MNO2 L=1 W=40 nf=10 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 570 0 0 {name=l52 lab=IBO}
C {lab_pin.sym} 400 600 0 1 {name=l53 lab=VCN}
C {lab_pin.sym} 440 630 0 0 {name=l54 lab=XO}
C {lab_pin.sym} 440 600 0 0 {name=l55 lab=VSS}
T {cascode: IBO flat within 0.1 % from 0.6 to 1.4 V} 470 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 600 0 0 {name=MNB1 L=4 W=16 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 570 0 0 {name=l56 lab=XB}
C {lab_pin.sym} 820 600 0 1 {name=l57 lab=VGN}
C {lab_pin.sym} 860 630 0 0 {name=l58 lab=VSS}
C {lab_pin.sym} 860 600 0 0 {name=l59 lab=VSS}
T {four units: IBB 2 uA} 890 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 600 0 0 {name=MNB2 L=1 W=16 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 570 0 0 {name=l60 lab=IBB}
C {lab_pin.sym} 1240 600 0 1 {name=l61 lab=VCN}
C {lab_pin.sym} 1280 630 0 0 {name=l62 lab=XB}
C {lab_pin.sym} 1280 600 0 0 {name=l63 lab=VSS}
T {IBB cascode} 1310 645 0 0 0.2 0.2 {}
C {capa.sym} 1680 600 0 0 {name=CW1 m=1 value=10f}
C {lab_pin.sym} 1680 570 0 0 {name=l64 lab=VGN}
C {lab_pin.sym} 1680 630 0 0 {name=l65 lab=VSS}
T {wire-load estimate, VGN to the output mirrors} 1730 645 0 0 0.2 0.2 {}
C {capa.sym} 2100 600 0 0 {name=CW2 m=1 value=20f}
C {lab_pin.sym} 2100 570 0 0 {name=l66 lab=IBO}
C {lab_pin.sym} 2100 630 0 0 {name=l67 lab=VSS}
T {wire-load estimate, route to the OTA} 2150 645 0 0 0.2 0.2 {}
C {capa.sym} 0 900 0 0 {name=CW3 m=1 value=20f}
C {lab_pin.sym} 0 870 0 0 {name=l68 lab=IBB}
C {lab_pin.sym} 0 930 0 0 {name=l69 lab=VSS}
T {wire-load estimate, route to ncbuf} 50 945 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 420 900 0 0 {name=RL1 W=0.35 L=300 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 420 870 0 0 {name=l70 lab=VDD}
C {lab_pin.sym} 420 930 0 0 {name=l71 lab=LA}
C {lab_pin.sym} 400 900 0 1 {name=l72 lab=VSS}
T {ladder unit about 300 kOhm: 1.5 uA at 1.8 V, slow time constant about 5 us after the precharge} 470 945 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 840 900 0 0 {name=RL2 W=0.35 L=300 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 840 870 0 0 {name=l73 lab=LA}
C {lab_pin.sym} 840 930 0 0 {name=l74 lab=VCMO}
C {lab_pin.sym} 820 900 0 1 {name=l75 lab=VSS}
T {ladder unit} 890 945 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1260 900 0 0 {name=RL3 W=0.35 L=300 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1260 870 0 0 {name=l76 lab=VCMO}
C {lab_pin.sym} 1260 930 0 0 {name=l77 lab=VCMI}
C {lab_pin.sym} 1240 900 0 1 {name=l78 lab=VSS}
T {ladder unit} 1310 945 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1680 900 0 0 {name=RL4 W=0.35 L=300 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1680 870 0 0 {name=l79 lab=VCMI}
C {lab_pin.sym} 1680 930 0 0 {name=l80 lab=VSS}
C {lab_pin.sym} 1660 900 0 1 {name=l81 lab=VSS}
T {ladder unit} 1730 945 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 900 0 0 {name=CI model=cap_mim_m3_1 W=30 L=30 MF=6 spiceprefix=X}
C {lab_pin.sym} 2100 870 0 0 {name=l82 lab=VCMI}
C {lab_pin.sym} 2100 930 0 0 {name=l83 lab=VSS}
T {decoupling, 6 x 1.8 pF} 2150 945 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1200 0 0 {name=CO model=cap_mim_m3_1 W=30 L=30 MF=6 spiceprefix=X}
C {lab_pin.sym} 0 1170 0 0 {name=l84 lab=VCMO}
C {lab_pin.sym} 0 1230 0 0 {name=l85 lab=VSS}
T {decoupling, 6 x 1.8 pF} 50 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 420 1200 0 0 {name=RT W=0.35 L=2400 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 420 1170 0 0 {name=l86 lab=VDD}
C {lab_pin.sym} 420 1230 0 0 {name=l87 lab=TD}
C {lab_pin.sym} 400 1200 0 1 {name=l88 lab=VSS}
T {precharge timer, about 2.4 MOhm: with CT, PRE falls 5 to 10 us after the ramp ends} 470 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 1200 0 0 {name=CT model=cap_mim_m3_1 W=30 L=30 MF=6 spiceprefix=X}
C {lab_pin.sym} 840 1170 0 0 {name=l89 lab=TD}
C {lab_pin.sym} 840 1230 0 0 {name=l90 lab=VSS}
T {timer, 6 x 1.8 pF, no static current} 890 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 1200 0 0 {name=MPR1 L=2 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 1170 0 0 {name=l91 lab=VDD}
C {lab_pin.sym} 1240 1200 0 1 {name=l92 lab=TD}
C {lab_pin.sym} 1280 1230 0 0 {name=l93 lab=PRE}
C {lab_pin.sym} 1280 1200 0 0 {name=l94 lab=VDD}
T {long L keeps the crossing current of the slow TD edge small} 1310 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 1200 0 0 {name=MNR1 L=2 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 1170 0 0 {name=l95 lab=PRE}
C {lab_pin.sym} 1660 1200 0 1 {name=l96 lab=TD}
C {lab_pin.sym} 1700 1230 0 0 {name=l97 lab=VSS}
C {lab_pin.sym} 1700 1200 0 0 {name=l98 lab=VSS}
T {PRE high while the nodes are precharged} 1730 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1200 0 0 {name=MPR2 L=1 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 1170 0 0 {name=l99 lab=VDD}
C {lab_pin.sym} 2080 1200 0 1 {name=l100 lab=PRE}
C {lab_pin.sym} 2120 1230 0 0 {name=l101 lab=PREB}
C {lab_pin.sym} 2120 1200 0 0 {name=l102 lab=VDD}
T {weak pull-up: PREB stays low until both taps are off} 2150 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1500 0 0 {name=MNR2 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1470 0 0 {name=l103 lab=PREB}
C {lab_pin.sym} -20 1500 0 1 {name=l104 lab=PRE}
C {lab_pin.sym} 20 1530 0 0 {name=l105 lab=VSS}
C {lab_pin.sym} 20 1500 0 0 {name=l106 lab=VSS}
T {strong pull-down, low threshold} 50 1545 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 1500 0 0 {name=MPF L=0.5 W=40 nf=8 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 1470 0 0 {name=l107 lab=VDD}
C {lab_pin.sym} 400 1500 0 1 {name=l108 lab=PREB}
C {lab_pin.sym} 440 1530 0 0 {name=l109 lab=FH}
C {lab_pin.sym} 440 1500 0 0 {name=l110 lab=VDD}
T {wide: its drop lowers the precharge level by about 0.1 %, L=0.5 keeps its leakage at ff_hot under 0.1 uA} 470 1545 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 840 1500 0 0 {name=RF1 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 840 1470 0 0 {name=l111 lab=FH}
C {lab_pin.sym} 840 1530 0 0 {name=l112 lab=FA}
C {lab_pin.sym} 820 1500 0 1 {name=l113 lab=VSS}
T {fast ladder unit about 50 kOhm: under 1 us with the decoupling, 9 uA only while PRE is high} 890 1545 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1260 1500 0 0 {name=RF2 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1260 1470 0 0 {name=l114 lab=FA}
C {lab_pin.sym} 1260 1530 0 0 {name=l115 lab=FO}
C {lab_pin.sym} 1240 1500 0 1 {name=l116 lab=VSS}
T {fast ladder unit} 1310 1545 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1680 1500 0 0 {name=RF3 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1680 1470 0 0 {name=l117 lab=FO}
C {lab_pin.sym} 1680 1530 0 0 {name=l118 lab=FI}
C {lab_pin.sym} 1660 1500 0 1 {name=l119 lab=VSS}
T {fast ladder unit} 1730 1545 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2100 1500 0 0 {name=RF4 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2100 1470 0 0 {name=l120 lab=FI}
C {lab_pin.sym} 2100 1530 0 0 {name=l121 lab=VSS}
C {lab_pin.sym} 2080 1500 0 1 {name=l122 lab=VSS}
T {fast ladder unit} 2150 1545 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1800 0 0 {name=MSO L=0.5 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1770 0 0 {name=l123 lab=VCMO}
C {lab_pin.sym} -20 1800 0 1 {name=l124 lab=PRE}
C {lab_pin.sym} 20 1830 0 0 {name=l125 lab=FO}
C {lab_pin.sym} 20 1800 0 0 {name=l126 lab=VSS}
T {low-Vt to conduct at VCMO at ss_cold, L=0.5 for low leakage when off} 50 1845 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 1800 0 0 {name=MSI L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 1770 0 0 {name=l127 lab=VCMI}
C {lab_pin.sym} 400 1800 0 1 {name=l128 lab=PRE}
C {lab_pin.sym} 440 1830 0 0 {name=l129 lab=FI}
C {lab_pin.sym} 440 1800 0 0 {name=l130 lab=VSS}
T {precharge tap to VCMI} 470 1845 0 0 0.2 0.2 {}
