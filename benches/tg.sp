switch on-resistance of every switch size in the IP, over the node range each one passes

* each switch has 10 mV across it, its control at the rail, and its node swept from lo to hi as
* sweep goes from 0 to 1; ranges follow the supply: vcmi = vdd/4, vcmo = vdd/2
.param vcmi={vdd/4} vcmo={vdd/2}
vdd vdd 0 {vdd}
vsweep sweep 0 0

* tg cell, 0 to 1.3 V
xtg a0 b0 vdd 0 vdd 0 tg
b0 a0 0 v = 1.3 * v(sweep)
vr0 b0 a0 10m

* low-Vt 1/0.15 with 2/0.35: intcap and adder inputs, 0.1 to 0.7 V
xn1 a1 vdd b1 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xp1 b1 0 a1 vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
b1 a1 0 v = 0.1 + 0.6 * v(sweep)
vr1 b1 a1 10m

* the same size on the adder's x inputs, the ota output range vcmo +-0.3 V
xn2 a2 vdd b2 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xp2 b2 0 a2 vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
b2 a2 0 v = {vcmo - 0.3} + 0.6 * v(sweep)
vr2 b2 a2 10m

* the same size on the series top plate, the gate's range vcmo +-0.25 V
xn3 a3 vdd b3 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xp3 b3 0 a3 vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
b3 a3 0 v = {vcmo - 0.25} + 0.5 * v(sweep)
vr3 b3 a3 10m

* the same size on the adder's plate, node and gate resets to vcmo
xn4 a4 vdd b4 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xp4 b4 0 a4 vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
b4 a4 0 v = {vcmo - 0.01} + 0.02 * v(sweep)
vr4 b4 a4 10m

* the same size on vref, the adder's v[n-1] branch
xn5 a5 vdd b5 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xp5 b5 0 a5 vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
b5 a5 0 v = {vref - 0.01} + 0.02 * v(sweep)
vr5 b5 a5 10m

* low-Vt 2/0.15 with 4/0.35 on vref, the intcap dac
xn6 a6 vdd b6 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xp6 b6 0 a6 vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
b6 a6 0 v = {vref - 0.01} + 0.02 * v(sweep)
vr6 b6 a6 10m

* the same size joining the ota outputs in reset, vcmo +-0.3 V
xn7 a7 vdd b7 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xp7 b7 0 a7 vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
b7 a7 0 v = {vcmo - 0.3} + 0.6 * v(sweep)
vr7 b7 a7 10m

* the same size on the series bottom plate, the adder node's range vcmo +-0.12 V
xn8 a8 vdd b8 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xp8 b8 0 a8 vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
b8 a8 0 v = {vcmo - 0.12} + 0.24 * v(sweep)
vr8 b8 a8 10m

* the same size capturing from ncbuf, the gate's range vcmo +-0.25 V
xn9 a9 vdd b9 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xp9 b9 0 a9 vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
b9 a9 0 v = {vcmo - 0.25} + 0.5 * v(sweep)
vr9 b9 a9 10m

* the same size joining the capturing bottom plates, near vcmo
xn10 a10 vdd b10 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xp10 b10 0 a10 vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
b10 a10 0 v = {vcmo - 0.05} + 0.1 * v(sweep)
vr10 b10 a10 10m

* low-Vt 0.42/0.15 with 0.42/0.35, the ota's cmfb: output side vcmo +-0.3 V
xn11 a11 vdd b11 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 m=1
xp11 b11 0 a11 vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 m=1
b11 a11 0 v = {vcmo - 0.3} + 0.6 * v(sweep)
vr11 b11 a11 10m

* the same size on the reference side: bn and cmfb (0.64 to 0.75 V in settle) up to vcmo
xn12 a12 vdd b12 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 m=1
xp12 b12 0 a12 vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 m=1
b12 a12 0 v = 0.6 + {vcmo - 0.6} * v(sweep)
vr12 b12 a12 10m

* standard-Vt nmos 1/0.15, intcap: dac plate to vss
xn13 a13 vdd b13 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
b13 a13 0 v = 0.02 * v(sweep)
vr13 b13 a13 10m

* the same device on vcmi: top plates in p1, summing nodes in p2 once settled, and their resets
xn14 a14 vdd b14 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
b14 a14 0 v = {vcmi - 0.01} + 0.02 * v(sweep)
vr14 b14 a14 10m

* the same device while its top plate takes the input step in p1 or the dac step in p2 (vcmi -0.45
* to +0.5 V in the full-scale packet of settle at the three corners)
xn15 a15 vdd b15 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
b15 a15 0 v = {vcmi - 0.45} + 0.95 * v(sweep)
vr15 b15 a15 10m

* low-Vt nmos 1/0.15, adder: dac plate to vss
xn16 a16 vdd b16 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
b16 a16 0 v = 0.02 * v(sweep)
vr16 b16 a16 10m

* the same device on vcmi, adder plate resets
xn17 a17 vdd b17 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
b17 a17 0 v = {vcmi - 0.01} + 0.02 * v(sweep)
vr17 b17 a17 10m

* bias precharge taps: low-Vt 1/0.5 on vcmo, standard-Vt 1/0.5 on vcmi
xn18 a18 vdd b18 0 sky130_fd_pr__nfet_01v8_lvt L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
b18 a18 0 v = {vcmo - 0.01} + 0.02 * v(sweep)
vr18 b18 a18 10m
xn19 a19 vdd b19 0 sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
b19 a19 0 v = {vcmi - 0.01} + 0.02 * v(sweep)
vr19 b19 a19 10m

* bias fast-ladder supply switch, standard-Vt pmos 40/0.5 in 8 fingers, at vdd
xp20 a20 0 b20 vdd sky130_fd_pr__pfet_01v8 L=0.5 W=40 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 nrd=0.00725 nrs=0.00725 sa=0 sb=0 sd=0 mult=1 m=1
b20 a20 0 v = {vdd - 0.03} + 0.02 * v(sweep)
vr20 b20 a20 10m

.control
dc vsweep 0 1 0.01
let k = 0
set labels = ( tg_cell input ota_x series_gate vcmo_reset vref_cv vref_dac out_join series_node capture plate_join cmfb_out cmfb_ref vss_dac vcmi vcmi_kick vss_cv vcmi_cv pre_vcmo pre_vcmi pre_supply )
foreach label $labels
  let ron = 10m / abs(i(vr$&k)) / 1k
  let worst = vecmax(ron)
  echo "ron_{$label}_kohm = $&worst"
  let k = k + 1
end
.endc

.end
