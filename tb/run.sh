#!/usr/bin/env bash
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
out=${1:-${SIGNOFF_DIR:-$root/build/logic}}
mkdir -p "$out"
out=$(cd "$out" && pwd)
cd "$root"

RTL=(rtl/spotloc_ctrl.sv)
MODEL=(model/spotloc_model.sv model/spotloc_macro.sv)

# Each bench ends itself by a clock count. This limit, in seconds, only
# catches a simulator that stops making progress.
LIMIT=300

# COMPILE
compile() {
  local top=$1
  shift
  if ! iverilog -g2012 -Wall -s "$top" -o "$out/$top.vvp" "$@" >"$out/$top.compile.log" 2>&1; then
    cat "$out/$top.compile.log" >&2
    echo "logic: $top does not compile" >&2
    exit 1
  fi
}

compile spotloc_tb "${RTL[@]}" "${MODEL[@]}" tb/spotloc_tb.sv
compile reset_tb "${RTL[@]}" tb/reset_tb.sv

# RUN
# A bench that stops early, fails, or prints its figure other than once is an error.
run() {
  local top=$1 figure=$2 status=0
  timeout "$LIMIT" vvp -n "$out/$top.vvp" >"$out/$top.log" 2>&1 || status=$?
  if [ "$status" -eq 124 ]; then
    echo "logic: $top timed out after $LIMIT s" >&2
    exit 1
  fi
  if [ "$status" -ne 0 ]; then
    tail -n 20 "$out/$top.log" >&2
    echo "logic: $top exited with status $status" >&2
    exit 1
  fi
  if [ "$(grep -Ec "^$figure = [0-9]+$" "$out/$top.log")" -ne 1 ]; then
    tail -n 20 "$out/$top.log" >&2
    echo "logic: $top printed no single '$figure = N' line" >&2
    exit 1
  fi
  grep -E '^(FAIL|unknown:) ' "$out/$top.log" >&2 || true
  grep -E "^$figure = [0-9]+$" "$out/$top.log"
}

run spotloc_tb failures
run reset_tb unknown_outputs
