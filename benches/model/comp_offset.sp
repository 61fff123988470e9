comparator threshold from a slow ramp of the gate difference, one decision a strobe
.option method=gear reltol=1e-4

* supply and bias
vdd vdd 0 {vdd}
xbias vdd 0 ibo ibb vcmi vcmo bias
xloado ibo ibo vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=5 m=5

* gates around vcmo, each driven through 10 kOhm and holding 1 pF, about what the series
* capacitor gives it; the difference ramps linearly over the strobes
vramp ramp 0 pwl(0 @LO@ @T0@ @LO@ @T1@ @HI@)
bgp gps 0 v = v(vcmo) + v(ramp) / 2
bgn gns 0 v = v(vcmo) - v(ramp) / 2
rgp gps gp 10k
rgn gns gn 10k
cgp gp 0 1p
cgn gn 0 1p

* strobe with the clock generator's width and edges
vpc pcs 0 pulse(0 {vdd} @T0@ 1n 1n 7n @PERIOD@)
rpc pcs pc 100

* the bit drives the clock generator's v input and the logic-edge buffer
xcmp vdd 0 gp gn pc q qb comp
xbv q 0 0 vdd vdd vbit sky130_fd_sc_hd__buf_1
xbc q 0 0 vdd vdd vclk sky130_fd_sc_hd__buf_1

.control
save v(gp) v(gn) v(q)
tran 0.5n @TSTOP@ 0 2n
let gd = v(gp) - v(gn)
wrdata @OUT@ gd v(q)
.endc
.end
