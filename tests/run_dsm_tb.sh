#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
source_file=${1:-$root/rtl/dsm.sv}
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

iverilog -g2012 -Wall -o "$work/dsm_tb.vvp" "$source_file" "$root/tests/dsm_tb.sv"

status=0
vvp -n "$work/dsm_tb.vvp" | tee "$work/dsm_tb.log" || status=$?
if [ "$status" -ne 0 ]; then
  echo "dsm testbench: simulator exited with $status" >&2
  exit 1
fi

# a run that stops early never prints the line, so it fails here too
if ! grep -Eq '^[0-9]+ passed, 0 failed$' "$work/dsm_tb.log"; then
  echo "dsm testbench: failed" >&2
  exit 1
fi
