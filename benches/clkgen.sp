clock generator phases, gaps, strobe lead, edges and retiming

vdd vdd 0 {vdd}
vhalf half 0 {vdd/2}
vlow low 0 {0.1*vdd}
vhigh high 0 {0.9*vdd}

* clk rises at 0.5 us; v changes just after each strobe, rstl, sell and chq 1 ns after the rising clk edge.
* chq carries the chopper level of the cycle after the next edge, so cycles 1 to 5 (from 1.5 us) get
* the fractal levels 1, -1, -1, 1, -1 (ch low, high, high, low, high)
vclk clks 0 pulse(0 {vdd} 500n 2n 2n 498n 1u)
rclk clks clk 100
vv vs 0 pulse(0 {vdd} 1005n 2n 2n 998n 2u)
rv vs v 100
vrstl rstls 0 pwl(0 0 1501n 0 1503n {vdd} 2501n {vdd} 2503n 0)
rrstl rstls rstl 100
vsell sells 0 pulse(0 {vdd} 501n 2n 2n 998n 2u)
rsell sells sell 100
vchq chqs 0 pwl(0 {vdd} 501n {vdd} 503n 0 1501n 0 1503n {vdd} 3501n {vdd} 3503n 0 4501n 0 4503n {vdd})
rchq chqs chq 100

x1 vdd 0 clk v rstl sell pa pab pc p1 p1b p1d p1db p2 p2b dp dpb dn dnb cv1 cv1b cv0 cv0b rst rstb
+ sa sab ca cab za zab sb sbb cb cbb zb zbb chq ch chb clkgen

* load on every output: the gate area of the switches it drives, estimated, and the wire-load estimate of the modulator level
cl1 pa 0 45f
cl2 pab 0 45f
cl3 pc 0 30f
cl4 p1 0 70f
cl5 p1d 0 45f
cl6 p1db 0 45f
cl7 p2 0 80f
cl8 p2b 0 70f
cl9 dp 0 45f
cl10 dpb 0 45f
cl11 dn 0 45f
cl12 dnb 0 45f
cl13 cv1 0 35f
cl14 cv1b 0 35f
cl15 cv0 0 35f
cl16 cv0b 0 35f
cl17 rst 0 60f
cl18 rstb 0 60f
cl19 sa 0 40f
cl20 sab 0 40f
cl21 ca 0 40f
cl22 cab 0 40f
cl23 za 0 35f
cl24 zab 0 35f
cl25 sb 0 40f
cl26 sbb 0 40f
cl27 cb 0 40f
cl28 cbb 0 40f
cl29 zb 0 35f
cl30 zbb 0 35f
cl31 p1b 0 70f
cl32 ch 0 90f
cl33 chb 0 90f

* a coarse step needs tight tolerances: at the defaults the edges blur and the flip-flops race through at ff_hot
.option trtol=1 reltol=1e-4 bypass=1

.control
save v(clk) v(v) v(x1.p2d) v(x1.sel) v(half) v(low) v(high) i(vdd)
save v(ch) v(chb)
save v(pa) v(pab) v(pc) v(p1) v(p1d) v(p1db) v(p2) v(p2b) v(dp) v(dpb) v(dn) v(dnb) v(cv1) v(cv1b) v(cv0) v(cv0b) v(rst) v(rstb) v(sa) v(sab) v(ca) v(cab) v(za) v(zab) v(sb) v(sbb) v(cb) v(cbb) v(zb) v(zbb) v(p1b)
* the quiet half cycles need no 1 ns step: with bypass and klu this cuts the run by a third and moves
* no time figure by more than 5 ps
option klu
tran 1n 5.6u 0 10n
meas tran vh find v(half) at=10n
meas tran vl find v(low) at=10n
meas tran vt find v(high) at=10n

* non-overlap gaps, two cycles
meas tran ga1 trig v(x1.p2d) val=$&vh fall=1 td=3.45u targ v(p1) val=$&vh rise=1 td=3.45u
meas tran gb1 trig v(p1d) val=$&vh fall=1 td=3.95u targ v(p2) val=$&vh rise=1 td=3.95u
meas tran ga2 trig v(x1.p2d) val=$&vh fall=1 td=4.45u targ v(p1) val=$&vh rise=1 td=4.45u
meas tran gb2 trig v(p1d) val=$&vh fall=1 td=4.95u targ v(p2) val=$&vh rise=1 td=4.95u
let gap_min_ns = 1e9 * min(min(ga1, gb1), min(ga2, gb2))
let gap_max_ns = 1e9 * max(max(ga1, gb1), max(ga2, gb2))
echo "gap_min_ns = $&gap_min_ns"
echo "gap_max_ns = $&gap_max_ns"

* strobe lead and falling-edge lags
meas tran sl1 trig v(pc) val=$&vh rise=1 td=3.95u targ v(p1) val=$&vh fall=1 td=3.95u
meas tran sl2 trig v(pc) val=$&vh rise=1 td=4.95u targ v(p1) val=$&vh fall=1 td=4.95u
let strobe_lead_ns = 1e9 * min(sl1, sl2)
echo "strobe_lead_ns = $&strobe_lead_ns"
meas tran lag1 trig v(p1) val=$&vh fall=1 td=3.95u targ v(p1d) val=$&vh fall=1 td=3.95u
meas tran lag2 trig v(p2) val=$&vh fall=1 td=4.45u targ v(x1.p2d) val=$&vh fall=1 td=4.45u
let p1d_lag_ns = 1e9 * lag1
let p2d_lag_ns = 1e9 * lag2
echo "p1d_lag_ns = $&p1d_lag_ns"
echo "p2d_lag_ns = $&p2d_lag_ns"
let capture = v(ca) + v(cb)
meas tran pcd1 trig capture val=$&vh fall=1 td=3.95u targ v(pc) val=$&vl rise=1 td=3.95u
meas tran pcd2 trig capture val=$&vh fall=1 td=4.95u targ v(pc) val=$&vl rise=1 td=4.95u
let pc_after_capture_ns = 1e9 * min(pcd1, pcd2)
echo "pc_after_capture_ns = $&pc_after_capture_ns"
meas tran sw1 trig v(pc) val=$&vh rise=1 td=3.95u targ v(pc) val=$&vh fall=1 td=3.95u
meas tran sw2 trig v(pc) val=$&vh rise=1 td=4.95u targ v(pc) val=$&vh fall=1 td=4.95u
let strobe_ns = 1e9 * min(sw1, sw2)
echo "strobe_ns = $&strobe_ns"

* the strobe ends before the series capacitor lets the gate go, which happens before pa falls,
* and pa rises after p2 falls
let pc_margin = 1
let pa_margin = 1
let sa_margin = 1
let series = v(sa) + v(sb)
foreach k 3.95e-6 4.95e-6
  meas tran tpc when v(pc)=$&vh fall=1 td=$k
  meas tran ts when series=$&vh fall=1 td=$k
  meas tran tpaf when v(pa)=$&vh fall=1 td=$k
  let pc_margin = min(pc_margin, ts - tpc)
  let sa_margin = min(sa_margin, tpaf - ts)
  unlet tpc ts tpaf
end
foreach k 3.45e-6 4.45e-6 5.45e-6
  meas tran tp2 when v(p2)=$&vh fall=1 td=$k
  meas tran tpa when v(pa)=$&vh rise=1 td=$k
  let pa_margin = min(pa_margin, tpa - tp2)
  unlet tp2 tpa
end
let pc_before_s_ns = 1e9 * pc_margin
let p2_before_pa_ns = 1e9 * pa_margin
echo "pc_before_s_ns = $&pc_before_s_ns"
let s_before_pa_ns = 1e9 * sa_margin
echo "s_before_pa_ns = $&s_before_pa_ns"
echo "p2_before_pa_ns = $&p2_before_pa_ns"

* no bit enters the adder in the first cycle after the reset (3.5 to 4.5 us); the next cycle switches cv0
meas tran cv1_first max v(cv1) from=3.5u to=4.49u
meas tran cv0_first max v(cv0) from=3.5u to=4.49u
meas tran cv0_next max v(cv0) from=4.5u to=4.99u
let first_cycle_ok = (cv1_first lt $&vh) * (cv0_first lt $&vh) * (cv0_next gt $&vh)
echo "first_cycle_ok = $&first_cycle_ok"

* slowest 10-90 % edge
let edge = 0
foreach node p1 p1d p2 x1.p2d pc ch chb
  meas tran er trig v($node) val=$&vl rise=1 td=3.45u targ v($node) val=$&vt rise=1 td=3.45u
  meas tran ef trig v($node) val=$&vt fall=1 td=3.45u targ v($node) val=$&vl fall=1 td=3.45u
  let edge = max(edge, max(er, ef))
  unlet er ef
end
let edge_max_ns = 1e9 * edge
echo "edge_max_ns = $&edge_max_ns"

* rst and sel move only between p2d falling and p1 rising
let retime_ok = 1
foreach k 2.45e-6 3.45e-6 4.45e-6
  meas tran tp2d when v(x1.p2d)=$&vh fall=1 td=$k
  meas tran tp1 when v(p1)=$&vh rise=1 td=$k
  meas tran tsel when v(x1.sel)=$&vh cross=1 td=$k
  let retime_ok = retime_ok * (tsel gt tp2d) * (tsel lt tp1)
  unlet tp2d tp1 tsel
end
meas tran tp2d when v(x1.p2d)=$&vh fall=1 td=2.45u
meas tran tp1 when v(p1)=$&vh rise=1 td=2.45u
meas tran trst when v(rst)=$&vh rise=1 td=2.45u
let retime_ok = retime_ok * (trst gt tp2d) * (trst lt tp1)
unlet tp2d tp1
meas tran tp2d when v(x1.p2d)=$&vh fall=1 td=3.45u
meas tran tp1 when v(p1)=$&vh rise=1 td=3.45u
meas tran trstf when v(rst)=$&vh fall=1 td=3.45u
let retime_ok = retime_ok * (trstf gt tp2d) * (trstf lt tp1)
echo "retime_ok = $&retime_ok"

* the chopper moves only between p2d falling and p1 rising, counted at 10, 50 and 90 % of the supply,
* and holds the level fed for its cycle through p1 and p2
let window = 0 * time
let after_p2d = 1
let before_p1 = 1
let skew = 0
let wrong = 0
let level = vector(5)
let level[0] = 0
let level[1] = 1
let level[2] = 1
let level[3] = 0
let level[4] = 1
let cycle = 0
foreach k 1.48e-6 2.48e-6 3.48e-6 4.48e-6 5.48e-6
  meas tran tp2d when v(x1.p2d)=$&vh fall=1 td=$k
  meas tran tp1 when v(p1)=$&vh rise=1 td=$k
  let window = window + (time ge tp2d) * (time le tp1)
  let tend = $k + 1e-6
  if tend gt 5.6e-6
    let tend = 5.6e-6
  else
    meas tran tend when v(p2)=$&vh fall=1 td=$&tend
  end
  meas tran chlo min v(ch) from=$&tp1 to=$&tend
  meas tran chhi max v(ch) from=$&tp1 to=$&tend
  meas tran chblo min v(chb) from=$&tp1 to=$&tend
  meas tran chbhi max v(chb) from=$&tp1 to=$&tend
  if level[cycle] eq 1
    let held = (chlo gt $&vt) * (chbhi lt $&vl)
  else
    let held = (chhi lt $&vl) * (chblo gt $&vt)
  end
  let wrong = wrong + 1 - held
  if level[cycle] ne level[max(cycle - 1, 0)]
    foreach node ch chb
      let t10 = 1
      let t50 = 1
      let t90 = 1
      meas tran t10 when v($node)=$&vl cross=1 td=$&tp2d
      meas tran t50 when v($node)=$&vh cross=1 td=$&tp2d
      meas tran t90 when v($node)=$&vt cross=1 td=$&tp2d
      let after_p2d = min(after_p2d, min(t10, t90) - tp2d)
      let before_p1 = min(before_p1, tp1 - max(t10, t90))
      if $node eq ch
        let tch = t50
      else
        let skew = max(skew, abs(t50 - tch))
      end
    end
  end
  let cycle = cycle + 1
  unlet tp2d tp1 tend chlo chhi chblo chbhi held
end
let points = length(time)
let counted = (time[1,points - 1] gt 0.6u) * (1 - window[0,points - 2] * window[1,points - 1])
let outside = 0
foreach node ch chb
  let worst = 0
  foreach limit $&vl $&vh $&vt
    let high = v($node) gt $limit
    let moves = abs(high[1,points - 1] - high[0,points - 2])
    let worst = max(worst, mean(moves * counted) * length(counted))
  end
  let outside = outside + worst
end
let ch_outside = outside
let ch_after_p2d_ns = 1e9 * after_p2d
let ch_before_p1_ns = 1e9 * before_p1
let ch_skew_ns = 1e9 * skew
let ch_wrong_cycle = wrong
echo "ch_outside = $&ch_outside"
echo "ch_after_p2d_ns = $&ch_after_p2d_ns"
echo "ch_before_p1_ns = $&ch_before_p1_ns"
echo "ch_skew_ns = $&ch_skew_ns"
echo "ch_wrong_cycle = $&ch_wrong_cycle"

* supply current over two cycles
meas tran iavg avg i(vdd) from=3.5u to=5.5u
let idd_ua = -1e6 * iavg
echo "idd_ua = $&idd_ua"
* every output follows its function in the middle of each phase
set half = "$&vh"
linearize
let logic_ok = 1
foreach k 2750 3250 3750 4250 4750 5250
  let b_hi = v(clk)[$k] gt $half
  let b_bit = v(v)[$k] gt $half
  let b_sel = v(x1.sel)[$k] gt $half
  let b_pa = v(pa)[$k] gt $half
  let b_pab = v(pab)[$k] gt $half
  let b_pc = v(pc)[$k] gt $half
  let b_p1 = v(p1)[$k] gt $half
  let b_p1d = v(p1d)[$k] gt $half
  let b_p1db = v(p1db)[$k] gt $half
  let b_p2 = v(p2)[$k] gt $half
  let b_p2b = v(p2b)[$k] gt $half
  let b_dp = v(dp)[$k] gt $half
  let b_dpb = v(dpb)[$k] gt $half
  let b_dn = v(dn)[$k] gt $half
  let b_dnb = v(dnb)[$k] gt $half
  let b_cv1 = v(cv1)[$k] gt $half
  let b_cv1b = v(cv1b)[$k] gt $half
  let b_cv0 = v(cv0)[$k] gt $half
  let b_cv0b = v(cv0b)[$k] gt $half
  let b_rst = v(rst)[$k] gt $half
  let b_rstb = v(rstb)[$k] gt $half
  let b_sa = v(sa)[$k] gt $half
  let b_sab = v(sab)[$k] gt $half
  let b_ca = v(ca)[$k] gt $half
  let b_cab = v(cab)[$k] gt $half
  let b_za = v(za)[$k] gt $half
  let b_zab = v(zab)[$k] gt $half
  let b_sb = v(sb)[$k] gt $half
  let b_sbb = v(sbb)[$k] gt $half
  let b_cb = v(cb)[$k] gt $half
  let b_cbb = v(cbb)[$k] gt $half
  let b_zb = v(zb)[$k] gt $half
  let b_zbb = v(zbb)[$k] gt $half
  let b_p1b = v(p1b)[$k] gt $half
  let b_lo = 1 - b_hi
  let b_on = 1 - ($k gt 3500) * ($k lt 4500)
  let want = (b_pa eq b_hi) * (b_pc eq 0) * (b_p1 eq b_hi) * (b_p1d eq b_hi) * (b_p2 eq b_lo)
  let want = want * (b_dp eq b_lo * b_bit) * (b_dn eq b_lo * (1 - b_bit)) * (b_cv1 eq b_hi * b_bit * b_on) * (b_cv0 eq b_hi * (1 - b_bit) * b_on)
  let want = want * (b_sa eq b_hi * b_sel * (1 - b_rst)) * (b_sb eq b_hi * (1 - b_sel) * (1 - b_rst))
  let want = want * (b_ca eq b_hi * (1 - b_sel) * (1 - b_rst)) * (b_cb eq b_hi * b_sel * (1 - b_rst))
  let want = want * (b_za eq max(b_lo * b_sel, b_rst)) * (b_zb eq max(b_lo * (1 - b_sel), b_rst))
  let want = want * (b_pab ne b_pa) * (b_p1db ne b_p1d) * (b_p2b ne b_p2) * (b_dpb ne b_dp) * (b_dnb ne b_dn) * (b_cv1b ne b_cv1) * (b_cv0b ne b_cv0)
  let want = want * (b_rstb ne b_rst) * (b_sab ne b_sa) * (b_cab ne b_ca) * (b_zab ne b_za) * (b_sbb ne b_sb) * (b_cbb ne b_cb) * (b_zbb ne b_zb) * (b_p1b ne b_p1)
  let logic_ok = logic_ok * want
end
echo "logic_ok = $&logic_ok"
* the strobe follows the falling clk edge and is over well before p1 falls, and is absent in reset
meas tran pc_on1 max v(pc) from=4.0u to=4.025u
meas tran pc_on2 max v(pc) from=5.0u to=5.025u
meas tran pc_on0 max v(pc) from=2.0u to=2.025u
meas tran pc_off1 max v(pc) from=4.025u to=4.99u
meas tran pc_off2 max v(pc) from=5.025u to=5.5u
meas tran pc_reset max v(pc) from=2.99u to=3.99u
let pc_ok = (pc_on1 gt $half) * (pc_on2 gt $half) * (pc_on0 gt $half)
let pc_ok = pc_ok * (pc_off1 lt $half) * (pc_off2 lt $half) * (pc_reset lt $half)
echo "pc_ok = $&pc_ok"
.endc
.end
