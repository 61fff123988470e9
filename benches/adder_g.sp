noise-coupling gain of each capacitor and the adder's branch weights, with the clock generator's phases
.param e=2n
.param uu=0.4 ux=0 xo=0.32

* supply, reference and bias
vdd vdd 0 {vdd}
vrefs vrefs 0 {vref}
rref vrefs vrefp 10
cref vrefp 0 100n
xbias vdd 0 ibo ibb vcmi vcmo bias

* the ota's bias diode on ibo
xloado ibo ibo vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=5 m=5

* clock and the logic's outputs: rstl and sell move 1 ns after each rising clk edge, and clkgen
* retimes both by one cycle. clk is low from 50 to 100 ns, so that a first strobe takes rstl and
* cycle 0 (0.1 to 1 us) is the conversion reset; cycle 1 is the first cycle, with the v[n-1] branch
* off, and sel is high in cycles 2 and 4 (A in series, B capturing)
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

* phases that go to the integrator, loaded as in the clkgen bench
cl1 p1 0 20f
cl2 p1b 0 20f
cl3 p1d 0 20f
cl4 p1db 0 20f
cl5 dp 0 20f
cl6 dpb 0 20f
cl7 dn 0 20f
cl8 dnb 0 20f

* inputs through the source impedance; the step of cycle 2 is applied while the input switches are open
vinp inps 0 pwl(0 0.4 1.7u 0.4 {1.7u+e} {0.4+uu/2} 2.7u {0.4+uu/2} {2.7u+e} 0.4)
vinn inns 0 pwl(0 0.4 1.7u 0.4 {1.7u+e} {0.4-uu/2} 2.7u {0.4-uu/2} {2.7u+e} 0.4)
rinp inps inp 1k
rinn inns inn 1k
cinp inp 0 2p
cinn inn 0 2p

* integrator outputs around vcmo through 20 kOhm, about 1/gm of the ota's input pair (53 uS in
* ota_pm's operating point at tt). xo = 0.32 V holds b x against the v[n-1] branch, so the gate
* stays positive and the comparator decides +1 in every cycle of the runs that measure g, and its
* kickback is the same in each; ux is the step of x in cycle 2
vxstep xstep 0 pwl(0 0 1.7u 0 {1.7u+e} 1 2.7u 1 {2.7u+e} 0)
bxp xps 0 v = v(vcmo) + {xo/2} + {ux/2} * v(xstep)
bxn xns 0 v = v(vcmo) - {xo/2} - {ux/2} * v(xstep)
rxp xps outp 20k
rxn xns outn 20k

* the adder with its buffer and comparator, as in the modulator
xadd vdd 0 inp inn outp outn vrefp vcmi vcmo gp gn bufp bufn pa pab p2 p2b cv1 cv1b cv0 cv0b
+ rst rstb sa sab ca cab za zab sb sbb cb cbb zb zbb adder
xbuf vdd 0 gp gn bufp bufn ibb ch chb ncbuf
xcmp vdd 0 gp gn pc q qb comp
cwg1 gp 0 5f
cwg2 gn 0 5f
cwb1 bufp 0 5f
cwb2 bufn 0 5f

* the bit drives the clock generator and leaves through the logic-edge buffer
xbv q 0 0 vdd vdd vbit sky130_fd_sc_hd__buf_1

.option method=gear reltol=1e-5
.control
* steps of at most 2 ns keep the charge on the floating plates: at 5 ns steps the adder node
* wandered by 50 uV a step and g moved by 0.002. At reltol = 1e-4 the retiming latch of sel
* changed state inside the solver with its gate closed (ss, -40 C, low passives), and the B
* capacitor closed in the wrong cycle
option klu
save v(gp) v(gn) v(q) v(pc) v(cb) v(cbb) v(sa) v(sab) v(sb) v(rst) v(bufp) v(bufn)
+ v(xadd.tbp) v(xadd.tbn) v(xadd.kbp) v(xadd.kbn)
let half = @vdd[dc] / 2

* cycle 2 takes u = +0.5 and then -0.5; cycles 3 to 5 pass the error on through B, A and B again
tran 1n 5.5u 0 2n
let gd = v(gp) - v(gn)
let stored = v(xadd.tbp) - v(xadd.tbn) - v(xadd.kbp) + v(xadd.kbn)
meas tran z2 find gd at=2.495u
meas tran z3 find gd at=3.495u
meas tran z4 find gd at=4.495u
meas tran z5 find gd at=5.495u
meas tran t_sa when v(sa)=$&half fall=1 td=2.4u
let held = t_sa - 1e-9
meas tran z_edge find gd at=2.4995u
meas tran z_late find gd at=2.99u
meas tran s_held find stored at=$&held

* timing and kickback around the strobe of cycle 2, where B captures and A is in series
meas tran t_pc_rise when v(pc)=$&half rise=1 td=2.4u
meas tran t_pc_fall when v(pc)=$&half fall=1 td=2.4u
meas tran t_cb_fall when v(cb)=$&half fall=1 td=2.4u
meas tran t_cbb_rise when v(cbb)=$&half rise=1 td=2.4u
meas tran t_sab when v(sab)=$&half rise=1 td=2.4u
let capture_lead_ns = 1e9 * (t_pc_rise - max(t_cb_fall, t_cbb_rise))
let series_lag_ns = 1e9 * (min(t_sa, t_sab) - t_pc_fall)
let before = t_pc_rise - 1e-9
let bd = v(bufp) - v(bufn)
meas tran g_before find gd at=$&before
meas tran g_after find gd at=$&held
meas tran g_hi max gd from=$&before to=$&held
meas tran g_lo min gd from=$&before to=$&held
meas tran b_before find bd at=$&before
meas tran b_hi max bd from=$&before to=$&held
meas tran b_lo min bd from=$&before to=$&held
meas tran s_before find stored at=$&before
let kick_gate_mv = 1e3 * max(g_hi - g_before, g_before - g_lo)
let gate_step_mv = 1e3 * (g_after - g_before)
let kick_buf_mv = 1e3 * max(b_hi - b_before, b_before - b_lo)
let capture_kick_mv = 1e3 * (s_held - s_before)

alterparam uu=-0.4
reset
tran 1n 5.5u 0 2n
let gd = v(gp) - v(gn)
let stored = v(xadd.tbp) - v(xadd.tbn) - v(xadd.kbp) + v(xadd.kbn)
meas tran z2 find gd at=2.495u
meas tran z3 find gd at=3.495u
meas tran z4 find gd at=4.495u
meas tran z5 find gd at=5.495u
meas tran t_sa when v(sa)=$&half fall=1 td=2.4u
let held = t_sa - 1e-9
meas tran z_edge find gd at=2.4995u
meas tran z_late find gd at=2.99u
meas tran s_held find stored at=$&held
let d1 = tran1.z2 - z2
let d2 = tran1.z3 - z3
let d3 = tran1.z4 - z4
let d4 = tran1.z5 - z5
let gain_b = d2 / d1
let gain_a = d3 / d2
let gain_b2 = d4 / d3
let att = d1 / 0.8
echo "g_b = $&gain_b"
echo "g_a = $&gain_a"
echo "g_b_again = $&gain_b2"
echo "attenuation = $&att"

* how much of g_b the capture switch makes (stored error on B against the gate as the clk edge
* begins), and how far the floating gate moves between the release of A and the next cycle
let capture_gain = (tran1.s_held - s_held) / (tran1.z_edge - z_edge)
let gate_drift_pct = 100 * ((tran1.z_late - z_late) / (tran1.z_edge - z_edge) - 1)
echo "capture_gain = $&capture_gain"
echo "gate_drift_pct = $&gate_drift_pct"

* branch weights against the input branch, against the mean of the two runs above: x steps down in
* cycle 2, so the comparator decides -1 there and v[n-1] = -1 enters cycle 3. weight_v is that of
* the bit as the loop sees it, with the comparator's kickback of a changed decision
alterparam uu=0
alterparam ux=-0.8
reset
tran 1n 3.5u 0 2n
let gd = v(gp) - v(gn)
meas tran w2 find gd at=2.495u
meas tran w3 find gd at=3.495u
let r2 = (tran1.z2 + tran2.z2) / 2
let r3 = (tran1.z3 + tran2.z3) / 2
let weight_x = (w2 - r2) / (-0.8 * tran2.att)
let weight_v = (w3 - r3 - tran2.gain_b * (w2 - r2)) / (1.6 * tran2.att)
echo "weight_v = $&weight_v"
echo "weight_x = $&weight_x"

* every run follows the logic's phases (reset in cycle 0 only, B in series in cycles 1, 3 and 5, A
* in 2 and 4), and the comparator decides +1 at every strobe, except -1 at that of cycle 2 in the
* last run
set phases_ok = 1
foreach run tran1 tran2 tran3
  setplot $run
  meas tran rst_k find v(rst) at=0.5u
  let ok = $phases_ok * (rst_k gt half)
  foreach k 1.25e-6 3.25e-6
    meas tran rst_k find v(rst) at=$k
    meas tran sb_k find v(sb) at=$k
    let ok = ok * (rst_k lt half) * (sb_k gt half)
  end
  meas tran rst_k find v(rst) at=2.25u
  meas tran sa_k find v(sa) at=2.25u
  meas tran q_k find v(q) at=2.25u
  let ok = ok * (rst_k lt half) * (sa_k gt half) * (q_k gt half)
  set phases_ok = "$&ok"
end
foreach run tran1 tran2
  setplot $run
  meas tran sa_k find v(sa) at=4.25u
  meas tran sb_k find v(sb) at=5.25u
  let ok = $phases_ok * (sa_k gt half) * (sb_k gt half)
  foreach k 3.25e-6 4.25e-6 5.25e-6
    meas tran q_k find v(q) at=$k
    let ok = ok * (q_k gt half)
  end
  set phases_ok = "$&ok"
end
setplot tran3
meas tran q_k find v(q) at=3.25u
let ok = $phases_ok * (q_k lt half)
set phases_ok = "$&ok"
echo "phases_ok = $phases_ok"

setplot tran1
echo "capture_lead_ns = $&capture_lead_ns"
echo "series_lag_ns = $&series_lag_ns"
echo "kick_gate_mv = $&kick_gate_mv"
echo "gate_step_mv = $&gate_step_mv"
echo "kick_buf_mv = $&kick_buf_mv"
echo "capture_kick_mv = $&capture_kick_mv"
.endc

.end
