#!/bin/sh
# Netlist test cells with xschem

set -u

here=$(cd "$(dirname "$0")" && pwd)
root=$(dirname "$here")
out=$root/build/netlist
: "${PDK_ROOT:=/opt/pdk}"
export PDK_ROOT

if [ "${1:-}" = "-o" ] && [ $# -ge 2 ]; then
    out=$2
    shift 2
fi
if [ $# -eq 0 ]; then
    echo "usage: $0 [-o FOLDER] CELL|SHEET.sch... (writes FOLDER/CELL.spice from xschem/CELL.sch; FOLDER is build/netlist unless given)" >&2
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

# List primitive instances whose dummies value does not fit their schematic.
# With dummies = 0 the dummy device gets mult = 0, which stops ngspice, so such
# an instance must use the no_dummies variant, and only it.
dummies_mismatch() {
    awk '
        function take(card,    n, i, k, word, cell, count) {
            gsub(/'"'"'[^'"'"']*'"'"'/, "", card)
            gsub(/\{[^}]*\}/, "", card)
            n = split(card, word, /[ \t]+/)
            if (tolower(word[1]) !~ /^x/) return
            for (i = n; i > 1 && index(word[i], "=") > 0; i--) {}
            cell = tolower(word[i])
            count = ""
            for (k = i + 1; k <= n; k++)
                if (tolower(word[k]) ~ /^dummies=/) count = substr(word[k], 9)
            if (cell ~ /^(current_mirror|differential_pair)_[np]$/ && count ~ /^[0.]+$/ && count + 0 == 0)
                printf "%s sets dummies=%s on %s, whose dummy device then has mult=0; give %s schematic=%s_no_dummies.sch\n", word[1], count, cell, word[1], cell
            if (cell ~ /^(current_mirror|differential_pair)_[np]_no_dummies$/ && !(count ~ /^[0.]+$/ && count + 0 == 0))
                printf "%s uses %s, which has no dummy device, with dummies=%s\n", word[1], cell, (count == "" ? "unset" : count)
        }
        /^\+/ { card = card " " substr($0, 2); next }
        { take(card); card = $0 }
        END { take(card) }' "$1"
}

status=0
for cell in "$@"; do
    case $cell in
        *.sch) sheet=$cell; cell=$(basename "$cell" .sch) ;;
        *) sheet=$here/$cell.sch ;;
    esac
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
    mismatch=$(dummies_mismatch "$netlist")
    if [ -n "$mismatch" ]; then
        echo "$mismatch" >>"$state/log"
        fail "$cell.spice has a dummies value that its primitive's schematic can't take"
        continue
    fi
    mv "$netlist" "$out/$cell.spice"
    echo "netlist: wrote $out/$cell.spice ($opened subcircuits)"
done
exit $status
