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
C {sky130_fd_pr/res_high_po.sym} 420 900 0 0 {name=RL1 W=0.35 L=600 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 420 870 0 0 {name=l70 lab=VDD}
C {lab_pin.sym} 420 930 0 0 {name=l71 lab=LA}
C {lab_pin.sym} 400 900 0 1 {name=l72 lab=VSS}
T {ladder unit about 600 kOhm: 0.75 uA at 1.8 V} 470 945 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 840 900 0 0 {name=RL2 W=0.35 L=600 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 840 870 0 0 {name=l73 lab=LA}
C {lab_pin.sym} 840 930 0 0 {name=l74 lab=VCMO}
C {lab_pin.sym} 820 900 0 1 {name=l75 lab=VSS}
T {ladder unit} 890 945 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1260 900 0 0 {name=RL3 W=0.35 L=600 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1260 870 0 0 {name=l76 lab=VCMO}
C {lab_pin.sym} 1260 930 0 0 {name=l77 lab=VCMI}
C {lab_pin.sym} 1240 900 0 1 {name=l78 lab=VSS}
T {ladder unit} 1310 945 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1680 900 0 0 {name=RL4 W=0.35 L=600 model=res_high_po spiceprefix=X mult=1}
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
