integrator steps over a known sequence of input and dac packets, from the post-reset state
.option reltol=@RELTOL@ vntol=1e-7 method=gear

* supplies, bias and references
vdd vdd 0 {vdd}
vrefs vrefs 0 {vref}
rref vrefs vref 10
cref vref 0 100n
xbias vdd 0 ibo ibb vcmi vcmo bias

* ncbuf's bias diode on ibb
xloadb ibb ibb vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=8 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1

* inputs: each cycle's level is set in the p2 before it, while the input switches are open
vinps inps 0 pwl(@INP@)
rinp inps inp 1k
cinp inp 0 2p
vinns inns 0 pwl(@INN@)
rinn inns inn 1k
cinn inn 0 2p

* phases as in settle: cycle 0 resets, every later cycle integrates; dp or dn follows p2d as the
* bit of the cycle selects
vp1 p1s 0 pulse({vdd} 0 540n 2n 2n 478n 1u)
vp1b p1bs 0 pulse(0 {vdd} 540n 2n 2n 478n 1u)
vp1d p1ds 0 pulse({vdd} 0 543n 2n 2n 475n 1u)
vp1db p1dbs 0 pulse(0 {vdd} 543n 2n 2n 475n 1u)
vp2 p2s 0 pulse(0 {vdd} 555n 2n 2n 448n 1u)
vp2b p2bs 0 pulse({vdd} 0 555n 2n 2n 448n 1u)
vdp dps 0 pwl(@DP@)
vdpb dpbs 0 pwl(@DPB@)
vdn dns 0 pwl(@DN@)
vdnb dnbs 0 pwl(@DNB@)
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
save v(outp) v(outn)
tran 0.5n @TSTOP@
let x = v(outp) - v(outn)
wrdata @OUT@ x
.endc
.end
