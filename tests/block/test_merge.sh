#!/usr/bin/env bash
# tests/block/test_merge.sh RUN: the merge places a flipped cell on its site and refuses a cell without its LEF macro
set -u
run=$1
python=${PYTHON_EXE:-python3}
kit=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd
rm -rf "$run"
mkdir -p "$run"
status=0

# a GDS that draws no cell of the DEF, and one that draws prstk_aoi21_1's outline
"$python" - "$run" <<'PYTHON' || { echo "test_merge: cannot write the GDS files"; exit 1; }
import sys
import klayout.db as db
layout = db.Layout()
layout.dbu = 0.001
layout.create_cell("other")
layout.write(sys.argv[1] + "/other.gds")
layout = db.Layout()
layout.dbu = 0.001
cell = layout.create_cell("prstk_aoi21_1")
cell.shapes(layout.layer(235, 4)).insert(db.Box(0, 0, 3680, 5440))
layout.write(sys.argv[1] + "/outline.gds")
PYTHON

# a DEF whose one cell stands flipped at (1.38, 2.72) um, in the run folder, so that a LEF path
# taken next to the DEF would miss
cat >"$run/one_cell.def" <<'DEF'
VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN central ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 6440 10880 ) ;
COMPONENTS 1 ;
    - any_nor prstk_aoi21_1 + PLACED ( 1380 2720 ) FS ;
END COMPONENTS
END DESIGN
DEF

# merge it with relative LEF paths
merge() {
    local gds=$1
    shift
    "$python" block/central/merge.py --def "$run/one_cell.def" --lef "$kit/techlef/sky130_fd_sc_hd__nom.tlef" \
        --lef lef/prstk_site.lef "$@" --gds "$gds" --map "$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.map" \
        --top central --out "$run/merged.gds" 2>&1
}

# expect the merge to fail printing a text
check() {
    local name=$1 want=$2 output rc
    shift 2
    output=$(merge "$run/other.gds" "$@")
    rc=$?
    if [ $rc -ne 0 ] && grep -qF "$want" <<<"$output"; then
        echo "test_merge: $name fails with \"$want\", as it must"
    else
        echo "test_merge: $name must fail with \"$want\", exit $rc:"; echo "$output"; status=1
    fi
}

# the flipped cell on its site
output=$(merge "$run/outline.gds" --lef lef/prstk_aoi21_1.lef)
rc=$?
box=$("$python" -c 'import klayout.db as db, sys; layout = db.Layout(); layout.read(sys.argv[1]); print(" ".join(str(i.dbbox()) for i in layout.top_cell().each_inst()))' \
    "$run/merged.gds" 2>&1)
if [ $rc -eq 0 ] && [ "$box" = "(1.38,2.72;5.06,8.16)" ]; then
    echo "test_merge: the flipped cell lies at $box um, on its site, as it must"
else
    echo "test_merge: the flipped cell must lie at (1.38,2.72;5.06,8.16) um, exit $rc, box $box:"; echo "$output"; status=1
fi

check "a cell without its LEF macro" "no LEF macro of prstk_aoi21_1"
check "the cell with its LEF and no GDS" "no GDS draws prstk_aoi21_1" --lef lef/prstk_aoi21_1.lef
check "a missing LEF" "no such file" --lef lef/prstk_missing_1.lef
exit $status
