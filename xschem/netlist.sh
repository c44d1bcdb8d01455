#!/usr/bin/env bash
# Netlist the xschem schematics in batch

set -euo pipefail
cd "$(dirname "$0")/.."

if [ -z "${PDK_ROOT:-}" ]; then
    echo "netlist: PDK_ROOT is not set" >&2
    exit 1
fi
if ! command -v xschem >/dev/null; then
    echo "netlist: xschem is not on the PATH" >&2
    exit 1
fi

# Make the folders, xschem's own included
# xschem in batch mode fails to start without $HOME/.xschem.
mkdir -p "$HOME/.xschem" build/netlist build/benches build/log

# Netlist one schematic and check what xschem wrote
# xschem exits 0 on a missing symbol and writes a comment in its place, so
# the netlist itself is searched for that comment.
netlist() {
    local schematic=$1 folder=$2 settings=$3 required_line=$4
    local name
    name=$(basename "$schematic" .sch)
    local output=$folder/$name.spice
    local log=build/log/xschem_$name.log
    echo "netlist: $schematic -> $output"
    rm -f "$output"
    if ! xschem -n -s -q -x --rcfile xschem/xschemrc \
            --tcl "set undo_type memory; $settings" \
            -o "$folder" -N "$name.spice" "$schematic" >"$log" 2>&1; then
        echo "netlist: xschem failed on $schematic, its output follows" >&2
        cat "$log" >&2
        return 1
    fi
    if [ ! -s "$output" ]; then
        echo "netlist: xschem did not write $output, its output follows" >&2
        cat "$log" >&2
        return 1
    fi
    if grep -n "IS MISSING" "$output" >&2; then
        echo "netlist: $output refers to a symbol that xschem did not find" >&2
        return 1
    fi
    if grep -in "error" "$log" >&2; then
        echo "netlist: xschem reported an error on $schematic" >&2
        return 1
    fi
    if ! grep -qx -- "$required_line" "$output"; then
        echo "netlist: $output lacks the line '$required_line'" >&2
        return 1
    fi
}

# Cells, each the top-level subcircuit of its schematic
netlist xschem/matched_inverter.sch build/netlist \
    "set lvs_netlist 1; set top_is_subckt 1" \
    ".subckt matched_inverter a y vdd vss vpw vnw"
netlist xschem/nauta_ota.sch build/netlist \
    "set lvs_netlist 1; set top_is_subckt 1" \
    ".subckt nauta_ota inp inn outp outn vdd vss vpw vnw vpwx vnwx"

# Testbenches, plain decks ending in .end
netlist xschem/vsp.sch build/benches \
    "set lvs_netlist 0; set top_is_subckt 0" \
    ".end"
netlist xschem/op.sch build/benches \
    "set lvs_netlist 0; set top_is_subckt 0" \
    ".end"

echo "netlist: done"
