#!/usr/bin/env bash
set -u
name=$1
shift
start=$(date +%s)
"$@"
status=$?
echo "stage '$name': $(( $(date +%s) - start )) s, exit $status"
exit $status
