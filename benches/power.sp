neptic: analog supply power over 20 converting cycles at 1 MHz
.param fs=0.6 cm=0.4 e=2n tc=1u filt=0 chop=0 fast=0
* the first start comes 20 us after the supply ramp, and the average runs over 20 cycles of its conversion
.param tramp=10u t1=30.2u tstop=54u

.include $ROOT/spice/integrator.sp
.include $ROOT/spice/modulator.sp
.include $ROOT/spice/neptic.sp
.model neptic_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/neptic_ctrl.vvp"]
.include $ROOT/benches/harness.inc

* a mid-range input, so that the bits change as in normal use
vinp inps 0 {cm+0.1}
vinn inns 0 {cm-0.1}
vstart starts 0 pwl(0 0 {t1} 0 {t1+e} {vdd})

.tran 20n {tstop} 0 20n

.control
* the solver settings of the conversion benches
option method=gear klu reltol=1e-4 bypass=1
set xtrtol=7
save i(vdd) i(vref)
run
let tend = time[length(time) - 1]
let tfrom = tend - 20u
meas tran ivdd avg i(vdd) from=$&tfrom to=$&tend
meas tran iref avg i(vref) from=$&tfrom to=$&tend
let analog = -1e6 * (@vdd[dc] * ivdd + @vref[dc] * iref)
let vdd_share = -1e6 * @vdd[dc] * ivdd
echo "analog_uw = $&analog"
echo "vdd_uw = $&vdd_share"
.endc
.end
