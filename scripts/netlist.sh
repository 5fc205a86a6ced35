#!/bin/bash
set -eu

cell=${1:?usage: netlist.sh CELL [XSCHEM_DIR] [OUT_DIR]}
root=$(cd "$(dirname "$0")/.." && pwd)
xschem_dir=${2:-$root/xschem}
out_dir=${3:-$root/build/netlist}
schematic=$xschem_dir/$cell.sch
symbol=$xschem_dir/$cell.sym
netlist=$out_dir/$cell.spice
rcfile=${PDK_ROOT:?PDK_ROOT is not set}/ihp-sg13g2/libs.tech/xschem/xschemrc

# A failed cell leaves no netlist behind to pass for a good one.
fail() {
  rm -f "$netlist"
  echo "netlist.sh: $cell: $1" >&2
  exit 1
}

[ -f "$schematic" ] || fail "no schematic $schematic"
[ -f "$symbol" ] || fail "no symbol $symbol"
[ -f "$rcfile" ] || fail "no kit xschemrc $rcfile"

# Parallel xschem starts race on creating ~/.xschem, so it is made here first.
mkdir -p "$HOME/.xschem" "$out_dir"
rm -f "$netlist"

# LVS NETLIST
# The kit's rc leaves lvs_netlist and top_is_subckt at 0, which comments out
# the .subckt line, and sends netlists to simulations/ unless -o is given.
# The kit's rc builds its paths from PDK, which the environment may set to another kit.
PDK=ihp-sg13g2 xschem -n -s -q -x \
  --rcfile "$rcfile" \
  --tcl 'set lvs_netlist 1; set top_is_subckt 1; set undo_type memory' \
  -o "$out_dir" \
  "$schematic" || fail "xschem exited with status $?"

# CHECK OUTPUT
[ -f "$netlist" ] || fail "$netlist was not written"
if grep -q 'IS MISSING' "$netlist"; then
  fail "missing symbol in $netlist"
fi
PYTHONPATH=$root${PYTHONPATH:+:$PYTHONPATH} "${PYTHON:-python3}" -m oscvsl.schematic "$cell" \
  --schematic "$schematic" --symbol "$symbol" --netlist "$netlist" \
  || fail "netlist check failed, $netlist removed"
echo "$netlist"
