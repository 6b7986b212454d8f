#!/usr/bin/env bash
# kohl_rail_trim through the stock OpenROAD flow
set -euo pipefail

usage() {
    echo "usage: flow/run_flow.sh synth|route WORK_DIR" >&2
    exit 2
}
[ $# -eq 2 ] || usage
stage=$1
work=$2

# map the stage to the flow's own target
case "$stage" in
    synth) target=synth ;;
    route) target=finish ;;
    *) usage ;;
esac

: "${FLOW_HOME:?FLOW_HOME must point at the flow folder of OpenROAD-flow-scripts}"
: "${PDK_ROOT:?PDK_ROOT must point at the kit}"
root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)

# keep every output out of the sources and the flow
mkdir -p "$work"
work=$(cd "$work" && pwd)
case "$work/" in
    "$root"/build/*) ;;
    "$root"/*|"$FLOW_HOME"/*)
        echo "run_flow: work folder $work lies in the sources or the flow" >&2
        exit 2 ;;
esac
results=$work/results/sky130hd/kohl_rail_trim/base
reports=$work/reports/sky130hd/kohl_rail_trim/base

# run make from the work folder, because extraction leaves a scratch file where it starts
flow=(make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2)
run_make() {
    local log=$1
    shift
    (cd "$work" && "${flow[@]}" "$@") > "$log" 2>&1 || {
        tail -n 40 "$log" >&2
        echo "run_flow: make $* failed (log: $log)" >&2
        exit 1
    }
}

echo "run_flow: $stage of kohl_rail_trim in $work"
start=$(date +%s)
run_make "$work/flow_$stage.log" "$target"
echo "run_flow: make $target done in $(( $(date +%s) - start )) s (log: $work/flow_$stage.log)"

if [ "$stage" = synth ]; then
    [ -s "$results/1_2_yosys.v" ] || { echo "run_flow: the flow left no $results/1_2_yosys.v" >&2; exit 1; }
    echo "run_flow: netlist $results/1_2_yosys.v"
    exit 0
fi

# report each corner's worst slack and the nets left without wires
# The final report gives only the worst over both corners; this session loads the final block
# as that report does, with the same parasitics.
cat > "$work/corner_report.tcl" <<'TCL'
source $::env(SCRIPTS_DIR)/load.tcl
load_design 6_final.odb 6_final.sdc
read_spef $::env(RESULTS_DIR)/6_final.spef
set partial $::env(REPORTS_DIR)/6_corners.rpt.partial
set report [open $partial w]
foreach corner $::env(CORNERS) {
    puts $report [format "setup_slack_ns %s %.4f" $corner [sta::worst_slack -max -corner $corner]]
    puts $report [format "hold_slack_ns %s %.4f" $corner [sta::worst_slack -min -corner $corner]]
}

# count nets of two or more pins that have no wire
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
    if {[$net isSpecial] || [$net getSigType] in {POWER GROUND}} continue
    set pins [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
    if {$pins >= 2 && [$net getWire] eq "NULL"} {
        puts "unrouted net [$net getName]"
        incr unrouted
    }
}
if {$unrouted == 0 && ![design_is_routed]} {
    error "design_is_routed finds unrouted nets that the wire count missed"
}
puts $report "unrouted_nets $unrouted"
close $report
file rename -force $partial $::env(REPORTS_DIR)/6_corners.rpt
TCL
rm -f "$reports/6_corners.rpt" "$reports/6_corners.rpt.partial"
run_make "$work/flow_corners.log" run RUN_SCRIPT="$work/corner_report.tcl" RUN_LOG_NAME_STEM=6_corners
[ -s "$reports/6_corners.rpt" ] || { echo "run_flow: no corner report $reports/6_corners.rpt" >&2; exit 1; }
[ -s "$results/6_final.gds" ] || { echo "run_flow: the flow left no $results/6_final.gds" >&2; exit 1; }
echo "run_flow: routed block $results/6_final.odb, corner report $reports/6_corners.rpt"
echo "run_flow: done in $(( $(date +%s) - start )) s"
