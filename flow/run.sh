#!/usr/bin/env bash
# The logic top through the stock OpenROAD flow, routed, with its timing and routing figures
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${1:-$root/build/flow}

if [ -z "${FLOW_HOME:-}" ] || [ ! -f "$FLOW_HOME/Makefile" ]; then
  echo "run.sh: FLOW_HOME does not hold OpenROAD-flow-scripts" >&2
  exit 1
fi

# A fresh run every time, so that no figure comes from an older one
mkdir -p "$work"
work=$(cd "$work" && pwd)
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"

# The flow's steps must run in order, so a job server handed down by make -j
# stays out of its make.
unset MAKEFLAGS MFLAGS

# The flow's own output goes to its log, and only the figures are printed.
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
     NUM_CORES=2 finish > "$work/flow.log" 2>&1; then
  tail -n 30 "$work/flow.log" >&2
  echo "run.sh: the flow failed, see $work/flow.log" >&2
  exit 1
fi

python3 "$root/flow/figures.py" "$work" vibfa_logic
