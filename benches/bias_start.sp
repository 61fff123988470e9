bias start-up from a supply ramp

* bias with its loads: diode-connected PMOS on IBO and IBB as in the OTA and ncbuf
xbias vdd 0 ibo ibb vcmi vcmo bias
xloado lo lo vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1
xloadb lb lb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1
vsenseo lo ibo 0
vsenseb lb ibb 0

* dc value for the operating point, ramp from 0 V for the transient
vsupply vdd 0 dc {vdd} pwl(0 0 10u {vdd})

.control
set ibo_ref = 0
set ibb_ref = 0
op
let ibo_op = i(vsenseo)
let ibb_op = i(vsenseb)
let itot = -i(vsupply)
let vcmi_v = v(vcmi)
let vcmo_v = v(vcmo)
let ibo_ua = ibo_op / 1u
let ibb_ua = ibb_op / 1u
let itotal_ua = itot / 1u
echo "ibo_ua = $&ibo_ua"
echo "ibb_ua = $&ibb_ua"
echo "vcmi_v = $&vcmi_v"
echo "vcmo_v = $&vcmo_v"
echo "itotal_ua = $&itotal_ua"
set ibo_ref = $&ibo_op
set ibb_ref = $&ibb_op

save i(vsenseo) i(vsenseb) v(vdd)
tran 20n 30u
meas tran ibo_end find i(vsenseo) at=30u
meas tran ibb_end find i(vsenseb) at=30u
let err_pct = 100
if $ibo_ref > 2.5u
  if $ibb_ref > 1u
    let err_o = abs(ibo_end - $ibo_ref) / $ibo_ref * 100
    let err_b = abs(ibb_end - $ibb_ref) / $ibb_ref * 100
    let err_pct = max(err_o, err_b)
  end
end
echo "err_pct = $&err_pct"
.endc

.end
