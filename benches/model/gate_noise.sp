noise at the comparator's gates while the adder holds its inputs, and ncbuf's noise on a capturing capacitor
.option reltol=1e-5 vntol=1e-8 abstol=1e-13
.param capw=22.2

* supplies, reference and bias; the bench's own resistors make no noise
vdd vdd 0 {vdd}
vrefs vrefs 0 {vref}
rref vrefs vrefp 10 noisy=0
cref vrefp 0 100n
xbias vdd 0 ibo ibb vcmi vcmo bias
xloado ibo ibo vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=5 m=5

* adder in the strobe's part of pa: inputs and x connected, v[n-1] branch at -1, a in series, b open
vinps inps 0 0.4 ac 1
vinns inns 0 0.4
rinp inps inp 1k noisy=0
rinn inns inn 1k noisy=0
cinp inp 0 2p
cinn inn 0 2p
bxp xps 0 v = v(vcmo)
bxn xns 0 v = v(vcmo)
rxp xps outp 20k noisy=0
rxn xns outn 20k noisy=0
vhi hi 0 {vdd}
xadd vdd 0 inp inn outp outn vrefp vcmi vcmo gp gn vcmo vcmo hi 0 0 hi hi 0 0 hi
+ 0 hi hi 0 0 hi 0 hi 0 hi 0 hi 0 hi adder
xcmp vdd 0 gp gn 0 q qb comp
cwg1 gp 0 5f
cwg2 gn 0 5f

* capacitor-only nodes of the adder get their dc level through 100 MOhm, whose noise above 500 kHz
* is about 3 uV rms each. with 1 TOhm the operating point fell back to a transient start that left
* the gates 40 mV apart, and with 1 GOhm the leakage at ff_hot moved them by 90 mV
rdgp gp vcmo 100meg
rdgn gn vcmo 100meg
rdnp xadd.np vcmo 100meg
rdnn xadd.nn vcmo 100meg
rdbtp xadd.tbp vcmo 100meg
rdbtn xadd.tbn vcmo 100meg
rdbkp xadd.kbp vcmo 100meg
rdbkn xadd.kbn vcmo 100meg

* ncbuf from noiseless inputs at vcmo, capturing on its capacitor pair as in the ncbuf bench
bbinp binp 0 v = v(vcmo)
bbinn binn 0 v = v(vcmo)
xbuf vdd 0 binp binn outp_b outn_b ibb 0 vdd ncbuf
vcap cap 0 {vdd}
vcapb capb 0 0
vzero zero 0 0
vzerob zerob 0 {vdd}
xcatpn tap cap outp_b 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xcatpp outp_b capb tap vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xcatnn tan cap outn_b 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xcatnp outn_b capb tan vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xcp tap kap sky130_fd_pr__cap_mim_m3_1 W={capw} L={capw} MF=1 m=1
xcn tan kan sky130_fd_pr__cap_mim_m3_1 W={capw} L={capw} MF=1 m=1
xjan kap cap kan 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xjap kan capb kap vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xzatpn tap zero vcmo 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xzatpp vcmo zerob tap vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xzakpn kap zero vcmo 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xzakpp vcmo zerob kap vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xzatnn tan zero vcmo 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xzatnp vcmo zerob tan vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xzaknn kan zero vcmo 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xzaknp vcmo zerob kan vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
cwkap kap 0 5f
cwkan kan 0 5f
cwbp outp_b 0 5f
cwbn outn_b 0 5f

* the joined bottom plates float in the dc and ac analyses; 1 TOhm only sets their operating point
rkp kap vcmo 100meg
rkn kan vcmo 100meg

* probes: adder node difference, and the difference stored on the capturing pair
enpd npd 0 xadd.np xadd.nn 1
ecap sp 0 tap kap 1
ecan sn 0 tan kan 1

.control
op
let error = max(abs(v(gp) - v(vcmo)), abs(v(gn) - v(vcmo)))
let error = max(error, max(abs(v(xadd.np) - v(vcmo)), abs(v(xadd.nn) - v(vcmo))))
let gate_op_mv = 1000 * error
echo "gate_op_mv = $&gate_op_mv"

* signal gain from the p input to the adder node and to the gates, at 1 MHz: at ff_hot the
* leakage of the open switches puts a pole near 10 kHz on the floating nodes
ac lin 1 1meg 1meg
let gain_node = mag(v(npd))
let gain_gate = mag(v(gp) - v(gn))
echo "node_gain = $&gain_node"
echo "gate_gain = $&gain_gate"

* noise from 500 kHz: the adder node is reset in every cycle, so slower noise never builds up
* on it, and below that the leakage sets the density
delete all
noise v(gp, gn) vinps dec 20 500k 10g
wrdata @OUT@_gate noise1.onoise_spectrum
noise v(npd) vinps dec 20 500k 10g
wrdata @OUT@_node noise3.onoise_spectrum
noise v(sp, sn) vinps dec 20 500k 10g
wrdata @OUT@_buf noise5.onoise_spectrum
.endc
.end
