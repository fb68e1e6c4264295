#!/usr/bin/env bash
# hand check: the bench's standby leakage (.op) against a long transient's mean supply power
set -euo pipefail
fail() { echo "op_transient.sh: $*" >&2; exit 1; }
[ $# -eq 1 ] || fail "usage: op_transient.sh WORKDIR"
here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
work=$1
template=$root/tests/cases/standby/transient.sp
recipe=$root/cells/prstk_aoi21_1/recipe.toml
rm -rf "$work"
mkdir -p "$work"

# read the standby vector
vector=$(awk -f "$root/benches/standby/recipe.awk" -v want=vector "$recipe")
inputs=$(awk -f "$root/benches/standby/recipe.awk" -v want=inputs "$recipe")
[ "$inputs" = "A1 A2 B1" ] || fail "$recipe: inputs $inputs, the deck drives A1 A2 B1"
level() { [ "${vector:$1:1}" = 1 ] && echo "{vdd}" || echo 0; }

status=0
for corner in tt_025C_1v80 ss_100C_1v60; do
    echo "=== $corner"
    folder=$work/$corner

    # take the bench's .op figure
    "$here/run_bench.sh" "$corner" "$folder/bench" >"$folder.figures"
    op=$(awk '$1 == "leak_sleep_pw" && $2 == "=" { print $3 }' "$folder.figures")
    [ -n "$op" ] || fail "$corner: the bench printed no leak_sleep_pw"
    vdd=$(sed -n 's/^\.param vdd=//p' "$folder/bench/header.spice")
    temp=$(sed -n 's/^\.temp //p' "$folder/bench/header.spice")

    # simulate the transient
    grep -qi '^\.subckt prstk_aoi21_1 A1 A2 B1 SLEEP VGND VNB VPB VPWR Y$' "$folder/bench/cells.spice" \
        || fail "prstk_aoi21_1's ports are not those the deck connects"
    sed -e "s|@HEADER@|$folder/bench/header.spice|" -e "s|@NETLIST@|$folder/bench/cells.spice|" \
        -e "s|@A1@|$(level 0)|" -e "s|@A2@|$(level 1)|" -e "s|@B1@|$(level 2)|" "$template" >"$folder/transient.sp"
    (cd "$folder" && SPICE_USERINIT_DIR=$folder/bench/init OMP_NUM_THREADS=1 ngspice -b transient.sp) \
        >"$folder/transient.log" 2>&1 || fail "$corner: ngspice failed (see $folder/transient.log)"
    awk -f "$root/benches/standby/log.awk" -v temp="$temp" "$folder/transient.log" || fail "$corner: the transient's log is not clean"

    # average the supply power
    tran=$(awk -v vdd="$vdd" '
        $1 ~ /^mean_/ && NF == 3 && $2 == "=" { value[$1] = $3; n++ }
        END {
            if (n != 5) exit 1
            if (value["mean_vy"] < 0.9 * vdd) exit 1
            printf "%.6g\n", -(value["mean_vvpwr"] * value["mean_ivpwr"] + value["mean_vvpb"] * value["mean_ivpb"]) * 1e12
        }' "$folder/transient.log") || fail "$corner: the transient's means are missing, or Y did not rest at 1"
    echo "$corner: .op $op pW, transient mean $tran pW"
    awk -f "$here/agree.awk" -v what="$corner leak_sleep_pw" -v measured="$op" -v reference="$tran" -v share=0.03 || status=1
done
exit $status
