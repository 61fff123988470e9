tg on-resistance over the node range

* on-resistance of the tg cell with body effect, 10 mV across the switch
xtg a b gate gateb vdd 0 tg
vdd vdd 0 {vdd}
vgate gate 0 {vdd}
vgateb gateb 0 0
vnode a 0 0
vacross b a 10m

.control
dc vnode 0 1.3 0.01
let ron = 10m / abs(i(vacross))
meas dc ron_max max ron
let ron_max_kohm = ron_max / 1k
echo "ron_max_kohm = $&ron_max_kohm"
.endc

.end
