comparator decision time, sign and kickback at 1 mV on the adder's gate nodes, strobed by the clock generator
.param e=2n
.param zin=1m att=0.091 g=1.01

* supply, reference and bias
vdd vdd 0 {vdd}
vrefs vrefs 0 {vref}
rref vrefs vrefp 10
cref vrefp 0 100n
xbias vdd 0 ibo ibb vcmi vcmo bias
xloado ibo ibo vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=5 m=5

* clock and the logic's outputs as in adder_g: cycle 0 (0.1 to 1 us) resets, strobes follow at
* 1.5, 2.5 and 3.5 us
vclk clkm 0 pulse(0 {vdd} 0 e e {0.5u-e} 1u)
vnotch clks clkm pwl(0 0 50n 0 {50n+e} {-vdd} 100n {-vdd} {100n+e} 0)
rclk clks clk 100
vrstl rstls 0 pwl(0 {vdd} 101n {vdd} {101n+e} 0)
rrstl rstls rstl 100
vsell sells 0 pulse(0 {vdd} 1.001u e e {1u-e} 2u)
rsell sells sell 100
xclk vdd 0 clk q rstq selq pa pab pc p1 p1b p1d p1db p2 p2b dp dpb dn dnb cv1 cv1b cv0 cv0b rst rstb
+ sa sab ca cab za zab sb sbb cb cbb zb zbb 0 ch chb clkgen
xbr rstl 0 0 vdd vdd rstq sky130_fd_sc_hd__buf_1
xbs sell 0 0 vdd vdd selq sky130_fd_sc_hd__buf_1
cl1 p1 0 20f
cl2 p1b 0 20f
cl3 p1d 0 20f
cl4 p1db 0 20f
cl5 dp 0 20f
cl6 dpb 0 20f
cl7 dn 0 20f
cl8 dnb 0 20f
cl9 cv1 0 20f
cl10 cv1b 0 20f
cl11 cv0 0 20f
cl12 cv0b 0 20f

* the gate differences -1, +1 and -1 mV at the three strobes come in through the input branch,
* each step taking off what the noise coupling carries over from the cycle before (g as in adder_g;
* att is the attenuation with the v[n-1] branch off, whose plates then float); the inputs change
* while their switches are open
vinp inps 0 pwl(0 0.4 0.7u 0.4 {0.7u+e} {0.4-zin/att/2} 1.7u {0.4-zin/att/2} {1.7u+e} {0.4+zin*(1+g)/att/2}
+ 2.7u {0.4+zin*(1+g)/att/2} {2.7u+e} {0.4-zin*(1+g)/att/2})
vinn inns 0 pwl(0 0.4 0.7u 0.4 {0.7u+e} {0.4+zin/att/2} 1.7u {0.4+zin/att/2} {1.7u+e} {0.4-zin*(1+g)/att/2}
+ 2.7u {0.4-zin*(1+g)/att/2} {2.7u+e} {0.4+zin*(1+g)/att/2})
rinp inps inp 1k
rinn inns inn 1k
cinp inp 0 2p
cinn inn 0 2p

* integrator outputs at the bias cell's vcmo through 20 kOhm, as in adder_g
bxp xps 0 v = v(vcmo)
bxn xns 0 v = v(vcmo)
rxp xps outp 20k
rxn xns outn 20k

* the gate network: the adder with its buffer, the v[n-1] branch held off as in the first cycle of
* a conversion, so that the gates carry only the steps above
xadd vdd 0 inp inn outp outn vrefp vcmi vcmo gp gn bufp bufn pa pab p2 p2b 0 vdd 0 vdd
+ rst rstb sa sab ca cab za zab sb sbb cb cbb zb zbb adder
xbuf vdd 0 gp gn bufp bufn ibb ch chb ncbuf
cwg1 gp 0 5f
cwg2 gn 0 5f
cwb1 bufp 0 5f
cwb2 bufn 0 5f

* the comparator drives the clock generator's v and the logic-edge buffer, as in the modulator
x1 vdd 0 gp gn pc q qb comp
xbv q 0 0 vdd vdd vbit sky130_fd_sc_hd__buf_1

.option method=gear reltol=1e-4
.control
* reltol = 1e-4 keeps the kit latches of the clock generator from changing state in the solver,
* and steps of at most 2 ns keep the charge on the floating gates
option klu
save v(gp) v(gn) v(pc) v(q) v(qb) v(vcmo)
tran 1n 3.6u 0 2n
let half = @vdd[dc] / 2
let gd = v(gp) - v(gn)

* strobes of cycles 1 to 3, and the gate difference 1 ns before each
meas tran tpc1 when v(pc)=$&half rise=1 td=1.4u
meas tran tpc2 when v(pc)=$&half rise=1 td=2.4u
meas tran tpc3 when v(pc)=$&half rise=1 td=3.4u
meas tran tpf2 when v(pc)=$&half fall=1 td=2.4u
meas tran tpf3 when v(pc)=$&half fall=1 td=3.4u
let at1 = tpc1 - 1e-9
let at2 = tpc2 - 1e-9
let at3 = tpc3 - 1e-9
meas tran vin1 find gd at=$&at1
meas tran vin2 find gd at=$&at2
meas tran vin3 find gd at=$&at3
let vin_min_mv = 1e3 * min(min(-vin1, vin2), -vin3)
echo "vin_min_mv = $&vin_min_mv"

* decision delay from the strobe, rising and falling Q
meas tran t_rise trig v(pc) val=$&half rise=1 td=2.4u targ v(q) val=$&half rise=1 td=2.4u
meas tran t_fall trig v(pc) val=$&half rise=1 td=3.4u targ v(q) val=$&half fall=1 td=3.4u
let t_rise_ns = 1e9 * t_rise
let t_fall_ns = 1e9 * t_fall
let t_decide = 1e9 * max(t_rise, t_fall)
echo "t_rise_ns = $&t_rise_ns"
echo "t_fall_ns = $&t_fall_ns"
echo "t_decide_ns = $&t_decide"

* sign followed both ways, against the gate difference that the comparator saw
let q_at2 = tpf3 - 0.1e-6
let q_at3 = tpf3 + 50e-9
meas tran q1 find v(q) at=$&q_at2
meas tran qb1 find v(qb) at=$&q_at2
meas tran q2 find v(q) at=$&q_at3
meas tran qb2 find v(qb) at=$&q_at3
let q_ok = (q1 gt half) * (qb1 lt half) * (q2 lt half) * (qb2 gt half) * (vin2 gt 0) * (vin3 lt 0)
echo "q_ok = $&q_ok"

* kickback on each gate and on their difference, from 1 ns before each strobe until 10 ns after
* its precharge edge, in cycles 2 and 3
let kick = 0
let kick_diff = 0
foreach n 2 3
  let t0 = tpc$n - 1e-9
  let t1 = tpf$n + 10e-9
  meas tran pb find v(gp) at=$&t0
  meas tran ph max v(gp) from=$&t0 to=$&t1
  meas tran pl min v(gp) from=$&t0 to=$&t1
  meas tran nb find v(gn) at=$&t0
  meas tran nh max v(gn) from=$&t0 to=$&t1
  meas tran nl min v(gn) from=$&t0 to=$&t1
  meas tran db find gd at=$&t0
  meas tran dh max gd from=$&t0 to=$&t1
  meas tran dl min gd from=$&t0 to=$&t1
  let kick = max(kick, max(max(ph - pb, pb - pl), max(nh - nb, nb - nl)))
  let kick_diff = max(kick_diff, max(dh - db, db - dl))
end
let kick_mv = 1e3 * kick
let kick_diff_mv = 1e3 * kick_diff
echo "kick_mv = $&kick_mv"
echo "kick_diff_mv = $&kick_diff_mv"

* the gates' common mode at the strobes, which sits at the bias cell's vcmo
meas tran gcm find v(gp) at=$&at2
meas tran vcmo_at find v(vcmo) at=$&at2
echo "vcmo_v = $&vcmo_at"
let gate_cm_v = gcm - vin2 / 2
echo "gate_cm_v = $&gate_cm_v"
.endc
.end
