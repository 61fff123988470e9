neptic: three 32-cycle conversions at -90 %, +90 % and 0 of full scale
.param fs=0.6 cm=0.4 e=2n tc=1u fast=1
* the CMFB needs about 16 cycles from power-up, or more with mismatch, so the first start waits for it
.param t1=20.2u t2=58.2u t3=96.2u tend=133u

.include $ROOT/spice/integrator.sp
.include $ROOT/spice/modulator.sp
.include $ROOT/spice/neptic.sp
.model neptic_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/neptic_ctrl.vvp"]
.include $ROOT/benches/conversion.inc
.end
