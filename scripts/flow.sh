#!/bin/sh
set -eu

cd "$(dirname "$0")/.."
root=$PWD
work=$root/build/flow
results=$work/results/ihp-sg13g2/foyvane_ctrl/base
lib=$FLOW_HOME/platforms/ihp-sg13g2/lib
rm -rf "$work"
mkdir -p "$work"

if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" FOYVANE_ROOT="$root" \
    WORK_HOME="$work" NUM_CORES=2 > "$work/flow.log" 2>&1; then
  tail -n 30 "$work/flow.log" >&2
  echo "flow failed, see $work/flow.log" >&2
  exit 1
fi

# each liberty corner in a session of its own
for corner in slow fast; do
  case $corner in
    slow) liberty=$lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
    fast) liberty=$lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
  esac
  LIBERTY=$liberty RESULTS=$results FOYVANE_SDC=$root/flow/foyvane_ctrl.sdc \
    openroad -no_init -no_splash -threads 2 -exit flow/report.tcl > "$work/timing_$corner.log" 2>&1 ||
    { echo "timing at $corner failed, see $work/timing_$corner.log" >&2; exit 1; }
done

awk -v route="$work/logs/ihp-sg13g2/foyvane_ctrl/base/5_2_route.json" '
  FNR == 1 { corner = FILENAME; sub(/.*timing_/, "", corner); sub(/\.log$/, "", corner) }
  $1 == "worst" && $2 == "slack" && $3 ~ /^(max|min)$/ && $4 ~ /^-?[0-9]+\.[0-9]+$/ && NF == 4 {
    side = $3 == "max" ? "setup" : "hold"
    print side "_slack_" corner "_ns = " $4
    if (!(side in worst) || $4 + 0 < worst[side]) worst[side] = $4 + 0
    seen[side, corner]++
  }
  END {
    while ((getline line < route) > 0)
      if (match(line, /"detailedroute__route__drc_errors": *[0-9]+/)) {
        violations = substr(line, RSTART, RLENGTH)
        sub(/.*: */, "", violations)
      }
    if (seen["setup", "slow"] != 1 || seen["hold", "slow"] != 1 || seen["setup", "fast"] != 1 ||
        seen["hold", "fast"] != 1 || violations == "") {
      print "a figure could not be read" > "/dev/stderr"
      exit 1
    }
    printf "setup_slack_ns = %.3f\n", worst["setup"]
    printf "hold_slack_ns = %.3f\n", worst["hold"]
    print "route_violations = " violations
  }
' "$work/timing_slow.log" "$work/timing_fast.log"
