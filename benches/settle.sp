integrator settling of the worst full-scale packet after a reset cycle
* the 0.56 V step allows 140 uV at the row's limit and the solver must resolve a tenth of that
* (14 uV): reltol = 1e-6 bounds each output near 1 V to about 1 uV, and vntol and abstol sit below it
.option reltol=1e-6 vntol=1e-8 abstol=1e-13 chgtol=1e-17 method=gear

* supplies, bias and references
vdd vdd 0 {vdd}
vrefs vrefs 0 {vref}
rref vrefs vref 10
cref vref 0 100n
xbias vdd 0 ibo ibb vcmi vcmo bias

* ncbuf's bias diode on ibb
xloadb ibb ibb vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=8 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1

* full-scale input, u = +0.75
vinps inps 0 0.7
rinp inps inp 1k
cinp inp 0 2p
vinns inns 0 0.1
rinn inns inn 1k
cinn inn 0 2p

* phases: cycle 0 resets, cycle 1 samples, then p2 and dn stay high from t0 = 1556 ns
* dn follows p2d: it rises 3 ns after p2 (clkgen gives 0.3 to 0.6 ns into its bench loads, the array
* adds wiring) and falls 3 ns after p2, as p2d does
vp1 p1s 0 pwl(0 {vdd} 540n {vdd} 542n 0 1020n 0 1022n {vdd} 1540n {vdd} 1542n 0)
vp1b p1bs 0 pwl(0 0 540n 0 542n {vdd} 1020n {vdd} 1022n 0 1540n 0 1542n {vdd})
vp1d p1ds 0 pwl(0 {vdd} 543n {vdd} 545n 0 1020n 0 1022n {vdd} 1543n {vdd} 1545n 0)
vp1db p1dbs 0 pwl(0 0 543n 0 545n {vdd} 1020n {vdd} 1022n 0 1543n 0 1545n {vdd})
vp2 p2s 0 pwl(0 0 555n 0 557n {vdd} 1005n {vdd} 1007n 0 1555n 0 1557n {vdd})
vp2b p2bs 0 pwl(0 {vdd} 555n {vdd} 557n 0 1005n 0 1007n {vdd} 1555n {vdd} 1557n 0)
vdn dns 0 pwl(0 0 558n 0 560n {vdd} 1008n {vdd} 1010n 0 1558n 0 1560n {vdd})
vdnb dnbs 0 pwl(0 {vdd} 558n {vdd} 560n 0 1008n 0 1010n {vdd} 1558n {vdd} 1560n 0)
vdp dps 0 0
vdpb dpbs 0 {vdd}
vrst rsts 0 pwl(0 {vdd} 1012n {vdd} 1014n 0)
vrstb rstbs 0 pwl(0 0 1012n 0 1014n {vdd})
rp1 p1s p1 100
rp1b p1bs p1b 100
rp1d p1ds p1d 100
rp1db p1dbs p1db 100
rp2 p2s p2 100
rp2b p2bs p2b 100
rdn dns dn 100
rdnb dnbs dnb 100
rdp dps dp 100
rdpb dpbs dpb 100
rrst rsts rst 100
rrstb rstbs rstb 100

* chopper in the base mode
vch ch 0 0
vchb chb 0 {vdd}

* integrator core with the adder branch as load
xota vdd 0 oip oin oop oon vcmo ibo p1 p1b p2 p2b ota
xcap vdd 0 inp inn vref vcmi sump sumn outp outn p1 p1d p1db p2 dp dpb dn dnb rst rstb
+ oip oin oop oon ch chb intcap
cloadp outp 0 0.15p
cloadn outn 0 0.15p

* the cmfb node and the output common mode have no dc path: tie them to their references for the
* starting point only
.model swfix sw(vt=0.5 vh=0.1 ron=1 roff=1e18)
vfix fix 0 pwl(0 1 20n 1 21n 0)
sfcm xota.cmfb xota.bn fix 0 swfix
sfop outp vcmo fix 0 swfix
sfon outn vcmo fix 0 swfix

.control
save v(outp) v(outn) v(sump) v(sumn) v(xota.cmfb)
tran 0.5n 5u
let x = v(outp) - v(outn)
meas tran x_start find x at=1555n
meas tran x_400 find x at=1956n
meas tran x_final find x at=4956n
let x_step_v = x_final - x_start
let err_pct = abs(x_400 - x_final) / abs(x_step_v) * 100
echo "x_step_v = $&x_step_v"
echo "err_pct = $&err_pct"

* record of the integrating phase for the datasheet's settling plot
let x_err = (x - x_final) / x_step_v
set wr_singlescale
set wr_vecnames
wrdata settle.dat x x_err
.endc
.end
