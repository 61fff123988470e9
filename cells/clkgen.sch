v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -800 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -760 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -720 0 0 {name=p3 lab=CLK}
C {ipin.sym} -400 -680 0 0 {name=p4 lab=V}
C {ipin.sym} -400 -640 0 0 {name=p5 lab=RSTL}
C {ipin.sym} -400 -600 0 0 {name=p6 lab=SELL}
C {opin.sym} -400 -560 0 0 {name=p7 lab=PA}
C {opin.sym} -400 -520 0 0 {name=p8 lab=PAB}
C {opin.sym} -400 -480 0 0 {name=p9 lab=PC}
C {opin.sym} -400 -440 0 0 {name=p10 lab=P1}
C {opin.sym} -400 -400 0 0 {name=p11 lab=P1B}
C {opin.sym} -400 -360 0 0 {name=p12 lab=P1D}
C {opin.sym} -400 -320 0 0 {name=p13 lab=P1DB}
C {opin.sym} -400 -280 0 0 {name=p14 lab=P2}
C {opin.sym} -400 -240 0 0 {name=p15 lab=P2B}
C {opin.sym} -400 -200 0 0 {name=p16 lab=DP}
C {opin.sym} -400 -160 0 0 {name=p17 lab=DPB}
C {opin.sym} -400 -120 0 0 {name=p18 lab=DN}
C {opin.sym} -400 -80 0 0 {name=p19 lab=DNB}
C {opin.sym} -400 -40 0 0 {name=p20 lab=CV1}
C {opin.sym} -400 0 0 0 {name=p21 lab=CV1B}
C {opin.sym} -400 40 0 0 {name=p22 lab=CV0}
C {opin.sym} -400 80 0 0 {name=p23 lab=CV0B}
C {opin.sym} -400 120 0 0 {name=p24 lab=RST}
C {opin.sym} -400 160 0 0 {name=p25 lab=RSTB}
C {opin.sym} -400 200 0 0 {name=p26 lab=SA}
C {opin.sym} -400 240 0 0 {name=p27 lab=SAB}
C {opin.sym} -400 280 0 0 {name=p28 lab=CA}
C {opin.sym} -400 320 0 0 {name=p29 lab=CAB}
C {opin.sym} -400 360 0 0 {name=p30 lab=ZA}
C {opin.sym} -400 400 0 0 {name=p31 lab=ZAB}
C {opin.sym} -400 440 0 0 {name=p32 lab=SB}
C {opin.sym} -400 480 0 0 {name=p33 lab=SBB}
C {opin.sym} -400 520 0 0 {name=p34 lab=CB}
C {opin.sym} -400 560 0 0 {name=p35 lab=CBB}
C {opin.sym} -400 600 0 0 {name=p36 lab=ZB}
C {opin.sym} -400 640 0 0 {name=p37 lab=ZBB}
C {ipin.sym} -400 680 0 0 {name=p38 lab=CHQ}
C {opin.sym} -400 720 0 0 {name=p39 lab=CH}
C {opin.sym} -400 760 0 0 {name=p40 lab=CHB}
C {sky130_stdcells/inv_1.sym} 0 0 0 0 {name=x1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -40 0 0 0 {name=l1 lab=CLK}
C {lab_pin.sym} 40 0 0 0 {name=l2 lab=CKB}
T {input buffer} -60 50 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_2.sym} 0 200 0 0 {name=x2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -40 200 0 0 {name=l3 lab=CKB}
C {lab_pin.sym} 40 200 0 0 {name=l4 lab=CK}
T {drives the main delay and five gates} -60 250 0 0 0.2 0.2 {}
C {sky130_stdcells/nor2_1.sym} 0 400 0 0 {name=x3 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -60 380 0 0 {name=l5 lab=P1DB}
C {lab_pin.sym} -60 420 0 0 {name=l6 lab=P2}
C {lab_pin.sym} 60 400 0 0 {name=l172 lab=PAX}
T {pa follows p1d: the adder samples u with the integrator and lets go only after the series capacitor has} -60 450 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} -400 1000 0 0 {name=x62 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -440 1000 0 0 {name=l173 lab=PAX}
C {lab_pin.sym} -360 1000 0 0 {name=l174 lab=PAB}
C {sky130_stdcells/inv_1.sym} 0 600 0 0 {name=x4 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -40 600 0 0 {name=l7 lab=PAB}
C {lab_pin.sym} 40 600 0 0 {name=l8 lab=PA}
C {sky130_stdcells/nor3_1.sym} 0 800 0 0 {name=x5 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -60 760 0 0 {name=l9 lab=CKDL}
C {lab_pin.sym} -60 800 0 0 {name=l10 lab=CK}
C {lab_pin.sym} -60 840 0 0 {name=l11 lab=DS}
C {lab_pin.sym} 60 800 0 0 {name=l12 lab=PCX}
T {strobe of about 8 ns, from the delayed clk fall (after the capture switch opens) to the end of ds} -60 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -400 1200 0 0 {name=R6 W=0.35 L=75 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -400 1170 0 0 {name=l175 lab=CKB}
C {lab_pin.sym} -400 1230 0 0 {name=l176 lab=SSR}
C {lab_pin.sym} -420 1200 0 0 {name=l177 lab=VSS}
T {strobe length, as R3} -460 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -400 1400 0 0 {name=C10 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} -400 1370 0 0 {name=l178 lab=SSR}
C {lab_pin.sym} -400 1430 0 0 {name=l179 lab=VSS}
T {strobe length, as C3} -460 1450 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} -400 1600 0 0 {name=x63 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -440 1600 0 0 {name=l180 lab=SSR}
C {lab_pin.sym} -360 1600 0 0 {name=l181 lab=SSN}
T {rising rc edge, as the other delays} -460 1650 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} -400 1800 0 0 {name=x64 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -440 1800 0 0 {name=l182 lab=SSN}
C {lab_pin.sym} -360 1800 0 0 {name=l183 lab=DS}
C {sky130_stdcells/nand2_1.sym} 0 1000 0 0 {name=x6 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -60 980 0 0 {name=l13 lab=PCX}
C {lab_pin.sym} -60 1020 0 0 {name=l189 lab=RSTB}
C {lab_pin.sym} 60 1000 0 0 {name=l14 lab=PCN}
T {no strobe while the integrator is in reset: a decision on the cleared gates is never used} -60 1050 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_2.sym} -400 2200 0 0 {name=x66 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -440 2200 0 0 {name=l190 lab=PCN}
C {lab_pin.sym} -360 2200 0 0 {name=l191 lab=PC}
T {drives the comparator tail and precharge gates} -460 2250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 1200 0 0 {name=R1 W=0.35 L=138 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 1170 0 0 {name=l15 lab=CKB}
C {lab_pin.sym} 0 1230 0 0 {name=l16 lab=SD}
C {lab_pin.sym} -20 1200 0 0 {name=l17 lab=VSS}
T {main delay, 138 kohm with C1 sets 40 ns at tt} -60 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1400 0 0 {name=C1 model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 1370 0 0 {name=l18 lab=SD}
C {lab_pin.sym} 0 1430 0 0 {name=l19 lab=VSS}
T {main delay, 0.46 pF} -60 1450 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 400 0 0 0 {name=x7 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 360 0 0 0 {name=l20 lab=SD}
C {lab_pin.sym} 440 0 0 0 {name=l21 lab=SN}
T {detects the rising rc edge, whose lower threshold at ss_cold offsets the larger rc} 340 50 0 0 0.2 0.2 {}
C {sky130_stdcells/nor2_1.sym} 400 200 0 0 {name=x9 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 340 180 0 0 {name=l22 lab=CK}
C {lab_pin.sym} 340 220 0 0 {name=l23 lab=SN}
C {lab_pin.sym} 460 200 0 0 {name=l24 lab=AN}
T {AN low from clk rise to the delayed fall} 340 250 0 0 0.2 0.2 {}
C {sky130_stdcells/nor2_1.sym} 400 400 0 0 {name=x10 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 340 380 0 0 {name=l25 lab=AN}
C {lab_pin.sym} 340 420 0 0 {name=l26 lab=P2DG}
C {lab_pin.sym} 460 400 0 0 {name=l27 lab=P1X}
C {sky130_stdcells/inv_1.sym} 400 600 0 0 {name=x11 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 360 600 0 0 {name=l28 lab=P1X}
C {lab_pin.sym} 440 600 0 0 {name=l29 lab=P1B}
C {sky130_stdcells/inv_1.sym} 400 800 0 0 {name=x12 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 360 800 0 0 {name=l30 lab=P1B}
C {lab_pin.sym} 440 800 0 0 {name=l31 lab=P1}
C {sky130_fd_pr/res_high_po.sym} 400 1000 0 0 {name=R2 W=0.35 L=35 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 970 0 0 {name=l32 lab=P1B}
C {lab_pin.sym} 400 1030 0 0 {name=l33 lab=D1R}
C {lab_pin.sym} 380 1000 0 0 {name=l34 lab=VSS}
T {p1d lag, 36 kohm with C2 gives 3 ns} 340 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 1200 0 0 {name=C2 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 1170 0 0 {name=l35 lab=D1R}
C {lab_pin.sym} 400 1230 0 0 {name=l36 lab=VSS}
T {p1d lag, 0.1 pF} 340 1250 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2_1.sym} 400 1400 0 0 {name=x14 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 340 1380 0 0 {name=l37 lab=P1B}
C {lab_pin.sym} 340 1420 0 0 {name=l38 lab=D1R}
C {lab_pin.sym} 460 1400 0 0 {name=l39 lab=P1DX}
T {p1d falls when the delayed p1b rises} 340 1450 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 800 0 0 0 {name=x15 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 760 0 0 0 {name=l40 lab=P1DX}
C {lab_pin.sym} 840 0 0 0 {name=l41 lab=P1DB}
C {sky130_stdcells/inv_1.sym} 800 200 0 0 {name=x16 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 760 200 0 0 {name=l42 lab=P1DB}
C {lab_pin.sym} 840 200 0 0 {name=l43 lab=P1D}
C {sky130_fd_pr/res_high_po.sym} 800 400 0 0 {name=R3 W=0.35 L=55 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 370 0 0 {name=l44 lab=P1D}
C {lab_pin.sym} 800 430 0 0 {name=l45 lab=G1R}
C {lab_pin.sym} 780 400 0 0 {name=l46 lab=VSS}
T {gap, 56 kohm with C3 gives 10 ns at tt} 740 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 600 0 0 {name=C3 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 570 0 0 {name=l47 lab=G1R}
C {lab_pin.sym} 800 630 0 0 {name=l48 lab=VSS}
T {gap, 0.21 pF} 740 650 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 800 800 0 0 {name=x17 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 760 800 0 0 {name=l49 lab=G1R}
C {lab_pin.sym} 840 800 0 0 {name=l50 lab=G1N}
C {sky130_stdcells/inv_1.sym} 800 1000 0 0 {name=x18 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 760 1000 0 0 {name=l51 lab=G1N}
C {lab_pin.sym} 840 1000 0 0 {name=l52 lab=P1DG}
C {sky130_stdcells/nor2_1.sym} 800 1200 0 0 {name=x19 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 740 1180 0 0 {name=l53 lab=CK}
C {lab_pin.sym} 740 1220 0 0 {name=l54 lab=P1DG}
C {lab_pin.sym} 860 1200 0 0 {name=l55 lab=P2X}
C {sky130_stdcells/inv_1.sym} 800 1400 0 0 {name=x20 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 760 1400 0 0 {name=l56 lab=P2X}
C {lab_pin.sym} 840 1400 0 0 {name=l57 lab=P2B}
C {sky130_stdcells/inv_1.sym} 1200 0 0 0 {name=x21 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1160 0 0 0 {name=l58 lab=P2B}
C {lab_pin.sym} 1240 0 0 0 {name=l59 lab=P2}
C {sky130_fd_pr/res_high_po.sym} 1200 200 0 0 {name=R4 W=0.35 L=35 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 170 0 0 {name=l60 lab=P2B}
C {lab_pin.sym} 1200 230 0 0 {name=l61 lab=D2R}
C {lab_pin.sym} 1180 200 0 0 {name=l62 lab=VSS}
T {p2d lag, as R2} 1140 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 400 0 0 {name=C4 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 370 0 0 {name=l63 lab=D2R}
C {lab_pin.sym} 1200 430 0 0 {name=l64 lab=VSS}
T {p2d lag, as C2} 1140 450 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2_1.sym} 1200 600 0 0 {name=x23 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1140 580 0 0 {name=l65 lab=P2B}
C {lab_pin.sym} 1140 620 0 0 {name=l66 lab=D2R}
C {lab_pin.sym} 1260 600 0 0 {name=l67 lab=P2DX}
T {p2d falls when the delayed p2b rises} 1140 650 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 1200 800 0 0 {name=x24 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1160 800 0 0 {name=l68 lab=P2DX}
C {lab_pin.sym} 1240 800 0 0 {name=l69 lab=P2DB}
C {sky130_stdcells/inv_2.sym} 1200 1000 0 0 {name=x25 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1160 1000 0 0 {name=l70 lab=P2DB}
C {lab_pin.sym} 1240 1000 0 0 {name=l71 lab=P2D}
T {drives dp, dn, the gap rc and the retiming window} 1140 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 1200 0 0 {name=R5 W=0.35 L=55 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 1170 0 0 {name=l72 lab=P2D}
C {lab_pin.sym} 1200 1230 0 0 {name=l73 lab=G2R}
C {lab_pin.sym} 1180 1200 0 0 {name=l74 lab=VSS}
T {gap, as R3} 1140 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 1400 0 0 {name=C5 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 1370 0 0 {name=l75 lab=G2R}
C {lab_pin.sym} 1200 1430 0 0 {name=l76 lab=VSS}
T {gap, as C3} 1140 1450 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 1600 0 0 0 {name=x26 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1560 0 0 0 {name=l77 lab=G2R}
C {lab_pin.sym} 1640 0 0 0 {name=l78 lab=G2N}
C {sky130_stdcells/inv_1.sym} 1600 200 0 0 {name=x27 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1560 200 0 0 {name=l79 lab=G2N}
C {lab_pin.sym} 1640 200 0 0 {name=l80 lab=P2DG}
C {sky130_stdcells/inv_1.sym} 1600 400 0 0 {name=x28 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1560 400 0 0 {name=l81 lab=V}
C {lab_pin.sym} 1640 400 0 0 {name=l82 lab=VB}
C {sky130_stdcells/nand2_1.sym} 1600 600 0 0 {name=x29 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1540 580 0 0 {name=l83 lab=P2D}
C {lab_pin.sym} 1540 620 0 0 {name=l84 lab=V}
C {lab_pin.sym} 1660 600 0 0 {name=l85 lab=DPB}
C {sky130_stdcells/inv_1.sym} 1600 800 0 0 {name=x30 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1560 800 0 0 {name=l86 lab=DPB}
C {lab_pin.sym} 1640 800 0 0 {name=l87 lab=DP}
C {sky130_stdcells/nand2_1.sym} 1600 1000 0 0 {name=x31 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1540 980 0 0 {name=l88 lab=P2D}
C {lab_pin.sym} 1540 1020 0 0 {name=l89 lab=VB}
C {lab_pin.sym} 1660 1000 0 0 {name=l90 lab=DNB}
C {sky130_stdcells/inv_1.sym} 1600 1200 0 0 {name=x32 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1560 1200 0 0 {name=l91 lab=DNB}
C {lab_pin.sym} 1640 1200 0 0 {name=l92 lab=DN}
C {sky130_stdcells/nand3_1.sym} 1600 1400 0 0 {name=x33 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1540 1360 0 0 {name=l93 lab=PAS}
C {lab_pin.sym} 1540 1400 0 0 {name=l94 lab=V}
C {lab_pin.sym} 1540 1440 0 0 {name=l184 lab=HOLDB}
C {lab_pin.sym} 1660 1400 0 0 {name=l95 lab=CV1B}
T {the v[n-1] branch closes with the capture, as clk falls, so the new bit never reaches the adder while the series capacitor still holds the gate} 1540 1460 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 2000 0 0 0 {name=x34 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1960 0 0 0 {name=l96 lab=CV1B}
C {lab_pin.sym} 2040 0 0 0 {name=l97 lab=CV1}
C {sky130_stdcells/nand3_1.sym} 2000 200 0 0 {name=x35 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1940 160 0 0 {name=l98 lab=PAS}
C {lab_pin.sym} 1940 200 0 0 {name=l99 lab=VB}
C {lab_pin.sym} 1940 240 0 0 {name=l185 lab=HOLDB}
C {sky130_stdcells/dlxtp_1.sym} -400 2000 0 0 {name=x65 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -490 1990 0 0 {name=l186 lab=RSTB}
C {lab_pin.sym} -490 2010 0 0 {name=l187 lab=P2}
C {lab_pin.sym} -310 1990 0 0 {name=l188 lab=HOLDB}
T {open only on p2, so holdb keeps the reset through the whole first cycle after it and no bit enters the adder there} -460 2050 0 0 0.2 0.2 {}
C {lab_pin.sym} 2060 200 0 0 {name=l100 lab=CV0B}
C {sky130_stdcells/inv_1.sym} 2000 400 0 0 {name=x36 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1960 400 0 0 {name=l101 lab=CV0B}
C {lab_pin.sym} 2040 400 0 0 {name=l102 lab=CV0}
C {sky130_stdcells/nor3_1.sym} 2000 600 0 0 {name=x61 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1940 560 0 0 {name=l103 lab=CKB}
C {lab_pin.sym} 1940 600 0 0 {name=l104 lab=P2D}
C {lab_pin.sym} 1940 640 0 0 {name=l105 lab=P1}
C {lab_pin.sym} 2060 600 0 0 {name=l106 lab=GAP}
T {open only between p2d falling and p1 rising, while clk is high} 1940 650 0 0 0.2 0.2 {}
C {sky130_stdcells/dlxtp_1.sym} 2000 800 0 0 {name=x37 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1910 790 0 0 {name=l107 lab=RSTL}
C {lab_pin.sym} 1910 810 0 0 {name=l108 lab=PCX}
C {lab_pin.sym} 2090 790 0 0 {name=l109 lab=RST1}
T {takes rstl in the middle of the cycle, from the strobe before its reset gate} 1940 850 0 0 0.2 0.2 {}
C {sky130_stdcells/dlxtp_1.sym} 2000 1000 0 0 {name=x38 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1910 990 0 0 {name=l110 lab=SELL}
C {lab_pin.sym} 1910 1010 0 0 {name=l111 lab=PCX}
C {lab_pin.sym} 2090 990 0 0 {name=l112 lab=SEL1}
T {takes sell in the middle of the cycle} 1940 1050 0 0 0.2 0.2 {}
C {sky130_stdcells/dlxtp_1.sym} 2000 1200 0 0 {name=x39 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1910 1190 0 0 {name=l113 lab=RST1}
C {lab_pin.sym} 1910 1210 0 0 {name=l114 lab=GAP}
C {lab_pin.sym} 2090 1190 0 0 {name=l115 lab=RSTI}
T {passes on after p2d falls, before p1 rises} 1940 1250 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2_1.sym} 2000 1400 0 0 {name=x69 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1940 1380 0 0 {name=l116 lab=SEL1}
C {lab_pin.sym} 1940 1420 0 0 {name=l117 lab=GAP}
C {lab_pin.sym} 2060 1400 0 0 {name=l118 lab=SETN}
T {sel latch of static gates, passes on after p2d falls, before p1 rises} 1940 1450 0 0 0.2 0.2 {}
T {the kit latch took its input inside the solver with its gate closed} 1940 1480 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 2000 1600 0 0 {name=x70 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1960 1600 0 0 {name=l202 lab=SEL1}
C {lab_pin.sym} 2040 1600 0 0 {name=l203 lab=SEL1B}
C {sky130_stdcells/nand2_1.sym} 2000 1800 0 0 {name=x71 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1940 1780 0 0 {name=l204 lab=SEL1B}
C {lab_pin.sym} 1940 1820 0 0 {name=l205 lab=GAP}
C {lab_pin.sym} 2060 1800 0 0 {name=l206 lab=RESN}
C {sky130_stdcells/nand2_1.sym} 2000 2000 0 0 {name=x72 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1940 1980 0 0 {name=l207 lab=SETN}
C {lab_pin.sym} 1940 2020 0 0 {name=l208 lab=SELN}
C {lab_pin.sym} 2060 2000 0 0 {name=l209 lab=SEL}
C {sky130_stdcells/nand2_1.sym} 2000 2200 0 0 {name=x73 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1940 2180 0 0 {name=l210 lab=RESN}
C {lab_pin.sym} 1940 2220 0 0 {name=l211 lab=SEL}
C {lab_pin.sym} 2060 2200 0 0 {name=l212 lab=SELN}
C {sky130_stdcells/inv_1.sym} 2400 0 0 0 {name=x41 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 2360 0 0 0 {name=l119 lab=RSTI}
C {lab_pin.sym} 2440 0 0 0 {name=l120 lab=RSTB}
C {sky130_stdcells/inv_1.sym} 2400 200 0 0 {name=x42 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 2360 200 0 0 {name=l121 lab=RSTB}
C {lab_pin.sym} 2440 200 0 0 {name=l122 lab=RST}
C {sky130_stdcells/inv_1.sym} 2400 400 0 0 {name=x43 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 2360 400 0 0 {name=l123 lab=SEL}
C {lab_pin.sym} 2440 400 0 0 {name=l124 lab=SELB}
C {sky130_stdcells/nor3_1.sym} 2400 600 0 0 {name=x44 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 2340 560 0 0 {name=l125 lab=PAB}
C {lab_pin.sym} 2340 600 0 0 {name=l192 lab=CKB}
C {lab_pin.sym} 2340 640 0 0 {name=l126 lab=P2DG}
C {lab_pin.sym} 2460 600 0 0 {name=l127 lab=PAS}
T {capture waits for the gap after p2d, when sel and rst have settled, so that the capacitor just filled is never reopened, and ends as clk falls, before the strobe} 2340 650 0 0 0.2 0.2 {}
C {sky130_stdcells/nand3_1.sym} 2400 800 0 0 {name=x45 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 2340 760 0 0 {name=l128 lab=P1}
C {lab_pin.sym} 2340 800 0 0 {name=l129 lab=SEL}
C {lab_pin.sym} 2340 840 0 0 {name=l130 lab=RSTB}
C {lab_pin.sym} 2460 800 0 0 {name=l131 lab=SAB}
C {sky130_stdcells/inv_1.sym} 2400 1000 0 0 {name=x46 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 2360 1000 0 0 {name=l132 lab=SAB}
C {lab_pin.sym} 2440 1000 0 0 {name=l133 lab=SA}
C {sky130_stdcells/nand3_1.sym} 2400 1200 0 0 {name=x47 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 2340 1160 0 0 {name=l134 lab=PAS}
C {lab_pin.sym} 2340 1200 0 0 {name=l135 lab=SELB}
C {lab_pin.sym} 2340 1240 0 0 {name=l136 lab=RSTB}
C {lab_pin.sym} 2460 1200 0 0 {name=l137 lab=CAB}
C {sky130_stdcells/inv_1.sym} 2400 1400 0 0 {name=x48 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 2360 1400 0 0 {name=l138 lab=CAB}
C {lab_pin.sym} 2440 1400 0 0 {name=l139 lab=CA}
C {sky130_stdcells/a21oi_1.sym} 2800 0 0 0 {name=x49 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 2720 -40 0 0 {name=l140 lab=P2}
C {lab_pin.sym} 2720 0 0 0 {name=l141 lab=SEL}
C {lab_pin.sym} 2720 40 0 0 {name=l142 lab=RSTI}
C {lab_pin.sym} 2880 0 0 0 {name=l143 lab=ZAB}
C {sky130_stdcells/inv_1.sym} 2800 200 0 0 {name=x50 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 2760 200 0 0 {name=l144 lab=ZAB}
C {lab_pin.sym} 2840 200 0 0 {name=l145 lab=ZA}
C {sky130_stdcells/nand3_1.sym} 2800 400 0 0 {name=x51 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 2740 360 0 0 {name=l146 lab=P1}
C {lab_pin.sym} 2740 400 0 0 {name=l147 lab=SELB}
C {lab_pin.sym} 2740 440 0 0 {name=l148 lab=RSTB}
C {lab_pin.sym} 2860 400 0 0 {name=l149 lab=SBB}
C {sky130_stdcells/inv_1.sym} 2800 600 0 0 {name=x52 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 2760 600 0 0 {name=l150 lab=SBB}
C {lab_pin.sym} 2840 600 0 0 {name=l151 lab=SB}
C {sky130_stdcells/nand3_1.sym} 2800 800 0 0 {name=x53 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 2740 760 0 0 {name=l152 lab=PAS}
C {lab_pin.sym} 2740 800 0 0 {name=l153 lab=SEL}
C {lab_pin.sym} 2740 840 0 0 {name=l154 lab=RSTB}
C {lab_pin.sym} 2860 800 0 0 {name=l155 lab=CBB}
C {sky130_stdcells/inv_1.sym} 2800 1000 0 0 {name=x54 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 2760 1000 0 0 {name=l156 lab=CBB}
C {lab_pin.sym} 2840 1000 0 0 {name=l157 lab=CB}
C {sky130_stdcells/a21oi_1.sym} 2800 1200 0 0 {name=x55 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 2720 1160 0 0 {name=l158 lab=P2}
C {lab_pin.sym} 2720 1200 0 0 {name=l159 lab=SELB}
C {lab_pin.sym} 2720 1240 0 0 {name=l160 lab=RSTI}
C {lab_pin.sym} 2880 1200 0 0 {name=l161 lab=ZBB}
C {sky130_stdcells/inv_1.sym} 2800 1400 0 0 {name=x56 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 2760 1400 0 0 {name=l162 lab=ZBB}
C {lab_pin.sym} 2840 1400 0 0 {name=l163 lab=ZB}
C {capa.sym} 3200 0 0 0 {name=C6 m=1 value=10f footprint=1206 device="wire load"}
C {lab_pin.sym} 3200 -30 0 0 {name=l164 lab=CK}
C {lab_pin.sym} 3200 30 0 0 {name=l165 lab=VSS}
T {wire-load estimate} 3140 50 0 0 0.2 0.2 {}
C {capa.sym} 3200 200 0 0 {name=C7 m=1 value=10f footprint=1206 device="wire load"}
C {lab_pin.sym} 3200 170 0 0 {name=l166 lab=P2D}
C {lab_pin.sym} 3200 230 0 0 {name=l167 lab=VSS}
T {wire-load estimate} 3140 250 0 0 0.2 0.2 {}
C {capa.sym} 3200 400 0 0 {name=C8 m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} 3200 370 0 0 {name=l168 lab=PA}
C {lab_pin.sym} 3200 430 0 0 {name=l169 lab=VSS}
T {wire-load estimate} 3140 450 0 0 0.2 0.2 {}
C {capa.sym} 3200 600 0 0 {name=C9 m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} 3200 570 0 0 {name=l170 lab=SD}
C {lab_pin.sym} 3200 630 0 0 {name=l171 lab=VSS}
T {wire-load estimate} 3140 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -800 1200 0 0 {name=R7 W=0.35 L=15 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -800 1170 0 0 {name=l193 lab=CK}
C {lab_pin.sym} -800 1230 0 0 {name=l194 lab=CKR}
C {lab_pin.sym} -820 1200 0 0 {name=l195 lab=VSS}
T {strobe delay after the capture switch opens, 2 ns with C11} -860 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -800 1400 0 0 {name=C11 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} -800 1370 0 0 {name=l196 lab=CKR}
C {lab_pin.sym} -800 1430 0 0 {name=l197 lab=VSS}
T {strobe delay, 0.2 pF} -860 1450 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} -800 1600 0 0 {name=x67 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -840 1600 0 0 {name=l198 lab=CKR}
C {lab_pin.sym} -760 1600 0 0 {name=l199 lab=CKRN}
T {squares the rc edge} -860 1650 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} -800 1800 0 0 {name=x68 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -840 1800 0 0 {name=l200 lab=CKRN}
C {lab_pin.sym} -760 1800 0 0 {name=l201 lab=CKDL}
C {sky130_stdcells/dlxtp_1.sym} 3600 0 0 0 {name=x74 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 3510 -10 0 0 {name=l213 lab=CHQ}
C {lab_pin.sym} 3510 10 0 0 {name=l214 lab=PCX}
C {lab_pin.sym} 3690 -10 0 0 {name=l215 lab=CH1}
T {takes the chopper level with sel, on the strobe, so c[n] acts on the same cycle as sel} 3540 50 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2_1.sym} 3600 200 0 0 {name=x75 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 3540 180 0 0 {name=l216 lab=CH1}
C {lab_pin.sym} 3540 220 0 0 {name=l217 lab=GAP}
C {lab_pin.sym} 3660 200 0 0 {name=l218 lab=CSETN}
T {chopper latch of static gates as for sel, passes on after p2d falls, before p1 rises} 3540 250 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 3600 400 0 0 {name=x76 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 3560 400 0 0 {name=l219 lab=CH1}
C {lab_pin.sym} 3640 400 0 0 {name=l220 lab=CH1B}
C {sky130_stdcells/nand2_1.sym} 3600 600 0 0 {name=x77 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 3540 580 0 0 {name=l221 lab=CH1B}
C {lab_pin.sym} 3540 620 0 0 {name=l222 lab=GAP}
C {lab_pin.sym} 3660 600 0 0 {name=l223 lab=CRESN}
C {sky130_stdcells/nand2_1.sym} 3600 800 0 0 {name=x78 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 3540 780 0 0 {name=l224 lab=CSETN}
C {lab_pin.sym} 3540 820 0 0 {name=l225 lab=CHN}
C {lab_pin.sym} 3660 800 0 0 {name=l226 lab=CHI}
C {sky130_stdcells/nand2_1.sym} 3600 1000 0 0 {name=x79 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 3540 980 0 0 {name=l227 lab=CRESN}
C {lab_pin.sym} 3540 1020 0 0 {name=l228 lab=CHI}
C {lab_pin.sym} 3660 1000 0 0 {name=l229 lab=CHN}
C {sky130_stdcells/inv_2.sym} 3600 1200 0 0 {name=x80 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 3560 1200 0 0 {name=l230 lab=CHN}
C {lab_pin.sym} 3640 1200 0 0 {name=l231 lab=CH}
T {drives 8 low-vt chopper gates in the integrator core and 12 smaller ones in the noise-coupling buffers, with their wire, about 85 fF. at ss_cold a 1x inverter gave a 1.6 ns rise and 0.64 ns between ch and chb at 60 fF, 2x gives 0.8 and 0.38 ns, and 0.49 ns between ch and chb at 85 fF} 3540 1250 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_2.sym} 3600 1400 0 0 {name=x81 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 3560 1400 0 0 {name=l232 lab=CHI}
C {lab_pin.sym} 3640 1400 0 0 {name=l233 lab=CHB}
T {as x80. each output comes from the opposite latch node, so both directions have the same skew, the falling output one gate ahead} 3540 1450 0 0 0.2 0.2 {}
