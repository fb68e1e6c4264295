#!/usr/bin/env bash
# prstk-place takes the recipe's [layout] seed, and --seed stands in its place
set -euo pipefail
fail() { echo "test_seed.sh: $*" >&2; exit 1; }
[ $# -eq 2 ] || fail "usage: test_seed.sh PRSTK_PLACE FOLDER"
place=$1 folder=$2
rm -rf "$folder"
mkdir -p "$folder"

run() {
    local name=$1
    shift
    "$place" --cdl tests/cases/place/nand2_core.cdl --cell nand2_core --recipe tests/cases/place/nand2_seed.toml \
        --mag "$folder/$name.mag" --report "$folder/$name.txt" "$@" 2>"$folder/$name.log" || fail "$name: prstk-place failed"
    sed -n 's/^seed //p' "$folder/$name.txt"
}

echo "test_seed.sh: the recipe's seed" >&2
[ "$(run recipe)" = 7 ] || fail "the report does not give the recipe's seed 7"
echo "test_seed.sh: --seed 3 over the recipe's" >&2
[ "$(run option --seed 3)" = 3 ] || fail "the report does not give --seed 3"
echo "test_seed.sh: both seeds are taken"
