#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# netlist.sh    xschem netlist of the cell schematic for LVS and benches
# ----------------------------------------------------------------------------

set -euo pipefail

here=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
root=$(cd "$here/../../.." && pwd)
out=$root/build/netlist
mkdir -p "$out" "$HOME/.xschem"

# xschem exits 1 without a netlist when HOME has no .xschem folder, and
# runs that start together can cut a netlist short unless undo stays in memory.
cd "$out"
PDK=ihp-sg13g2 xschem -n -s -q -x \
    --rcfile "$PDK_ROOT/ihp-sg13g2/libs.tech/xschem/xschemrc" \
    --tcl 'set undo_type memory; set top_is_subckt 1; set lvs_ignore 1' \
    -o "$out" -N bootstrap_switch.spice \
    "$here/bootstrap_switch.sch"

grep -q '^\.subckt bootstrap_switch ' bootstrap_switch.spice || {
    echo "netlist.sh: no .subckt bootstrap_switch in $out/bootstrap_switch.spice" >&2
    exit 1
}
