#!/usr/bin/env bash
# Netlists one xschem leaf cell into build/cells/CELL.spice as a .subckt, and fails when xschem
# could not resolve a symbol (an instance then has no nodes) or wrote no subcircuit.
set -euo pipefail
sch=$1
out=$2
: "${PDK_ROOT:?PDK_ROOT is not set}"
export PDK=ihp-sg13g2
cell=$(basename "$sch" .sch)
dir=$(dirname "$out")
mkdir -p "$dir" "${HOME:-/tmp}/.xschem"
rc=$PDK_ROOT/ihp-sg13g2/libs.tech/xschem/xschemrc
[ -f "$rc" ] || { echo "netlist: no xschemrc at $rc" >&2; exit 1; }
log=$dir/$cell.xschem.log
xschem -n -s -q -x --rcfile "$rc" --tcl 'set top_is_subckt 1; set undo_type memory' \
  -o "$(cd "$dir" && pwd)" -N "$cell.spice" "$sch" >"$log" 2>&1 || { cat "$log" >&2; exit 1; }
grep -q "^\.subckt $cell " "$out" || { echo "netlist: $out has no .subckt $cell" >&2; exit 1; }
# a device line whose model follows its name directly lost its nodes (symbol not found)
if grep -E -i '^X\S+\s+(sg13_|rppd|cap_cmim)' "$out"; then
  echo "netlist: $out has devices without nodes: a symbol was not found" >&2; exit 1
fi
if grep -i -E 'not found|error' "$log"; then echo "netlist: xschem reported errors ($log)" >&2; exit 1; fi
exit 0
