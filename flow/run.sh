#!/usr/bin/env bash
# The sequencer (rtl/chola_seq.sv) through the stock OpenROAD-flow-scripts on sky130hd (flow/config.mk), then
# OpenSTA on the routed layout at the slow and the fast corner, one Liberty at a time, 5% derate (the SDC's).
# Prints route_violations, slack_slow_ns and slack_fast_ns. Everything it writes is under build/flow.
set -euo pipefail
cd "$(dirname "$0")/.."
root=$PWD
flow_home=${FLOW_HOME:-/opt/orfs/flow}
work=$root/build/flow
: "${PDK_ROOT:?PDK_ROOT is not set}"

rm -rf "$work" && mkdir -p "$work"   # every run from the RTL: no results kept from an earlier one
orfs=(DESIGN_CONFIG="$root/flow/config.mk" FLOW_ROOT="$root/flow" WORK_HOME="$work")
if ! make -C "$flow_home" "${orfs[@]}" NUM_CORES="${NUM_CORES:-2}" finish > "$work/flow.log" 2>&1; then
  tail -40 "$work/flow.log"
  echo "flow: the stock flow failed (build/flow/flow.log)" >&2
  exit 1
fi

results=$work/results/sky130hd/chola_seq/base
for corner in slow fast; do
  # that corner's Liberty as flow/config.mk gives it to the flow (SLOW_LIB_FILES, FAST_LIB_FILES)
  key=${corner^^}_LIB_FILES
  liberty=$(make -s -C "$flow_home" "${orfs[@]}" "print-$key" | sed -n "s/^$key: //p")
  [[ -f $liberty ]] || { echo "flow: no single Liberty file in $key: '$liberty'" >&2; exit 1; }
  if ! FLOW_LIB=$liberty FLOW_ODB=$results/6_final.odb FLOW_SPEF=$results/6_final.spef \
       FLOW_SDC=$root/flow/chola_seq.sdc FLOW_REPORT=$work/sta_$corner.rpt \
       openroad -no_init -exit "$root/flow/slack.tcl" > "$work/sta_$corner.log" 2>&1; then
    tail -20 "$work/sta_$corner.log"
    echo "flow: OpenSTA failed at the $corner corner (build/flow/sta_$corner.log)" >&2
    exit 1
  fi
done

python3 "$root/tools/flow_figures.py" "$work" "$work/sta_slow.rpt" "$work/sta_fast.rpt"
