ncbuf gain, settling, current and phase margin

xbuf vdd 0 inp inn outp outn ib ncbuf
vdd vdd 0 {vdd}
ibias ib 0 2u

* inputs around a common mode
vcm cm 0 0.9
vd vd 0 dc 0 ac 1 pwl(0 0 1.005u 0 1.007u 0.3)
binp inp_s 0 v = v(cm) + v(vd) / 2
binn inn_s 0 v = v(cm) - v(vd) / 2
rinp inp_s inp 1k
rinn inn_s inn 1k

* load: 1 pF a side to a shared floating plate, through low-Vt tgs
xcapp outp platep cap capb vdd 0 tg
xcapn outn platen cap capb vdd 0 tg
cloadp platep shared 1p
cloadn platen shared 1p
cshared shared 0 20f
xzerop platep cm zero zerob vdd 0 tg
xzeron platen cm zero zerob vdd 0 tg
xzeros shared cm zeros zerosb vdd 0 tg
* the dc levels hold the ac state: loads in, shared plate at the common mode
vcap cap_s 0 dc {vdd} pwl(0 0 1.005u 0 1.007u {vdd})
vcapb capb_s 0 dc 0 pwl(0 {vdd} 1.005u {vdd} 1.007u 0)
vzero zero_s 0 dc 0 pwl(0 {vdd} 0.998u {vdd} 1u 0)
vzerob zerob_s 0 dc {vdd} pwl(0 0 0.998u 0 1u {vdd})
vzeros zeros_s 0 dc {vdd} pwl(0 {vdd} 0.998u {vdd} 1u 0)
vzerosb zerosb_s 0 dc 0 pwl(0 0 0.998u 0 1u {vdd})
rcap cap_s cap 100
rcapb capb_s capb 100
rzero zero_s zero 100
rzerob zerob_s zerob 100
rzeros zeros_s zeros 100
rzerosb zerosb_s zerosb 100

.option reltol=1e-5 vntol=1e-8 abstol=1e-13

.control
* supply current
op
let ibuf_ua = -i(vdd) / 1u
echo "ibuf_ua = $&ibuf_ua"

* differential gain, chord at 0.9 V +-0.15 V and least local slope
set g_buf_val = 0
set g_buf_min = 10
foreach cm 0.8 0.9 1.0
  alter vcm dc = $cm
  dc vd -0.3 0.3 0.01
  let vdo = v(outp) - v(outn)
  let slope = deriv(vdo)
  let slope_min = vecmin(slope)
  if slope_min < $g_buf_min
    set g_buf_min = $&slope_min
  end
  if $cm = 0.9
    meas dc vdo_hi find vdo at=0.15
    meas dc vdo_lo find vdo at=-0.15
    let g_buf = (vdo_hi - vdo_lo) / 0.3
    set g_buf_val = $&g_buf
  end
end
alter vcm dc = 0.9
echo "g_buf = $g_buf_val"
echo "g_buf_min = $g_buf_min"

* loop gain of one buffer from its closed-loop response, feedback factor one
set pm_min = 180
foreach load 1p 1f 1.5p
  alter cloadp = $load
  alter cloadn = $load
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
  if $load = 1p
    let ugf_mhz = ugf / 1meg
    set pm_1p = $&pm
    set ugf_1p = $&ugf_mhz
    let gain_dc = loop_db[0]
    set a0_1p = $&gain_dc
  end
end
alter cloadp = 1p
alter cloadn = 1p
echo "pm_deg = $pm_1p"
echo "ugf_mhz = $ugf_1p"
echo "pm_min_deg = $pm_min"
echo "a0_db = $a0_1p"

* 0.3 V differential step as the loads are switched in
tran 0.5n 3u
let vdo = v(platep) - v(platen)
meas tran vdo_end find vdo at=3u
let err = abs(vdo - vdo_end)
let t_settle = 3u
meas tran t_settle when err=150u cross=last
let settle_ns = (t_settle - 1.005u) / 1n
echo "settle_ns = $&settle_ns"
.endc

.end
