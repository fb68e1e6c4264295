#!/usr/bin/env bash
# tests/pinaccess/test_check.sh WORKDIR: the pin-access check passes a clean run and fails each broken one
set -u
fail() { echo "test_check.sh: $*" >&2; exit 1; }
[ $# -eq 1 ] || fail "usage: test_check.sh WORKDIR"
here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
cases=$root/tests/cases/pinaccess
check=$root/block/pinaccess/check.py
lef=$root/lef/prstk_aoi21_1.lef
clean=$cases/clean.out
work=$1
for file in "$clean" "$cases/no_access_point.out" "$lef"; do
    [ -f "$file" ] || fail "$file: no such file"
done
rm -rf "$work"
mkdir -p "$work"
wrong=0

# write the other inputs of a run, and a LEF with one more signal pin
echo 0 >"$work/zero.status"
echo 1 >"$work/one.status"
echo zero >"$work/garbled.status"
: >"$work/clean.drc"
printf 'violation type: Short\n\tsrcs: net:net_SLEEP\n\tbbox = (7.0600, 6.9100) - (7.1250, 7.0400) on Layer met1\n' \
    >"$work/one_marker.drc"
printf 'violation type: Short\n\tsources net_SLEEP\n' >"$work/garbled.drc"
sed 's/^  PIN VGND$/  PIN C1\n    DIRECTION INPUT ;\n    USE SIGNAL ;\n  END C1\n  PIN VGND/' "$lef" >"$work/extra_pin.lef"
grep -q '^  PIN C1$' "$work/extra_pin.lef" || fail "the LEF with pin C1 was not made"

# copy the clean log with one edit, and make sure the edit took
variant() {
    local name=$1 edit=$2 made=$3
    sed "$edit" "$clean" >"$work/$name.out"
    grep -qF -- "$made" "$work/$name.out" || fail "$name.out was not made"
}
variant violations_left 's/Number of violations = 0\./Number of violations = 1./; s/^pinaccess: violations 0$/pinaccess: violations 1/' \
    "pinaccess: violations 1"
variant unrouted 's/^pinaccess: net net_Y pins 2 routed yes$/pinaccess: net net_Y pins 2 routed no/; s/^pinaccess: unrouted nets 0$/pinaccess: unrouted nets 1/' \
    "net_Y pins 2 routed no"
variant garbled_count 's/Number of violations = 0\./Number of violations = none./' "violations = none."
variant garbled_flow 's/^pinaccess: pin A1 input access points \([0-9]*\)/pinaccess: pin A1 input access points many/' \
    "A1 input access points many"
variant drt_warning 's/^\[INFO DRT-0166\] Complete pin access\.$/[WARNING DRT-0073] No access point for prstk\/B1 (prstk_aoi21_1).\n&/' \
    "[WARNING DRT-0073]"
variant drt_error 's/^\[INFO DRT-0180\] Post processing\.$/&\n[ERROR DRT-0206] checkConnectivity error./' "[ERROR DRT-0206]"
variant pin_no_ap 's/^#stdCellPinNoAp        = 0$/#stdCellPinNoAp        = 1/' "#stdCellPinNoAp        = 1"
variant no_points 's/^\(pinaccess: pin Y output access points\) [0-9]*/\1 0/' "pin Y output access points 0"
variant table 's/^pinaccess: access point table \([0-9]*\)$/pinaccess: access point table 1\1/' "access point table 1"
variant planar_and_via 's/^#stdCellValidPlanarAp  = 0$/#stdCellValidPlanarAp  = 4/' "#stdCellValidPlanarAp  = 4"
variant table_under 's/^#stdCellValidPlanarAp  = 0$/#stdCellValidPlanarAp  = 4/; s/^pinaccess: access point table 43$/pinaccess: access point table 42/' \
    "access point table 42"
variant table_over 's/^#stdCellValidPlanarAp  = 0$/#stdCellValidPlanarAp  = 4/; s/^pinaccess: access point table 43$/pinaccess: access point table 48/' \
    "access point table 48"
variant planar_over 's/^#stdCellValidPlanarAp  = 0$/#stdCellValidPlanarAp  = 44/' "#stdCellValidPlanarAp  = 44"
head -n 60 "$clean" >"$work/truncated.out"
: >"$work/empty.out"
{ head -n 40 "$clean"; printf '\xff\xfe\n'; tail -n +41 "$clean"; } >"$work/binary.out"

# run the check, expecting PASS or a failure that names TEXT
expect() {
    local title=$1 text=$2 log=$3 status=$4 drc=$5
    shift 5
    local out rc
    out=$(python3 "$check" --cell prstk_aoi21_1 --orientation R0 --lef "$lef" \
        --log "$log" --status "$status" --drc "$drc" "$@" 2>&1)
    rc=$?
    if [ "$text" = PASS ]; then
        if [ $rc -eq 0 ] && [ "$(tail -n 1 <<<"$out")" = "pinaccess prstk_aoi21_1 R0: PASS" ]; then
            echo "test_check.sh: ok   $title"
            return
        fi
    elif [ $rc -eq 1 ] && grep -qF -- "$text" <<<"$out" && tail -n 1 <<<"$out" | grep -q ': FAIL ('; then
        echo "test_check.sh: ok   $title"
        return
    fi
    echo "test_check.sh: FAIL $title (exit $rc, expected '$text'):"
    echo "$out"
    wrong=$((wrong + 1))
}

expect "a clean run passes" PASS "$clean" "$work/zero.status" "$work/clean.drc"
expect "DRT-0073 as OpenROAD stops on it fails" "[ERROR DRT-0073] No access point for prstk/A1" \
    "$cases/no_access_point.out" "$work/one.status" "$work/none.drc"
expect "DRT-0073 as a warning fails" "[WARNING DRT-0073] No access point for prstk/B1" \
    "$work/drt_warning.out" "$work/zero.status" "$work/clean.drc"
expect "another DRT error fails" "[ERROR DRT-0206]" "$work/drt_error.out" "$work/zero.status" "$work/clean.drc"
expect "one violation left fails" "violations left after detailed routing: 1" \
    "$work/violations_left.out" "$work/zero.status" "$work/one_marker.drc"
expect "one DRC marker fails" "DRC report: Short at (7.0600, 6.9100) - (7.1250, 7.0400) um on met1" \
    "$clean" "$work/zero.status" "$work/one_marker.drc"
expect "an unrouted net fails" "net net_Y is not routed" "$work/unrouted.out" "$work/zero.status" "$work/clean.drc"
expect "a pin access count of one pin without access fails" "#stdCellPinNoAp = 1" \
    "$work/pin_no_ap.out" "$work/zero.status" "$work/clean.drc"
expect "a pin of no access point fails" "pin Y has no access point" \
    "$work/no_points.out" "$work/zero.status" "$work/clean.drc"
expect "an access point table unlike pin access's summary fails" "access points, pin access found" \
    "$work/table.out" "$work/zero.status" "$work/clean.drc"
expect "4 planar and 43 via access points in a table of 43 pass" PASS \
    "$work/planar_and_via.out" "$work/zero.status" "$work/clean.drc"
expect "a table of 42 under 43 via access points fails" "the block holds 42 access points" \
    "$work/table_under.out" "$work/zero.status" "$work/clean.drc"
expect "a table of 48 over 4 planar and 43 via access points fails" "the block holds 48 access points" \
    "$work/table_over.out" "$work/zero.status" "$work/clean.drc"
expect "a table of 43 under 44 planar access points fails" "the block holds 43 access points" \
    "$work/planar_over.out" "$work/zero.status" "$work/clean.drc"
expect "a nonzero exit status fails" "OpenROAD exited with status 1" "$clean" "$work/one.status" "$work/clean.drc"
expect "a garbled exit status fails" "is not a number" "$clean" "$work/garbled.status" "$work/clean.drc"
expect "a missing exit status fails" "no exit status" "$clean" "$work/none.status" "$work/clean.drc"
expect "a garbled violation count fails" "violation count not read" \
    "$work/garbled_count.out" "$work/zero.status" "$work/clean.drc"
expect "a garbled line of the flow fails" "is no line of the flow" \
    "$work/garbled_flow.out" "$work/zero.status" "$work/clean.drc"
expect "a log that is not text fails" "not text" "$work/binary.out" "$work/zero.status" "$work/clean.drc"
expect "a truncated log fails" "the log lacks" "$work/truncated.out" "$work/zero.status" "$work/clean.drc"
expect "an empty log fails" "the log lacks the cell and orientation" "$work/empty.out" "$work/zero.status" "$work/clean.drc"
expect "a missing log fails" "no OpenROAD log" "$work/none.out" "$work/zero.status" "$work/clean.drc"
expect "a missing DRC report fails" "no DRC report" "$clean" "$work/zero.status" "$work/none.drc"
expect "a garbled DRC report fails" "is no marker line" "$clean" "$work/zero.status" "$work/garbled.drc"
expect "a log of the other orientation fails" "the log is of prstk_aoi21_1 in R0" \
    "$clean" "$work/zero.status" "$work/clean.drc" --orientation MX
expect "a signal pin missing from the log fails" "pin C1" \
    "$clean" "$work/zero.status" "$work/clean.drc" --lef "$work/extra_pin.lef"

echo "test_check.sh: $wrong cases wrong"
[ $wrong -eq 0 ]
