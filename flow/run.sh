#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."
root=$PWD

run=${SIGNOFF_DIR:-$root/build/flow}
mkdir -p "$run"
run=$(cd "$run" && pwd)

export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
export NUM_CORES=2
# Yosys's abc hangs under a long TMPDIR when TERM is unset or dumb.
export TMPDIR=/tmp

fail() {
  echo "flow: $*" >&2
  exit 1
}

for tool in make yosys openroad klayout; do
  command -v "$tool" >/dev/null || fail "$tool is not installed"
done
[ -f "$FLOW_HOME/Makefile" ] || fail "no OpenROAD-flow-scripts in $FLOW_HOME"

orfs() {
  (cd "$run" && make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" "$@")
}

# FLOW
rm -rf "$run/logs" "$run/objects" "$run/reports" "$run/results"
orfs finish >"$run/flow.log" 2>&1 || fail "the flow stopped, see $run/flow.log"
if grep -q '^\[ERROR' "$run/flow.log"; then
  fail "the flow logged an error, see $run/flow.log"
fi

results=$run/results/sky130hd/spotloc_ctrl/base
for file in "$results/6_final.gds" "$results/6_final.odb" "$results/6_final.sdc" "$results/6_final.spef"; do
  [ -s "$file" ] || fail "missing or empty $file"
done

# FINAL CHECKS
# Each corner is timed in a session of its own, as sign-off does, with only
# its own Liberty loaded. Both sessions also count DRC markers, antenna
# violations and unrouted nets on the final database, and the slow one's
# counts are taken.
number='^-?[0-9]+(\.[0-9]+)?$'
declare -A figures
for corner in slow fast; do
  key=${corner^^}_LIB_FILES
  liberty=$(orfs -s "print-$key" | sed -n "s/^$key: //p")
  [ -f "$liberty" ] || fail "no Liberty for the $corner corner ($liberty)"

  log=$run/sta_$corner.log
  RESULTS=$results REPORTS=$run LIBERTY=$liberty CORNER=$corner \
    openroad -no_init -no_splash -exit -threads "$NUM_CORES" "$root/flow/final_checks.tcl" \
    >"$log" 2>&1 || fail "final checks at the $corner corner stopped, see $log"

  for figure in setup_slack_ns hold_slack_ns unrouted_nets drc_violations antenna_nets; do
    value=$(sed -n "s/^figure $corner $figure //p" "$log")
    [[ $value =~ $number ]] || fail "no $figure at the $corner corner in $log"
    figures[$corner.$figure]=$value
  done
done

drc=${figures[slow.drc_violations]}
antenna=${figures[slow.antenna_nets]}
unrouted=${figures[slow.unrouted_nets]}
setup=$(printf '%s\n' "${figures[slow.setup_slack_ns]}" "${figures[fast.setup_slack_ns]}" | sort -g | head -n 1)
hold=$(printf '%s\n' "${figures[slow.hold_slack_ns]}" "${figures[fast.hold_slack_ns]}" | sort -g | head -n 1)

{
  echo "drc = $drc"
  echo "antenna = $antenna"
  echo "unrouted = $unrouted"
  for corner in slow fast; do
    echo "$corner setup_slack_ns = ${figures[$corner.setup_slack_ns]}"
    echo "$corner hold_slack_ns = ${figures[$corner.hold_slack_ns]}"
  done
} >"$run/figures.log"

echo "violations = $((drc + antenna + unrouted))"
echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
