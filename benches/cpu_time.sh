#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# cpu_time.sh  CPU time of a deck bench from its ngspice log
# ------------------------------------------------------------------------------
set -euo pipefail

log=${SIGNOFF_DIR:?signoff sets SIGNOFF_DIR}/run.log
[ -f "$log" ] || { echo "error: $log is missing" >&2; exit 1; }

# ngspice takes "analysis time" from getrusage, so it is CPU time, not wall time
seconds=$(awk -F'=' '/^Total analysis time \(seconds\)/ { gsub(/ /, "", $2); value = $2 } END { print value }' "$log")
[ -n "$seconds" ] || { echo "error: no analysis time in $log" >&2; exit 1; }
echo "cpu_s = $seconds"
