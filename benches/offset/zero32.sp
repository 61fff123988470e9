neptic: one 32-cycle conversion of 0 V, the code is the offset
* same circuit and harness as conv32, so a seed draws the same mismatch as that bench's sample
.param fs=0.6 cm=0.4 e=2n tc=1u filt=0 chop=0 fast=1
.param tramp=10u t1=30.2u tend=68u

.include $ROOT/spice/integrator.sp
.include $ROOT/spice/modulator.sp
.include $ROOT/spice/neptic.sp
.model neptic_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/neptic_ctrl.vvp"]
.include $ROOT/benches/harness.inc

vinp inps 0 {cm}
vinn inns 0 {cm}
vstart starts 0 pwl(0 0 {t1} 0 {t1+e} {vdd} {t1+1u} {vdd} {t1+1u+e} 0)

.tran 20n {tend} 0 20n

.control
* solver settings of the conversion benches
option method=gear klu reltol=1e-4 bypass=1
set xtrtol=7
save v(d15) v(d14) v(d13) v(d12) v(d11) v(d10) v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) v(drdy)
save v(xdut.xmod.pc) v(xdut.xmod.xcmp.oa) v(xdut.xmod.xcmp.ob) v(xdut.xmod.v) v(xdut.xmod.gp) v(xdut.xmod.gn)
save v(xdut.xmod.outp) v(xdut.xmod.outn) v(inp) v(inn) v(xdut.xmod.rst) v(xdut.xmod.vcmo) v(vdd)
save v(xdut.xmod.sa) v(xdut.xmod.sb) v(xdut.xmod.vcmi) v(xdut.xmod.p2) v(xdut.xmod.xint.sump) v(xdut.xmod.xint.sumn)
run

let code = (v(d0) + 2*v(d1) + 4*v(d2) + 8*v(d3) + 16*v(d4) + 32*v(d5) + 64*v(d6) + 128*v(d7)
+ + 256*v(d8) + 512*v(d9) + 1024*v(d10) + 2048*v(d11) + 4096*v(d12) + 8192*v(d13) + 16384*v(d14)
+ - 32768*v(d15)) / @vdd[dc]
let half = @vdd[dc] / 2
meas tran ready when v(drdy)=$&half rise=1
let at = ready + 0.5u
meas tran offset_codes find code at=$&at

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
let vcmi = v(xdut.xmod.vcmi)
let p2 = v(xdut.xmod.p2)
let sump = v(xdut.xmod.xint.sump)
let sumn = v(xdut.xmod.xint.sumn)
let vdd = v(vdd)
let v = v(xdut.xmod.v)
let sa = v(xdut.xmod.sa)
let sb = v(xdut.xmod.sb)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata strobes.dat pc oa ob v gp gn outp outn inp inn rst vcmo vdd sa sb vcmi p2 sump sumn
.endc
.end
