#!/usr/bin/env bash
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work=$(realpath -m "${SIGNOFF_DIR:-build/flow}")
lib_dir="${PDK_ROOT:-/opt/pdk}/sky130A/libs.ref/sky130_fd_sc_hd/lib"

bash "$root/flow/build.sh" "$work"

# each corner alone, on the routed design with its parasitics
final="$work/results/sky130hd/neptic_ctrl/base"
for corner in slow:ss_n40C_1v60 fast:ff_n40C_1v95; do
  NEPTIC_ROOT="$root" CORNER_LIB="$lib_dir/sky130_fd_sc_hd__${corner#*:}.lib" \
    FINAL_ODB="$final/6_final.odb" FINAL_SPEF="$final/6_final.spef" \
    openroad -no_init -no_splash -exit "$root/flow/corner.tcl" > "$work/sta_${corner%%:*}.log" 2>&1 \
    || { tail -20 "$work/sta_${corner%%:*}.log" >&2; exit 1; }
done

python3 "$root/flow/reports.py" flow \
  "$work/logs/sky130hd/neptic_ctrl/base/5_2_route.log" \
  "$work/reports/sky130hd/neptic_ctrl/base/5_route_drc.rpt" \
  "$work/sta_slow.log" "$work/sta_fast.log"
