v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -800 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -760 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -720 0 0 {name=p3 lab=INP}
C {ipin.sym} -400 -680 0 0 {name=p4 lab=INN}
C {ipin.sym} -400 -640 0 0 {name=p5 lab=CLK}
C {opin.sym} -400 -600 0 0 {name=p6 lab=Q}
C {opin.sym} -400 -560 0 0 {name=p7 lab=QB}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MT L=0.15 W=4 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=TAIL}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=CLK}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
T {tail, short L for speed, sized above the pair current} -60 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M1 L=0.5 W=4 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l5 lab=DA}
C {lab_pin.sym} -20 200 0 0 {name=l6 lab=INP}
C {lab_pin.sym} 20 230 0 0 {name=l7 lab=TAIL}
C {lab_pin.sym} 20 200 0 0 {name=l8 lab=VSS}
T {pair, WL 2 um2 keeps Vt mismatch 3.4 mV rms} -60 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=M2 L=0.5 W=4 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l9 lab=DB}
C {lab_pin.sym} -20 400 0 0 {name=l10 lab=INN}
C {lab_pin.sym} 20 430 0 0 {name=l11 lab=TAIL}
C {lab_pin.sym} 20 400 0 0 {name=l12 lab=VSS}
T {pair, as M1} -60 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=M3 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l13 lab=OA}
C {lab_pin.sym} -20 600 0 0 {name=l14 lab=OB}
C {lab_pin.sym} 20 630 0 0 {name=l15 lab=DA}
C {lab_pin.sym} 20 600 0 0 {name=l16 lab=VSS}
T {nmos latch, minimum L for gm/C} -60 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=M4 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l17 lab=OB}
C {lab_pin.sym} -20 800 0 0 {name=l18 lab=OA}
C {lab_pin.sym} 20 830 0 0 {name=l19 lab=DB}
C {lab_pin.sym} 20 800 0 0 {name=l20 lab=VSS}
T {nmos latch, as M3} -60 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1000 0 0 {name=M5 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1030 0 0 {name=l21 lab=OA}
C {lab_pin.sym} -20 1000 0 0 {name=l22 lab=OB}
C {lab_pin.sym} 20 970 0 0 {name=l23 lab=VDD}
C {lab_pin.sym} 20 1000 0 0 {name=l24 lab=VDD}
T {pmos latch} -60 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=M6 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1230 0 0 {name=l25 lab=OB}
C {lab_pin.sym} -20 1200 0 0 {name=l26 lab=OA}
C {lab_pin.sym} 20 1170 0 0 {name=l27 lab=VDD}
C {lab_pin.sym} 20 1200 0 0 {name=l28 lab=VDD}
T {pmos latch, as M5} -60 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1400 0 0 {name=M7 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1430 0 0 {name=l29 lab=OA}
C {lab_pin.sym} -20 1400 0 0 {name=l30 lab=CLK}
C {lab_pin.sym} 20 1370 0 0 {name=l31 lab=VDD}
C {lab_pin.sym} 20 1400 0 0 {name=l32 lab=VDD}
T {output precharge, small to load OA lightly} -60 1450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=M8 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 30 0 0 {name=l33 lab=OB}
C {lab_pin.sym} 380 0 0 0 {name=l34 lab=CLK}
C {lab_pin.sym} 420 -30 0 0 {name=l35 lab=VDD}
C {lab_pin.sym} 420 0 0 0 {name=l36 lab=VDD}
T {output precharge, as M7} 340 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 200 0 0 {name=M9 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 230 0 0 {name=l37 lab=DA}
C {lab_pin.sym} 380 200 0 0 {name=l38 lab=CLK}
C {lab_pin.sym} 420 170 0 0 {name=l39 lab=VDD}
C {lab_pin.sym} 420 200 0 0 {name=l40 lab=VDD}
T {pair drain precharge, clears memory} 340 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 400 0 0 {name=M10 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 430 0 0 {name=l41 lab=DB}
C {lab_pin.sym} 380 400 0 0 {name=l42 lab=CLK}
C {lab_pin.sym} 420 370 0 0 {name=l43 lab=VDD}
C {lab_pin.sym} 420 400 0 0 {name=l44 lab=VDD}
T {pair drain precharge, as M9} 340 450 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 400 600 0 0 {name=x5 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 360 600 0 0 {name=l45 lab=OA}
C {lab_pin.sym} 440 600 0 0 {name=l46 lab=SA}
T {isolates OA from the latch state, whose gate load would add hysteresis} 340 650 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 400 800 0 0 {name=x6 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 360 800 0 0 {name=l47 lab=OB}
C {lab_pin.sym} 440 800 0 0 {name=l48 lab=SB}
T {isolates OB, as x5} 340 850 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 400 1000 0 0 {name=x7 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 360 1000 0 0 {name=l49 lab=SA}
C {lab_pin.sym} 440 1000 0 0 {name=l50 lab=SN}
T {restores active-low set} 340 1050 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 400 1200 0 0 {name=x8 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 360 1200 0 0 {name=l51 lab=SB}
C {lab_pin.sym} 440 1200 0 0 {name=l52 lab=RN}
T {restores active-low reset} 340 1250 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2_1.sym} 400 1400 0 0 {name=x1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 340 1380 0 0 {name=l53 lab=SN}
C {lab_pin.sym} 340 1420 0 0 {name=l54 lab=QBI}
C {lab_pin.sym} 460 1400 0 0 {name=l55 lab=QI}
T {sr latch, set by OA low} 340 1450 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2_1.sym} 800 0 0 0 {name=x2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 740 -20 0 0 {name=l56 lab=RN}
C {lab_pin.sym} 740 20 0 0 {name=l57 lab=QI}
C {lab_pin.sym} 860 0 0 0 {name=l58 lab=QBI}
T {sr latch, reset by OB low} 740 50 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_2.sym} 800 200 0 0 {name=x3 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 760 200 0 0 {name=l59 lab=QBI}
C {lab_pin.sym} 840 200 0 0 {name=l60 lab=Q}
T {output buffer, isolates the latch} 740 250 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_2.sym} 800 400 0 0 {name=x4 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 760 400 0 0 {name=l61 lab=QI}
C {lab_pin.sym} 840 400 0 0 {name=l62 lab=QB}
T {output buffer, isolates the latch} 740 450 0 0 0.2 0.2 {}
C {capa.sym} 800 600 0 0 {name=C1 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 800 570 0 0 {name=l63 lab=OA}
C {lab_pin.sym} 800 630 0 0 {name=l64 lab=VSS}
T {wire-load estimate} 740 650 0 0 0.2 0.2 {}
C {capa.sym} 800 800 0 0 {name=C2 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 800 770 0 0 {name=l65 lab=OB}
C {lab_pin.sym} 800 830 0 0 {name=l66 lab=VSS}
T {wire-load estimate} 740 850 0 0 0.2 0.2 {}
C {capa.sym} 800 1000 0 0 {name=C3 m=1 value=3f footprint=1206 device="wire load"}
C {lab_pin.sym} 800 970 0 0 {name=l67 lab=TAIL}
C {lab_pin.sym} 800 1030 0 0 {name=l68 lab=VSS}
T {wire-load estimate} 740 1050 0 0 0.2 0.2 {}
