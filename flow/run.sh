#!/usr/bin/env bash
# ------------------------------------------------------------------------------
#  run.sh   ORFS flow of burst_ctrl and its figures
# ------------------------------------------------------------------------------
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
flow_home=${FLOW_HOME:-/opt/orfs/flow}
python=${PYTHON:-/usr/bin/python3}
work=$root/build/flow
reports=$work/reports/sky130hd/burst_ctrl/base
orfs=(make -C "$flow_home" DESIGN_CONFIG="$root/flow/config.mk")

fail() {
    echo "run.sh: $1" >&2
    exit 1
}

for tool in make yosys openroad klayout; do
    command -v "$tool" >/dev/null || fail "missing tool $tool"
done
[ -f "$flow_home/Makefile" ] || fail "no ORFS flow at $flow_home"

# Fresh work area
# Reports of an earlier run must never stand in for those of a failed one.
rm -rf "$work"
mkdir -p "$work"

# One-thread DRC deck
sed 's/^threads([0-9]*)$/threads(1)/' "$flow_home/platforms/sky130hd/drc/sky130hd.lydrc" >"$work/sky130hd.lydrc"
grep -qx 'threads(1)' "$work/sky130hd.lydrc" || fail "the kit's DRC deck no longer sets its thread count"

# Flow to GDS and DRC
"${orfs[@]}" finish drc >"$work/flow.log" 2>&1 || fail "the flow failed; see $work/flow.log"

# Timing and violations, one corner a session
for corner in slow fast; do
    "${orfs[@]}" run RUN_SCRIPT="$root/flow/report.tcl" RUN_LOG_NAME_STEM="report_$corner" \
        REPORT_CORNER="$corner" >"$work/report_$corner.log" 2>&1 \
        || fail "the $corner report failed; see $work/report_$corner.log"
done

"$python" "$root/tools/flow_report.py" "$reports/6_drc.lyrdb" "$work/report_slow.log" "$work/report_fast.log"

echo "flow: CPU time of the shell and of its children, user and system"
times
