#!/usr/bin/env bash
# block parameters at this corner, then the model's ramp and sine with them, from A2 and from A3
set -euo pipefail
out="${SIGNOFF_DIR:?SIGNOFF_DIR is not set}"

python3 benches/model/params.py
test -s "$out/params.json"
python3 model/run_model.py "$out/params.json" sine --out "$out"
python3 model/run_model.py "$out/params.json" sine --filt --out "$out"

# a loop whose ramp misses an end of full scale leaves inl unprinted, and its rows fail as not measured
python3 model/run_model.py "$out/params.json" ramp --out "$out" || echo "ramp: no inl, see the message above"
python3 model/run_model.py "$out/params.json" ramp --filt --out "$out" || echo "ramp with filt: no inl, see the message above"
