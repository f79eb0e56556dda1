#!/usr/bin/env bash
# armos_seq from RTL to the routed 6_final.odb with the stock flow, timed at the slow and fast corners
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/flow}
results=$work/results/sky130hd/armos_seq/base
logs=$work/logs/sky130hd/armos_seq/base
liberty=${PDK_ROOT:?}/sky130A/libs.ref/sky130_fd_sc_hd/lib
rules=$PDK_ROOT/sky130A/libs.tech/openlane/rules.openrcx.sky130A

# Yosys's ABC needs a writable TMPDIR.
export TMPDIR=/tmp

fail() {
  echo "flow: $1" >&2
  [ -f "${2:-}" ] && tail -n 30 "$2" >&2
  exit 1
}

# stock flow, one thread
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"
mkdir -p "$work"
make -C "${FLOW_HOME:?}" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=1 \
  "$logs/6_report.log" > "$work/orfs.log" 2>&1 || fail "the flow stopped, see $work/orfs.log" "$work/orfs.log"
[ -f "$results/6_final.odb" ] || fail "no 6_final.odb"

# one corner loaded at a time, slow with maximum RC and fast with minimum RC
for corner in slow fast; do
  case $corner in
    slow) lib=$liberty/sky130_fd_sc_hd__ss_n40C_1v60.lib rc=$rules.max.calibre ;;
    fast) lib=$liberty/sky130_fd_sc_hd__ff_n40C_1v95.lib rc=$rules.min.calibre ;;
  esac
  FLOW_RESULTS=$results FLOW_CORNER=$corner FLOW_LIBERTY=$lib FLOW_RCX_RULES=$rc FLOW_SDC=$root/flow/armos_seq.sdc \
    openroad -no_init -exit "$root/flow/timing.tcl" > "$work/timing_$corner.log" 2>&1 \
    || fail "timing at $corner failed" "$work/timing_$corner.log"
done

# A figure that is missing or not a number stops the run, never reads as zero.
number='^-?[0-9]+(\.[0-9]+)?$'
figure() {
  local value
  value=$(sed -n "s/^$2 = //p" "$1" | tail -n 1)
  [[ $value =~ $number ]] || fail "no $2 in $1" "$1"
  echo "$value"
}

slow_setup=$(figure "$work/timing_slow.log" slow_setup_slack_ns)
fast_setup=$(figure "$work/timing_fast.log" fast_setup_slack_ns)
slow_hold=$(figure "$work/timing_slow.log" slow_hold_slack_ns)
fast_hold=$(figure "$work/timing_fast.log" fast_hold_slack_ns)
antenna=$(figure "$work/timing_slow.log" antenna_violations)

routing=$(python3 -c '
import json, sys
print(json.load(open(sys.argv[1]))["detailedroute__route__drc_errors"])
' "$logs/5_2_route.json" 2>/dev/null) || routing=
[[ $routing =~ ^[0-9]+$ ]] || fail "no detailed-routing violation count in $logs/5_2_route.json"

echo "slow corner: setup $slow_setup ns, hold $slow_hold ns"
echo "fast corner: setup $fast_setup ns, hold $fast_hold ns"
echo "detailed routing: $routing violations, antenna: $antenna"
awk -v a="$slow_setup" -v b="$fast_setup" 'BEGIN { printf "setup_slack_ns = %.3f\n", (a < b ? a : b) }'
awk -v a="$slow_hold" -v b="$fast_hold" 'BEGIN { printf "hold_slack_ns = %.3f\n", (a < b ? a : b) }'
echo "violations = $((routing + antenna))"
