ota differential loop gain in the integrating phase
.option reltol=1e-5 vntol=1e-8 method=gear

* supplies, bias and references
vdda vdda 0 {vdd}
vdd vdd 0 {vdd}
vrefs vrefs 0 {vref}
rref vrefs vref 10
cref vref 0 100n
xbias vdd 0 ibo ibb vcmi vcmo bias

* ncbuf's bias diode on ibb
xloadb ibb ibb vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=8 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1

* zero input, u = 0
vinps inps 0 0.4
rinp inps inp 1k
cinp inp 0 2p
vinns inns 0 0.4
rinn inns inn 1k
cinn inn 0 2p

* phases: a reset cycle from t = 0, then p2 with dn from 516 ns; the dc values hold p2 for the ac
vp1 p1s 0 dc 0 pwl(0 {vdd} 498n {vdd} 500n 0)
vp1b p1bs 0 dc {vdd} pwl(0 0 498n 0 500n {vdd})
vp1d p1ds 0 dc 0 pwl(0 {vdd} 501n {vdd} 503n 0)
vp1db p1dbs 0 dc {vdd} pwl(0 0 501n 0 503n {vdd})
vp2 p2s 0 dc {vdd} pwl(0 0 513n 0 515n {vdd})
vp2b p2bs 0 dc 0 pwl(0 {vdd} 513n {vdd} 515n 0)
vdn dns 0 dc {vdd} pwl(0 0 513n 0 515n {vdd})
vdnb dnbs 0 dc 0 pwl(0 {vdd} 513n {vdd} 515n 0)
vdp dps 0 0
vdpb dpbs 0 {vdd}
vrst rsts 0 dc 0 pwl(0 {vdd} 480n {vdd} 482n 0)
vrstb rstbs 0 dc {vdd} pwl(0 0 480n 0 482n {vdd})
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
vch ch 0 0
vchb chb 0 {vdd}

* ota side of the break: a replica of the closed output chopper switch, then the adder load,
* output wiring and a replica of the ci and cs network
xota vdda 0 oip oin ap an vcmo ibo p1 p1b p2 p2b ota
xrnp ap vdd rp 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xrpp rp 0 ap vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xrnn an vdd rn 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xrpn rn 0 an vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
crlp rp 0 0.15p
crln rn 0 0.15p
crepp rp repp 1p
crepn rn repn 1p
csrp repp 0 0.45p
csrn repn 0 0.45p

* loop break, a short in the transient and the operating point, open in ac
lbrkp ap bp 1e-12
lbrkn an bn 1e-12
cbrkp bp injp 1e-18
cbrkn bn injn 1e-18
vinjp injp 0 dc 0 ac 0.5
vinjn injn 0 dc 0 ac 0.5 180

* network side, from the ota's own outputs through the chopper in the base mode
xcap vdd 0 inp inn vref vcmi sump sumn cp cn p1 p1d p1db p2 dp dpb dn dnb rst rstb
+ oip oin bp bn ch chb intcap
cloadp cp 0 0.15p
cloadn cn 0 0.15p

* the cmfb node and the output common mode have no dc path: they start from their references
* through switches that open at 20 ns. for the operating point each capacitor-only node is held
* by the transient's charge on its capacitor (ci, or the cmfb sense capacitors) through a fixture
* that is a short at dc and open in ac
.model swfix sw(vt=0.5 vh=0.1 ron=1 roff=1e18)
vhold hold 0 dc 1 pwl(0 0 1u 0)
vboth both 0 dc 1 pwl(0 1 20n 1 21n 0)
vstart start 0 dc 0 pwl(0 1 20n 1 21n 0)
sfcb xota.cmfb xota.bn start 0 swfix
sfop ap vcmo start 0 swfix
sfon an vcmo start 0 swfix
vfsn cp fsn dc {0.25*vdd}
lfsn fsn fsn1 1e-9
sfsn fsn1 sumn hold 0 swfix
vfsp cn fsp dc {0.25*vdd}
lfsp fsp fsp1 1e-9
sfsp fsp1 sump hold 0 swfix
ecm outcm 0 vol='(v(ap) + v(an)) / 2'
vfcm outcm fcm dc {0.25*vdd}
lfcm fcm fcm1 1e-9
sfcm fcm1 xota.cmfb hold 0 swfix
sfrp repp frp1 both 0 swfix
lfrp frp1 vcmi 1e-9
sfrn repn frn1 both 0 swfix
lfrn frn1 vcmi 1e-9

.control
save v(ap) v(an) v(bp) v(bn) v(cp) v(cn) v(sump) v(sumn) v(oip) v(oin) v(vcmi) v(xota.cmfb) v(xota.bn) v(xota.fa) v(xota.fb) i(vdda)
tran 0.5n 2.5u
let n = length(time) - 1
let end_ap = v(ap)[n]
let end_an = v(an)[n]
let end_fa = v(xota.fa)[n]
let end_fb = v(xota.fb)[n]
let ci_p = v(cp)[n] - v(sumn)[n]
let ci_n = v(cn)[n] - v(sump)[n]
let cc = (v(ap)[n] + v(an)[n]) / 2 - v(xota.cmfb)[n]
alter vfsn dc = ci_p
alter vfsp dc = ci_n
alter vfcm dc = cc
foreach fixture lfsp lfsn lfcm lfrp lfrn lbrkp lbrkn
  alter $fixture = 1e12
end
alter cbrkp = 1
alter cbrkn = 1

op
let err = abs(v(ap) - tran1.end_ap)
let err = max(err, abs(v(an) - tran1.end_an))
let err = max(err, abs(v(xota.fa) - tran1.end_fa))
let err = max(err, abs(v(xota.fb) - tran1.end_fb))
let err = max(err, abs(v(sump) - tran1.v(sump)[tran1.n]))
let err = max(err, abs(v(sumn) - tran1.v(sumn)[tran1.n]))
let err = max(err, abs(v(xota.cmfb) - tran1.v(xota.cmfb)[tran1.n]))
let op_check_mv = err * 1000
let itotal_ua = -i(vdda) * 1e6
echo "op_check_mv = $&op_check_mv"
echo "itotal_ua = $&itotal_ua"
set op_check = "$&op_check_mv"

ac dec 40 1 1g
let tloop = -(v(ap) - v(an)) / (v(bp) - v(bn))
let aota = (v(ap) - v(an)) / (v(oip) - v(oin))
let gain_db = db(aota[0])
let tloop_db = db(tloop)
let tloop_ph = 180 / pi * cph(tloop)
meas ac fc when tloop_db = 0
meas ac phc find tloop_ph at = fc
let fc_mhz = fc / 1e6
let pm_deg = 180 + phc
if $op_check > 5
  let pm_deg = 0
end
echo "gain_db = $&gain_db"
echo "fc_mhz = $&fc_mhz"
echo "pm_deg = $&pm_deg"
.endc
.end
