bias start-up from a supply ramp

xbias vdd 0 ibo ibb vcmi vcmo bias

* real loads: the OTA's bias diode (MB) on IBO, ncbuf's (MPB) on IBB
xloado lo lo vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=5 m=5
xloadb lb lb vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=8 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
vsenseo lo ibo 0
vsenseb lb ibb 0

* switched-capacitor loads as lumps, the capacitance switched onto each node in
* a cycle: Cs top plates (2 x 0.4 pF) and the adder's Cu and Cv bottom plates
* (4 x 50 fF) on VCMI, the adder's Cx bottom plates (2 x 0.12 pF) and the CMFB
* refresh capacitors (2 x 27 fF) on VCMO
cswi vcmi 0 1p
cswo vcmo 0 0.3p

* dc value for the operating point, ramp from 0 V for the transient
vsupply vdd 0 dc {vdd} pwl(0 0 10u {vdd})

.control
set ibo_ref = 0
set ibb_ref = 0
set vcmi_ref = 0
set vcmo_ref = 0
op
let ibo_op = i(vsenseo)
let ibb_op = i(vsenseb)
let itot = -i(vsupply)
let vcmi_op = v(vcmi)
let vcmo_op = v(vcmo)
let ibo_ua = ibo_op / 1u
let ibb_ua = ibb_op / 1u
let itotal_ua = itot / 1u
echo "ibo_ua = $&ibo_ua"
echo "ibb_ua = $&ibb_ua"
echo "vcmi_v = $&vcmi_op"
echo "vcmo_v = $&vcmo_op"
echo "itotal_ua = $&itotal_ua"
set ibo_ref = $&ibo_op
set ibb_ref = $&ibb_op
set vcmi_ref = $&vcmi_op
set vcmo_ref = $&vcmo_op

save i(vsenseo) i(vsenseb) v(vcmi) v(vcmo)
tran 20n 30u
meas tran ibo_end find i(vsenseo) at=30u
meas tran ibb_end find i(vsenseb) at=30u
meas tran vcmi_end find v(vcmi) at=30u
meas tran vcmo_end find v(vcmo) at=30u

let err_pct = 100
if $ibo_ref > 2.5u
  if $ibb_ref > 1u
    let err_o = abs(ibo_end - $ibo_ref) / $ibo_ref * 100
    let err_b = abs(ibb_end - $ibb_ref) / $ibb_ref * 100
    let err_pct = max(err_o, err_b)
  end
end
echo "err_pct = $&err_pct"

* a collapsed divider reads 100 %
let vcmi_err_pct = 100
let vcmo_err_pct = 100
if $vcmi_ref > 0.1
  let vcmi_err_pct = abs(vcmi_end - $vcmi_ref) / $vcmi_ref * 100
end
if $vcmo_ref > 0.1
  let vcmo_err_pct = abs(vcmo_end - $vcmo_ref) / $vcmo_ref * 100
end
echo "vcmi_err_pct = $&vcmi_err_pct"
echo "vcmo_err_pct = $&vcmo_err_pct"
.endc

.end
