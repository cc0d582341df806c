#!/usr/bin/env bash
# flow/run.sh runs the stock flow to a routed block and prints its slack and violations
# flow/run.sh --check SDC synthesises the block and runs only the constraint check with SDC
set -uo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow

fail() {
    echo "flow/run.sh: $*" >&2
    exit 1
}

[ -n "${FLOW_HOME:-}" ] || fail "FLOW_HOME is not set"
[ -n "${PDK_ROOT:-}" ] || fail "PDK_ROOT is not set"

check_only=0
sdc=$root/flow/dacyc_ctrl.sdc
if [ "${1:-}" = "--check" ] && [ $# -eq 2 ]; then
    check_only=1
    sdc=$(realpath -e "$2") || fail "no SDC at $2"
    work=$root/build/flow/check
elif [ $# -ne 0 ]; then
    fail "usage: flow/run.sh [--check SDC]"
fi

orfs() {
    make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=1 "$@"
}

rm -rf "$work"
mkdir -p "$work"
log=$work/flow.log

# flow folders and Liberty
settings=$(orfs -s print-RESULTS_DIR print-LOG_DIR print-SLOW_LIB_FILES print-FAST_LIB_FILES 2>&1) ||
    fail "the flow's settings cannot be read: $settings"
setting() {
    sed -n "s/^$1: //p" <<< "$settings"
}
results=$(setting RESULTS_DIR)
logs=$(setting LOG_DIR)
declare -A liberty=([slow]=$(setting SLOW_LIB_FILES) [fast]=$(setting FAST_LIB_FILES))
for corner in slow fast; do
    [ -f "${liberty[$corner]}" ] || fail "no Liberty for the $corner corner: '${liberty[$corner]}'"
done

# post-cts hook
cat > "$work/post_cts.tcl" <<'EOF'
set ::clock_tree_built 1
source $::env(DACYC_SDC_FILE)
repair_timing_helper
detailed_placement
check_placement -verbose
EOF

# report of one corner
cat > "$work/report.tcl" <<'EOF'
read_db $::env(REPORT_DB)
read_liberty $::env(REPORT_LIBERTY)
set ::clock_tree_built $::env(REPORT_TREE)
source $::env(REPORT_SDC)
if {$::env(REPORT_SPEF) ne ""} {
    read_spef $::env(REPORT_SPEF)
}
set figures [open $::env(REPORT_FIGURES) w]

# unconstrained endpoints
sta::redirect_string_begin
check_setup -verbose -unconstrained_endpoints
set text [sta::redirect_string_end]
puts -nonewline $text
set listed {}
set counted 0
foreach line [split $text \n] {
    if {[regexp {There (?:is|are) (\d+) unconstrained endpoints?} $line -> counted]} {
        continue
    }
    if {[regexp {^\s+(\S+)\s*$} $line -> name]} {
        lappend listed $name
    }
}
if {[llength $listed] != $counted} {
    error "check_setup counted $counted unconstrained endpoints and listed [llength $listed]"
}
set ports [lmap port [all_outputs] {get_full_name $port}]
foreach name $listed {
    if {$name in $ports} {
        puts $figures "unconstrained_output $name"
    }
}
puts $figures "unconstrained $counted"
if {$::env(REPORT_CHECK_ONLY)} {
    close $figures
    exit
}

# paths, slack and counts
report_checks -path_delay max -group_path_count 5 -fields {slew cap fanout} -digits 3
report_checks -path_delay min -group_path_count 5 -fields {slew cap fanout} -digits 3
report_check_types -max_slew -max_capacitance -violators
puts $figures "setup [worst_slack -max]"
puts $figures "hold [worst_slack -min]"
puts $figures "setup_violations [sta::endpoint_violation_count max]"
puts $figures "hold_violations [sta::endpoint_violation_count min]"
puts $figures "slew_violations [sta::max_slew_violation_count]"
puts $figures "capacitance_violations [sta::max_capacitance_violation_count]"
close $figures
EOF

# stock flow
if [ $check_only = 1 ]; then
    orfs synth > "$log" 2>&1 || { tail -20 "$log" >&2; fail "synthesis failed, see $log"; }
    design=$results/1_synth.odb
    spef=
    tree=0
    corners=slow
else
    orfs finish > "$log" 2>&1 || { tail -20 "$log" >&2; fail "the flow failed, see $log"; }
    design=$results/6_final.odb
    spef=$results/6_final.spef
    tree=1
    corners="slow fast"
    [ -s "$spef" ] || fail "no parasitics at $spef"
fi
[ -s "$design" ] || fail "no design at $design"

# one corner loaded at a time
real='^-?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?$'
declare -A figure
for corner in $corners; do
    figures=$work/$corner.figures
    REPORT_DB=$design REPORT_LIBERTY=${liberty[$corner]} REPORT_SDC=$sdc REPORT_SPEF=$spef \
        REPORT_TREE=$tree REPORT_CHECK_ONLY=$check_only REPORT_FIGURES=$figures \
        openroad -no_init -no_splash -threads 1 -exit "$work/report.tcl" > "$work/$corner.rpt" 2>&1 ||
        { tail -20 "$work/$corner.rpt" >&2; fail "the $corner report failed, see $work/$corner.rpt"; }
    [ -s "$figures" ] || fail "the $corner report wrote no figures"

    outputs=$(sed -n 's/^unconstrained_output //p' "$figures")
    [ -z "$outputs" ] || fail "unconstrained outputs at the $corner corner:" $outputs

    keys=unconstrained
    [ $check_only = 1 ] ||
        keys="$keys setup hold setup_violations hold_violations slew_violations capacitance_violations"
    for key in $keys; do
        value=$(sed -n "s/^$key //p" "$figures")
        case $key in
            setup | hold)
                # a corner without a constrained path reads as an infinite slack
                [[ $value =~ $real ]] && awk -v slack="$value" 'BEGIN { exit !(slack > -1e3 && slack < 1e3) }' ||
                    fail "the $corner report gave '$value' for the $key slack" ;;
            *)
                [[ $value =~ ^[0-9]+$ ]] || fail "the $corner report gave '$value' for $key" ;;
        esac
        figure[$corner.$key]=$value
    done
done
[ $check_only = 1 ] && exit 0

# routing violations after the last iteration
drc=$(python3 -c '
import json, sys
print(json.load(open(sys.argv[1]))["detailedroute__route__drc_errors"])
' "$logs/5_2_route.json" 2>&1) || fail "the routing violations cannot be read: $drc"
[[ $drc =~ ^[0-9]+$ ]] || fail "the routing violations read as '$drc'"

# both corners list the same unconstrained endpoints, so they count once
violations=$((drc + figure[slow.unconstrained]))
for corner in slow fast; do
    for key in setup_violations hold_violations slew_violations capacitance_violations; do
        violations=$((violations + figure[$corner.$key]))
    done
done

awk -v setup_slow="${figure[slow.setup]}" -v setup_fast="${figure[fast.setup]}" \
    -v hold_slow="${figure[slow.hold]}" -v hold_fast="${figure[fast.hold]}" '
function least(a, b) { return a < b ? a : b }
BEGIN {
    printf "setup_slack_ns = %.3f\n", least(setup_slow, setup_fast)
    printf "hold_slack_ns = %.3f\n", least(hold_slow, hold_fast)
}'
echo "violations = $violations"
