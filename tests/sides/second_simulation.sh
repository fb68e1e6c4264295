#!/usr/bin/env bash
# second simulation: prstk-char sides at the middle of the grid gives back each side state's
# delay and transition from prstk-char measure's search deck, and the tables' slowest, for every
# arc of several side states of prstk_aoi21_1, prstk_maj3b_1 and prstk_ha_1, at both corners
set -euo pipefail
fail() { echo "second_simulation.sh: $*" >&2; exit 1; }
[ $# -eq 1 ] || fail "usage: second_simulation.sh FOLDER"
folder=$1
rm -rf "$folder"
mkdir -p "$folder"
cells=(prstk_aoi21_1 prstk_maj3b_1 prstk_ha_1)

for corner in tt_025C_1v80 ss_100C_1v60; do
    # list the middle point of every arc that the search deck ran
    for cell in "${cells[@]}"; do
        json=build/char/$corner/$cell.json
        [ -f "$json" ] || fail "$json: no such file; make char writes it"
    done
    python3 - "$corner" "$folder" "${cells[@]}" <<'PYTHON' || fail "the characterisation files of $corner cannot be read"
import json, sys
corner, folder, cells = sys.argv[1], sys.argv[2], sys.argv[3:]
points, expected = [], []
for cell in cells:
    doc = json.load(open(f"build/char/{corner}/{cell}.json"))
    for arc in doc["arcs"]:
        search = arc.get("search")
        if not search:
            continue
        edge = arc["edge"]
        points.append(f'{cell} {arc["related"]} {arc["output"]} {edge} {search["slew_ns"]} {search["load_pf"]}')
        expected.append([(s["delay_ns"], s["transition_ns"]) for s in search["states"]] +
                        [(search["table_delay_ns"], search["table_transition_ns"])])
with open(f"{folder}/{corner}.points", "w") as f:
    f.write("\n".join(points) + "\n")
with open(f"{folder}/{corner}.expected", "w") as f:
    json.dump(expected, f)
PYTHON
    count=$(wc -l <"$folder/$corner.points")
    echo "second_simulation.sh: $corner, $count arcs of several side states" >&2
    cat build/extracted/prstk_aoi21_1.spice build/extracted/prstk_maj3b_1.spice build/extracted/prstk_ha_1.spice \
        >"$folder/$corner.cells.spice"

    # time every side state at each arc's middle point
    build/tools/prstk-char sides --points "$folder/$corner.points" --corner "$corner" --netlist "$folder/$corner.cells.spice" \
        --liberty "build/lib/prstk_$corner.lib" --out "$folder/$corner" --jobs 1 >"$folder/$corner.txt"

    # each side state within 5% or 2 ps of the search deck, and the slowest within them of the table
    python3 - "$corner" "$folder" <<'PYTHON' || fail "$corner: the bench and the characterisation disagree"
import json, re, sys
corner, folder = sys.argv[1], sys.argv[2]
expected = json.load(open(f"{folder}/{corner}.expected"))
values = dict(re.findall(r"^(\S+) = (\S+)$", open(f"{folder}/{corner}.txt").read(), re.M))
bad = 0
for n, states in enumerate(expected, start=1):
    *each, table = states
    pairs = [(f"p{n}_s{k}_delay_ps", d) for k, (d, _) in enumerate(each, start=1)]
    pairs += [(f"p{n}_s{k}_transition_ps", t) for k, (_, t) in enumerate(each, start=1)]
    pairs += [(f"p{n}_table_delay_ps", table[0]), (f"p{n}_table_transition_ps", table[1])]
    for name, ns in pairs:
        if name not in values:
            print(f"{corner}: no {name}")
            bad += 1
            continue
        ps = float(values[name])
        allowed = max(0.05 * ns * 1e3, 2.0)
        print(f"{corner} {name} = {ps:.6g} ps against {ns * 1e3:.6g} ps")
        if abs(ps - ns * 1e3) > allowed:
            bad += 1
    for kind in ("delay", "transition"):
        if float(values[f"p{n}_{kind}_error"]) > 1:
            print(f"{corner}: p{n} {kind} past 5% or 2 ps of its table")
            bad += 1
sys.exit(1 if bad else 0)
PYTHON
done
echo "second_simulation.sh: every side state and table entry agrees at both corners"
