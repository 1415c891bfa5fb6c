#!/usr/bin/env bash
# Control logic through the stock OpenROAD flow (ORFS, $FLOW_HOME) on ihp-sg13g2, from
# rtl/dahcorr_ctrl.sv to the routed design and its final reports (6_final.odb), then its
# figures: detailed-route violations, worst setup and hold slack of the slow and fast corners
# (5% derate in flow/constraint.sdc) and the power at the typical corner (flow/power.tcl).
# The flow works in $SIGNOFF_DIR when that is set, else in build/flow, and starts afresh.
# LVS is left out: the flow's `make lvs` fails as installed.
set -euo pipefail
cd "$(dirname "$0")/.."
root=$PWD

fail() {
    echo "error: $*" >&2
    exit 1
}

[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || fail "FLOW_HOME does not name the OpenROAD flow"
for tool in make yosys openroad klayout tclsh; do
    command -v "$tool" >/dev/null || fail "$tool is not installed"
done

work=${SIGNOFF_DIR:-$root/build/flow}
design=ihp-sg13g2/dahcorr_ctrl/base
mkdir -p "$work"
work=$(cd "$work" && pwd)
for folder in logs objects reports results; do
    rm -rf "${work:?}/$folder/ihp-sg13g2/dahcorr_ctrl"
done
rm -f "$work/flow.log" "$work/power.rpt"

make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2 finish \
    > "$work/flow.log" 2>&1 || { tail -n 20 "$work/flow.log" >&2; fail "the flow failed ($work/flow.log)"; }
[ -s "$work/results/$design/6_final.odb" ] || fail "the flow wrote no 6_final.odb"

RESULTS_DIR=$work/results/$design TYP_LIB=$FLOW_HOME/platforms/ihp-sg13g2/lib/sg13g2_stdcell_typ_1p20V_25C.lib \
    openroad -no_init -exit flow/power.tcl > "$work/power.rpt" 2>&1 \
    || { tail -n 20 "$work/power.rpt" >&2; fail "the power report failed ($work/power.rpt)"; }

tclsh flow/figures.tcl "$work/logs/$design" "$work/reports/$design" "$work/power.rpt"
