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

* input chopper, the input size between the summing node and the ota's input gate, 0.1 to 0.7 V
xn21 a21 vdd b21 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xp21 b21 0 a21 vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
b21 a21 0 v = 0.1 + 0.6 * v(sweep)
vr21 b21 a21 10m

* output chopper, the output-join size in series with the ota output, 0.53 to 1.27 V
xn22 a22 vdd b22 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xp22 b22 0 a22 vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
b22 a22 0 v = {vcmo - 0.37} + 0.74 * v(sweep)
vr22 b22 a22 10m

* node each size switches, in fF, taken from the cells with the corner's mim capacitance. where a switch
* joins two nodes or a capacitor floats, the far side is taken as fixed unless a series value is given
.func mim(w, l) {1e15 * sw_cap_mim_ca * (w + sw_cap_mim_dw * 1e6) * (l + sw_cap_mim_dw * 1e6)}
.param cox = 8.3
.param cs = {4 * mim(6.9, 6.9)} ci = {10 * mim(6.9, 6.9)}
.param cu = {mim(4.8, 4.8)} cx = {mim(7.7, 7.7)} cl = {mim(11, 11)} cnc = {mim(22.2, 22.2)}
.param ccm = {mim(5, 5)} crm = {mim(3.5, 3.5)} cdec = {6 * mim(30, 30)}
.param cgate = {10 + cox * (4 * 0.5 + 8 * 1)}
.param cnode = {2 * cu + cx + cl + 8}
.param ckeep = {5 + cnc * cgate / (cnc + cgate)}
.param cout = {ci + cx + 10}

* time each phase gives, in ns: the shortest of tt, ss_cold and ff_hot in the clkgen bench
* (p1 524, p1 to the strobe 482, capture window 476, p2d 430, p2 425, reset 1000)
.param tp1 = 520 tstrobe = 480 tcapture = 475 tp2d = 430 tp2 = 425 treset = 1000 tstart = 5000

* settling from a full-scale step to 0.1 LSB12
.param fullscale = {1.5 * vref} lsb12 = {fullscale / 4096}
vstep step 0 {fullscale}
vlsb lsb 0 {lsb12}

* the worst of its nodes: cs bottom plate in p1d, top plate at vcmi
vc1 c1 0 {cs}
vt1 t1 0 {tp1}
* adder x plate, pa up to the strobe
vc2 c2 0 {cx}
vt2 t2 0 {tstrobe}
* comparator gate: wire, comp input pair and ncbuf input at full oxide capacitance
vc3 c3 0 {cgate}
vt3 t3 0 {tstrobe}
* the worst of its nodes: a noise-coupling capacitor cleared from both plates through two switches
* in series, za in p2
vc4 c4 0 {2 * cnc}
vt4 t4 0 {tp2}
* adder v[n-1] plate, cv0 in the capture window
vc5 c5 0 {cu}
vt5 t5 0 {tcapture}
* cs bottom plate, dac in p2d
vc6 c6 0 {cs}
vt6 t6 0 {tp2d}
* both ota outputs joined in reset: ci, adder x plate, cmfb capacitor and wires on each, in series
vc7 c7 0 {(cout + ccm + 10) / 2}
vt7 t7 0 {treset}
* series bottom plate to the adder node: the node in series with the kept capacitor and the gate
vc8 c8 0 {cnode * ckeep / (cnode + ckeep)}
vt8 t8 0 {tstrobe}
* capturing top plate from ncbuf
vc9 c9 0 {cnc}
vt9 t9 0 {tcapture}
* capturing bottom plates joined, both capacitors in series
vc10 c10 0 {cnc / 2 + 5}
vt10 t10 0 {tcapture}
* cmfb sensing capacitor onto the output in p2
vc11 c11 0 {crm}
vt11 t11 0 {tp2}
* cmfb sensing capacitor onto bn and vcmo in p1, onto cmfb in p2
vc12 c12 0 {crm}
vt12 t12 0 {tp2}
* cs bottom plate to vss, dac in p2d
vc13 c13 0 {cs}
vt13 t13 0 {tp2d}
* cs top plate to vcmi in p1 and to the summing node in p2
vc14 c14 0 {cs}
vt14 t14 0 {tp2}
vc15 c15 0 {cs}
vt15 t15 0 {tp2}
* adder v[n-1] plate to vss, cv1 in the capture window
vc16 c16 0 {cu}
vt16 t16 0 {tcapture}
* adder u and v[n-1] plates to vcmi in p2
vc17 c17 0 {cu}
vt17 t17 0 {tp2}
* bias decoupling while pre is high, at least 5 us
vc18 c18 0 {cdec}
vt18 t18 0 {tstart}
vc19 c19 0 {cdec}
vt19 t19 0 {tstart}
* supply switch of the fast ladder, the ladder taken as a short onto both decouplings
vc20 c20 0 {2 * cdec}
vt20 t20 0 {tstart}
* ota input gate and its wire through the input chopper, integrating in p2
vc21 c21 0 {cox * 4 * 0.5 + 5}
vt21 t21 0 {tp2}
* ota output node through the output chopper: ci, adder x plate and wire, integrating in p2
vc22 c22 0 {cout}
vt22 t22 0 {tp2}

.control
dc vsweep 0 1 0.01
let k = 0
set labels = ( tg_cell input ota_x series_gate vcmo_reset vref_cv vref_dac out_join series_node capture plate_join cmfb_out cmfb_ref vss_dac vcmi vcmi_kick vss_cv vcmi_cv pre_vcmo pre_vcmi pre_supply chop_in chop_out )
let settle = ln(v(step)[0] / (0.1 * v(lsb)[0]))
let short = 0
foreach label $labels
  let ron = 10m / abs(i(vr$&k)) / 1k
  let worst = vecmax(ron)
  echo "ron_{$label}_kohm = $&worst"

  * the tg cell itself switches no node of the ip
  if k gt 0
    let tau = worst * v(c$&k)[0] * 1e-3
    let need = tau * settle
    let phase = v(t$&k)[0]
    echo "tau_ns_{$label} = $&tau"
    echo "need_ns_{$label} = $&need"
    echo "phase_ns_{$label} = $&phase"
    let short = short + (need gt phase)
  end
  let k = k + 1
end
echo "switch_short = $&short"
.endc

.end
