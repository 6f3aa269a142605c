#!/bin/sh
# Stock ORFS flow of offset_trim into a work folder, then slack at the slow and fast corners and the router's violations.
# Usage: flow/run.sh [WORK_HOME], from the project's root; the default is build/flow.
set -eu
root=$(pwd)
work=$(mkdir -p "${1:-build/flow}" && cd "${1:-build/flow}" && pwd)
lib=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
rules=$PDK_ROOT/sky130A/libs.tech/openlane
orfs="make -C $FLOW_HOME DESIGN_CONFIG=$root/flow/config.mk WORK_HOME=$work NUM_CORES=2"

# flow, from a clean start
if ! { $orfs clean_all && $orfs; } > "$work/make.log" 2>&1; then
  tail -n 40 "$work/make.log" >&2
  echo "flow failed, see $work/make.log" >&2
  exit 1
fi
results=$work/results/sky130hd/offset_trim/base
reports=$work/reports/sky130hd/offset_trim/base
logs=$work/logs/sky130hd/offset_trim/base

# slack, one corner a session
for corner in slow fast; do
  case $corner in
    slow) liberty=sky130_fd_sc_hd__ss_100C_1v60.lib; rc=max ;;
    fast) liberty=sky130_fd_sc_hd__ff_n40C_1v95.lib; rc=min ;;
  esac
  CORNER_LIB=$lib/$liberty CORNER_RC_RULES=$rules/rules.openrcx.sky130A.$rc.calibre \
  CORNER_SPEF=$work/$corner.spef ROUTED_ODB=$results/6_final.odb OFFSET_TRIM_SDC=$root/flow/constraint.sdc \
    openroad -no_init -no_splash -threads 2 -exit "$root/flow/timing.tcl" > "$work/timing_$corner.log" 2>&1 || {
      tail -n 20 "$work/timing_$corner.log" >&2
      echo "timing at the $corner corner failed, see $work/timing_$corner.log" >&2
      exit 1
    }
  for check in setup hold; do
    slack=$(sed -n "s/^${check}_ns = \(-\{0,1\}[0-9][0-9.]*\)$/\1/p" "$work/timing_$corner.log")
    [ -n "$slack" ] || { echo "no $check slack in $work/timing_$corner.log" >&2; exit 1; }
    echo "${corner}_${check}_ns = $slack"
  done
done

# The report lists each violation, and the router's log gives its count after the last pass; both must agree.
[ -f "$reports/5_route_drc.rpt" ] || { echo "no $reports/5_route_drc.rpt" >&2; exit 1; }
listed=$(grep -c '^[[:space:]]*violation type:' "$reports/5_route_drc.rpt" || true)
counted=$(sed -n 's/.*Number of violations = \([0-9][0-9]*\)\.*$/\1/p' "$logs/5_2_route.log" | tail -n 1)
[ -n "$counted" ] || { echo "no violation count in $logs/5_2_route.log" >&2; exit 1; }
[ "$listed" -eq "$counted" ] || { echo "the router counted $counted violations and listed $listed" >&2; exit 1; }
echo "route_violations = $listed"
