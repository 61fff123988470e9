* whole circuit with its logic, its supply ramping from 0 V as at power-up, so the transient starts
* from the unpowered circuit; the supply's dc value serves only to scale the figures
xdut vdd 0 vrefp inp inn clkp rstnp startp fastp filtp chopp
+ d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 drdy busy ovr neptic

vdd vdd 0 dc {vdd} pwl(0 0 {tramp} {vdd})
vref vrefs 0 {vref}
rref vrefs vrefp 10
cref vrefp 0 100n

* inputs through the source impedance
rinp inps inp 1k
rinn inns inn 1k
cinp inp 0 2p
cinn inn 0 2p

* clock and logic inputs
vclk clks 0 pulse(0 {vdd} 0 e e {tc/2-e} tc)
rclk clks clkp 100
vrst rsts 0 pwl(0 0 {tramp+2u} 0 {tramp+2u+e} {vdd})
rrst rsts rstnp 100
rstart starts startp 100
vfast fasts 0 {fast*vdd}
rfast fasts fastp 100
vfilt filts 0 {filt*vdd}
rfilt filts filtp 100
vchop chops 0 {chop*vdd}
rchop chops chopp 100
