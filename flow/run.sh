#!/bin/sh
# Combiner through the stock ORFS flow
set -u
cd "$(dirname "$0")/.."
root=$(pwd)

work=${1:-${SIGNOFF_DIR:-build/flow}}
mkdir -p "$work" || exit 1
work=$(cd "$work" && pwd)
platform=ihp-sg13g2
orfs=$work/orfs
results=$orfs/results/$platform/elvos_combiner/base
reports=$orfs/reports/$platform/elvos_combiner/base
status=0

fail() {
    echo "flow: $*"
    status=1
}

# read the one "name = X" line of a log, or nothing when there is not exactly one
figure() {
    if [ "$(grep -c "^$1 = -\{0,1\}[0-9][0-9.]*\$" "$2")" = 1 ]; then
        sed -n "s/^$1 = \(-\{0,1\}[0-9][0-9.]*\)\$/\1/p" "$2"
    fi
}

# check the tools, the flow and the sources
if [ -z "${FLOW_HOME:-}" ] || [ ! -f "$FLOW_HOME/Makefile" ] || [ ! -d "$FLOW_HOME/platforms/$platform" ]; then
    echo "flow: FLOW_HOME does not hold ORFS with $platform"
    exit 1
fi
for tool in make yosys openroad sta klayout python3 timeout awk; do
    command -v "$tool" >/dev/null 2>&1 || { echo "flow: missing tool $tool"; exit 1; }
done
for file in rtl/elvos_combiner.sv flow/config.mk flow/elvos_combiner.sdc flow/post_cts.tcl \
    flow/sta.tcl flow/antenna.tcl flow/drc_count.py /opt/signoff/sdc.tcl; do
    [ -s "$file" ] || { echo "flow: missing $file"; exit 1; }
done
lib_slow=$FLOW_HOME/platforms/$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib
lib_fast=$FLOW_HOME/platforms/$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
for file in "$lib_slow" "$lib_fast"; do
    [ -s "$file" ] || { echo "flow: missing $file"; exit 1; }
done

# start from an empty work folder
rm -rf "$orfs" "$work"/sta_*.log "$work"/antenna.log "$work"/klayout_drc.log "$work"/step_*.log
mkdir -p "$orfs"
echo "flow: work folder $work"
start=$(date +%s)

# run the stock flow one stage at a time
for step in synth floorplan place cts route finish drc; do
    echo "flow: $step"
    step_start=$(date +%s)
    if ! timeout 1200 make --no-print-directory -C "$FLOW_HOME" \
        DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$orfs" ELVOS_ROOT="$root" NUM_CORES=1 \
        "$step" > "$work/step_$step.log" 2>&1; then
        tail -n 30 "$work/step_$step.log"
        echo "flow: $step failed, log in $work/step_$step.log"
        exit 1
    fi
    echo "flow: $step done in $(( $(date +%s) - step_start )) s"
done

# check the routed results
for file in 6_final.odb 6_final.v 6_final.spef 6_final.gds; do
    [ -s "$results/$file" ] || { echo "flow: missing $results/$file"; exit 1; }
done
for file in "$reports/5_route_drc.rpt" "$reports/6_drc.lyrdb" "$orfs/logs/$platform/elvos_combiner/base/5_2_route.log"; do
    [ -f "$file" ] || { echo "flow: missing $file"; exit 1; }
done

# routing DRC left by the detailed router, from its report and its log
drc=$(grep -c '^ *violation type' "$reports/5_route_drc.rpt")
if [ "$drc" -eq 0 ] && [ -s "$reports/5_route_drc.rpt" ]; then
    fail "5_route_drc.rpt is not empty but lists no violation type"
fi
logged=$(sed -n 's/.*Number of violations = \([0-9][0-9]*\)\.*$/\1/p' "$orfs/logs/$platform/elvos_combiner/base/5_2_route.log" | tail -n 1)
if [ "$logged" != "$drc" ]; then
    fail "the router logged '$logged' violations at the end and its report lists $drc"
fi
echo "flow: $drc routing DRC violations"

# KLayout DRC of the GDS on the kit's minimal deck
python3 flow/drc_count.py "$reports/6_drc.lyrdb" > "$work/klayout_drc.log" 2>&1 \
    || fail "the KLayout DRC report can't be read, see $work/klayout_drc.log"
grep '^  ' "$work/klayout_drc.log"
klayout_drc=$(figure klayout_violations "$work/klayout_drc.log")
density=$(figure klayout_density_items "$work/klayout_drc.log")
[ -n "$klayout_drc" ] || fail "no KLayout count in $work/klayout_drc.log"
echo "flow: ${klayout_drc:-no} KLayout DRC violations on shapes, ${density:-no} density items left to the macro's fill"

# antenna check on the final database
echo "flow: antenna check"
ELVOS_ODB=$results/6_final.odb timeout 600 openroad -no_init -no_splash -threads 1 -exit flow/antenna.tcl \
    > "$work/antenna.log" 2>&1 || fail "antenna check exited with an error"
antenna=$(figure antenna_nets "$work/antenna.log")
[ -n "$antenna" ] || fail "no antenna count in $work/antenna.log"

# OpenSTA at each corner with its Liberty alone
for corner in slow fast; do
    echo "flow: OpenSTA at the $corner corner"
    eval "lib=\$lib_$corner"
    ELVOS_LIB=$lib ELVOS_NETLIST=$results/6_final.v ELVOS_SPEF=$results/6_final.spef \
        ELVOS_SDC=$root/flow/elvos_combiner.sdc \
        timeout 600 sta -no_init -no_splash -threads 1 -exit flow/sta.tcl > "$work/sta_$corner.log" 2>&1 \
        || fail "OpenSTA at $corner exited with an error"
    grep -q 'Warning: There .* unconstrained endpoints\|Warning: There .* unclocked' "$work/sta_$corner.log" \
        && fail "unconstrained or unclocked pins at $corner, see $work/sta_$corner.log"
    setup=$(figure setup_slack_ns "$work/sta_$corner.log")
    hold=$(figure hold_slack_ns "$work/sta_$corner.log")
    if [ -z "$setup" ] || [ -z "$hold" ]; then
        fail "no slack in $work/sta_$corner.log"
        continue
    fi
    # a slack beyond a period means that no path was timed
    if awk -v s="$setup" -v h="$hold" 'BEGIN { exit !(s > 390.625 || h > 390.625) }'; then
        fail "no timed path at $corner: setup $setup ns, hold $hold ns"
        continue
    fi
    echo "flow: $corner setup slack $setup ns, hold slack $hold ns"
    eval "slack_$corner=\$(awk -v s=\"\$setup\" -v h=\"\$hold\" 'BEGIN { printf \"%.4f\", (s < h) ? s : h }')"
done

# figures
seconds=$(( $(date +%s) - start ))
violations=""
if [ -n "$antenna" ] && [ -n "$klayout_drc" ]; then
    violations=$(( drc + antenna + klayout_drc ))
    echo "violations = $violations"
fi
echo "route_drc_violations = $drc"
[ -n "$antenna" ] && echo "antenna_violations = $antenna"
[ -n "$klayout_drc" ] && echo "klayout_violations = $klayout_drc"
for corner in slow fast; do
    eval "value=\${slack_$corner:-}"
    if [ -n "$value" ]; then
        echo "slack_${corner}_ns = $value"
    else
        fail "no slack at the $corner corner"
    fi
done
echo "flow_seconds = $seconds"

# verdict
[ -n "$violations" ] && [ "$violations" -ne 0 ] && status=1
for value in "${slack_slow:-}" "${slack_fast:-}"; do
    if [ -n "$value" ] && awk -v s="$value" 'BEGIN { exit !(s < 0) }'; then
        status=1
    fi
done
if [ $status = 0 ]; then
    echo "flow: passed"
else
    echo "flow: FAILED"
fi
exit $status
