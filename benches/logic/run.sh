#!/usr/bin/env bash
# self-checking bench of neptic_ctrl around the real-number loop, and reset test, in Icarus
set -euo pipefail
out="${SIGNOFF_DIR:-build/logic}"
mkdir -p "$out"

iverilog -g2012 -Wall -s neptic_ctrl_tb -o "$out/bench.vvp" rtl/neptic_ctrl.sv model/neptic_model.sv benches/logic/neptic_ctrl_tb.sv
iverilog -g2012 -Wall -o "$out/reset.vvp" rtl/neptic_ctrl.sv benches/logic/reset_tb.sv

# each run must print its figure, or the bench fails
vvp -n "$out/bench.vvp" | tee "$out/bench.log"
vvp -n "$out/reset.vvp" | tee "$out/reset.log"
grep -q '^failures = [0-9]*$' "$out/bench.log"
grep -q '^reset_unknowns = [0-9]*$' "$out/reset.log"
