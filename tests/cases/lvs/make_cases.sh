#!/bin/sh
# Regenerate the netgen LVS reports (<case>.out) from the netlist pairs in this folder.
# Each case: <case>_layout.spice vs <case>_schem.spice, top cell "dp".
# Usage: PDK_ROOT=<kit root> sh make_cases.sh   (SCRATCH: a work folder; default, a new temporary one)
set -eu
HERE=$(cd "$(dirname "$0")" && pwd)
: "${PDK_ROOT:?set PDK_ROOT to the folder holding sky130A}"
SCRATCH=${SCRATCH:-$(mktemp -d)}
SETUP=$PDK_ROOT/sky130A/libs.tech/netgen/sky130A_setup.tcl
for c in match property mismatch mismatch_source pins_missing pins_extra pins_renamed; do
    d=$SCRATCH/$c
    rm -rf "$d"; mkdir -p "$d"
    cp "$HERE/${c}_layout.spice" "$d/layout.spice"
    cp "$HERE/${c}_schem.spice" "$d/schem.spice"
    (cd "$d" && netgen -batch lvs "layout.spice dp" "schem.spice dp" "$SETUP" out.txt -json > netgen.log 2>&1)
    cp "$d/out.txt" "$HERE/$c.out"
    echo "$c: $(grep '^Final result:' "$d/out.txt")"
done
