#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# netlist.sh    xschem netlists of the cell schematic for LVS and benches
# ----------------------------------------------------------------------------

set -euo pipefail

here=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
root=$(cd "$here/../../.." && pwd)
out=$root/build/netlist
mkdir -p "$out" "$HOME/.xschem"

# xschem exits 1 without a netlist when HOME has no .xschem folder, and
# runs that start together can cut a netlist short unless undo stays in memory.
netlist() {
    local name=$1 settings=$2
    PDK=ihp-sg13g2 xschem -n -s -q -x \
        --rcfile "$PDK_ROOT/ihp-sg13g2/libs.tech/xschem/xschemrc" \
        --tcl "set undo_type memory; set top_is_subckt 1; $settings" \
        -o "$out" -N "$name" \
        "$here/bootstrap_switch.sch"

    grep -q '^\.subckt bootstrap_switch ' "$name" || {
        echo "netlist.sh: no .subckt bootstrap_switch in $out/$name" >&2
        exit 1
    }
}

cd "$out"

# ---- Magic's LVS and the benches -------------------------------------------
netlist bootstrap_switch.spice 'set lvs_ignore 1'

# ---- KLayout LVS with the isolboxes ----------------------------------------
# The kit's deck reads devices only as M, C and D lines and takes an X line
# for a subcircuit it cannot match, so this netlist uses the symbols' LVS form.
netlist bootstrap_switch_isolbox.spice 'set lvs_ignore 0; set lvs_netlist 1'
