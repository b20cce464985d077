#!/usr/bin/env bash
# Wake sequencer place and route
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
out=${SIGNOFF_DIR:-$root/build}/flow
: "${FLOW_HOME:?FLOW_HOME is not set}"

# Drop the flags of a calling make, so that ORFS runs its steps one at a time
unset MAKEFLAGS MFLAGS MAKELEVEL

# Start from an empty run folder outside the flow's install
rm -rf "$out"
mkdir -p "$out"
cd "$out"

# Run the stock flow on one thread
echo "flow: ORFS on $(basename "$root")/rtl/wake_sequencer.sv, log in $out/flow.log"
status=0
/usr/bin/time -f '%e %U %S' -o "$out/time.txt" \
  make -f "$FLOW_HOME/Makefile" \
    DESIGN_CONFIG="$root/flow/config.mk" \
    FLOWSENSE_ROOT="$root" \
    WORK_HOME="$out" \
    NUM_CORES=1 \
    finish > "$out/flow.log" 2>&1 || status=$?
if [ "$status" -ne 0 ]; then
  tail -n 30 "$out/flow.log" >&2
  echo "error: the flow stopped with status $status" >&2
  exit 1
fi
read -r wall user system < "$out/time.txt"
echo "flow: done in ${wall} s wall, $(echo "$user + $system" | bc) s CPU"

# Time the routed design at both corners
design=ihp-sg13g2/wake_sequencer/base
echo "flow: timing $out/results/$design/6_final.odb"
for corner in SLOW FAST; do
  libs=$(make -s -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
    FLOWSENSE_ROOT="$root" WORK_HOME="$out" "print-${corner}_LIB_FILES" \
    | sed -n "s/^${corner}_LIB_FILES: //p")
  if [ -z "$libs" ]; then
    echo "error: the flow gives no ${corner}_LIB_FILES" >&2
    exit 1
  fi
  export "${corner}_LIB_FILES=$libs"
done
RESULTS_DIR=$out/results/$design REPORTS_DIR=$out/reports/$design \
LOG_DIR=$out/logs/$design FLOWSENSE_ROOT=$root \
  openroad -no_init -no_splash -threads 1 -exit "$root/flow/sta.tcl" \
  > "$out/sta.log" 2>&1 || {
    tail -n 30 "$out/sta.log" >&2
    echo "error: the timing run failed" >&2
    exit 1
  }
grep '^flow:' "$out/sta.log" || true

# Print the three figures, each exactly once
for name in setup_slack_ns hold_slack_ns violations; do
  line=$(grep -E "^$name = -?[0-9.]+$" "$out/sta.log" || true)
  if [ "$(printf '%s\n' "$line" | grep -c .)" -ne 1 ]; then
    echo "error: $name is missing from the timing run" >&2
    exit 1
  fi
  printf '%s\n' "$line"
done
