#!/usr/bin/env bash
# block/central/prove.sh BLOCK RUN: prove BLOCK/central/central.v equal to BLOCK/ref/central.v
set -u
fail() { echo "prove.sh: $*" >&2; exit 1; }
[ $# -eq 2 ] || fail "usage: prove.sh BLOCK RUN"
block=$1
run=$2
root=$(cd "$(dirname "$0")/../.." && pwd)
[ -n "${PDK_ROOT:-}" ] || fail "PDK_ROOT is not set"
command -v yosys >/dev/null || fail "yosys is not on PATH"

# the cells' functions: the kit's Liberty and the committed prstk Liberty, at tt
liberty="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib $root/lib/prstk_tt_025C_1v80.lib"
rm -rf "$run"
mkdir -p "$run"
echo "prove.sh: $block/central/central.v against $block/ref/central.v, log in $run/yosys.log"
PROVE_LIBERTY=$liberty PROVE_NETLIST=$block/central/central.v PROVE_REFERENCE=$block/ref/central.v PROVE_RUN=$run \
    yosys -q -l "$run/yosys.log" -c "$root/block/central/prove.tcl" </dev/null
