#!/bin/bash
# The trim logic through the kit's stock OpenROAD flow on sky130hd (flow/config.mk, flow/etv_trim_ctrl.sdc), built
# afresh in build/flow, then its routed result read one Liberty corner at a time (flow/report.tcl). Prints
# setup_slack_slow_ns, setup_slack_fast_ns, hold_slack_slow_ns, hold_slack_fast_ns, logic_power_uw and route_violations, or exits
# non-zero with no figure where the flow fails or a figure can't be read. Logs: build/flow/*.log.
set -euo pipefail
cd "$(dirname "$0")/.."
root=$PWD
work=$root/build/flow
orfs=(make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2)
rm -rf "$work"
mkdir -p "$work"
if ! "${orfs[@]}" >"$work/flow.log" 2>&1; then
  tail -40 "$work/flow.log"
  echo "flow: the stock flow failed (build/flow/flow.log)" >&2
  exit 1
fi
results=$work/results/sky130hd/etv_trim_ctrl/base
lib() { "${orfs[@]}" "print-$1" | sed -n "s/^$1: //p"; }
need() {  # one figure line from a log, or stop
  grep -E "^$1 = -?[0-9]+(\.[0-9]+)?$" "$2" || { echo "flow: no figure $1 in $2" >&2; exit 1; }
}

figures=()
for corner in slow fast; do
  liberty=$(lib "$(echo "$corner" | tr a-z A-Z)_LIB_FILES")
  [ -f "$liberty" ] || { echo "flow: no Liberty for the $corner corner" >&2; exit 1; }
  WHAT=slack RESULTS=$results CORNER=$corner LIB=$liberty SDC=$root/flow/etv_trim_ctrl.sdc \
    openroad -exit -no_init "$root/flow/report.tcl" >"$work/report_$corner.log" 2>&1 \
    || { tail -20 "$work/report_$corner.log"; echo "flow: the $corner corner could not be timed" >&2; exit 1; }
  figures+=("$(need "setup_slack_${corner}_ns" "$work/report_$corner.log")") || exit 1
  figures+=("$(need "hold_slack_${corner}_ns" "$work/report_$corner.log")") || exit 1
done
# the logic's clock power at the typical Liberty corner (printed beside the channel's power; judged by no row)
typical=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
[ -f "$typical" ] || { echo "flow: no typical Liberty" >&2; exit 1; }
WHAT=power RESULTS=$results CORNER=typical LIB=$typical SDC=$root/flow/etv_trim_ctrl.sdc \
  openroad -exit -no_init "$root/flow/report.tcl" >"$work/report_power.log" 2>&1 \
  || { tail -20 "$work/report_power.log"; echo "flow: the power could not be read" >&2; exit 1; }
figures+=("$(need logic_power_uw "$work/report_power.log")") || exit 1
WHAT=route RESULTS=$results openroad -exit -no_init "$root/flow/report.tcl" >"$work/report_route.log" 2>&1 \
  || { tail -20 "$work/report_route.log"; echo "flow: no routing record" >&2; exit 1; }
route=$(need route_violations "$work/report_route.log") || exit 1
# the router's own report of its last iteration must agree with the database
listed=$(grep -c "violation type" "$work/reports/sky130hd/etv_trim_ctrl/base/5_route_drc.rpt" || true)
if [ "${route##* = }" != "$listed" ]; then
  echo "flow: the database holds ${route##* = } routing violations, the router's report $listed" >&2
  exit 1
fi
printf '%s\n' "${figures[@]}" "$route"
