#!/bin/sh
# Combiner bench and reset test
set -u
cd "$(dirname "$0")/.."

out=${SIGNOFF_DIR:-build/logic}
mkdir -p "$out" || exit 1
# model parameters and seed of each run: ideal loops, then the noise budget
runs="tests/cases/model_ideal.params:1 tests/cases/model_budget.params:2"
status=0

fail() {
    echo "logic: $*"
    status=1
}

# read the one "name = N" line of a log, or nothing when there is not exactly one
figure() {
    if [ "$(grep -c "^$1 = [0-9][0-9]*\$" "$2")" = 1 ]; then
        sed -n "s/^$1 = \([0-9][0-9]*\)\$/\1/p" "$2"
    fi
}

# check the tools and sources
for tool in iverilog vvp timeout; do
    command -v "$tool" >/dev/null 2>&1 || { echo "logic: missing tool $tool"; exit 1; }
done
for file in rtl/elvos_combiner.sv model/elvos_model.sv logic/combiner_tb.sv logic/reset_tb.sv \
    tests/cases/model_ideal.params tests/cases/model_budget.params; do
    [ -s "$file" ] || { echo "logic: missing $file"; exit 1; }
done

# compile both benches
echo "logic: compiling combiner_tb and reset_tb into $out"
iverilog -g2012 -o "$out/combiner_tb.vvp" logic/combiner_tb.sv rtl/elvos_combiner.sv model/elvos_model.sv \
    || { echo "logic: combiner_tb does not compile"; exit 1; }
iverilog -g2012 -o "$out/reset_tb.vvp" logic/reset_tb.sv rtl/elvos_combiner.sv \
    || { echo "logic: reset_tb does not compile"; exit 1; }

# combiner against the model
failures=0
compared=0
for run in $runs; do
    params=${run%:*}
    seed=${run#*:}
    log=$out/combiner_tb_$(basename "$params" .params).log
    echo "logic: running combiner_tb with $params, seed $seed"
    timeout 600 vvp -n "$out/combiner_tb.vvp" +params="$params" +seed="$seed" > "$log" 2>&1
    rc=$?
    grep -v ' = ' "$log" | sed 's/^/  /'
    [ $rc = 0 ] || fail "combiner_tb exited with $rc"
    grep -q '^error:' "$log" && fail "combiner_tb reported an error"
    run_failures=$(figure failures "$log")
    run_compared=$(figure compared "$log")
    if [ -z "$run_failures" ] || [ -z "$run_compared" ] || [ "$run_compared" -eq 0 ]; then
        fail "no outputs compared in $log"
        failures=""
        compared=""
        break
    fi
    failures=$((failures + run_failures))
    compared=$((compared + run_compared))
done

# reset test
echo "logic: running reset_tb"
timeout 600 vvp -n "$out/reset_tb.vvp" > "$out/reset_tb.log" 2>&1
rc=$?
grep -v ' = ' "$out/reset_tb.log" | sed 's/^/  /'
[ $rc = 0 ] || fail "reset_tb exited with $rc"
checks=$(figure checks "$out/reset_tb.log")
reset_wrong=$(figure reset_wrong "$out/reset_tb.log")
reset_unknown=$(figure reset_unknown "$out/reset_tb.log")
if [ -z "$checks" ] || [ "$checks" -eq 0 ]; then
    fail "no reset checks made"
fi

# print the figures that were read
for name in failures compared reset_unknown reset_wrong checks; do
    eval "value=\$$name"
    if [ -n "$value" ]; then
        echo "$name = $value"
    else
        fail "no figure $name in the logs"
    fi
done

# Mismatches and unknown bits are figures that the rows judge, so only a bench
# that could not run exits with an error.
if [ $status = 0 ]; then
    echo "logic: ran, failures $failures, reset_unknown $reset_unknown, reset_wrong $reset_wrong"
else
    echo "logic: could not run"
fi
exit $status
