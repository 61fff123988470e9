neptic: analog supply power over 20 converting cycles at 1 MHz
.param fs=0.6 cm=0.4 e=2n tc=1u
.param t1=10.2u tstop=34u
* the average runs from 14 us to tstop, over 20 converting cycles

.include $ROOT/spice/integrator.sp
.include $ROOT/spice/modulator.sp
.include $ROOT/spice/neptic.sp
.model neptic_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/neptic_ctrl.vvp"]

xdut vdd 0 vrefp inp inn clkp rstnp startp fastp
+ d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 drdy busy ovr neptic

vdd vdd 0 {vdd}
vref vrefs 0 {vref}
rref vrefs vrefp 10
cref vrefp 0 100n

* a mid-range input, so that the bits change as in normal use
vinp inps 0 {cm+0.1}
vinn inns 0 {cm-0.1}
rinp inps inp 1k
rinn inns inn 1k
cinp inp 0 2p
cinn inn 0 2p

vclk clks 0 pulse(0 {vdd} 0 e e {tc/2-e} tc)
rclk clks clkp 100
vrst rsts 0 pwl(0 0 2u 0 {2u+e} {vdd})
rrst rsts rstnp 100
vstart starts 0 pwl(0 0 {t1} 0 {t1+e} {vdd})
rstart starts startp 100
vfast fasts 0 0
rfast fasts fastp 100

.tran 2n {tstop} 0 5n

.control
* a longer step lets the latched comparator flip over in the solver
option method=gear klu
save i(vdd) i(vref)
run
meas tran ivdd avg i(vdd) from=14u to=34u
meas tran iref avg i(vref) from=14u to=34u
let analog = -1e6 * (@vdd[dc] * ivdd + @vref[dc] * iref)
let vdd_share = -1e6 * @vdd[dc] * ivdd
echo "analog_uw = $&analog"
echo "vdd_uw = $&vdd_share"
.endc
.end
