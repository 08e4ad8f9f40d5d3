#!/usr/bin/env bash
# Run one block deck at one corner
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)

list_decks() {
    echo "run_deck: block decks are:" >&2
    for file in "$root"/benches/blocks/*.sp; do
        echo "  $(basename "$file" .sp)" >&2
    done
}

# Check the arguments before anything is written
if [ $# -lt 1 ] || [ -z "$1" ]; then
    echo "usage: tools/run_deck.sh DECK [CORNER] [FOLDER]" >&2
    list_decks
    exit 2
fi
deck=$1
corner=${2:-tt}
[ -f "$deck" ] || deck=$root/benches/blocks/$(basename "$deck" .sp).sp
if [ ! -f "$deck" ]; then
    echo "run_deck: no deck $1" >&2
    list_decks
    exit 2
fi
if [ -z "${PDK_ROOT:-}" ] || [ ! -d "$PDK_ROOT/asap7" ]; then
    echo "run_deck: PDK_ROOT must point at a folder holding asap7" >&2
    exit 2
fi
name=$(basename "$deck" .sp)
folder=${3:-$root/build/run/$name-$corner}

# Prepare the run folder
mkdir -p "$folder"
# HEADER_ARGS may move the corner, e.g. HEADER_ARGS="--vdd 0.665 --temp -40"
python3 "$root/tools/corner_header.py" "$corner" --spiceinit "$folder" ${WSCALE:+--wscale "$WSCALE"} ${HEADER_ARGS:-} > "$folder/header.spice"
: > "$folder/cells.spice"
for file in "$root"/analog/*.sp; do
    [ "$(basename "$file")" = pll.sp ] && continue
    cat "$file" >> "$folder/cells.spice"
done
# A deck written for signoff has no includes, since signoff supplies the models and cells
if grep -q '^\.include header\.spice' "$deck"; then
    cp "$deck" "$folder/deck.sp"
else
    { head -n 1 "$deck"; echo ".include header.spice"; echo ".include cells.spice"; tail -n +2 "$deck"; } > "$folder/deck.sp"
fi

# Simulate
echo "run_deck: $name at $corner in $folder"
cd "$folder"
SPICE_USERINIT_DIR=$folder ngspice -b deck.sp > run.log 2>&1 || { tail -20 run.log; echo "run_deck: ngspice failed"; exit 1; }

# Check the log, since an aborted run can exit with 0
if grep -Eiq '^(error|fatal)|simulation\(s\) aborted|timestep too small|no such vector|failed!' run.log; then
    grep -Ei '^(error|fatal)|aborted|timestep too small|no such vector|failed!' run.log | head -5
    echo "run_deck: errors in $folder/run.log"
    exit 1
fi
grep -E '^[A-Za-z_][A-Za-z0-9_]* *= ' run.log || true

# Hold the deck to its own pass conditions
checks=$(grep -Ec '^check_[A-Za-z0-9_]* *= *[-+0-9.eE]+ *$' run.log || true)
if [ "$checks" -eq 0 ]; then
    echo "run_deck: $name prints no check_ line, so nothing was judged"
    exit 1
fi
missed=$(grep -E '^check_[A-Za-z0-9_]* *= *' run.log | awk -F= '{ value = $2 + 0; if (value != 1) print $1 }' | tr -d ' ')
if [ -n "$missed" ]; then
    echo "run_deck: $name missed $(echo "$missed" | tr '\n' ' ')"
    exit 1
fi
echo "run_deck: $name met all $checks check(s)"
