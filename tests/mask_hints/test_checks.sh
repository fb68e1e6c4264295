#!/usr/bin/env bash
# tests/mask_hints/test_checks.sh CELL.mag WORKDIR: the load checks refuse a garbled hint, a hint of three values, a missing .mag and a hint set as one string
set -u
fail() { echo "test_checks.sh: $*" >&2; exit 1; }
[ $# -eq 2 ] || fail "usage: test_checks.sh CELL.mag WORKDIR"
[ -n "${PDK_ROOT:-}" ] || fail "PDK_ROOT is not set"
[ -f "$1" ] || fail "$1: no such file"
mag=$(realpath "$1")
work=$2
cell=$(basename "$mag" .mag)
here=$(cd "$(dirname "$0")" && pwd)
expect_error=$here/../expect_error.sh
magic=(magic -dnull -noconsole -rcfile "$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc")
rm -rf "$work"
mkdir -p "$work"
wrong=0

# run mag2gds.tcl of a tech folder on the .mag in a folder, and expect it to refuse
expect() {
    local title=$1 text=$2 copy=$3 folder=$4 tech=$5
    mkdir -p "$work/$copy/tmp"
    if out=$("$expect_error" "$text" env TMPDIR="$work/$copy/tmp" PRSTK_CELL="$cell" PRSTK_MAG_DIR="$folder" \
            PRSTK_GDS_DIR="$work/$copy/gds" "${magic[@]}" "$tech/mag2gds.tcl" </dev/null); then
        echo "test_checks.sh: ok   $title"
    else
        echo "test_checks.sh: FAIL $title: $out"
        wrong=$((wrong + 1))
    fi
    if [ -e "$work/$copy/gds/$cell.gds" ]; then
        echo "test_checks.sh: FAIL $title: the refused load left a GDS"
        wrong=$((wrong + 1))
    fi
    if [ -n "$(ls -A "$work/$copy/tmp")" ]; then
        echo "test_checks.sh: FAIL $title: the refused load left its copy of the .mag"
        wrong=$((wrong + 1))
    fi
}

# copy the .mag, changing its first hint of one rectangle
first=$(grep -m1 -E '^string MASKHINTS_\S+( -?[0-9]+){4}$' "$mag") \
    || fail "$mag: no hint of one rectangle"
mkdir -p "$work/garbled" "$work/three_values" "$work/dimension"
sed "s/^$first\$/${first}x/" "$mag" >"$work/garbled/$cell.mag"
sed "s/^$first\$/${first% *}/" "$mag" >"$work/three_values/$cell.mag"
sed "s/^$first\$/${first/string/dimension}/" "$mag" >"$work/dimension/$cell.mag"
grep -q "^${first}x\$" "$work/garbled/$cell.mag" || fail "the garbled copy was not made"
grep -q "^${first% *}\$" "$work/three_values/$cell.mag" || fail "the copy of three values was not made"
grep -q "^${first/string/dimension}\$" "$work/dimension/$cell.mag" || fail "the dimension copy was not made"

# plant a bug in a copy of tech/
mkdir -p "$work/patched/tech"
cp "$here"/../../tech/*.tcl "$work/patched/tech/"
patch -s -p1 -d "$work/patched" <"$here/../faults/mask_hint_one_string.patch" \
    || fail "tests/faults/mask_hint_one_string.patch does not apply"

# refuse in tech/magic_load.tcl anything but whole rectangles in Magic's form
tech=$here/../../tech
expect "a garbled hint line fails the load" "not written as" garbled "$work/garbled" "$tech"
expect "a hint of three values fails the load" "not whole rectangles" three_values "$work/three_values" "$tech"
expect "a hint written as a dimension fails the load" "not written as" dimension "$work/dimension" "$tech"
expect "a missing .mag fails the load" "no such readable file" none "$work/none" "$tech"

# refuse a hint that Magic did not keep
expect "a hint given to Magic as one string (tests/faults/mask_hint_one_string.patch) fails the load" \
    "did not take" patched "$(dirname "$mag")" "$work/patched/tech"

echo "test_checks.sh: $wrong cases wrong"
[ $wrong -eq 0 ]
