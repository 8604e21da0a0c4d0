#!/bin/sh
# ============================================================================
# run.sh              column_ctrl through the flow, then its final figures
# ============================================================================

set -eu
cd "$(dirname "$0")/.."

FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
PDK_ROOT=${PDK_ROOT:-/opt/pdk}
TMPDIR=/tmp
export FLOW_HOME PDK_ROOT TMPDIR

fail() { echo "flow: $*" >&2; exit 1; }

work=$(realpath -m "${SIGNOFF_DIR:-build/flow}")
orfs="make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk WORK_HOME=$work NUM_CORES=1"
results=$work/results/sky130hd/column_ctrl/base
reports=$work/reports/sky130hd/column_ctrl/base
logs=$work/logs/sky130hd/column_ctrl/base

# A fresh run each time: the flow's own make misses SDC and config edits
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"
mkdir -p "$work"

begin=$(date +%s)
$orfs > "$work/flow.log" 2>&1 || { tail -20 "$work/flow.log" >&2; fail "the flow failed, see $work/flow.log"; }
echo "flow took $(( $(date +%s) - begin )) s, log in $work/flow.log"

# Final timing, one Liberty corner a session
for corner in slow fast; do
  key=$(echo "$corner" | tr a-z A-Z)_LIB_FILES
  liberty=$($orfs -s "print-$key" | sed -n "s/^$key: *//p")
  [ -f "$liberty" ] || fail "no Liberty for the $corner corner ($key)"
  FLOW_LIBERTY=$liberty FLOW_RESULTS=$results FLOW_SDC=flow/constraints.sdc \
    sta -no_init -no_splash -exit flow/sta.tcl > "$work/sta_$corner.log" 2>&1 \
    || fail "timing at the $corner corner failed, see $work/sta_$corner.log"
done

python3 measure/flow_report.py --drc "$reports/5_route_drc.rpt" \
  --route-log "$logs/5_2_route.log" \
  --slow "$work/sta_slow.log" --fast "$work/sta_fast.log"
