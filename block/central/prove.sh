#!/usr/bin/env bash
# block/central/prove.sh NETLIST REFERENCE RUN [TYPE ...]: prove a netlist of block/central equal to its reference
set -u
fail() { echo "prove.sh: $*" >&2; exit 1; }
[ $# -ge 3 ] || fail "usage: prove.sh NETLIST REFERENCE RUN [TYPE ...]"
netlist=$1
reference=$2
run=$3
shift 3
needed=${*:-prstk_*}
root=$(cd "$(dirname "$0")/../.." && pwd)
[ -n "${PDK_ROOT:-}" ] || fail "PDK_ROOT is not set"
command -v yosys >/dev/null || fail "yosys is not on PATH"

# the cells' functions: the kit's Liberty and the committed prstk Liberty, at tt
liberty="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib $root/lib/prstk_tt_025C_1v80.lib"
rm -rf "$run"
mkdir -p "$run"
echo "prove.sh: $netlist against $reference, each cell of $needed needed; log in $run/yosys.log"
PROVE_LIBERTY=$liberty PROVE_NETLIST=$netlist PROVE_REFERENCE=$reference PROVE_NEEDED=$needed PROVE_RUN=$run \
    yosys -q -l "$run/yosys.log" -c "$root/block/central/prove.tcl" </dev/null
