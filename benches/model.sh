#!/usr/bin/env bash
# block parameters at this corner, then the model's ramp and sine with them
set -euo pipefail
out="${SIGNOFF_DIR:?SIGNOFF_DIR is not set}"

python3 benches/model/params.py
test -s "$out/params.json"
python3 model/run_model.py "$out/params.json" ramp sine --out "$out"
