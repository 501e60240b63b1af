#!/usr/bin/env bash
set -u
name=$1
shift
start=$(date +%s)
"$@"
status=$?

source "$(dirname "$0")/cpu_times.sh"
cpu_seconds > "${TMPDIR:-/tmp}/stage_cpu.$$"
echo "stage '$name': $(( $(date +%s) - start )) s, cpu $(cat "${TMPDIR:-/tmp}/stage_cpu.$$") s, exit $status"
rm -f "${TMPDIR:-/tmp}/stage_cpu.$$"
exit $status
