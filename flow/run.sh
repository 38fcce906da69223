#!/bin/sh
# tmctl through the OpenROAD flow
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/flow}
mkdir -p "$work"
work=$(cd "$work" && pwd)
liberty=${PDK_ROOT:-}/sky130A/libs.ref/sky130_fd_sc_hd/lib
rcx=${PDK_ROOT:-}/sky130A/libs.tech/openlane

fail() {
    echo "flow: $*" >&2
    exit 1
}

# Check the tools and the kit
for tool in make yosys openroad klayout; do
    command -v "$tool" >/dev/null || fail "$tool is missing"
done
[ -f "${FLOW_HOME:-}/Makefile" ] || fail "no ORFS flow in FLOW_HOME (${FLOW_HOME:-unset})"
for file in "$liberty/sky130_fd_sc_hd__ss_100C_1v60.lib" "$liberty/sky130_fd_sc_hd__ff_n40C_1v95.lib" \
    "$rcx/rules.openrcx.sky130A.max.calibre" "$rcx/rules.openrcx.sky130A.min.calibre"; do
    [ -f "$file" ] || fail "$file is missing"
done

# Run the stock flow from synthesis to the finished layout, on one thread
echo "flow: synthesis to finished layout in $work"
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=1 finish \
    >"$work/flow.log" 2>&1; then
    tail -n 20 "$work/flow.log" >&2
    fail "ORFS failed, see $work/flow.log"
fi
results=$work/results/sky130hd/tmctl/base
reports=$work/reports/sky130hd/tmctl/base
logs=$work/logs/sky130hd/tmctl/base
for file in "$results/6_final.odb" "$results/6_final.gds"; do
    [ -s "$file" ] || fail "$file is missing"
done

# Count the detailed router's DRC violations, from its report and its metrics, which must agree
[ -f "$reports/5_route_drc.rpt" ] || fail "no DRC report from the detailed router"
drc=$(grep -c '^[[:space:]]*violation type:' "$reports/5_route_drc.rpt" || true)
drc_metric=$(sed -n 's/^[[:space:]]*"detailedroute__route__drc_errors":[[:space:]]*\([0-9][0-9]*\),\{0,1\}$/\1/p' \
    "$logs/5_2_route.json" 2>/dev/null || true)
[ -n "$drc_metric" ] || fail "no DRC count in the detailed router's metrics"
[ "$drc" -eq "$drc_metric" ] || fail "DRC report holds $drc violations, metrics say $drc_metric"
echo "flow: $drc DRC violations after detailed routing"

# Time the routed layout at each corner in a session of its own
time_corner() {
    echo "flow: timing the $1 corner"
    if ! FLOW_CORNER=$1 FLOW_LIB=$liberty/$2 FLOW_RCX=$rcx/$3 FLOW_ODB=$results/6_final.odb \
        FLOW_SDC=$root/flow/tmctl.sdc FLOW_SPEF=$work/timing_$1.spef \
        openroad -no_init -no_splash -exit -threads 1 "$root/flow/timing.tcl" >"$work/timing_$1.log" 2>&1; then
        tail -n 20 "$work/timing_$1.log" >&2
        fail "timing at the $1 corner failed, see $work/timing_$1.log"
    fi
    grep -Eq "^flow-corner $1 setup -?[0-9.]+ hold -?[0-9.]+ slew [0-9]+ cap [0-9]+ fanout [0-9]+ antenna [0-9]+\$" \
        "$work/timing_$1.log" || fail "no figures in $work/timing_$1.log"
}
time_corner slow sky130_fd_sc_hd__ss_100C_1v60.lib rules.openrcx.sky130A.max.calibre
time_corner fast sky130_fd_sc_hd__ff_n40C_1v95.lib rules.openrcx.sky130A.min.calibre

# Sum the violations: DRC after detailed routing, antennas once, and max slew, capacitance and fanout at both corners
grep -h '^flow-corner ' "$work/timing_slow.log" "$work/timing_fast.log" | awk -v drc="$drc" '
    {
        setup = (n == 0 || $4 < setup) ? $4 : setup
        hold = (n == 0 || $6 < hold) ? $6 : hold
        electrical += $8 + $10 + $12
        if ($2 == "slow") antenna = $14
        n++
    }
    END {
        if (n != 2) exit 1
        printf "flow: %d antenna, %d slew, capacitance or fanout violations\n", antenna, electrical
        printf "violations = %d\n", drc + antenna + electrical
        printf "setup_slack_ns = %.3f\n", setup
        printf "hold_slack_ns = %.3f\n", hold
    }' || fail "could not combine the corners"
