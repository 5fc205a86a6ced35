#!/bin/bash
set -eu

cell=${1:?usage: netlist.sh CELL}
root=$(cd "$(dirname "$0")/.." && pwd)
schematic=$root/xschem/$cell.sch
out_dir=$root/build/netlist
netlist=$out_dir/$cell.spice
rcfile=${PDK_ROOT:?PDK_ROOT is not set}/ihp-sg13g2/libs.tech/xschem/xschemrc

fail() {
  echo "netlist.sh: $cell: $1" >&2
  exit 1
}

[ -f "$schematic" ] || fail "no schematic $schematic"
[ -f "$rcfile" ] || fail "no kit xschemrc $rcfile"

# Parallel xschem starts race on creating ~/.xschem, so it is made here first.
mkdir -p "$HOME/.xschem" "$out_dir"
rm -f "$netlist"

# LVS NETLIST
# The kit's rc leaves lvs_netlist and top_is_subckt at 0, which comments out
# the .subckt line, and sends netlists to simulations/ unless -o is given.
xschem -n -s -q -x \
  --rcfile "$rcfile" \
  --tcl 'set lvs_netlist 1; set top_is_subckt 1; set undo_type memory' \
  -o "$out_dir" \
  "$schematic"

# CHECK OUTPUT
[ -f "$netlist" ] || fail "$netlist was not written"
grep -Eq "^\.subckt $cell( |\$)" "$netlist" || fail "no active .subckt $cell in $netlist"
grep -Eq '^\.ends' "$netlist" || fail "no .ends in $netlist"
if grep -q 'IS MISSING' "$netlist"; then
  fail "missing symbol in $netlist"
fi
echo "$netlist"
