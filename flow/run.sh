#!/bin/sh
# Sequencer place and route with OpenROAD-flow-scripts, then slack and route figures
set -eu

: "${FLOW_HOME:?FLOW_HOME must point to the OpenROAD-flow-scripts flow folder}"

root=$(cd "$(dirname "$0")/.." && pwd)
run=${SIGNOFF_DIR:-$root/build/flow}
mkdir -p "$run"
run=$(cd "$run" && pwd)
cores=${FLOW_CORES:-2}

# Yosys' abc can hang with a long TMPDIR where TERM is unset, as in CI
export TMPDIR=/tmp

orfs() {
    make -C "$run" -f "$FLOW_HOME/Makefile" \
        DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$run" NUM_CORES="$cores" "$@"
}

fail() {
    echo "flow: $*" >&2
    exit 1
}

# fresh flow
rm -rf "$run/logs" "$run/objects" "$run/reports" "$run/results"
orfs finish >"$run/flow.log" 2>&1 || fail "the flow failed, see $run/flow.log"

results=$run/results/sky130hd/charm_seq/base
logs=$run/logs/sky130hd/charm_seq/base
for file in "$results/6_final.odb" "$results/6_final.spef" \
    "$logs/5_2_route.log" "$logs/6_report.log" "$run/reports/sky130hd/charm_seq/base/6_finish.rpt"; do
    [ -s "$file" ] || fail "missing $file"
done

# slack over both corners
# The committed SDC is read again, so its derates and port constraints are the
# ones timed, on the parasitics that the flow extracted from the routed design.
cat >"$run/sta.tcl" <<'EOF'
define_corners {*}$::env(CORNERS)
foreach corner $::env(CORNERS) {
  foreach lib $::env([string toupper $corner]_LIB_FILES) {
    read_liberty -corner $corner $lib
  }
}
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(SDC_FILE)
# recovery and removal of the clears count in both slacks
set sta_recovery_removal_checks_enabled 1
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS_DIR)/6_final.spef

check_setup -verbose
report_parasitic_annotation
foreach corner $::env(CORNERS) {
  report_checks -corner $corner -path_delay max -group_path_count 3
  report_checks -corner $corner -path_delay min -group_path_count 3
}
report_check_types -max_slew -max_capacitance -max_fanout -violators

set setup [worst_slack -max]
set hold [worst_slack -min]
foreach slack [list $setup $hold] {
  if { abs($slack) > 1e6 } {
    error "no constrained path: worst slack $slack"
  }
}

# READY's fall from EN, OK or rst_n through the clears, over both corners
# The clear arcs are traced and their false path lifted only after the slacks
# are taken, and the inputs are launched at the clock edge.
set sta_preset_clear_arcs_enabled 1
unset_path_exceptions -through [all_registers -async_pins] -through [all_registers -output_pins]
set_input_delay 0 -clock clk [get_ports {en ok rst_n}]
set fall -1
foreach corner $::env(CORNERS) {
  foreach path [find_timing_paths -corner $corner -from [get_ports {en ok rst_n}] \
                  -fall_to [get_ports ready] -path_delay max -group_path_count 3] {
    set arrival [get_property [lindex [get_property $path points] end] arrival]
    if { $arrival > $fall } { set fall $arrival }
  }
}
if { $fall < 0 } {
  error "no path from the inputs to a fall of ready"
}

set figures [open $::env(WORK_HOME)/figures.txt w]
puts $figures [format "setup_slack_ns = %.3f" $setup]
puts $figures [format "hold_slack_ns = %.3f" $hold]
puts $figures [format "ready_fall_ns = %.3f" $fall]
close $figures
EOF
rm -f "$run/figures.txt"
orfs run RUN_SCRIPT="$run/sta.tcl" RUN_LOG_NAME_STEM=sta >"$run/sta.log" 2>&1 \
    || fail "STA failed, see $run/sta.log"

setup=$(grep -E '^setup_slack_ns = -?[0-9]+\.[0-9]+$' "$run/figures.txt" || true)
hold=$(grep -E '^hold_slack_ns = -?[0-9]+\.[0-9]+$' "$run/figures.txt" || true)
[ -n "$setup" ] || fail "no setup slack in $run/figures.txt"
[ -n "$hold" ] || fail "no hold slack in $run/figures.txt"
fall=$(grep -E '^ready_fall_ns = [0-9]+\.[0-9]+$' "$run/figures.txt" || true)
[ -n "$fall" ] || fail "no READY fall time in $run/figures.txt"

# detailed-route violations, from the last iteration the router logged
violations=$(awk '/DRT-0199/ { count = $NF; sub(/\.$/, "", count) } END { print count }' "$logs/5_2_route.log")
case $violations in
    '' | *[!0-9]*) fail "no violation count in $logs/5_2_route.log" ;;
esac

echo "$setup"
echo "$hold"
echo "$fall"
echo "route_violations = $violations"
