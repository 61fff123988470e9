* three conversions at -90 %, +90 % and 0 of full scale, each after a channel switch

* inputs change 1 us before each start, as after a channel switch
vinp inps 0 pwl(0 {cm} {t1-1u} {cm} {t1-1u+e} {cm-0.45*fs} {t2-1u} {cm-0.45*fs} {t2-1u+e} {cm+0.45*fs}
+ {t3-1u} {cm+0.45*fs} {t3-1u+e} {cm})
vinn inns 0 pwl(0 {cm} {t1-1u} {cm} {t1-1u+e} {cm+0.45*fs} {t2-1u} {cm+0.45*fs} {t2-1u+e} {cm-0.45*fs}
+ {t3-1u} {cm-0.45*fs} {t3-1u+e} {cm})
vstart starts 0 pwl(0 0 {t1} 0 {t1+e} {vdd} {t1+1u} {vdd} {t1+1u+e} 0
+ {t2} 0 {t2+e} {vdd} {t2+1u} {vdd} {t2+1u+e} 0 {t3} 0 {t3+e} {vdd} {t3+1u} {vdd} {t3+1u+e} 0)

.tran 20n {tend} 0 20n

.control
* at the default reltol the latched comparator changed its decision inside the solver. At
* reltol = 1e-4 it has not in any sign-off run. A kit latch that retimed sel still did (slips),
* and that latch is now of static gates. The step control that XSPICE tightens to trtol = 1
* goes back to ngspice's usual 7, which keeps the cpu time of the looser reltol. bypass skips
* the model of a device whose terminal voltages moved less than the tolerances since its last
* evaluation, which is most of the clock generator between its edges
option method=gear klu reltol=1e-4 bypass=1
set xtrtol=7
save v(d15) v(d14) v(d13) v(d12) v(d11) v(d10) v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) v(drdy) v(ovr)
save v(xdut.xmod.pc) v(xdut.xmod.xcmp.oa) v(xdut.xmod.xcmp.ob) v(xdut.xmod.v) v(xdut.xmod.gp) v(xdut.xmod.gn)
save v(xdut.xmod.outp) v(xdut.xmod.outn) v(inp) v(inn) v(xdut.xmod.rst) v(xdut.xmod.vcmo) v(vdd)
save v(xdut.xmod.sa) v(xdut.xmod.sb)
run

let code = (v(d0) + 2*v(d1) + 4*v(d2) + 8*v(d3) + 16*v(d4) + 32*v(d5) + 64*v(d6) + 128*v(d7)
+ + 256*v(d8) + 512*v(d9) + 1024*v(d10) + 2048*v(d11) + 4096*v(d12) + 8192*v(d13) + 16384*v(d14)
+ - 32768*v(d15)) / @vdd[dc]
let half = @vdd[dc] / 2
meas tran ready1 when v(drdy)=$&half rise=1
meas tran ready2 when v(drdy)=$&half rise=2
meas tran ready3 when v(drdy)=$&half rise=3
let at1 = ready1 + 0.5u
let at2 = ready2 + 0.5u
let at3 = ready3 + 0.5u
meas tran dout_neg find code at=$&at1
meas tran dout_pos find code at=$&at2
meas tran dout_mid find code at=$&at3

* node record for the strobe figures
let pc = v(xdut.xmod.pc)
let oa = v(xdut.xmod.xcmp.oa)
let ob = v(xdut.xmod.xcmp.ob)
let gp = v(xdut.xmod.gp)
let gn = v(xdut.xmod.gn)
let outp = v(xdut.xmod.outp)
let outn = v(xdut.xmod.outn)
let inp = v(inp)
let inn = v(inn)
let rst = v(xdut.xmod.rst)
let vcmo = v(xdut.xmod.vcmo)
let vdd = v(vdd)
let v = v(xdut.xmod.v)
let sa = v(xdut.xmod.sa)
let sb = v(xdut.xmod.sb)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata strobes.dat pc oa ob v gp gn outp outn inp inn rst vcmo vdd sa sb
.endc
