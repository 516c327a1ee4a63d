#!/usr/bin/env bash
# usage: syn/flow.sh OUT_DIR
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
out=${1:?usage: syn/flow.sh OUT_DIR}
: "${FLOW_HOME:?FLOW_HOME must name the OpenROAD flow scripts}"
mkdir -p "$out"
out=$(cd "$out" && pwd)

# the flow's make reruns only steps older than their inputs, and the config is not among them
rm -rf "$out/logs" "$out/objects" "$out/reports" "$out/results"

status=0
TIMEFORMAT="flow time: %1R s wall, %1U s user, %1S s system"
{ time make -C "$FLOW_HOME" DESIGN_CONFIG="$root/syn/config.mk" WORK_HOME="$out" finish > "$out/flow.log" 2>&1 || status=$?; } 2>&1
if [ "$status" != 0 ]; then
    tail -n 30 "$out/flow.log"
    echo "flow failed with status $status, see $out/flow.log" >&2
    exit 1
fi

python3 "$root/syn/flow_figures.py" "$out"
