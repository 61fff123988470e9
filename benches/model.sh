#!/usr/bin/env bash
# block parameters at this corner, then the model's ramp and sine with them, from A2 and from A3
set -euo pipefail
out="${SIGNOFF_DIR:?SIGNOFF_DIR is not set}"

python3 benches/model/params.py
test -s "$out/params.json"
python3 model/run_model.py "$out/params.json" ramp sine --out "$out"
python3 model/run_model.py "$out/params.json" ramp sine --filt --out "$out"
