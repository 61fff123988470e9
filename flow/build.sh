#!/usr/bin/env bash
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work=$(realpath -m "${1:?usage: flow/build.sh WORK_FOLDER}")
mkdir -p "$work"

: "${FLOW_HOME:=/opt/orfs/flow}"
: "${PDK_ROOT:=/opt/pdk}"
export FLOW_HOME PDK_ROOT
export NEPTIC_ROOT="$root"

# yosys-abc hangs where TERM is unset or dumb and TMPDIR is long
export TMPDIR=/tmp
case "${TERM:-dumb}" in dumb) export TERM=xterm ;; esac

# the sign-off gives each run one core (NUM_CORES=1); alone, two threads at most
export NUM_CORES="${NUM_CORES:-2}"
export OMP_NUM_THREADS="$NUM_CORES"

for tool in make yosys openroad; do
  command -v "$tool" >/dev/null || { echo "missing tool: $tool" >&2; exit 1; }
done
[ -f "$FLOW_HOME/Makefile" ] || { echo "missing flow: $FLOW_HOME" >&2; exit 1; }

# a fresh run every time, since the flow does not track its configuration
cd "$work"
rm -rf logs objects reports results
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" > make.log 2>&1 \
  || { tail -40 make.log >&2; echo "flow failed, see $work/make.log" >&2; exit 1; }
