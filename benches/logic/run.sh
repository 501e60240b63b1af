#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
work=${SIGNOFF_DIR:-$(mktemp -d)}
mkdir -p "$work"

iverilog -g2012 -o "$work/logic_tb.vvp" -s logic_tb "$root"/rtl/*.sv \
  "$root/benches/logic/analog_model.sv" "$root/benches/logic/logic_tb.sv"

status=0
vvp -n "$work/logic_tb.vvp" > "$work/logic_tb.log" || status=$?
cat "$work/logic_tb.log"
if [ "$status" -ne 0 ]; then
  echo "logic bench: simulator exited with $status" >&2
  exit 1
fi

# a run that stops early never prints its last line
if ! grep -q '^logic bench finished$' "$work/logic_tb.log"; then
  echo "logic bench: did not finish" >&2
  exit 1
fi
