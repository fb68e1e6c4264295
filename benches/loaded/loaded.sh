#!/usr/bin/env bash
# one output's arcs with the other output loaded, against the corner's Liberty
set -euo pipefail

fail() { echo "loaded: $*" >&2; exit 1; }

[ $# -eq 3 ] || fail "usage: loaded.sh CELL OUTPUT LOADED_OUTPUT"
cell=$1 output=$2 other=$3
for name in SIGNOFF_CORNER SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST; do
    [ -n "${!name:-}" ] || fail "$name is not set"
done
char=${LOADED_CHAR:-build/tools/prstk-char}
liberty=${LOADED_LIBERTY:-build/lib/prstk_$SIGNOFF_CORNER.lib}
for file in "$char" "$liberty" "$SIGNOFF_HEADER" "$SIGNOFF_NETLIST"; do
    [ -f "$file" ] || fail "$file: no such file"
done

echo "loaded: $cell $output with $other loaded at $SIGNOFF_CORNER in $SIGNOFF_DIR" >&2
"$char" loaded --cell "$cell" --output "$output" --loaded "$other" --corner "$SIGNOFF_CORNER" \
    --netlist "$SIGNOFF_NETLIST" --header "$SIGNOFF_HEADER" --liberty "$liberty" --out "$SIGNOFF_DIR/runs" --jobs 1
