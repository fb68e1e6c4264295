#!/usr/bin/env bash
# tests/mask_hints/hint_layers.sh CELL.mag WORKDIR: the GDS of tech/mag2gds.tcl against Magic's own reading of the hints
set -u
fail() { echo "hint_layers.sh: $*" >&2; exit 1; }
[ $# -eq 2 ] || fail "usage: hint_layers.sh CELL.mag WORKDIR"
[ -n "${PDK_ROOT:-}" ] || fail "PDK_ROOT is not set"
command -v magic >/dev/null || fail "magic is not on PATH"
[ -f "$1" ] || fail "$1: no such file"
mag=$(realpath "$1")
work=$2
cell=$(basename "$mag" .mag)
here=$(cd "$(dirname "$0")" && pwd)
magic=(magic -dnull -noconsole -rcfile "$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc")
rm -rf "$work/built" "$work/reference"
mkdir -p "$work/built" "$work/reference"

# write the GDS as the project does
echo "hint_layers.sh: tech/mag2gds.tcl on $mag"
PRSTK_CELL=$cell PRSTK_MAG_DIR=$(dirname "$mag") PRSTK_GDS_DIR=$work/built \
    "${magic[@]}" "$here/../../tech/mag2gds.tcl" </dev/null >"$work/built/mag2gds.log" 2>&1
status=$?
[ $status -eq 0 ] || fail "tech/mag2gds.tcl: Magic exited with status $status; see $work/built/mag2gds.log"

# Magic reads the string MASKHINTS_ lines itself, with a warning a rectangle
echo "hint_layers.sh: the reference, from plain Magic on the same .mag"
HINTS_MAG=$mag HINTS_GDS=$work/reference/$cell.gds \
    "${magic[@]}" "$here/plain_magic.tcl" </dev/null >"$work/reference/magic.log" 2>&1
status=$?
[ $status -eq 0 ] || fail "the reference: Magic exited with status $status; see $work/reference/magic.log"
line=$(grep "^plain_magic.tcl: cell $cell, mask hints MASKHINTS_" "$work/reference/magic.log") \
    || fail "the reference: Magic did not load $cell with its mask hints; see $work/reference/magic.log"
echo "hint_layers.sh:   ${line#plain_magic.tcl: }, $(grep -c "Mask-hint" "$work/reference/magic.log") Mask-hint warnings"

# compare them layer by layer
"${PYTHON_EXE:-python3}" "$here/hint_layers.py" "$mag" "$work/built/$cell.gds" "$work/reference/$cell.gds"
