#!/usr/bin/env bash
# second simulation: the kit pair's figures of prstk_pri2_1 against each kit cell alone
set -euo pipefail
fail() { echo "kit_sum.sh: $*" >&2; exit 1; }
[ $# -eq 1 ] || fail "usage: kit_sum.sh WORKDIR"
here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
work=$1
cell=prstk_pri2_1
and2b=sky130_fd_sc_hd__and2b_1
or2=sky130_fd_sc_hd__or2_1
rm -rf "$work"
mkdir -p "$work"

# The pins are written out here, apart from the bench's map: and2b_1 takes A_N from BLKI and
# B from REQ, or2_1 takes A from REQ and B from BLKI. Each vector is REQ BLKI.
and2b_levels() { echo "A_N=${1:1:1} B=${1:0:1}"; }
or2_levels() { echo "A=${1:0:1} B=${1:1:1}"; }

# write a deck of one kit cell alone at the four vectors
alone_deck() {
    local kit=$1 levels=$2 folder=$3 bits pin value ports nets port
    ports=$(awk -v cell="$kit" 'tolower($1) == ".subckt" && tolower($2) == tolower(cell) { $1 = ""; $2 = ""; print; exit }' \
        "$folder/bench/cells.spice")
    [ -n "$ports" ] || fail "$folder/bench/cells.spice holds no .subckt $kit"
    {
        echo "* $kit alone at REQ BLKI = 00 01 10 11"
        echo ".include \"$folder/bench/header.spice\""
        echo ".include \"$folder/bench/cells.spice\""
        for bits in 00 01 10 11; do
            nets=""
            for port in $ports; do
                nets="$nets v${bits}_$port"
                value=""
                case $port in
                    VPWR | VPB) value="{vdd}" ;;
                    VGND | VNB) value=0 ;;
                    X) continue ;;
                esac
                for pin in $($levels "$bits"); do
                    [ "${pin%%=*}" = "$port" ] && { [ "${pin#*=}" = 1 ] && value="{vdd}" || value=0; }
                done
                [ -n "$value" ] || fail "$kit: port $port has no level"
                echo "vv${bits}_$port v${bits}_$port 0 $value"
            done
            echo "x$bits$nets $kit"
        done
        echo ".control"
        echo "op"
        for bits in 00 01 10 11; do
            for supply in vpwr vpb; do
                echo "let alone${bits}_v$supply = v(v${bits}_$supply)"
                echo "print alone${bits}_v$supply"
                echo "let alone${bits}_i$supply = i(vv${bits}_$supply)"
                echo "print alone${bits}_i$supply"
            done
        done
        echo ".endc"
        echo ".end"
    } >"$folder/$kit.sp"
}

# read a kit cell's power at each vector from its log
alone_power() {
    awk -v vdd="$2" '
        { sub(/\r$/, "") }
        $2 != "=" || NF != 3 || $1 !~ /^alone[01][01]_[vi]vp/ { next }
        { bits = substr($1, 6, 2); quantity = substr($1, 9) }
        quantity == "vvpwr" { vpwr[bits] = $3 }
        quantity == "ivpwr" { ipwr[bits] = $3 }
        quantity == "vvpb" { vpb[bits] = $3 }
        quantity == "ivpb" { ipb[bits] = $3 }
        END {
            n = split("00 01 10 11", list, " ")
            for (k = 1; k <= n; k++) {
                b = list[k]
                if (!(b in vpwr) || !(b in ipwr) || !(b in vpb) || !(b in ipb)) exit 1
                if (vpwr[b] - vdd > 1e-6 || vdd - vpwr[b] > 1e-6) exit 1
                printf "%s %.9g\n", b, -(vpwr[b] * ipwr[b] + vpb[b] * ipb[b]) * 1e12
            }
        }' "$1"
}

status=0
for corner in tt_025C_1v80 ss_100C_1v60; do
    echo "=== $corner"
    folder=$work/$corner
    mkdir -p "$folder"

    # run the bench with the pair
    BENCH_CELL=$cell BENCH_KIT="$and2b:A_N=BLKI,B=REQ,X=GNT $or2:A=REQ,B=BLKI,X=BLKO" \
        "$here/run_bench.sh" "$corner" "$folder/bench" >"$folder/bench.figures"
    vdd=$(sed -n 's/^\.param vdd=//p' "$folder/bench/header.spice")
    temp=$(sed -n 's/^\.temp //p' "$folder/bench/header.spice")

    # simulate each kit cell alone
    for kit in $and2b $or2; do
        alone_deck "$kit" "$([ $kit = $and2b ] && echo and2b_levels || echo or2_levels)" "$folder"
        (cd "$folder" && SPICE_USERINIT_DIR=$folder/bench/init OMP_NUM_THREADS=1 ngspice -b "$kit.sp") >"$folder/$kit.log" 2>&1 \
            || fail "$corner: ngspice failed on $kit alone (see $folder/$kit.log)"
        awk -f "$root/benches/standby/log.awk" -v temp="$temp" "$folder/$kit.log" || fail "$corner: the log of $kit alone is not clean"
        alone_power "$folder/$kit.log" "$vdd" >"$folder/$kit.pw" || fail "$corner: the prints of $kit alone are missing or off VDD"
    done

    # each vector's bench figure against the sum
    for bits in 00 01 10 11; do
        bench=$(awk -v name="leak_kit_${bits}_pw" '$1 == name && $2 == "=" { print $3 }' "$folder/bench.figures")
        [ -n "$bench" ] || fail "$corner: the bench printed no leak_kit_${bits}_pw"
        sum=$(awk -v bits="$bits" '$1 == bits { s += $2 } END { printf "%.9g", s }' "$folder/$and2b.pw" "$folder/$or2.pw")
        echo "$corner: REQ BLKI = $bits, bench $bench pW, and2b_1 alone $(awk -v b="$bits" '$1 == b { print $2 }' "$folder/$and2b.pw") pW + or2_1 alone $(awk -v b="$bits" '$1 == b { print $2 }' "$folder/$or2.pw") pW = $sum pW"
        awk -f "$here/agree.awk" -v what="$corner leak_kit_${bits}_pw" -v measured="$bench" -v reference="$sum" -v share=0.001 || status=1
    done
done
exit $status
