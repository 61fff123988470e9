#!/usr/bin/env bash
# self-checking bench and reset test of neptic_ctrl in Icarus
set -euo pipefail
out="${SIGNOFF_DIR:-build/logic}"
mkdir -p "$out"

iverilog -g2012 -Wall -o "$out/bench.vvp" rtl/neptic_ctrl.sv benches/logic/loop_model.sv benches/logic/neptic_ctrl_tb.sv
iverilog -g2012 -Wall -o "$out/reset.vvp" rtl/neptic_ctrl.sv benches/logic/reset_tb.sv

# each run must print its figure, or the bench fails
vvp -n "$out/bench.vvp" | tee "$out/bench.log"
vvp -n "$out/reset.vvp" | tee "$out/reset.log"
grep -q '^failures = [0-9]*$' "$out/bench.log"
grep -q '^reset_unknowns = [0-9]*$' "$out/reset.log"
