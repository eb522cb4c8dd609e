#!/usr/bin/env bash
# Runs benches/mirror.sp on stand-in mirrors with fixed copy ratios, and checks what it prints
set -u
root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/run/mirror_bench
rm -rf "$work"
mkdir -p "$work"
failures=0

# bench with the stand-ins in place of the extracted cells
deck() {
    local name=$1 stub=$2
    sed -e 's/{vdd}/1.2/g' -e '/^\.control/i .include stub.spice' "$root/benches/mirror.sp" > "$work/$name/mirror.sp"
    cp "$stub" "$work/$name/stub.spice"
}

# figures printed by one run, as NAME=VALUE lines
measure() {
    local name=$1
    (cd "$work/$name" && ngspice -b mirror.sp > run.log 2>&1)
    grep -E '^[a-z_]+_pct = ' "$work/$name/run.log" | sed 's/ = /=/'
}

stub() {
    local name=$1
    shift
    mkdir -p "$work/$name"
    local script=""
    # the case's own values come first, so that they win over the exact defaults
    for pair in "$@" $exact; do
        script="$script -e s/${pair%%=*}/${pair#*=}/g"
    done
    sed $script "$root/tests/cases/mirror/stub.spice.in" > "$work/$name/case.spice"
    deck "$name" "$work/$name/case.spice"
}

report() {
    if [ "$2" = pass ]; then
        echo "ok mirror_bench.$1"
    else
        echo "not ok mirror_bench.$1 ($3)"
        failures=$((failures + 1))
    fi
}

# expect NAME FIGURE VALUE: the figure is printed and equals VALUE within 1e-6 %
expect() {
    local name=$1 figure=$2 value=$3 got
    got=$(measure "$name" | awk -F= -v f="$figure" '$1 == f {print $2}')
    if [ -z "$got" ]; then
        report "$name" fail "no $figure printed"
    elif awk -v a="$got" -v b="$value" 'BEGIN {d = a - b; exit !(d < 1e-6 && d > -1e-6)}'; then
        report "$name" pass
    else
        report "$name" fail "$figure = $got, expected $value"
    fi
}

exact="LOW_LARGE1=1 HIGH_LARGE1=1 LOW_LARGE2=1 HIGH_LARGE2=1 GAIN_SMALL1=1 GAIN_SMALL2=1 GAIN_P1=1 GAIN_P2=1"

# WORST OUTPUT, BOTH ORDERS
stub output_high_low LOW_LARGE1=1.003 HIGH_LARGE1=1.003 LOW_LARGE2=0.998 HIGH_LARGE2=0.998
expect output_high_low nmirror_large_error_pct 0.3
stub output_low_high LOW_LARGE1=0.998 HIGH_LARGE1=0.998 LOW_LARGE2=1.003 HIGH_LARGE2=1.003
expect output_low_high nmirror_large_error_pct 0.3

# WORST CURRENT, BOTH ORDERS
stub current_high_worse HIGH_LARGE1=1.002 LOW_LARGE1=1.001
expect current_high_worse nmirror_large_error_pct 0.2
stub current_low_worse HIGH_LARGE1=1.001 LOW_LARGE1=1.002
expect current_low_worse nmirror_large_error_pct 0.2

# JUST PAST THE LIMIT, EACH CELL AND SENSE
stub small_past GAIN_SMALL2=1.00201
expect small_past nmirror_small_error_pct 0.201
stub pmos_past GAIN_P1=0.99799
expect pmos_past pmirror_error_pct 0.201
stub pmos_exact
expect pmos_exact pmirror_error_pct 0

# A factor of two in the copy is a 100 % error, not a 50 % one
stub doubled GAIN_SMALL1=2
expect doubled nmirror_small_error_pct 100

# MISSING AND GARBLED INPUT
mkdir -p "$work/missing_cell"
sed -e "$(printf 's/%s/1/g;' LOW_LARGE1 HIGH_LARGE1 LOW_LARGE2 HIGH_LARGE2 GAIN_SMALL1 GAIN_SMALL2 GAIN_P1 GAIN_P2)" \
    -e '/^\.subckt pmirror/,/^\.ends/d' "$root/tests/cases/mirror/stub.spice.in" > "$work/missing_cell/case.spice"
deck missing_cell "$work/missing_cell/case.spice"
if [ -z "$(measure missing_cell | grep '^copy_error_pct=')" ]; then
    report missing_cell pass
else
    report missing_cell fail "a figure was printed without the PMOS cell"
fi

stub garbled
sed -i 's/^Vin IN VSS 0.5$/Vin IN VSS zero/' "$work/garbled/stub.spice"
if [ -z "$(measure garbled | grep '^copy_error_pct=')" ]; then
    report garbled pass
else
    report garbled fail "a figure was printed from a netlist that does not parse"
fi

[ "$failures" -eq 0 ]
