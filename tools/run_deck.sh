#!/usr/bin/env bash
# Run one block deck at one corner
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
deck=${1:?usage: tools/run_deck.sh DECK [CORNER] [FOLDER]}
corner=${2:-tt}
name=$(basename "$deck" .sp)
folder=${3:-$root/build/run/$name-$corner}

# Prepare the run folder
mkdir -p "$folder"
python3 "$root/tools/corner_header.py" "$corner" --spiceinit "$folder" ${WSCALE:+--wscale "$WSCALE"} > "$folder/header.spice"
: > "$folder/cells.spice"
for file in "$root"/analog/*.sp; do
    [ "$(basename "$file")" = pll.sp ] && continue
    cat "$file" >> "$folder/cells.spice"
done
cp "$deck" "$folder/deck.sp"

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
echo "run_deck: done"
