#!/usr/bin/env bash
# hand check: each kit cell's simulated leakage against the kit's Liberty at the standby vector, tt
set -euo pipefail
fail() { echo "kit_liberty.sh: $*" >&2; exit 1; }
[ $# -eq 1 ] || fail "usage: kit_liberty.sh WORKDIR"
here=$(cd "$(dirname "$0")" && pwd)
work=$1
corner=tt_025C_1v80
rm -rf "$work"
mkdir -p "$work"

# The check is made at the standby vector, not at the kit's least state by ngspice (110, 0.2%
# below 000 at tt): there the kit's Liberty gives 2.709 pW against 0.227 pW simulated, and its
# figures for 110 and 111 match ngspice's for 111 and 110.
for pair in prstk_aoi21_1:sky130_fd_sc_hd__a21oi_1 prstk_maj3b_1:sky130_fd_sc_hd__maj3_1; do
    cell=${pair%%:*} kit=${pair#*:}
    echo "=== $corner, $kit beside $cell"
    BENCH_CELL=$cell BENCH_KIT=$kit "$here/run_bench.sh" "$corner" "$work/$cell" >"$work/$cell.figures"
    simulated=$(awk '$1 == "leak_kit_pw" && $2 == "=" { print $3 }' "$work/$cell.figures")
    liberty=$(awk '$1 == "lib_kit_same_pw" && $2 == "=" { print $3 }' "$work/$cell.figures")
    [ -n "$simulated" ] && [ -n "$liberty" ] || fail "the bench printed no leak_kit_pw or lib_kit_same_pw"
    echo "$corner: $kit at $cell's standby vector, ngspice $simulated pW, Liberty $liberty pW"
    awk -f "$here/agree.awk" -v what="$corner $kit leak_kit_pw" -v measured="$simulated" -v reference="$liberty" -v factor=2
done
