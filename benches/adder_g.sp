noise-coupling gain of each capacitor and the adder's branch weights
.param ts=1u th=500n e=2n
.param ux=0 sv=1 uu=0.4

xadd vdd 0 inp inn outp outn vrefp vcmi vcmo gp gn bufp bufn pa pab p2 p2b cv1 cv1b cv0 cv0b
+ rst rstb sa sab ca cab za zab sb sbb cb cbb zb zbb adder
xbuf vdd 0 gp gn bufp bufn ibb ncbuf
xcmp vdd 0 gp gn pc q qb comp
ibb ibb 0 2u

vdd vdd 0 {vdd}
vref vrefs 0 {vref}
rref vrefs vrefp 10
cref vrefp 0 100n
vcmi vcmi 0 {vdd/4}
vcmo vcmo 0 {vdd/2}

* input step in cycle 1 only, as u (inputs) or x (integrator outputs)
vinp inp 0 pwl(0 0.4 1u 0.4 {1u+e} {0.4+uu/2} 1.9u {0.4+uu/2} {1.9u+e} 0.4)
vinn inn 0 pwl(0 0.4 1u 0.4 {1u+e} {0.4-uu/2} 1.9u {0.4-uu/2} {1.9u+e} 0.4)
voutp outp 0 pwl(0 {vdd/2} 1u {vdd/2} {1u+e} {vdd/2+ux/2} 1.9u {vdd/2+ux/2} {1.9u+e} {vdd/2})
voutn outn 0 pwl(0 {vdd/2} 1u {vdd/2} {1u+e} {vdd/2-ux/2} 1.9u {vdd/2-ux/2} {1.9u+e} {vdd/2})

* clock phases: cycle 0 is the conversion reset
vpa pa 0 pulse(0 {vdd} {ts+e} e e {th-e} ts)
vpab pab 0 pulse({vdd} 0 {ts+e} e e {th-e} ts)
vpc pc 0 pulse(0 {vdd} {ts+th+e} e e 32n ts)
vp2 p2 0 pulse(0 {vdd} {th+60n} e e 430n ts)
vp2b p2b 0 pulse({vdd} 0 {th+60n} e e 430n ts)
vrst rst 0 pwl(0 {vdd} 1u {vdd} {1u+e} 0)
vrstb rstb 0 pwl(0 0 1u 0 {1u+e} {vdd})

* dac branch: v = sv in every cycle after the reset
vcv1 cv1 0 pulse(0 {vdd*(1+sv)/2} {ts+2*e} e e {th-2*e} ts)
vcv1b cv1b 0 pulse({vdd} {vdd-vdd*(1+sv)/2} {ts+2*e} e e {th-2*e} ts)
vcv0 cv0 0 pulse(0 {vdd*(1-sv)/2} {ts+2*e} e e {th-2*e} ts)
vcv0b cv0b 0 pulse({vdd} {vdd-vdd*(1-sv)/2} {ts+2*e} e e {th-2*e} ts)

* sel = 1 in odd cycles: A in series, B capturing
vsa sa 0 pulse(0 {vdd} {ts+10n} e e 530n {2*ts})
vsab sab 0 pulse({vdd} 0 {ts+10n} e e 530n {2*ts})
vcb cb 0 pulse(0 {vdd} {ts+e} e e {th-e} {2*ts})
vcbb cbb 0 pulse({vdd} 0 {ts+e} e e {th-e} {2*ts})
vza za 0 pwl(0 {vdd} 1u {vdd} {1u+e} 0 1.56u 0 {1.56u+e} {vdd} 1.99u {vdd} {1.99u+e} 0
+ 3.56u 0 {3.56u+e} {vdd} 3.99u {vdd} {3.99u+e} 0)
vzab zab 0 pwl(0 0 1u 0 {1u+e} {vdd} 1.56u {vdd} {1.56u+e} 0 1.99u 0 {1.99u+e} {vdd}
+ 3.56u {vdd} {3.56u+e} 0 3.99u 0 {3.99u+e} {vdd})
vsb sb 0 pulse(0 {vdd} {2*ts+10n} e e 530n {2*ts})
vsbb sbb 0 pulse({vdd} 0 {2*ts+10n} e e 530n {2*ts})
vca ca 0 pulse(0 {vdd} {2*ts+e} e e {th-e} {2*ts})
vcab cab 0 pulse({vdd} 0 {2*ts+e} e e {th-e} {2*ts})
vzb zb 0 pwl(0 {vdd} 1u {vdd} {1u+e} 0 2.56u 0 {2.56u+e} {vdd} 2.99u {vdd} {2.99u+e} 0
+ 4.56u 0 {4.56u+e} {vdd} 4.99u {vdd} {4.99u+e} 0)
vzbb zbb 0 pwl(0 0 1u 0 {1u+e} {vdd} 2.56u {vdd} {2.56u+e} 0 2.99u 0 {2.99u+e} {vdd}
+ 4.56u {vdd} {4.56u+e} 0 4.99u 0 {4.99u+e} {vdd})

.control
option method=gear

* cycle 1 takes u = +-0.5; cycles 2 to 4 pass the error on through B, A and B again
alterparam uu=0.4
tran 1n 4.6u
let gd = v(gp) - v(gn)
meas tran gp1 find gd at=1.495u
meas tran gp2 find gd at=2.495u
meas tran gp3 find gd at=3.495u
meas tran gp4 find gd at=4.495u
alterparam uu=-0.4
reset
tran 1n 4.6u
let gd = v(gp) - v(gn)
meas tran gn1 find gd at=1.495u
meas tran gn2 find gd at=2.495u
meas tran gn3 find gd at=3.495u
meas tran gn4 find gd at=4.495u
let d1 = tran1.gp1 - gn1
let d2 = tran1.gp2 - gn2
let d3 = tran1.gp3 - gn3
let d4 = tran1.gp4 - gn4
let gain_b = d2 / d1
let gain_a = d3 / d2
let gain_b2 = d4 / d3
let att = d1 / 0.8
echo "g_b = $&gain_b"
echo "g_a = $&gain_a"
echo "g_b_again = $&gain_b2"
echo "attenuation = $&att"

* branch weights against the input branch, from cycle 1
alterparam uu=0
reset
tran 1n 1.6u
let gd = v(gp) - v(gn)
meas tran g0 find gd at=1.495u
alterparam sv=-1
reset
tran 1n 1.6u
let gd = v(gp) - v(gn)
meas tran gv find gd at=1.495u
alterparam sv=1
alterparam ux=0.4
reset
tran 1n 1.6u
let gd = v(gp) - v(gn)
meas tran gx find gd at=1.495u
let weight_v = (tran4.gv - tran3.g0) / (1.6 * tran2.att)
let weight_x = (gx - tran3.g0) / (0.4 * tran2.att)
echo "weight_v = $&weight_v"
echo "weight_x = $&weight_x"
.endc

.end
