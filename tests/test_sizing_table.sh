#!/usr/bin/env bash
# Runs the sizing script in a scratch copy and compares its table with the committed one
set -u
root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/tests/sizing_table
rm -rf "$work"
mkdir -p "$work"
cp -r "$root/sizing" "$root/lib" "$work/"
rm -f "$work/sizing/sizes.tcl"

if ! (cd "$work" && tclsh sizing/size.tcl > run.log 2>&1); then
    echo "not ok sizing_table.regenerated (size.tcl failed, see $work/run.log)"
    exit 1
fi
if [ ! -s "$work/sizing/sizes.tcl" ]; then
    echo "not ok sizing_table.regenerated (no table written)"
    exit 1
fi
echo "ok sizing_table.regenerated"

if diff -u "$root/sizing/sizes.tcl" "$work/sizing/sizes.tcl" > "$work/table.diff"; then
    echo "ok sizing_table.committed_matches"
else
    echo "not ok sizing_table.committed_matches (see $work/table.diff)"
    exit 1
fi
