neptic: three 128-cycle conversions at -90 %, +90 % and 0 of full scale
.param fs=0.6 cm=0.4 e=2n tc=1u filt=0 chop=0 fast=0
* the first start comes 20 us after the supply ramp, as the datasheet allows
.param tramp=10u t1=30.2u t2=164.2u t3=298.2u tend=431u

.include $ROOT/spice/integrator.sp
.include $ROOT/spice/modulator.sp
.include $ROOT/spice/neptic.sp
.model neptic_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/neptic_ctrl.vvp"]
.include $ROOT/benches/harness.inc
.include $ROOT/benches/conversion.inc
.end
