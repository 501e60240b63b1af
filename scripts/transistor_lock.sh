#!/usr/bin/env bash
# Settling run with every block on transistors at tt: 150 reference cycles (3 us) from presets
# with a 250 ps phase step. It takes hours; its record goes to runs/.
set -u
cd "$(dirname "$0")/.."
mkdir -p runs
start=$(date -u +%FT%TZ)
timeout "${TRANSISTOR_LOCK_SECONDS:-54000}" signoff sim signoff/diptych.toml transistor_lock --corner tt \
  > build/transistor_lock.log 2>&1
status=$?
{
  echo "settling run, every block on transistors, schematic, tt, 150 reference cycles, 250 ps phase step"
  echo "command: make transistor-lock; started $start, ended $(date -u +%FT%TZ), exit $status"
  cat build/transistor_lock.log
  folder=build/signoff/diptych.sim.transistor_lock/spec/transistor_lock/tt
  tail -n 5 "$folder/command.log" 2>/dev/null
  reached=$(grep -o -E 'Reference value : *[0-9.e+-]+|time reversal \([0-9.]+e[+-][0-9]+' "$folder/cycles.log" 2>/dev/null \
    | tail -n 1 | grep -o -E '[0-9.]+e[+-][0-9]+$')
  echo "last simulated time seen in the ngspice log: ${reached:-none} s"
} > runs/transistor_lock_tt.txt
exit $status
