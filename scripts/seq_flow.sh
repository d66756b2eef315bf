#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# seq_flow.sh   sequencer through the OpenROAD flow, judged per corner
# ------------------------------------------------------------------------------

set -euo pipefail

root=$(pwd)
flow=$root/flow/seq
out=$root/build/seq_flow
work=$out/work
results=$work/results/ihp-sg13g2/seq/base
logs=$work/logs/ihp-sg13g2/seq/base

fail() {
  echo "seq_flow: $*" >&2
  exit 1
}

need() {
  for file in "$@"; do
    [[ -s $file ]] || fail "${file#"$root"/} is missing or empty"
  done
}

[[ -f $root/rtl/seq.sv && -f $flow/config.mk ]] || fail "run it from the repository root"
[[ -n ${FLOW_HOME:-} && -f $FLOW_HOME/Makefile ]] || fail "FLOW_HOME does not hold OpenROAD-flow-scripts"
liberty=$FLOW_HOME/platforms/ihp-sg13g2/lib
need "$liberty/sg13g2_stdcell_slow_1p08V_125C.lib" "$liberty/sg13g2_stdcell_fast_1p32V_m40C.lib"

# ------------------------------------------------------------------------------
# Flow
# ------------------------------------------------------------------------------

# Every run starts empty, because no result is carried from an earlier run.
rm -rf "$out"
mkdir -p "$out"

# Tool output stays in the log, since stdout carries the figures alone.
TIMEFORMAT='%R s wall, %U s user, %S s system'
if ! { time nice -n 19 make -C "$FLOW_HOME" \
    DESIGN_CONFIG="$flow/config.mk" WORK_HOME="$work" NUM_CORES=2 finish \
    >"$out/flow.log" 2>&1; } 2>"$out/flow_time.txt"; then
  fail "the flow failed; see build/seq_flow/flow.log"
fi

need "$results/6_final.odb" "$results/6_final.spef" "$results/6_final.gds" \
  "$logs/5_2_route.json" "$logs/6_report.log"

# ------------------------------------------------------------------------------
# Routing violations
# ------------------------------------------------------------------------------

drc=$(python3 -c 'import json, sys
print(json.load(open(sys.argv[1]))["detailedroute__route__drc_errors"])' \
  "$logs/5_2_route.json" 2>>"$out/flow.log") ||
  fail "no DRC count in build/seq_flow/work/logs/ihp-sg13g2/seq/base/5_2_route.json"
[[ $drc =~ ^[0-9]+$ ]] || fail "the DRC count '$drc' is not a number"

# ------------------------------------------------------------------------------
# Timing, one corner at a time
# ------------------------------------------------------------------------------

# Each corner loads its own Liberty alone. The extraction rules are nominal,
# so the capacitance is scaled by the kit's spread of the other rule sets
# (1.12 at slow, 0.88 at fast), as sign-off does.
declare -A library=(
  [slow]=sg13g2_stdcell_slow_1p08V_125C.lib
  [fast]=sg13g2_stdcell_fast_1p32V_m40C.lib
)
declare -A capacitance=([slow]=1.12 [fast]=0.88)
declare -A figure

for corner in slow fast; do
  spef=$out/$corner.spef
  sed "0,/^\*C_UNIT 1 PF\$/s//*C_UNIT ${capacitance[$corner]} PF/" \
    "$results/6_final.spef" >"$spef"
  grep -q "^\*C_UNIT ${capacitance[$corner]} PF\$" "$spef" ||
    fail "6_final.spef has no capacitance unit of 1 PF to scale"

  if ! SEQ_LIBERTY=$liberty/${library[$corner]} SEQ_ODB=$results/6_final.odb \
    SEQ_SPEF=$spef SEQ_SDC_FILE=$flow/constraint.sdc \
    SEQ_FIGURES=$out/$corner.txt \
    nice -n 19 openroad -exit -no_init -threads 1 "$flow/judge.tcl" \
    >"$out/$corner.log" 2>&1; then
    fail "timing at $corner failed; see build/seq_flow/$corner.log"
  fi

  for name in setup_slack_ns hold_slack_ns slew_violations capacitance_violations \
    fanout_violations unplaced_instances unrouted_nets antenna_violations; do
    value=$(sed -n "s/^$name = //p" "$out/$corner.txt" 2>/dev/null)
    case $name in
      *_ns) pattern='^-?[0-9]+\.[0-9]+$' ;;
      *) pattern='^[0-9]+$' ;;
    esac
    [[ $value =~ $pattern ]] || fail "no $name at $corner in build/seq_flow/$corner.txt"
    figure[$corner.$name]=$value
  done
done

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

# The violations are the detailed router's DRC count, the placement and
# routing problems (unplaced instances, unrouted nets, antenna violations)
# once, and the max slew, max capacitance and max fanout violations at each
# corner.
violations=$((drc + ${figure[slow.unplaced_instances]} + ${figure[slow.unrouted_nets]} \
  + ${figure[slow.antenna_violations]}))
for corner in slow fast; do
  violations=$((violations + ${figure[$corner.slew_violations]} \
    + ${figure[$corner.capacitance_violations]} + ${figure[$corner.fanout_violations]}))
done

{
  echo "flow time: $(cat "$out/flow_time.txt")"
  echo "routing DRC: $drc"
  for corner in slow fast; do
    sed "s/^/$corner /" "$out/$corner.txt"
  done
  sed -n '/^Cell type report/,/^ *Total/p' "$logs/6_report.log"
} >"$out/summary.txt"

echo "violations = $violations"
echo "setup_slack_slow_ns = ${figure[slow.setup_slack_ns]}"
echo "hold_slack_slow_ns = ${figure[slow.hold_slack_ns]}"
echo "setup_slack_fast_ns = ${figure[fast.setup_slack_ns]}"
echo "hold_slack_fast_ns = ${figure[fast.hold_slack_ns]}"
