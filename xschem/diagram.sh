#!/bin/sh
# Block diagram of the picoz top level as PNG, white background.
# Usage, from the repository root: xschem/diagram.sh [output, default build/block_diagram.png]
# The PNG export draws through X: needs xvfb-run (Debian packages xvfb, xauth).
set -eu
: "${PDK_ROOT:?set PDK_ROOT to the folder that holds ihp-sg13g2}"

out=${1:-build/block_diagram.png}
here=$(cd "$(dirname "$0")" && pwd)
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT INT TERM

# Scratch HOME with an empty .xschem, as in netlist.sh.
mkdir -p "$work/home/.xschem" "$(dirname "$out")"
if ! HOME="$work/home" xvfb-run -a -s '-screen 0 1600x1200x24' \
    xschem --rcfile "$here/xschemrc" -q -r \
    --tcl 'set dark_colorscheme 0; set initial_geometry 1100x820; set undo_type memory' \
    --png --plotfile "$work/picoz.png" "$here/picoz.sch" > "$work/xschem.log" 2>&1
then
    cat "$work/xschem.log" >&2
    echo "diagram.sh: xschem failed" >&2
    exit 1
fi
if [ ! -s "$work/picoz.png" ]; then
    cat "$work/xschem.log" >&2
    echo "diagram.sh: no PNG written" >&2
    exit 1
fi
mv "$work/picoz.png" "$out"
