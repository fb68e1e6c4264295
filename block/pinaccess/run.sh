#!/usr/bin/env bash
# block/pinaccess/run.sh CELL ORIENTATION CELL.lef FOLDER: one pin-access run and its check
set -u
fail() { echo "run.sh: $*" >&2; exit 1; }
[ $# -eq 4 ] || fail "usage: run.sh CELL R0|MX CELL.lef FOLDER"
cell=$1
orientation=$2
here=$(cd "$(dirname "$0")" && pwd)

# start from an empty run folder, so that a failed run leaves no verdict behind
rm -rf "$4"
mkdir -p "$4"
run=$(realpath "$4")
[ -n "${PDK_ROOT:-}" ] || fail "PDK_ROOT is not set"
command -v openroad >/dev/null || fail "openroad is not on PATH"
command -v python3 >/dev/null || fail "python3 is not on PATH"
[ -f "$3" ] || fail "$3: no such file"
lef=$(realpath "$3")

# route the block
echo "run.sh: $cell in $orientation, log in $run/openroad.log"
(cd "$run" && PINACCESS_CELL=$cell PINACCESS_ORIENTATION=$orientation PINACCESS_LEF=$lef PINACCESS_RUN=$run \
    openroad -no_init -no_splash -threads 1 -exit "$here/flow.tcl" </dev/null >openroad.log 2>&1)
echo $? >"$run/openroad.status"

# judge it
python3 "$here/check.py" --cell "$cell" --orientation "$orientation" --lef "$lef" \
    --log "$run/openroad.log" --drc "$run/drc.rpt" --status "$run/openroad.status" | tee "$run/verdict.txt"
exit "${PIPESTATUS[0]}"
