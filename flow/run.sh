#!/usr/bin/env bash
# usage: flow/run.sh [WORK]    (default build/flow)
set -euo pipefail

FLOW_HOME=${FLOW_HOME:?set FLOW_HOME to the flow folder of OpenROAD-flow-scripts}
root=$(cd "$(dirname "$0")/.." && pwd)
work=$(realpath -m "${1:-$root/build/flow}")
results=$work/results/ihp-sg13g2/anotherm_ctrl/base
reports=$work/reports/ihp-sg13g2/anotherm_ctrl/base
logs=$work/logs/ihp-sg13g2/anotherm_ctrl/base
orfs=(make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=1)
export TMPDIR=/tmp

if [[ $root/ == "$work"/* ]]; then
  echo "flow: $work holds the project and is not emptied" >&2
  exit 2
fi

# every run starts from the RTL; the flow's own output stays in its log
rm -rf "$work"
mkdir -p "$work"
cd "$work"
TIMEFORMAT="flow: %0R s wall, %0U s user, %0S s system"
time {
  if ! "${orfs[@]}" finish > flow.log 2>&1; then
    tail -n 30 flow.log >&2
    echo "flow: ORFS failed, see $work/flow.log" >&2
    exit 1
  fi

  # sign-off slack, one corner loaded at a time
  for corner in slow fast; do
    liberty=$("${orfs[@]}" -s "print-${corner^^}_LIB_FILES" | sed 's/^[A-Z_]*: //')
    if ! FLOW_LIBERTY=$liberty FLOW_RESULTS=$results FLOW_SDC=$root/flow/constraint.sdc \
        openroad -threads 1 -exit -no_init "$root/flow/slack.tcl" > "slack_$corner.rpt" 2>&1; then
      tail -n 20 "slack_$corner.rpt" >&2
      echo "flow: timing at $corner failed" >&2
      exit 1
    fi
  done
}

cd "$root"
python3 -m anotherm flow --slow "$work/slack_slow.rpt" --fast "$work/slack_fast.rpt" \
  --drc "$reports/5_route_drc.rpt" --route-log "$logs/5_2_route.log"
