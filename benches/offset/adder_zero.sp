adder node offset: gate voltage of four cycles at u = 0 with x held, every decision +1
.param e=2n
.param uu=0 ux=0 xo=0.32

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

* reltol = 1e-4 takes about 80 s of CPU at tt where 1e-5 took 130 s, and g reads about 0.001
* lower; phases_ok catches a latch that changes state inside the solver
.option method=gear reltol=1e-4
.control
option klu
save v(gp) v(gn) v(q) v(sa) v(sb) v(rst)
@ALTER@
tran 1n 4.5u 0 2n
let gd = v(gp) - v(gn)
meas tran z1 find gd at=1.495u
meas tran z2 find gd at=2.495u
meas tran z3 find gd at=3.495u
meas tran z4 find gd at=4.495u
meas tran q2 find v(q) at=2.25u
meas tran q3 find v(q) at=3.25u
meas tran q4 find v(q) at=4.25u
let bits = (q2 gt 0.9) * (q3 gt 0.9) * (q4 gt 0.9)
echo "bits_high = $&bits"
.endc
.end
