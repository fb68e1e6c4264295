#!/usr/bin/env bash
# run the standby bench at one corner outside signoff, on netlists from build/extracted
# (BENCH_CELL names the cell and BENCH_KIT its kit side, the bench's arguments after the cell;
# prstk_aoi21_1 and sky130_fd_sc_hd__a21oi_1 unless set)
set -euo pipefail
fail() { echo "run_bench.sh: $*" >&2; exit 1; }
[ $# -ge 2 ] || fail "usage: run_bench.sh CORNER FOLDER [NETLIST ...]"
corner=$1 folder=$2
shift 2
here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
limits=$root/signoff/prstk.limits.toml
cell=${BENCH_CELL:-prstk_aoi21_1}
read -r -a kits <<<"${BENCH_KIT:-sky130_fd_sc_hd__a21oi_1}"
netlists=("$@")
if [ ${#netlists[@]} -eq 0 ]; then
    netlists=("$root/build/extracted/$cell.spice")
    for kit in "${kits[@]}"; do netlists+=("$root/build/extracted/${kit%%:*}.spice"); done
fi
for file in "${netlists[@]}"; do
    [ -f "$file" ] || fail "$file: no such file; make builds it (signoff extract)"
done
[ -n "${PDK_ROOT:-}" ] || fail "PDK_ROOT is not set"

# read the corner and options
read -r process vdd temp options < <(awk -v want="$corner" '
    function text(s) { sub(/^[^=]*=[ \t]*/, "", s); gsub(/"/, "", s); return s }
    /^\[/ { section = $0; if (section == "[[corner]]") name = "" }
    section == "[[corner]]" && $1 == "name" { name = text($0) }
    section == "[[corner]]" && name == want && $1 == "process" { process = text($0) }
    section == "[[corner]]" && name == want && $1 == "vdd" { vdd = text($0) }
    section == "[[corner]]" && name == want && $1 == "temp" { temp = text($0) }
    section == "[spice]" && $1 == "options" { options = text($0) }
    END { if (process == "" || vdd == "" || temp == "" || options == "") exit 1; print process, vdd, temp, options }
' "$limits") || fail "$limits: no whole corner $corner with [spice] options"

# write header, start-up file and netlist
rm -rf "$folder"
mkdir -p "$folder/init"
printf '* %s\n.lib %s/sky130A/libs.tech/combined/sky130.lib.spice %s\n.option %s\n.temp %s\n.param vdd=%s\n' \
    "$corner" "$PDK_ROOT" "$process" "$options" "$temp" "$vdd" >"$folder/header.spice"
printf 'set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\nset numdgt=10\n' >"$folder/init/.spiceinit"
cat "${netlists[@]}" >"$folder/cells.spice"

echo "run_bench.sh: the standby bench at $corner in $folder" >&2
cd "$root"
SPICE_USERINIT_DIR=$folder/init SIGNOFF_CORNER=$corner SIGNOFF_PROCESS=$process SIGNOFF_VDD=$vdd \
    SIGNOFF_TEMP=$temp SIGNOFF_DIR=$folder SIGNOFF_HEADER=$folder/header.spice SIGNOFF_NETLIST=$folder/cells.spice \
    benches/standby/standby.sh "$cell" "${kits[@]}"
