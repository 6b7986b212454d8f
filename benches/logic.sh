#!/usr/bin/env bash
# logic bench: search logic around the model, reset test on RTL and netlist
set -euo pipefail

out=${SIGNOFF_DIR:?SIGNOFF_DIR is not set}
cells=${PDK_ROOT:?PDK_ROOT is not set}/sky130A/libs.ref/sky130_fd_sc_hd/verilog
rtl=rtl/kohl_rail_trim.sv
model=model/kohl_rail_model.sv
bench=benches/logic/kohl_rail_trim_tb.sv
reset_bench=benches/logic/kohl_rail_trim_reset_tb.sv
start=$(date +%s)

fail() {
    echo "logic: $*" >&2
    exit 1
}

# check that every source is there
for file in "$rtl" "$model" "$bench" "$reset_bench" "$cells/primitives.v" \
    "$cells/sky130_fd_sc_hd.v"; do
    [ -s "$file" ] || fail "missing $file"
done
mkdir -p "$out"

# compile with iverilog, or show the log and stop
compile() {
    local vvp=$1
    shift
    iverilog -g2012 -o "$vvp" "$@" > "$vvp.log" 2>&1 ||
        { cat "$vvp.log" >&2; fail "$vvp did not compile"; }
}

# run a simulation and take N from its last line, NAME = N
run() {
    local name=$1 vvp=$2 log=$3
    vvp -n "$vvp" > "$log" 2>&1 ||
        { tail -n 20 "$log" >&2; fail "$vvp stopped with an error (log: $log)"; }
    grep -E '^(FAIL|UNKNOWN|boundary|full step pair)' "$log" || true
    [[ $(tail -n 1 "$log") =~ ^$name\ =\ ([0-9]+)$ ]] ||
        fail "$log does not end with '$name = N'"
    count=${BASH_REMATCH[1]}
}

# compile the search bench around the RTL and the model, in four groups
# Groups 1 and 2 run with FULL low and groups 3 and 4 with FULL high, each group to its own end,
# so that short searches never wait for long ones. They run cheapest first (group 1, 278 searches
# through the model, takes about three quarters of the bench's time), and a group with failed
# checks ends the searches: the failures counted so far already fail the row, and the groups
# left are named as not run.
groups=(3 4 2 1)
echo "logic: compiling the search bench"
for group in "${groups[@]}"; do
    compile "$out/search_$group.vvp" -P kohl_rail_trim_tb.GROUP=$group "$bench" "$rtl" "$model"
done

# simulate the searches, then the resets
failures=0
left=("${groups[@]}")
for group in "${groups[@]}"; do
    if [ "$failures" -gt 0 ]; then
        echo "logic: search groups ${left[*]} not run: $failures checks failed already"
        break
    fi
    left=("${left[@]:1}")
    echo "logic: simulating search group $group"
    run failures "$out/search_$group.vvp" "$out/search_$group.log"
    failures=$((failures + count))
done

# synthesise the search logic with the stock flow
echo "logic: synthesising kohl_rail_trim for the reset test"
flow/run_flow.sh synth "$out/flow_synth" > "$out/flow_synth.log" 2>&1 ||
    { tail -n 20 "$out/flow_synth.log" >&2; fail "synthesis failed"; }
netlist=$out/flow_synth/results/sky130hd/kohl_rail_trim/base/1_2_yosys.v
[ -s "$netlist" ] || fail "synthesis left no $netlist"
grep -q 'sky130_fd_sc_hd__' "$netlist" || fail "$netlist holds no kit cells"

# compile the reset test on the RTL, and on the netlist with the kit's cell models
echo "logic: compiling the reset test on the RTL and on the netlist"
compile "$out/reset_rtl.vvp" "$reset_bench" "$rtl"
compile "$out/reset_netlist.vvp" -DFUNCTIONAL -DUNIT_DELAY=#1 "$reset_bench" "$netlist" \
    "$cells/primitives.v" "$cells/sky130_fd_sc_hd.v"

# run the reset test on both
unknown=0
for view in rtl netlist; do
    echo "logic: reset test on the $view"
    run unknown_outputs "$out/reset_$view.vvp" "$out/reset_$view.log"
    unknown=$((unknown + count))
done

echo "logic: done in $(( $(date +%s) - start )) s"
echo "failures = $failures"
echo "unknown_outputs = $unknown"
