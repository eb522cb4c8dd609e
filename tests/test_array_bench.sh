#!/usr/bin/env bash
# Runs benches/array.sp on a stand-in array with set output factors, and checks what it prints
set -u
root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/run/array_bench
rm -rf "$work"
mkdir -p "$work"
failures=0
pins="l1 l2 l3 l4 l5 l6 l7 y1 y2 y3 y4 y5 y6 y7 k"

report() {
    if [ "$2" = pass ]; then
        echo "ok array_bench.$1"
    else
        echo "not ok array_bench.$1 ($3)"
        failures=$((failures + 1))
    fi
}

if command -v ngspice > /dev/null; then
    report ngspice_on_path pass
else
    report ngspice_on_path fail "ngspice is not on PATH"
    exit 1
fi

# CASE FOLDERS
# stub NAME [PIN=FACTOR ...]: the stand-in with those output factors and 1 for every other
stub() {
    local name=$1 script="" pin
    shift
    mkdir -p "$work/$name"
    for pair in "$@"; do
        pin=$(echo "${pair%%=*}" | tr a-z A-Z)
        script="$script -e s/FACTOR_$pin\\b/${pair#*=}/g"
    done
    sed $script -e 's/FACTOR_[LY][1-7]\b/1/g' -e 's/FACTOR_K\b/1/g' "$root/tests/cases/array/stub.spice.in" > "$work/$name/stub.spice"
    sed -e 's/{vdd}/1.2/g' -e '/^\.control/i .include stub.spice' "$root/benches/array.sp" > "$work/$name/array.sp"
}

# figures printed by one run, as NAME=VALUE lines in the order printed
simulator=ngspice
measure() {
    local name=$1
    (cd "$work/$name" && $simulator -b array.sp > run.log 2>&1)
    echo $? > "$work/$name/status"
    grep -E '^[a-z0-9_]+_pct = ' "$work/$name/run.log" | sed 's/ = /=/'
}

near() {
    awk -v a="$1" -v b="$2" 'BEGIN {d = a - b; exit !(d < 1e-6 && d > -1e-6)}'
}

# expect_errors NAME MAX [PIN=ERROR ...]: every output's figure, 0 where not given, and the largest
expect_errors() {
    local name=$1 largest=$2
    shift 2
    local figures printed=() got problem="" index=0 pin want value
    figures=$(measure "$name")
    declare -A given=()
    for pair in "$@"; do
        given[${pair%%=*}]=${pair#*=}
    done

    if [ -z "$figures" ]; then
        report "$name" fail "no figures printed, see $work/$name/run.log"
        return
    fi
    if grep -qvE '^[a-z0-9_]+=-?[0-9.]+([eE][-+]?[0-9]+)?$' <<< "$figures"; then
        report "$name" fail "a figure is not a number: $(grep -vE '=-?[0-9.]+([eE][-+]?[0-9]+)?$' <<< "$figures" | head -1)"
        return
    fi

    mapfile -t printed < <(grep '^ratio_error_pct=' <<< "$figures" | cut -d= -f2)
    if [ "${#printed[@]}" -ne 15 ]; then
        report "$name" fail "${#printed[@]} ratio_error_pct lines, expected 15"
        return
    fi
    for pin in $pins; do
        want=${given[$pin]:-0}
        value=${printed[$index]}
        near "$value" "$want" || problem="ratio_error_pct line $((index + 1)) = $value, expected $want"
        got=$(grep "^ratio_error_${pin}_pct=" <<< "$figures" | cut -d= -f2)
        if [ "$(wc -w <<< "$got")" -ne 1 ]; then
            problem="ratio_error_${pin}_pct printed $(wc -w <<< "$got") times"
        elif ! near "$got" "$want"; then
            problem="ratio_error_${pin}_pct = $got, expected $want"
        fi
        index=$((index + 1))
    done
    got=$(grep '^ratio_error_max_pct=' <<< "$figures" | cut -d= -f2)
    if [ "$(wc -w <<< "$got")" -ne 1 ]; then
        problem="ratio_error_max_pct printed $(wc -w <<< "$got") times"
    elif ! near "$got" "$largest"; then
        problem="ratio_error_max_pct = $got, expected $largest"
    fi

    if [ -z "$problem" ]; then
        report "$name" pass
    else
        report "$name" fail "$problem"
    fi
}

# refusal NAME: empty when ngspice itself ran, failed and printed no figure at all
refusal() {
    local name=$1 figures
    figures=$(measure "$name")
    if [ -n "$figures" ]; then
        echo "a figure was printed: $(head -1 <<< "$figures")"
    elif ! grep -q '^Circuit: ' "$work/$name/run.log" || ! grep -q 'Error' "$work/$name/run.log"; then
        echo "no ngspice error in the log, so the deck was not tried"
    elif [ "$(cat "$work/$name/status")" -eq 0 ]; then
        echo "ngspice exited 0"
    fi
}

refused() {
    local reason
    reason=$(refusal "$1")
    if [ -z "$reason" ]; then
        report "$1" pass
    else
        report "$1" fail "$reason"
    fi
}

# EXACT RATIOS
stub exact
expect_errors exact 0

# HAND CALCULATION, ONE LEG HIGH AND ONE FOLD UNIT LOW
stub leg_high L3=1.002
expect_errors leg_high 0.2 l3=0.2
stub fold_low Y5=0.998
expect_errors fold_low 0.2 y5=0.2

# EITHER SIDE OF THE 0.2 % LIMIT
stub inside_limit L6=1.0019
expect_errors inside_limit 0.19 l6=0.19
stub past_limit Y2=0.9979
expect_errors past_limit 0.21 y2=0.21

# LARGEST, BOTH ORDERS
stub largest_last L1=1.0005 K=0.9985
expect_errors largest_last 0.15 l1=0.05 k=0.15
stub largest_first L1=1.0015 K=0.9995
expect_errors largest_first 0.15 l1=0.15 k=0.05

# An output that sources its current in place of sinking it is 200 % off, not exact
stub output_reversed Y1=-1
expect_errors output_reversed 200 y1=200

# A REFERENCE THAT TAKES NO CURRENT
# The loop pins G at 1.2 V, where every stand-in output carries 1.2e-5 times its share against 8e-6
stub reference_open
sed -i '/^Gref /d' "$work/reference_open/stub.spice"
expect_errors reference_open 50 $(for pin in $pins; do echo "$pin=50"; done)

# OPEN, MISSING AND GARBLED INPUT
# An output with nothing behind it carries no current, which is a 100 % error
stub output_open
sed -i '/^GY3 /d' "$work/output_open/stub.spice"
expect_errors output_open 100 y3=100

stub pin_dropped
sed -i -e '/^\.subckt/s/ Y7 / /' -e '/^GY7 /d' "$work/pin_dropped/stub.spice"
refused pin_dropped

stub missing_cell
echo "* no scaler here" > "$work/missing_cell/stub.spice"
refused missing_cell

stub garbled
sed -i 's/^Gref REF VSS G VSS 1e-5$/Gref REF VSS G VSS tenmicro/' "$work/garbled/stub.spice"
refused garbled

# A run without ngspice must not count as a refused deck
stub no_tool
sed -i 's/^Gref REF VSS G VSS 1e-5$/Gref REF VSS G VSS tenmicro/' "$work/no_tool/stub.spice"
simulator=ngspice_not_installed
reason=$(refusal no_tool)
simulator=ngspice
if [ "$reason" = "no ngspice error in the log, so the deck was not tried" ]; then
    report no_tool_not_caught pass
else
    report no_tool_not_caught fail "a run without ngspice gave '$reason'"
fi

[ "$failures" -eq 0 ]
