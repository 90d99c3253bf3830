#!/usr/bin/env bash
# Stock OpenROAD flow of ot_search, RTL to finished layout, in a work folder under build/ (default build/flow)
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=$(realpath -m "${1:-$root/build/flow}")
case "$work/" in
    "$root"/build/?*) ;;
    *) echo "run.sh: the work folder $work is not under $root/build" >&2; exit 2 ;;
esac
: "${FLOW_HOME:?FLOW_HOME is not set}"

rm -rf "$work"
mkdir -p "$work"

# After the tree is built the SDC is read again, so that port budgets count from the
# tree's mean arrival, and only then are setup and hold repaired.
cat > "$work/post_cts.tcl" <<'TCL'
set ::clock_tree_built 1
read_sdc $::env(ORTHEM_SDC)
repair_timing_helper
detailed_placement
check_placement -verbose
TCL

# The stock final report gives one worst slack over both corners. This adds each
# corner's worst setup and hold slack, after the same extraction.
cat > "$work/corner_slack.tcl" <<'TCL'
set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
    foreach {check side} {setup max hold min} {
        set worst [lindex [find_timing_paths -path_delay $side -scenes $corner -sort_by_slack] 0]
        if {$worst eq ""} { error "no $check path at corner $corner" }
        puts $report "$corner $check worst slack [sta::format_time [$worst slack] 4]"
    }
}
close $report
foreach corner $::env(CORNERS) {
    report_checks -path_delay min_max -scenes $corner -format full_clock_expanded \
        > $::env(REPORTS_DIR)/6_corner_$corner.rpt
}
TCL

export TMPDIR=/tmp
export ORTHEM_SDC=$root/flow/constraint.sdc
make -C "$work" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
    NUM_CORES="${NUM_CORES:-2}" finish 2>&1 | tee "$work/flow.log"
