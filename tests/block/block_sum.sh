#!/usr/bin/env bash
# hand check: prstk-ivc's standby sum of a two-cell chain against ngspice on the chain
set -euo pipefail
fail() { echo "block_sum.sh: $*" >&2; exit 1; }
[ $# -eq 1 ] || fail "usage: block_sum.sh WORKDIR"
here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
work=$1
cell=prstk_pri2_1
python=${PYTHON_EXE:-python3}
ivc=$root/build/tools/prstk-ivc
netlist=$root/build/extracted/$cell.spice
chain=$root/tests/cases/block/chain_pri2.json
limits=$root/signoff/prstk.limits.toml
corners="tt_025C_1v80 ss_100C_1v60"
for file in "$ivc" "$netlist" "$chain" "$limits"; do
    [ -f "$file" ] || fail "$file: no such file; make builds it"
done
for corner in $corners; do
    [ -f "$root/build/char/$corner/$cell.json" ] || fail "build/char/$corner/$cell.json: no such file; make char builds it"
done
[ -n "${PDK_ROOT:-}" ] || fail "PDK_ROOT is not set"
grep -qi "^\.subckt $cell REQ BLKI SLEEP VGND VNB VPB VPWR BLKO GNT$" "$netlist" \
    || fail "$netlist: $cell's ports are not those the deck connects"
rm -rf "$work"
mkdir -p "$work/init"
printf 'set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\nset numdgt=10\n' >"$work/init/.spiceinit"

# search the chain's vector and sum its cells' tables
echo "block_sum.sh: prstk-ivc on $chain"
(cd "$root" && "$ivc" vector --netlist "$chain" --top chain --recipes cells --tables build/char \
    $(printf -- '--corner %s ' $corners) --report "$work/ivc.json") | tee "$work/ivc.txt"
read -r vector < <($python -c 'import json, sys; print(json.load(open(sys.argv[1]))["vector"])' "$work/ivc.json") \
    || fail "$work/ivc.json has no vector"
[ "$vector" = 001 ] || fail "prstk-ivc chose REQ[0] REQ[1] BLKI = $vector; the chain holds 01 in each cell only at 001"

status=0
for corner in $corners; do
    echo "=== $corner"
    sum=$($python -c 'import json, sys; print(json.load(open(sys.argv[1]))["corners"][sys.argv[2]]["total_pw"])' \
        "$work/ivc.json" "$corner") || fail "$work/ivc.json has no total at $corner"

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

    # simulate the chain asleep at the vector, one supply for both cells
    deck=$work/$corner.sp
    cat >"$deck" <<DECK
* two $cell chained BLKO to BLKI, asleep at REQ = 0 and the first BLKI = 1, $corner
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice $process
.option $options
.temp $temp
.include $netlist
vvpwr vpwr 0 $vdd
vvpb vpb 0 $vdd
vvgnd vgnd 0 0
vvnb vnb 0 0
vsleep sleep 0 $vdd
vreq0 req0 0 0
vreq1 req1 0 0
vblki blki 0 $vdd
xfirst req0 blki sleep vgnd vnb vpb vpwr middle gnt0 $cell
xsecond req1 middle sleep vgnd vnb vpb vpwr blko gnt1 $cell
.control
op
let chain_pw = -$vdd * (i(vvpwr) + i(vvpb)) * 1e12
print chain_pw v(middle) v(blko) v(gnt0) v(gnt1)
.endc
.end
DECK
    (cd "$work" && SPICE_USERINIT_DIR=$work/init OMP_NUM_THREADS=1 ngspice -b "$deck") >"$work/$corner.log" 2>&1 \
        || fail "$corner: ngspice failed (see $work/$corner.log)"
    read -r direct middle blko gnt0 gnt1 < <(awk '
        $2 == "=" { value[$1] = $3 }
        END {
            if (!("chain_pw" in value && "v(middle)" in value && "v(blko)" in value && "v(gnt0)" in value && "v(gnt1)" in value)) exit 1
            print value["chain_pw"], value["v(middle)"], value["v(blko)"], value["v(gnt0)"], value["v(gnt1)"]
        }' "$work/$corner.log") || fail "$corner: the run printed no chain_pw and levels (see $work/$corner.log)"
    echo "$corner: BLKO $middle V and $blko V, GNT $gnt0 V and $gnt1 V"
    awk -v vdd="$vdd" -v a="$middle" -v b="$blko" -v c="$gnt0" -v d="$gnt1" \
        'BEGIN { exit !(a > 0.9 * vdd && b > 0.9 * vdd && c < 0.1 * vdd && d < 0.1 * vdd) }' \
        || fail "$corner: the chain does not rest with each BLKO at 1 and each GNT at 0"
    echo "$corner: prstk-ivc's sum $sum pW, the chain by ngspice $direct pW"
    awk -f "$root/tests/standby/agree.awk" -v what="$corner chain of two $cell" -v measured="$sum" \
        -v reference="$direct" -v share=0.05 || status=1
done
exit $status
