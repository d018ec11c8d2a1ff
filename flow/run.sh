#!/usr/bin/env bash
# trim_sar through the OpenROAD flow, with its slacks and violation count
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
: "${FLOW_HOME:?FLOW_HOME must point at the OpenROAD flow}"
: "${PDK_ROOT:?PDK_ROOT must point at the PDK}"
work=${SIGNOFF_DIR:-$root/build/flow}
work=$(mkdir -p "$work" && cd "$work" && pwd)
cores=${NUM_CORES:-2}
if (( cores > 2 )); then cores=2; fi

results=$work/results/sky130hd/trim_sar/base
reports=$work/reports/sky130hd/trim_sar/base
logs=$work/logs/sky130hd/trim_sar/base
lib_dir=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
declare -A libs=(
  [slow]=$lib_dir/sky130_fd_sc_hd__ss_100C_1v60.lib
  [fast]=$lib_dir/sky130_fd_sc_hd__ff_n40C_1v95.lib
)
number='^-?[0-9]+(\.[0-9]+)?$'
count='^[0-9]+$'

fail() {
  echo "flow/run.sh: $*" >&2
  exit 1
}

# One figure from a corner's report log, checked against a pattern.
figure() {
  local log=$1 corner=$2 key=$3 pattern=$4 found
  found=$(awk -v key="$key" -v corner="$corner" \
    '$1 == "corner" && $2 == corner && $3 == key { print $4 }' "$log" | tail -n 1)
  [[ $found =~ $pattern ]] || fail "no $key in $log"
  echo "$found"
}

lower() {
  awk -v a="$1" -v b="$2" 'BEGIN { exit !(a < b) }'
}

# flow from scratch
rm -rf "$work"/logs "$work"/objects "$work"/reports "$work"/results
flow_args=(DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" FLOW_VARIANT=base NUM_CORES="$cores")
start=$(date +%s)
echo "flow/run.sh: flow in $work, log in $work/flow.log" >&2
make -C "$FLOW_HOME" "${flow_args[@]}" finish > "$work/flow.log" 2>&1 \
  || fail "the flow failed, see $work/flow.log"

# The platform's KLayout deck asks for 4 threads, so it is held to our first two CPUs.
drc_cpus=$(python3 -c 'import os, sys; print(",".join(map(str, sorted(os.sched_getaffinity(0))[:int(sys.argv[1])])))' "$cores")
taskset -c "$drc_cpus" make -C "$FLOW_HOME" "${flow_args[@]}" drc > "$work/drc.log" 2>&1 \
  || fail "the KLayout DRC failed, see $work/drc.log"
echo "flow/run.sh: flow and DRC took $(( $(date +%s) - start )) s" >&2

for file in 6_final.odb 6_final.spef 6_final.gds; do
  [[ -s $results/$file ]] || fail "$results/$file is missing"
done

# detailed router
route_log=$logs/5_2_route.log
drc_report=$reports/5_route_drc.rpt
[[ -s $route_log ]] || fail "$route_log is missing"
[[ -f $drc_report ]] || fail "$drc_report is missing"
route_count=$(grep -o 'Number of violations = [0-9]*' "$route_log" | tail -n 1 | grep -o '[0-9]*$' || true)
[[ $route_count =~ $count ]] || fail "no final violation count in $route_log"
report_count=$(grep -c '^violation type' "$drc_report" || true)
if (( report_count > route_count )); then route_count=$report_count; fi

# KLayout deck
drc_database=$reports/6_drc.lyrdb
grep -q '<report-database>' "$drc_database" 2>/dev/null || fail "$drc_database is missing or unreadable"
deck_count=$(grep -c '<item>' "$drc_database" || true)

# timing, one corner loaded at a time
setup=""
hold=""
antennas=0
unrouted=0
for corner in slow fast; do
  log=$work/report_$corner.log
  RESULTS_DIR=$results REPORT_LIB=${libs[$corner]} REPORT_CORNER=$corner \
    SKALDER_SDC=$root/flow/constraint.sdc \
    openroad -no_init -no_splash -exit -threads "$cores" "$root/flow/report.tcl" > "$log" 2>&1 \
    || fail "the $corner report failed, see $log"
  if grep -q '^\[ERROR' "$log"; then fail "errors in $log"; fi

  corner_setup=$(figure "$log" $corner setup_slack_ns "$number")
  corner_hold=$(figure "$log" $corner hold_slack_ns "$number")
  corner_antennas=$(figure "$log" $corner antenna_violations "$count")
  corner_unrouted=$(figure "$log" $corner unrouted_nets "$count")
  echo "flow/run.sh: $corner setup $corner_setup ns, hold $corner_hold ns" >&2

  if [[ -z $setup ]] || lower "$corner_setup" "$setup"; then setup=$corner_setup; fi
  if [[ -z $hold ]] || lower "$corner_hold" "$hold"; then hold=$corner_hold; fi
  if (( corner_antennas > antennas )); then antennas=$corner_antennas; fi
  if (( corner_unrouted > unrouted )); then unrouted=$corner_unrouted; fi
done

# figures
echo "flow/run.sh: router $route_count, KLayout $deck_count, antenna $antennas, unrouted nets $unrouted" >&2
echo "violations = $(( route_count + deck_count + antennas + unrouted ))"
echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
