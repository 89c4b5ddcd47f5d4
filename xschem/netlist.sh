#!/bin/sh
# Netlist test cells with xschem

set -u

here=$(cd "$(dirname "$0")" && pwd)
root=$(dirname "$here")
out=$root/build/netlist
: "${PDK_ROOT:=/opt/pdk}"
export PDK_ROOT

if [ $# -eq 0 ]; then
    echo "usage: $0 CELL... (writes build/netlist/CELL.spice from xschem/CELL.sch)" >&2
    exit 2
fi
if [ ! -f "$PDK_ROOT/sky130A/libs.tech/xschem/xschemrc" ]; then
    echo "netlist: no sky130A xschem set-up under PDK_ROOT=$PDK_ROOT" >&2
    exit 1
fi
if ! command -v xschem >/dev/null; then
    echo "netlist: xschem is not on PATH" >&2
    exit 1
fi
mkdir -p "$out"

# Give xschem a settings folder of its own, because a HOME without .xschem
# can make it exit 1 with no netlist.
state=$(mktemp -d)
trap 'rm -rf "$state"' EXIT
mkdir -p "$state/.xschem"

fail() {
    echo "netlist: $1" >&2
    cat "$state/log" >&2
    status=1
}

# Retry a failed run after a pause, because xschem names its folders in /tmp
# from a small random pool and removes them on exit, so runs started together
# can exit 1 or cut a hierarchical netlist short.
run_xschem() {
    local attempt code
    for attempt in 1 2 3; do
        rm -f "$state/$2"
        HOME=$state xschem -n -s -q -x --rcfile "$here/xschemrc" \
            --tcl 'set undo_type memory' --tcl 'set top_is_subckt 1' \
            -o "$state" -N "$2" "$1" >"$state/log" 2>&1
        code=$?
        [ $code -eq 0 ] && return 0
        echo "netlist: xschem exited $code (attempt $attempt of 3)"
        sleep $((attempt + $$ % 3))
    done
    return 1
}

# List the subcircuits that X lines use and no .subckt defines, kit devices apart
undefined_cells() {
    awk '
        function take(card,    n, i, word) {
            # Drop quoted and braced values first, since they may hold spaces
            gsub(/'"'"'[^'"'"']*'"'"'/, "", card)
            gsub(/\{[^}]*\}/, "", card)
            n = split(tolower(card), word, /[ \t]+/)
            if (word[1] ~ /^\.subckt$/) defined[word[2]] = 1
            if (word[1] !~ /^x/) return
            for (i = n; i > 1 && index(word[i], "=") > 0; i--) {}
            used[word[i]] = 1
        }
        /^\+/ { card = card " " substr($0, 2); next }
        { take(card); card = $0 }
        END {
            take(card)
            for (name in used)
                if (!(name in defined) && name !~ /^sky130_fd_pr__/) printf "%s ", name
        }' "$1"
}

status=0
for cell in "$@"; do
    sheet=$here/$cell.sch
    netlist=$state/$cell.spice
    echo "netlist: $cell"
    : >"$state/log"
    rm -f "$out/$cell.spice"
    if [ ! -f "$sheet" ]; then
        fail "$sheet not found"
        continue
    fi

    # Write the full form, with the top level as a .subckt and mult on every device
    if ! run_xschem "$sheet" "$cell.spice"; then
        fail "xschem failed on $cell"
        continue
    fi

    # Check the cell, its symbols and every subcircuit it uses
    if ! grep -qi "^\.subckt $cell " "$netlist" 2>/dev/null; then
        fail "xschem wrote no .subckt $cell"
        continue
    fi
    if grep -q 'IS MISSING' "$netlist"; then
        grep 'IS MISSING' "$netlist" >>"$state/log"
        fail "$cell uses a symbol that xschem did not find"
        continue
    fi
    opened=$(grep -ci '^\.subckt ' "$netlist")
    closed=$(grep -ci '^\.ends' "$netlist")
    if [ "$opened" -ne "$closed" ]; then
        fail "$cell.spice has $opened .subckt and $closed .ends"
        continue
    fi
    undefined=$(undefined_cells "$netlist")
    if [ -n "$undefined" ]; then
        fail "$cell.spice uses undefined subcircuits: $undefined"
        continue
    fi
    mv "$netlist" "$out/$cell.spice"
    echo "netlist: wrote build/netlist/$cell.spice ($opened subcircuits)"
done
exit $status
