#!/usr/bin/env bash
# =============================================================================
# flow.sh  The sequencer through the kit's stock OpenROAD flow
# =============================================================================
# flow/flow.sh [WORK]   (from anywhere; WORK defaults to build/flow)
#
# Runs rtl/seq.sv through ORFS ($FLOW_HOME, sky130hd) from synthesis to the
# final layout, repairing at the slow and fast corners, then times the routed
# result at both with the 5% derate and prints
#     setup_slack_ns = X
#     hold_slack_ns = Y
#     violations = N
# All output stays under WORK. Exits non-zero if a step or report fails.
set -euo pipefail

ROOT="$(cd "$(dirname "$0")/.." && pwd)"
WORK="$(mkdir -p "${1:-$ROOT/build/flow}" && cd "${1:-$ROOT/build/flow}" && pwd)"
FLOW_HOME="${FLOW_HOME:-/opt/orfs/flow}"
export PDK_ROOT="${PDK_ROOT:-/opt/pdk}"
export MUDEX_ROOT="$ROOT"
LOGS="$WORK/logs/sky130hd/seq/base"

# Each run starts clean, so that the figures belong to this tree's files.
rm -rf "$WORK/results" "$WORK/logs" "$WORK/reports" "$WORK/objects"
# make TARGET [VARIABLE=VALUE ...] in ORFS, logged to WORK/TARGET.log
orfs() {
    local target="$1"; shift
    make -C "$FLOW_HOME" --no-print-directory DESIGN_CONFIG="$ROOT/flow/config.mk" \
        WORK_HOME="$WORK" "$@" "$target" > "$WORK/$target.log" 2>&1 \
        || { tail -30 "$WORK/$target.log" >&2; echo "flow.sh: make $target failed, see $WORK/$target.log" >&2; exit 1; }
}
orfs finish

# The report runs in the flow's own environment (corners, results, SDC).
orfs run RUN_SCRIPT="$ROOT/flow/report.tcl" RUN_LOG_NAME_STEM=7_report

exec python3 "$ROOT/scripts/flow_report.py" "$LOGS/7_report.log" "$LOGS/5_2_route.log" \
    "$WORK/reports/sky130hd/seq/base/5_route_drc.rpt"
