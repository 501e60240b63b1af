# cpu_seconds prints the user and system seconds of the calling shell's finished children. Source
# it and call it in that shell, never in a subshell, whose own children are none of those.
cpu_seconds() {
  local record
  record=$(mktemp)
  times > "$record"
  tail -1 "$record" | awk '{ total = 0; for (i = 1; i <= 2; i++) { split($i, part, "m"); total += part[1] * 60 + part[2] } printf "%.0f", total }'
  rm -f "$record"
}
