#!/usr/bin/env bash
# Picture of a leaf schematic for the docs: tools/schematic_png.sh CELL OUT.png [WIDTH HEIGHT]
set -euo pipefail
cell=$1 out=$2 width=${3:-2000} height=${4:-1000}
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

# xschem writes the SVG from a script; rsvg-convert draws its styles, which ImageMagick does not
cat > "$work/print.tcl" <<TCL
xschem zoom_full
xschem print svg $work/$cell.svg $width $height
TCL
mkdir -p "$HOME/.xschem"
(cd "$(dirname "$0")/../xschem" && xschem -x -q --rcfile "$PDK_ROOT/ihp-sg13g2/libs.tech/xschem/xschemrc" \
    --script "$work/print.tcl" "$cell.sch" > "$work/xschem.log" 2>&1)
test -s "$work/$cell.svg" || { echo "xschem wrote no picture of $cell" >&2; exit 1; }
rsvg-convert -b white -w "$width" "$work/$cell.svg" -o "$out"
