#!/usr/bin/env bash
# The committed schematics must be what their generators draw from the sizing table
set -u
root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/tests/draw_copier
rm -rf "$work"
mkdir -p "$work"

# draw SCRIPT ARGUMENTS: runs a generator with tclsh or python3, as its name asks
draw() {
    local script=$root/$1
    shift
    case $script in
        *.tcl) tclsh "$script" "$@" ;;
        *) python3 "$script" "$@" ;;
    esac
}

# matches CASE SCRIPT: the committed drawing is what SCRIPT draws
matches() {
    if draw "$2" --check > "$work/$1.out" 2>&1; then
        echo "ok draw_copier.$1"
    else
        echo "not ok draw_copier.$1"
    fi
}

# follows CASE SCRIPT PATTERN REASON: a table changed by the sed PATTERN must change the drawing
follows() {
    sed "$3" "$root/sizing/sizes.tcl" > "$work/$1.tcl"
    if draw "$2" --check --sizes "$work/$1.tcl" > "$work/$1.out" 2>&1; then
        echo "not ok draw_copier.$1 ($4)"
    else
        echo "ok draw_copier.$1"
    fi
}

# lacks CASE SCRIPT KEY: a table without KEY must stop SCRIPT with a message naming it
lacks() {
    grep -v "$3" "$root/sizing/sizes.tcl" > "$work/$1.tcl"
    if draw "$2" --check --sizes "$work/$1.tcl" > "$work/$1.out" 2>&1; then
        echo "not ok draw_copier.$1 (the script ran without $3)"
    elif grep -q "$3" "$work/$1.out"; then
        echo "ok draw_copier.$1"
    else
        echo "not ok draw_copier.$1 (no message naming the key)"
    fi
}

matches committed_matches xschem/draw_copier.tcl
follows segments_follow_table xschem/draw_copier.tcl 's/^\(\s*copier_p\.copy\.segments\s*\)1$/\12/' \
    "a two-segment copy drew the committed schematic"

# a table without the key must stop the script
grep -v 'copier_n.unit.segments' "$root/sizing/sizes.tcl" > "$work/missing.tcl"
if draw xschem/draw_copier.tcl --out "$work" --sizes "$work/missing.tcl" > "$work/missing.out" 2>&1; then
    echo "not ok draw_copier.missing_key (the script ran without copier_n.unit.segments)"
elif grep -q "has no copier_n.unit.segments" "$work/missing.out"; then
    echo "ok draw_copier.missing_key"
else
    echo "not ok draw_copier.missing_key (no message naming the key)"
fi

# COMPARATOR AND SCALER
matches comparator_committed_matches xschem/draw_comparator.tcl
follows comparator_leg_follows_table xschem/draw_comparator.tcl 's/^\(\s*copier_p\.unit\.segments\s*\)4$/\15/' \
    "a five-segment leg drew the committed schematic"

# the stage drawing and its symbol, drawn afresh into a scratch folder
mkdir -p "$work/comparator"
if ! draw xschem/draw_comparator.tcl --out "$work/comparator" > "$work/stage.out" 2>&1; then
    echo "not ok draw_copier.comparator_stage_matches (the script failed, see $work/stage.out)"
elif cmp -s "$work/comparator/comparator_stage.sch" "$root/xschem/comparator_stage.sch" \
        && cmp -s "$work/comparator/comparator_stage.sym" "$root/xschem/comparator_stage.sym"; then
    echo "ok draw_copier.comparator_stage_matches"
else
    echo "not ok draw_copier.comparator_stage_matches (the committed stage differs from what the script draws)"
fi

# PRIMITIVE CELLS
matches primitives_schematics_match schematics/write.tcl
follows scaler_unit_follows_table schematics/write.tcl 's/^\(\s*copier_p\.unit\.w\s*\)2$/\11.5/' \
    "a 1.5 um unit wrote the committed scaler schematic"
lacks scaler_missing_key schematics/write.tcl copier_p.unit.l

# FOLDER8
matches folder8_committed_matches xschem/draw_folder8.tcl
follows folder8_leg_follows_table xschem/draw_folder8.tcl 's/^\(\s*copier_p\.leg\.4\.segments\s*\)4$/\15/' \
    "a five-segment leg 4 drew the committed folder"
lacks folder8_missing_key xschem/draw_folder8.tcl copier_p.leg.7.segments
