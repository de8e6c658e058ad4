#!/usr/bin/env bash
# Control logic through the stock ORFS flow on ihp-sg13g2, then routed timing at
# the slow and fast corners with OpenSTA. Run from anywhere, into $SIGNOFF_DIR.
set -euo pipefail

flow_dir=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
root=$(dirname "$flow_dir")
run=${SIGNOFF_DIR:-$root/build/flow}
: "${FLOW_HOME:?FLOW_HOME is not set}"
mkdir -p "$run/orfs"
run=$(cd "$run" && pwd)

# flow
# We run make in the run folder because OpenRCX writes a scratch file
# (control.totCap) into the working directory.
cd "$run/orfs"
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$flow_dir/config.mk" \
    WORK_HOME="$run/orfs" NUM_CORES=2 finish > "$run/flow.log" 2>&1; then
  tail -n 40 "$run/flow.log" >&2
  echo "ORFS flow failed, see $run/flow.log" >&2
  exit 1
fi
cd "$root"

results=$run/orfs/results/ihp-sg13g2/control/base
logs=$run/orfs/logs/ihp-sg13g2/control/base
lib_dir=$FLOW_HOME/platforms/ihp-sg13g2/lib
for file in "$results/6_final.v" "$results/6_final.spef" "$results/6_final.odb" "$logs/5_2_route.log"; do
  [[ -s $file ]] || { echo "missing $file" >&2; exit 1; }
done

# router violations, from the last iteration's count
violations=$(sed -nE 's/.*Number of violations = ([0-9]+).*/\1/p' "$logs/5_2_route.log" | tail -n 1)
[[ $violations =~ ^[0-9]+$ ]] || { echo "no violation count in $logs/5_2_route.log" >&2; exit 1; }

# timing, one corner loaded at a time
slacks=(setup_slack hold_slack recovery_slack removal_slack)
declare -A value
for corner in slow fast; do
  case $corner in
    slow) liberty=$lib_dir/sg13g2_stdcell_slow_1p08V_125C.lib ;;
    fast) liberty=$lib_dir/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
  esac
  report=$run/sta_$corner.log
  if ! CORNER=$corner LIBERTY=$liberty RESULTS=$results SDC=$flow_dir/constraint.sdc \
      sta -no_init -no_splash -exit "$flow_dir/sta.tcl" > "$report" 2>&1; then
    cat "$report" >&2
    echo "OpenSTA failed at the $corner corner" >&2
    exit 1
  fi
  for name in "${slacks[@]}" clock_period; do
    key=${name}_${corner}_ns
    number=$(sed -nE "s/^$key = (-?[0-9]+\.[0-9]+)$/\1/p" "$report")
    [[ $number =~ ^-?[0-9]+\.[0-9]+$ ]] || { echo "no $key parsed from $report" >&2; exit 1; }
    value[$name,$corner]=$number
  done
done

for corner in slow fast; do
  echo "setup_slack_${corner}_ns = ${value[setup_slack,$corner]}"
  echo "hold_slack_${corner}_ns = ${value[hold_slack,$corner]}"
done
for corner in slow fast; do
  echo "recovery_slack_${corner}_ns = ${value[recovery_slack,$corner]}"
  echo "removal_slack_${corner}_ns = ${value[removal_slack,$corner]}"
done

worst() { awk -v a="$1" -v b="$2" 'BEGIN { printf "%.3f\n", (a < b) ? a : b }'; }
for name in "${slacks[@]}"; do
  echo "${name}_ns = $(worst "${value[$name,slow]}" "${value[$name,fast]}")"
done
echo "route_violations = $violations"

if [[ ${value[clock_period,slow]} != "${value[clock_period,fast]}" ]]; then
  echo "clk period differs between the corners' reports" >&2
  exit 1
fi
echo "clock_period_ns = ${value[clock_period,slow]}"
