integrator settling of the worst full-scale packet right after a chopper reversal at the peak of x
* tolerances as in settle: the 0.56 V step allows 140 uV at the row's limit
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

* inputs: the first packet (0.676 V with dn) takes x to about +0.59 V, the peak of x; then the
* full scale u = -0.75 with dp, the largest packet the loop applies from there (0.56 V back
* towards zero). they change between the fall of dn and the rise of p1d
vinps inps 0 pwl(0 0.738 2012n 0.738 2014n 0.1)
rinp inps inp 1k
cinp inp 0 2p
vinns inns 0 pwl(0 0.062 2012n 0.062 2014n 0.7)
rinn inns inn 1k
cinn inn 0 2p

* phases: cycle 0 resets, cycle 1 samples and integrates with dn, cycle 2 samples, then p2 and dp
* stay high from t0 = 2556 ns. dn and dp follow p2d, 3 ns after p2 as in settle
vp1 p1s 0 pwl(0 {vdd} 540n {vdd} 542n 0 1020n 0 1022n {vdd} 1540n {vdd} 1542n 0
+ 2020n 0 2022n {vdd} 2540n {vdd} 2542n 0)
vp1b p1bs 0 pwl(0 0 540n 0 542n {vdd} 1020n {vdd} 1022n 0 1540n 0 1542n {vdd}
+ 2020n {vdd} 2022n 0 2540n 0 2542n {vdd})
vp1d p1ds 0 pwl(0 {vdd} 543n {vdd} 545n 0 1020n 0 1022n {vdd} 1543n {vdd} 1545n 0
+ 2020n 0 2022n {vdd} 2543n {vdd} 2545n 0)
vp1db p1dbs 0 pwl(0 0 543n 0 545n {vdd} 1020n {vdd} 1022n 0 1543n 0 1545n {vdd}
+ 2020n {vdd} 2022n 0 2543n 0 2545n {vdd})
vp2 p2s 0 pwl(0 0 555n 0 557n {vdd} 1005n {vdd} 1007n 0 1555n 0 1557n {vdd}
+ 2005n {vdd} 2007n 0 2555n 0 2557n {vdd})
vp2b p2bs 0 pwl(0 {vdd} 555n {vdd} 557n 0 1005n 0 1007n {vdd} 1555n {vdd} 1557n 0
+ 2005n 0 2007n {vdd} 2555n {vdd} 2557n 0)
vdn dns 0 pwl(0 0 558n 0 560n {vdd} 1008n {vdd} 1010n 0 1558n 0 1560n {vdd} 2008n {vdd} 2010n 0)
vdnb dnbs 0 pwl(0 {vdd} 558n {vdd} 560n 0 1008n 0 1010n {vdd} 1558n {vdd} 1560n 0 2008n 0 2010n {vdd})
vdp dps 0 pwl(0 0 2558n 0 2560n {vdd})
vdpb dpbs 0 pwl(0 {vdd} 2558n {vdd} 2560n 0)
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

* chopper reversal at sel's instant, after dn falls and before p1 rises
vch chs 0 pwl(0 0 2014n 0 2016n {vdd})
vchb chbs 0 pwl(0 {vdd} 2014n {vdd} 2016n 0)
rch chs ch 100
rchb chbs chb 100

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
save v(outp) v(outn) v(oop) v(oon) v(sump) v(sumn)
tran 0.5n 6u
let x = v(outp) - v(outn)
let pins = v(oop) - v(oon)

* reversal: x before it, the ota's output pins after it, and what is left at the strobe
meas tran x_peak_v find x at=2012n
meas tran pins_after_v find pins at=2100n
meas tran x_strobe find x at=2462n
meas tran x_start find x at=2555n
let reversal_mv = (x_start - x_peak_v) * 1000
let strobe_err_pct = abs(x_strobe - x_start) / abs(x_peak_v) * 100
echo "reversal_mv = $&reversal_mv"
let reversal_abs_mv = abs(reversal_mv)
echo "reversal_abs_mv = $&reversal_abs_mv"
echo "strobe_err_pct = $&strobe_err_pct"

* the packet after the reversal, measured as settle measures it
meas tran x_400 find x at=2956n
meas tran x_final find x at=5956n
let x_step_v = x_final - x_start
let err_pct = abs(x_400 - x_final) / abs(x_step_v) * 100
echo "x_step_v = $&x_step_v"
echo "err_pct = $&err_pct"
.endc
.end
