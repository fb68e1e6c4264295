#!/usr/bin/env bash
# second simulation: prstk-char loaded, with COUT at the characteriser's own load, gives back
# prstk_ha_1's SUM tables at both corners
set -euo pipefail
fail() { echo "second_simulation.sh: $*" >&2; exit 1; }
[ $# -eq 1 ] || fail "usage: second_simulation.sh FOLDER"
folder=$1
rm -rf "$folder"
mkdir -p "$folder"

for corner in tt_025C_1v80 ss_100C_1v60; do
    json=build/char/$corner/prstk_ha_1.json
    [ -f "$json" ] || fail "$json: no such file; make char writes it"

    # read the load that the characteriser put on COUT
    load=$(python3 -c 'import json, sys; print(json.load(open(sys.argv[1]))["other_outputs_load_pf"])' "$json") \
        || fail "$json: no other_outputs_load_pf"
    echo "second_simulation.sh: $corner, COUT at $load pF" >&2

    # time SUM's arcs at that load
    build/tools/prstk-char loaded --cell prstk_ha_1 --output SUM --loaded COUT --corner "$corner" \
        --netlist build/extracted/prstk_ha_1.spice --liberty "build/lib/prstk_$corner.lib" --load "$load" \
        --out "$folder/$corner" --jobs 1 >"$folder/$corner.txt"

    # every arc within 5% or 2 ps of its table, delay and transition
    awk -v corner="$corner" '
        / = / && $1 ~ /_given1_(delay|transition)_error$/ {
            seen++
            printf "%s %s = %s\n", corner, $1, $3
            if ($3 + 0 > 1) bad++
        }
        END {
            if (seen != 8) { printf "%s: %d error figures, not 8\n", corner, seen; exit 1 }
            if (bad) { printf "%s: %d of them past 5%% or 2 ps\n", corner, bad; exit 1 }
        }
    ' "$folder/$corner.txt"
done
echo "second_simulation.sh: every SUM arc gives back its table at both corners"
