#!/bin/sh
# Netlist of the picoz top level: the .subckt picoz block, then its route loads (picoz_routes).
# Usage, from the repository root: xschem/netlist.sh [output, default build/picoz.spice]
set -eu
: "${PDK_ROOT:?set PDK_ROOT to the folder that holds ihp-sg13g2}"

out=${1:-build/picoz.spice}
here=$(cd "$(dirname "$0")" && pwd)
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT INT TERM

# Run xschem with its own HOME holding an empty .xschem: without that folder
# batch runs can exit 1 with no netlist, and a personal xschemrc stays out.
mkdir -p "$work/home/.xschem" "$(dirname "$out")"
if ! HOME="$work/home" xschem --rcfile "$here/xschemrc" -n -s -q -x -r \
    --tcl 'set top_is_subckt 1; set undo_type memory' \
    -o "$work" -N picoz.spice "$here/picoz.sch" > "$work/xschem.log" 2>&1
then
    cat "$work/xschem.log" >&2
    echo "netlist.sh: xschem failed" >&2
    exit 1
fi

# Keep the subcircuit only; xschem adds comment lines (sch_path, PININFO).
if [ -f "$work/picoz.spice" ]; then
    sed -n '/^\.subckt picoz /,/^\.ends/{/^\*/d;p;}' "$work/picoz.spice" > "$work/picoz.cut"
fi
if ! grep -q '^\.subckt picoz ' "$work/picoz.cut" 2>/dev/null ||
   ! grep -q '^\.ends' "$work/picoz.cut"
then
    cat "$work/xschem.log" >&2
    echo "netlist.sh: no .subckt picoz in the xschem output" >&2
    exit 1
fi
# The route loads come from the drawn macro, not from xschem, so their subcircuit
# is appended here and every deck that includes the top level finds it.
routes="$here/../circuits/picoz_routes.spice"
if [ ! -f "$routes" ]; then
    echo "netlist.sh: $routes is missing" >&2
    exit 1
fi
{ echo; cat "$routes"; } >> "$work/picoz.cut"
mv "$work/picoz.cut" "$out"
