#!/usr/bin/env bash
# dsm_cal through the stock ORFS flow, then each Liberty corner timed alone
set -euo pipefail

root=$(pwd)
flow_home=${FLOW_HOME:-/opt/orfs/flow}
work=$root/build/flow
results=$work/results/ihp-sg13g2/dsm_cal/base
reports=$work/reports/ihp-sg13g2/dsm_cal/base
logs=$work/logs/ihp-sg13g2/dsm_cal/base
libs=$flow_home/platforms/ihp-sg13g2/lib
export DSM_CAL_SDC=$root/flow/dsm_cal/constraint.sdc

fail() {
  echo "flow: $*" >&2
  exit 1
}

# The outer make's flags would reach the flow's own make.
unset MAKEFLAGS MFLAGS MAKELEVEL

rm -rf "$work"
mkdir -p "$work/home"

# stock flow, one core
HOME=$work/home make -C "$flow_home" DESIGN_CONFIG="$root/flow/dsm_cal/config.mk" \
  WORK_HOME="$work" NUM_CORES=1 finish > "$work/flow.log" 2>&1 ||
  { tail -n 20 "$work/flow.log" >&2; fail "the flow stopped, see build/flow/flow.log"; }

# routing and antenna violations
[ -f "$reports/5_route_drc.rpt" ] || fail "no 5_route_drc.rpt"
drc=$(grep -c "violation type:" "$reports/5_route_drc.rpt" || true)
antenna=$(sed -n 's/.*ANT-0002\] Found \([0-9]*\) net violations.*/\1/p' "$logs/5_2_route.log" | tail -n 1)
[ -n "$antenna" ] || fail "no antenna check in 5_2_route.log"

# one corner per session
setups=()
holds=()
for corner in slow_1p08V_125C fast_1p32V_m40C; do
  log=$work/timing_${corner%%_*}.log
  CORNER_LIB=$libs/sg13g2_stdcell_$corner.lib RESULTS=$results \
    openroad -no_init -no_splash -threads 1 -exit "$root/flow/corner_timing.tcl" > "$log" 2>&1 ||
    fail "timing at $corner stopped, see ${log#"$root"/}"
  corner_setup=$(sed -n 's/^setup_slack_ns = \(-\{0,1\}[0-9.]*\)$/\1/p' "$log")
  corner_hold=$(sed -n 's/^hold_slack_ns = \(-\{0,1\}[0-9.]*\)$/\1/p' "$log")
  [ -n "$corner_setup" ] && [ -n "$corner_hold" ] || fail "no slack in ${log#"$root"/}"
  setups+=("$corner_setup")
  holds+=("$corner_hold")
done

# CPU of every tool the run waited for
times > "$work/times.txt"
cpu=$(awk 'NR == 2 { for (i = 1; i <= 2; i++) { split($i, part, /[ms]/); total += part[1] * 60 + part[2] }
  printf "%.0f", total }' "$work/times.txt")
[ -n "$cpu" ] || fail "no CPU time"

echo "violations = $((drc + antenna))"
echo "setup_slack_ns = $(printf '%s\n' "${setups[@]}" | sort -g | head -n 1)"
echo "hold_slack_ns = $(printf '%s\n' "${holds[@]}" | sort -g | head -n 1)"
echo "cpu_s = $cpu"
