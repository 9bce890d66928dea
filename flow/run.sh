#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
out=$root/build/flow
results=$out/results/sky130hd/ready_counter/base
reports=$out/reports/sky130hd/ready_counter/base
lib=${PDK_ROOT:-/opt/pdk}/sky130A/libs.ref/sky130_fd_sc_hd/lib

fail() { echo "flow: $*" >&2; exit 1; }

[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || fail "FLOW_HOME does not hold the flow's Makefile"
command -v openroad >/dev/null || fail "openroad not found"

export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
export COUNTER_ROOT=$root COUNTER_SDC=$root/flow/counter.sdc COUNTER_OUT=$out COUNTER_RESULTS=$results
export TMPDIR=/tmp

rm -rf "$out"
mkdir -p "$out"

make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$out" finish > "$out/flow.log" 2>&1 \
    || fail "the flow failed, see $out/flow.log"
for file in "$results/6_final.odb" "$results/6_final.spef" "$reports/5_route_drc.rpt"; do
    [ -f "$file" ] || fail "missing $file"
done

# one session a corner and range, so that no latency mixes them
for corner in slow fast; do
    case $corner in
        slow) export COUNTER_LIB=$lib/sky130_fd_sc_hd__ss_n40C_1v60.lib ;;
        fast) export COUNTER_LIB=$lib/sky130_fd_sc_hd__ff_n40C_1v95.lib ;;
    esac
    for range in slow fast; do
        COUNTER_RANGE=$range openroad -no_init -no_splash -exit -threads 1 "$root/flow/sta.tcl" \
            > "$out/sta_${corner}_$range.log" 2>&1 \
            || fail "timing at the $corner corner in the $range range failed, see $out/sta_${corner}_$range.log"
    done
done
openroad -no_init -no_splash -exit -threads 1 "$root/flow/antenna.tcl" > "$out/antenna.log" 2>&1 \
    || fail "check_antennas failed, see $out/antenna.log"

figure() {
    local value
    value=$(grep -E "^$1 = -?[0-9]+(\.[0-9]+)?$" "$2" | tail -n 1 | sed 's/.* = //') || true
    [ -n "$value" ] || fail "no $1 in $2"
    echo "$value"
}

drc=$(grep -c "violation type" "$reports/5_route_drc.rpt") || true
[[ $drc =~ ^[0-9]+$ ]] || fail "cannot read $reports/5_route_drc.rpt"
antenna=$(figure antenna_violations "$out/antenna.log")
lesser() { awk -v a="$1" -v b="$2" 'BEGIN { print (a < b) ? a : b }'; }

setup=1e9
hold=1e9
for log in "$out"/sta_{slow,fast}_{slow,fast}.log; do
    value=$(figure worst_setup_ns "$log")
    setup=$(lesser "$setup" "$value")
    value=$(figure worst_hold_ns "$log")
    hold=$(lesser "$hold" "$value")
done

echo "drc_violations = $drc"
echo "antenna_violations = $antenna"
echo "worst_setup_ns = $setup"
echo "worst_hold_ns = $hold"
