ncbuf gain, settling, current and phase margin, biased by the bias cell and loaded as in the adder
.param e=2n
.param vcm0=0.9 capw=22.2 capon=1

* supplies and bias; the buffer has a supply of its own, so that its current can be read
vdd vdd 0 {vdd}
vdda vdda 0 {vdd}
xbias vdd 0 ibo ibb vcmi vcmo bias
xloado ibo ibo vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=5 m=5
xbuf vdda 0 inp inn outp outn ibb ch chb ncbuf
vch ch 0 0
vchb chb 0 {vdd}

* inputs around vcm0, which the control block sets to the bias cell's vcmo, the common mode of the
* comparator gates
vcm cm 0 {vcm0}
vd vd 0 dc 0 ac 1 pwl(0 0 1.005u 0 1.007u 0.3)
binp inp_s 0 v = v(cm) + v(vd) / 2
binn inn_s 0 v = v(cm) - v(vd) / 2
rinp inp_s inp 1k
rinn inn_s inn 1k

* load: a noise-coupling capacitor pair of the adder with its capture, bottom-plate join and clear
* switches at the adder's sizes, and the wire loads of the adder and the modulator
xcatpn tap cap outp 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xcatpp outp capb tap vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xcatnn tan cap outn 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xcatnp outn capb tan vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xcp tap kap sky130_fd_pr__cap_mim_m3_1 W={capw} L={capw} MF=1 m=1
xcn tan kan sky130_fd_pr__cap_mim_m3_1 W={capw} L={capw} MF=1 m=1
xjan kap cap kan 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xjap kan capb kap vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xzatpn tap zero vcmo 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xzatpp vcmo zerob tap vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xzakpn kap zero vcmo 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xzakpp vcmo zerob kap vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xzatnn tan zero vcmo 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xzatnp vcmo zerob tan vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xzaknn kan zero vcmo 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xzaknp vcmo zerob kan vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
cwkap kap 0 5f
cwkan kan 0 5f
cwbp outp 0 5f
cwbn outn 0 5f

* the joined bottom plates float in the dc and ac analyses; 1 TOhm only sets their operating point
rkp kap vcmo 1e12
rkn kan vcmo 1e12

* switch controls through 100 Ohm; the dc levels hold the ac state (capture on, clear off, or the
* capture off with capon = 0), the transient clears both plates and then captures as the input steps
vcap cap_s 0 dc {vdd*capon} pwl(0 0 1.005u 0 {1.005u+e} {vdd})
vcapb capb_s 0 dc {vdd*(1-capon)} pwl(0 {vdd} 1.005u {vdd} {1.005u+e} 0)
vzero zero_s 0 dc 0 pwl(0 {vdd} 0.998u {vdd} {0.998u+e} 0)
vzerob zerob_s 0 dc {vdd} pwl(0 0 0.998u 0 {0.998u+e} {vdd})
rcap cap_s cap 100
rcapb capb_s capb 100
rzero zero_s zero 100
rzerob zerob_s zerob 100

.option reltol=1e-5 vntol=1e-8 abstol=1e-13

.control
* the inputs sit at the bias cell's vcmo
op
let vcmo_op = v(vcmo)
set vcmo_v = "$&vcmo_op"
alterparam vcm0=$vcmo_v
reset

* supply current
op
let ibuf_ua = -i(vdda) / 1u
echo "ibuf_ua = $&ibuf_ua"

* differential gain, chord at vcmo +-0.15 V and least local slope at vcmo and 0.1 V either side
set g_buf_val = 0
set g_buf_min = 10
foreach offset -0.1 0 0.1
  let level = $vcmo_v + $offset
  alter vcm dc = $&level
  dc vd -0.3 0.3 0.01
  let vdo = v(outp) - v(outn)
  let slope = deriv(vdo)
  let slope_min = vecmin(slope)
  if slope_min < $g_buf_min
    set g_buf_min = $&slope_min
  end
  if $offset = 0
    meas dc vdo_hi find vdo at=0.15
    meas dc vdo_lo find vdo at=-0.15
    let g_buf = (vdo_hi - vdo_lo) / 0.3
    set g_buf_val = $&g_buf
  end
end
alter vcm dc = $vcmo_v
echo "g_buf = $g_buf_val"
echo "g_buf_min = $g_buf_min"

* loop gain of one buffer from its closed-loop response, feedback factor one: with 1 pF, with the
* capture switches open, and with 1.5 pF
set pm_min = 180
foreach load 1 0 1.5
  if $load = 0
    alterparam capon=0
  else
    alterparam capon=1
  end
  if $load = 1.5
    alterparam capw=27.2
  else
    alterparam capw=22.2
  end
  reset
  ac dec 20 10 1g
  let h = v(outp) / v(inp)
  let loop = h / (1 - h)
  let loop_db = db(loop)
  let loop_ph = cph(loop) * 180 / pi
  let ugf = 0
  let ph_ugf = -180
  meas ac ugf when loop_db=0
  meas ac ph_ugf find loop_ph when loop_db=0
  let pm = 180 + ph_ugf
  if pm < $pm_min
    set pm_min = $&pm
  end
  if $load = 1
    let ugf_mhz = ugf / 1meg
    set pm_1p = $&pm
    set ugf_1p = $&ugf_mhz
    let gain_dc = loop_db[0]
    set a0_1p = $&gain_dc
  end
end
alterparam capon=1
alterparam capw=22.2
reset
echo "pm_deg = $pm_1p"
echo "ugf_mhz = $ugf_1p"
echo "pm_min_deg = $pm_min"
echo "a0_db = $a0_1p"

* 0.3 V differential step as the loads are switched in, settling of the stored difference
tran 0.5n 3u
let vdo = v(tap) - v(kap) - v(tan) + v(kan)
meas tran vdo_end find vdo at=3u
let err = abs(vdo - vdo_end)
let t_settle = 3u
meas tran t_settle when err=150u cross=last
let settle_ns = (t_settle - 1.005u) / 1n
echo "settle_ns = $&settle_ns"
.endc

.end
