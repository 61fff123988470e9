comparator decision time, sign and kickback with 1 mV on floating 1 pF inputs

vdd vdd 0 {vdd}
vhalf half 0 {vdd/2}
vclk clks 0 pulse(0 {vdd} 500n 2n 2n 498n 1u)
rclk clks clk 100

* differential step of 1 mV ahead of each strobe: -, +, -
vsp sp 0 pwl(0 0.9 200n 0.9 201n 0.8995 1.3u 0.8995 1.301u 0.9005 2.3u 0.9005 2.301u 0.8995)
vsn sn 0 pwl(0 0.9 200n 0.9 201n 0.9005 1.3u 0.9005 1.301u 0.8995 2.3u 0.8995 2.301u 0.9005)
vcm cm 0 0.9

* floating input nodes, 1 pF each as in the adder; 1 Tohm only sets the operating point
cp sp inp 1p
cn sn inn 1p
rp inp cm 1e12
rn inn cm 1e12

x1 vdd 0 inp inn clk q qb comp
cq q 0 10f
cqb qb 0 10f

.option method=gear trtol=1
.control
save v(clk) v(q) v(qb) v(inp) v(inn) v(half)
tran 0.2n 3.4u
meas tran vh find v(half) at=10n

* decision delay, rising and falling Q
meas tran t_rise trig v(clk) val=$&vh rise=1 td=1.4u targ v(q) val=$&vh rise=1 td=1.4u
meas tran t_fall trig v(clk) val=$&vh rise=1 td=2.4u targ v(q) val=$&vh fall=1 td=2.4u
let t_rise_ns = 1e9 * t_rise
let t_fall_ns = 1e9 * t_fall
let t_decide = 1e9 * max(t_rise, t_fall)
echo "t_rise_ns = $&t_rise_ns"
echo "t_fall_ns = $&t_fall_ns"
echo "t_decide_ns = $&t_decide"

* sign followed both ways
meas tran q1 find v(q) at=2.45u
meas tran qb1 find v(qb) at=2.45u
meas tran q2 find v(q) at=3.35u
meas tran qb2 find v(qb) at=3.35u
let q_ok = (q1 gt vh) * (qb1 lt vh) * (q2 lt vh) * (qb2 gt vh)
echo "q_ok = $&q_ok"

* kickback on each input, strobe and precharge edges of two cycles
let gd = v(inp) - v(inn)
let kick = 0
let kick_diff = 0
foreach t0 1.49e-6 2.49e-6
  let t1 = $t0 + 0.6e-6
  meas tran pb find v(inp) at=$t0
  meas tran ph max v(inp) from=$t0 to=$&t1
  meas tran pl min v(inp) from=$t0 to=$&t1
  meas tran nb find v(inn) at=$t0
  meas tran nh max v(inn) from=$t0 to=$&t1
  meas tran nl min v(inn) from=$t0 to=$&t1
  meas tran db find gd at=$t0
  meas tran dh max gd from=$t0 to=$&t1
  meas tran dl min gd from=$t0 to=$&t1
  let kick = max(kick, max(max(ph - pb, pb - pl), max(nh - nb, nb - nl)))
  let kick_diff = max(kick_diff, max(dh - db, db - dl))
end
let kick_mv = 1e3 * kick
let kick_diff_mv = 1e3 * kick_diff
echo "kick_mv = $&kick_mv"
echo "kick_diff_mv = $&kick_diff_mv"
.endc
.end
