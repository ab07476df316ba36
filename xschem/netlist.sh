#!/bin/sh
# Netlist one leaf through a one-instance parent, because xschem puts a symbol's
# parameters on the .subckt line only when the cell is netlisted as a child.
set -e
cell=$1
out=$2
here=$(cd "$(dirname "$0")" && pwd)
work=$(mktemp -d)
mkdir -p "$HOME/.xschem"
export PDK=ihp-sg13g2

# PARENT WITH A LABEL ON EVERY PIN
{
  printf 'v {xschem version=3.4.7 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n'
  printf 'C {%s.sym} 0 0 0 0 {name=X1}\n' "$cell"
  awk '$1 == "B" && $2 == 5 {
         name = $0; sub(/.*name=/, "", name); sub(/[ }].*/, "", name)
         printf "C {devices/iopin.sym} %g %g 0 0 {name=p%d lab=%s}\n", ($3 + $5) / 2, ($4 + $6) / 2, ++n, name
       }' "$here/$cell.sym"
} > "$work/parent.sch"

xschem -n -s -q -x -l "$work/xschem.log" --rcfile "$PDK_ROOT/ihp-sg13g2/libs.tech/xschem/xschemrc" \
  --tcl "set undo_type memory; append XSCHEM_LIBRARY_PATH :$here" -o "$work" "$work/parent.sch" > /dev/null 2>&1 < /dev/null \
  || { echo "netlist.sh: xschem failed on $cell" >&2; cat "$work/xschem.log" >&2; exit 1; }
awk -v cell="$cell" '$1 == ".subckt" && $2 == cell {keep = 1} keep && !/^\*/ {print} keep && $1 == ".ends" {exit}' "$work/parent.spice" > "$out"
grep -q '^\.ends' "$out" || { echo "netlist.sh: no .subckt $cell in the xschem output" >&2; exit 1; }
rm -rf "$work"
