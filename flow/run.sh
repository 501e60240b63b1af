#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"
work=${SIGNOFF_DIR:-$root/build/flow}/orfs

# a fresh run directory every time, so no stage is taken from an older run
rm -rf "$work"
mkdir -p "$work"
cp "$root/flow/config.mk" "$root/flow/pll_ctrl.sdc" "$work/"

export PROJECT_ROOT=$root
make -C "$work" -f "$FLOW_HOME/Makefile" --no-print-directory \
  FLOW_HOME="$FLOW_HOME" WORK_HOME="$work" DESIGN_CONFIG="$work/config.mk" NUM_CORES=2 \
  "$work/logs/sky130hd/pll_ctrl/base/6_report.log" > "$work/make.log" 2>&1 || {
  tail -n 40 "$work/make.log" >&2
  echo "flow: make failed, log in $work/make.log" >&2
  exit 1
}

python3 "$root/scripts/flow_figures.py" "$work"
