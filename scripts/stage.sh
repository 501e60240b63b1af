#!/usr/bin/env bash
set -u
name=$1
shift
start=$(date +%s)
"$@"
status=$?

# user and system time of every finished child process
record=$(mktemp)
times > "$record"
cpu=$(tail -1 "$record" | awk '{ total = 0; for (i = 1; i <= 2; i++) { split($i, part, "m"); total += part[1] * 60 + part[2] } printf "%.0f", total }')
rm -f "$record"
echo "stage '$name': $(( $(date +%s) - start )) s, cpu ${cpu} s, exit $status"
exit $status
