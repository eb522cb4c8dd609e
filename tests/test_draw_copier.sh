#!/usr/bin/env bash
# The committed copier schematics must be what xschem/draw_copier.py draws from the sizing table
set -u
root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/tests/draw_copier
rm -rf "$work"
mkdir -p "$work"

if python3 "$root/xschem/draw_copier.py" --check; then
    echo "ok draw_copier.committed_matches"
else
    echo "not ok draw_copier.committed_matches"
fi

# a changed segment count must change the drawing
sed 's/^\(\s*copier_p\.copy\.segments\s*\)1$/\12/' "$root/sizing/sizes.tcl" > "$work/sizes.tcl"
if python3 "$root/xschem/draw_copier.py" --check --sizes "$work/sizes.tcl" > "$work/check.out"; then
    echo "not ok draw_copier.segments_follow_table (a two-segment copy drew the committed schematic)"
else
    echo "ok draw_copier.segments_follow_table"
fi

# a table without the key must stop the script
grep -v 'copier_n.unit.segments' "$root/sizing/sizes.tcl" > "$work/missing.tcl"
if python3 "$root/xschem/draw_copier.py" --out "$work" --sizes "$work/missing.tcl" > "$work/missing.out" 2>&1; then
    echo "not ok draw_copier.missing_key (the script ran without copier_n.unit.segments)"
elif grep -q "has no copier_n.unit.segments" "$work/missing.out"; then
    echo "ok draw_copier.missing_key"
else
    echo "not ok draw_copier.missing_key (no message naming the key)"
fi

# COMPARATOR
if python3 "$root/xschem/draw_comparator.py" --check; then
    echo "ok draw_copier.comparator_committed_matches"
else
    echo "not ok draw_copier.comparator_committed_matches"
fi

sed 's/^\(\s*copier_p\.unit\.segments\s*\)4$/\15/' "$root/sizing/sizes.tcl" > "$work/unit5.tcl"
if python3 "$root/xschem/draw_comparator.py" --check --sizes "$work/unit5.tcl" > "$work/unit5.out"; then
    echo "not ok draw_copier.comparator_leg_follows_table (a five-segment leg drew the committed schematic)"
else
    echo "ok draw_copier.comparator_leg_follows_table"
fi

# SCALER SCHEMATIC
if python3 "$root/schematics/draw_scaler.py" --check; then
    echo "ok draw_copier.scaler_schematic_matches"
else
    echo "not ok draw_copier.scaler_schematic_matches"
fi
