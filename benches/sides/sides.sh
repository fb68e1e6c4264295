#!/usr/bin/env bash
# table points in every side state of their arcs, against the corner's Liberty
set -euo pipefail

fail() { echo "sides: $*" >&2; exit 1; }

[ $# -eq 1 ] || fail "usage: sides.sh POINTS_FILE"
points=$1
for name in SIGNOFF_CORNER SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST; do
    [ -n "${!name:-}" ] || fail "$name is not set"
done
char=${SIDES_CHAR:-build/tools/prstk-char}
liberty=${SIDES_LIBERTY:-build/lib/prstk_$SIGNOFF_CORNER.lib}
for file in "$char" "$points" "$liberty" "$SIGNOFF_HEADER" "$SIGNOFF_NETLIST"; do
    [ -f "$file" ] || fail "$file: no such file"
done

echo "sides: the points of $points at $SIGNOFF_CORNER in $SIGNOFF_DIR" >&2
"$char" sides --points "$points" --corner "$SIGNOFF_CORNER" --netlist "$SIGNOFF_NETLIST" --header "$SIGNOFF_HEADER" \
    --liberty "$liberty" --out "$SIGNOFF_DIR/runs" --jobs 1
