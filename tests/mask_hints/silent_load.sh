#!/usr/bin/env bash
# tests/mask_hints/silent_load.sh CELL.mag WORKDIR: tech/mag2gds.tcl and tech/lef.tcl load the .mag without a Mask-hint warning
set -u
fail() { echo "silent_load.sh: $*" >&2; exit 1; }
[ $# -eq 2 ] || fail "usage: silent_load.sh CELL.mag WORKDIR"
[ -n "${PDK_ROOT:-}" ] || fail "PDK_ROOT is not set"
command -v magic >/dev/null || fail "magic is not on PATH"
[ -f "$1" ] || fail "$1: no such file"
mag=$(realpath "$1")
work=$2
cell=$(basename "$mag" .mag)
here=$(cd "$(dirname "$0")" && pwd)
magic=(magic -dnull -noconsole -rcfile "$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc")
rm -rf "$work"
mkdir -p "$work/tmp"

# a .mag without hints would pass for nothing
count=$(grep -c '^string MASKHINTS_' "$mag")
[ "$count" -gt 0 ] || fail "$mag: no string MASKHINTS_ line"
echo "silent_load.sh: $mag holds $count string MASKHINTS_ lines"

# run a step, its log holding both streams, as Magic prints its warnings on either
run_step() {
    local script=$1 output=$2
    echo "silent_load.sh: tech/$script on $mag"
    TMPDIR=$work/tmp PRSTK_CELL=$cell PRSTK_MAG_DIR=$(dirname "$mag") PRSTK_GDS_DIR=$work PRSTK_LEF_DIR=$work \
        "${magic[@]}" "$here/../../tech/$script" </dev/null >"$work/$script.log" 2>&1
    local status=$?
    [ $status -eq 0 ] || fail "tech/$script: Magic exited with status $status; see $work/$script.log"
    [ -s "$output" ] || fail "tech/$script wrote no $output"
    if grep -q "Mask-hint" "$work/$script.log"; then
        fail "tech/$script: $(grep -c "Mask-hint" "$work/$script.log") Mask-hint lines, the first: $(grep -m1 "Mask-hint" "$work/$script.log")"
    fi
    [ -z "$(ls -A "$work/tmp")" ] || fail "tech/$script left its copy of the .mag in $work/tmp"
}
run_step mag2gds.tcl "$work/$cell.gds"
run_step lef.tcl "$work/$cell.lef"
echo "silent_load.sh: no Mask-hint line in either step, no copy left"
