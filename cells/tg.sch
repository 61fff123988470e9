v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -240 0 0 {name=p1 lab=A}
C {iopin.sym} -300 -200 0 0 {name=p2 lab=B}
C {ipin.sym} -300 -160 0 0 {name=p3 lab=C}
C {ipin.sym} -300 -120 0 0 {name=p4 lab=CB}
C {iopin.sym} -300 -80 0 0 {name=p5 lab=VDD}
C {iopin.sym} -300 -40 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MN L=0.15 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=A}
C {lab_pin.sym} -20 0 0 1 {name=l2 lab=C}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=B}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
T {low-Vt at minimum L, 4 um: 3.4 kOhm worst (0.85 V) at ss_cold} 50 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 0 0 0 {name=MP L=0.35 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 440 -30 0 0 {name=l5 lab=A}
C {lab_pin.sym} 400 0 0 1 {name=l6 lab=CB}
C {lab_pin.sym} 440 30 0 0 {name=l7 lab=B}
C {lab_pin.sym} 440 0 0 0 {name=l8 lab=VDD}
T {low-Vt at its least L, twice the NMOS width for the upper range} 470 45 0 0 0.2 0.2 {}
