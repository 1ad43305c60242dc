#!/usr/bin/env bash
#------------------------------------------------------------------------------
# logic_bench.sh  tm_ctrl reset test and self-checking bench
#------------------------------------------------------------------------------
# Both tests are compiled from source into build/logic/, where their logs
# stay. A test that does not compile, stops early or prints no count is an
# error and a non-zero exit.

set -u

IVERILOG=${IVERILOG:-iverilog}
VVP=${VVP:-vvp}
run=build/logic

fail() {
    echo "logic_bench: $*" >&2
    exit 1
}

# compile and run one test: top module, source
simulate() {
    local top=$1 source=$2
    "$IVERILOG" -g2012 -Wall -s "$top" -o "$run/$top.vvp" rtl/tm_ctrl.sv \
        "$source" >"$run/$top.build.log" 2>&1 \
        || { cat "$run/$top.build.log" >&2; fail "$top does not compile"; }
    "$VVP" -n "$run/$top.vvp" >"$run/$top.log" 2>&1 \
        || fail "$top stopped with status $?, see $run/$top.log"
    grep -q '^\S*: \$finish called' "$run/$top.log" \
        || fail "$top did not run to its end, see $run/$top.log"
}

# the last "NAME = N" of a log
count() {
    local log=$1 name=$2 value
    value=$(sed -n "s/^$name = \([0-9][0-9]*\)\$/\1/p" "$log" | tail -n 1)
    [[ -n $value ]] || fail "$log holds no '$name = N' line"
    echo "$value"
}

mkdir -p "$run" || fail "cannot make $run"

simulate tm_ctrl_tb tests/rtl/tm_ctrl_tb.sv
simulate tm_ctrl_check tests/rtl/tm_ctrl_check.sv

reset_failures=$(count "$run/tm_ctrl_tb.log" failures) || exit 1
check_failures=$(count "$run/tm_ctrl_check.log" failures) || exit 1
random_checks=$(count "$run/tm_ctrl_check.log" checks) || exit 1

# the reset test prints one line per check, "ok" or "FAIL"
reset_checks=$(grep -c -E '^(ok|FAIL) ' "$run/tm_ctrl_tb.log")
(( reset_checks > 0 )) || fail "$run/tm_ctrl_tb.log holds no check line"

grep -h '^FAIL ' "$run/tm_ctrl_tb.log" "$run/tm_ctrl_check.log" | head -n 40
grep -h '^covered: ' "$run/tm_ctrl_check.log"

echo "reset_failures = $reset_failures"
echo "check_failures = $check_failures"
echo "checks = $(( reset_checks + random_checks ))"
echo "failures = $(( reset_failures + check_failures ))"
