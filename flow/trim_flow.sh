#!/bin/sh
set -eu

if [ -z "${SIGNOFF_DIR:-}" ]; then
  echo "trim_flow: SIGNOFF_DIR is not set; give the folder that the flow may write to" >&2
  exit 1
fi

root=$(cd "$(dirname "$0")/.." && pwd)
rm -rf "$SIGNOFF_DIR/trim_flow"
mkdir -p "$SIGNOFF_DIR/trim_flow"
work=$(cd "$SIGNOFF_DIR/trim_flow" && pwd)
results="$work/results/sky130hd/hopvernier_trim/base"
rules="$PDK_ROOT/sky130A/libs.tech/openlane"

# yosys-abc hangs when TMPDIR is a long path
export TMPDIR=/tmp
export NUM_CORES=2

fail() {
  echo "trim_flow: $1" >&2
  exit 1
}

orfs() {
  make --no-print-directory -f "$FLOW_HOME/Makefile" \
    DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" "$@"
}

# SYNTHESIS TO DETAILED ROUTE
cd "$work"
started=$(date +%s)
orfs route > flow.log 2>&1 || fail "the flow failed, see $work/flow.log"
[ -f "$results/5_route.odb" ] || fail "the flow wrote no routed design"
echo "flow wall time: $(( $(date +%s) - started )) s" > wall_time.txt

# ROUTE VIOLATIONS
drc="$work/reports/sky130hd/hopvernier_trim/base/5_route_drc.rpt"
[ -f "$drc" ] || fail "the detailed router wrote no violation report"
violations=$(grep -c "violation type" "$drc" || true)
logged=$(sed -n 's/.*Number of violations = \([0-9]*\).*/\1/p' "$work/logs/sky130hd/hopvernier_trim/base/5_2_route.log" | tail -n 1)
[ -n "$logged" ] || fail "the detailed route log gives no violation count"
[ "$violations" -eq "$logged" ] || fail "the violation report ($violations) and the route log ($logged) disagree"

# SLACK AND PULSE WIDTH AT ONE CORNER AT A TIME
# Both ss corners take the maximum RC rules and the fast corner the minimum.
# constraint.sdc gives the ring clocks each corner's waveform.
corner() {
  name=$1
  liberty=$(orfs print-$(echo "$name" | tr a-z A-Z)_LIB_FILES | sed -n 's/^[A-Z_]*LIB_FILES: //p')
  [ -f "$liberty" ] || fail "no Liberty file for the $name corner"
  TRIM_CORNER="$name" TRIM_LIBERTY="$liberty" TRIM_RCX="$rules/rules.openrcx.sky130A.$2.calibre" \
    TRIM_ODB="$results/5_route.odb" TRIM_SDC="$root/flow/constraint.sdc" \
    TRIM_REPORT_DIR="$work/sta/$name" \
    openroad -exit -no_init -threads "$NUM_CORES" "$root/flow/trim_sta.tcl" > "sta_$name.log" 2>&1 ||
    fail "timing at the $name corner failed, see $work/sta_$name.log"
  summary="$work/sta/$name/summary.txt"
  [ -f "$summary" ] || fail "timing at the $name corner wrote no summary"
  [ -f "sta/$name/clocking.rpt" ] && [ ! -s "sta/$name/clocking.rpt" ] ||
    fail "unclocked registers or clock trouble at the $name corner, see $work/sta/$name/clocking.rpt"
  awk '
    { value[$1] = $2 }
    END {
      number = "^[-+]?[0-9]*\\.?[0-9]+([eE][-+]?[0-9]+)?$"
      if (value["setup_paths"] < 1 || value["hold_paths"] < 1) exit 1
      if (value["setup_slack"] !~ number || value["hold_slack"] !~ number) exit 1
      if (value["setup_slack"] + 0 > 1e6 || value["hold_slack"] + 0 > 1e6) exit 1
      worst = value["setup_slack"] + 0
      if (value["hold_slack"] + 0 < worst) worst = value["hold_slack"] + 0
      printf "%.4f\n", worst
    }' "$summary" > "sta/$name/worst.txt" ||
    fail "the $name corner has no timed path or no finite slack, see $summary"
  awk '
    { value[$1] = $2 }
    END {
      if (value["pulse_reported"] !~ /^[0-9]+$/ || value["pulse_reported"] < 1) exit 1
      if (value["pulse_violations"] !~ /^[0-9]+$/) exit 1
      print value["pulse_violations"]
    }' "$summary" > "sta/$name/pulses.txt" ||
    fail "the $name corner reported no pulse-width check, see $work/sta/$name/pulse_all.rpt"
}

corner slow max
corner cold max
corner fast min

echo "slack_slow_ns = $(cat sta/slow/worst.txt)"
echo "slack_cold_ns = $(cat sta/cold/worst.txt)"
echo "slack_fast_ns = $(cat sta/fast/worst.txt)"
echo "pulse_violations_slow = $(cat sta/slow/pulses.txt)"
echo "pulse_violations_cold = $(cat sta/cold/pulses.txt)"
echo "pulse_violations_fast = $(cat sta/fast/pulses.txt)"
echo "route_violations = $violations"
