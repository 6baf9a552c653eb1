#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# plot_schematic.sh  PNG of a leaf schematic for the datasheet
# ---------------------------------------------------------------------------
# Usage: tools/plot_schematic.sh CELL OUT.png [WIDTH]
# Needs xschem, rsvg-convert (Debian package librsvg2-bin) and ImageMagick.
# ImageMagick's own SVG reader drops xschem's wires, so rsvg-convert draws
# the picture and convert trims the margin and cuts it to 16 colours.
set -euo pipefail
cell=$1
out=$2
width=${3:-1600}
root=$(cd "$(dirname "$0")/.." && pwd)
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

for tool in xschem rsvg-convert convert; do
    command -v "$tool" >/dev/null || { echo "missing tool: $tool"; exit 1; }
done
mkdir -p "${HOME:-$work}/.xschem"

# light colours, whole drawing
xschem -x -q --rcfile "$root/xschem/xschemrc" --tcl 'set dark_colorscheme 0' \
    --command "xschem zoom_full; xschem print svg $work/$cell.svg; exit" \
    "$root/xschem/cells/$cell.sch" > "$work/xschem.log" 2>&1
test -s "$work/$cell.svg" || { echo "xschem wrote no picture of $cell"; cat "$work/xschem.log"; exit 1; }
rsvg-convert -w "$width" -b white "$work/$cell.svg" -o "$work/$cell.png"
convert "$work/$cell.png" -trim -bordercolor white -border 20 -colors 16 -define png:compression-level=9 "$out"
