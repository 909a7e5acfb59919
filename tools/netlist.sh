#!/usr/bin/env bash
# Netlists one xschem schematic: tools/netlist.sh RCFILE OUTDIR SCHEMATIC
# writes OUTDIR/NAME.spice (NAME the schematic's). Fails (exit 1, no netlist) when
# xschem fails, writes nothing, or writes a line "?": what a symbol's spice_sym_def
# gives when it finds no NAME.spice beside the symbol.
set -u
[ $# -eq 3 ] || { echo "usage: tools/netlist.sh RCFILE OUTDIR SCHEMATIC" >&2; exit 2; }
rc=$1; out=$2; sch=$3
[ -f "$sch" ] || { echo "netlist: $sch: no such schematic" >&2; exit 1; }
[ -f "$rc" ] || { echo "netlist: $rc: no such xschemrc" >&2; exit 1; }
name=$(basename "$sch" .sch)
net="$out/$name.spice"
# xschem exits 1 with no netlist when HOME has no .xschem folder: make one first.
mkdir -p "$out" "${HOME:?}/.xschem"
rm -f "$net"
xschem -n -s -q -x --rcfile "$rc" -o "$out" -N "$name.spice" "$sch" || {
  echo "netlist: xschem failed on $sch" >&2; rm -f "$net"; exit 1; }
[ -s "$net" ] || { echo "netlist: xschem wrote no $net" >&2; exit 1; }
if grep -qx '?' "$net"; then
  echo "netlist: $net: a placed symbol's subcircuit file (spice_sym_def) was not found" >&2
  rm -f "$net"; exit 1
fi
exit 0
