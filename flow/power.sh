#!/usr/bin/env bash
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
run="${SIGNOFF_DIR:-build/power}"
work=$(realpath -m "$run/flow")
kit="${PDK_ROOT:-/opt/pdk}/sky130A/libs.ref/sky130_fd_sc_hd"

[ -f "$run/run.log" ] || { echo "missing deck log: $run/run.log" >&2; exit 1; }
for tool in iverilog vvp; do
  command -v "$tool" >/dev/null || { echo "missing tool: $tool" >&2; exit 1; }
done

bash "$root/flow/build.sh" "$work"
final="$work/results/sky130hd/neptic_ctrl/base"

# routed netlist beside the RTL, so that every output is compared while the activity is dumped
sed 's/^module neptic_ctrl /module neptic_ctrl_routed /' "$final/6_final.v" > "$work/routed.v"
iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -o "$work/power.vvp" \
  "$kit/verilog/primitives.v" "$kit/verilog/sky130_fd_sc_hd.v" \
  "$work/routed.v" "$root/rtl/neptic_ctrl.sv" "$root/flow/power_tb.sv" > "$work/iverilog.log" 2>&1 \
  || { tail -20 "$work/iverilog.log" >&2; exit 1; }
(cd "$work" && vvp -n power.vvp +vcd="$work/power.vcd") > "$work/gate_sim.log" 2>&1 \
  || { tail -20 "$work/gate_sim.log" >&2; exit 1; }
grep -q '^conversions = 2$' "$work/gate_sim.log" \
  || { echo "gate-level run did not finish both conversions, see $work/gate_sim.log" >&2; exit 1; }
grep -q '^mismatches = 0$' "$work/gate_sim.log" \
  || { echo "routed netlist differs from the RTL, see $work/gate_sim.log" >&2; exit 1; }

NEPTIC_ROOT="$root" TYPICAL_LIB="$kit/lib/sky130_fd_sc_hd__tt_025C_1v80.lib" \
  FINAL_ODB="$final/6_final.odb" FINAL_SPEF="$final/6_final.spef" ACTIVITY_VCD="$work/power.vcd" \
  openroad -no_init -no_splash -exit "$root/flow/power.tcl" > "$work/power.log" 2>&1 \
  || { tail -20 "$work/power.log" >&2; exit 1; }

# every pin must take its activity from the conversion, none from defaults
grep -Eq '^unannotated +0$' "$work/power.log" \
  || { echo "pins without activity from the VCD, see $work/power.log" >&2; exit 1; }

python3 "$root/flow/reports.py" power "$work/power.log" "$run/run.log"
