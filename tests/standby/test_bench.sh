#!/usr/bin/env bash
# the standby bench fails on a missing kit netlist, a failed simulation, missing inputs and a kit cell of other inputs
set -u
fail() { echo "test_bench.sh: $*" >&2; exit 1; }
[ $# -eq 1 ] || fail "usage: test_bench.sh WORKDIR"
here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
cases=$root/tests/cases/standby
cell=$root/build/extracted/prstk_aoi21_1.spice
kit=$root/build/extracted/sky130_fd_sc_hd__a21oi_1.spice
work=$1
rm -rf "$work"
mkdir -p "$work"
wrong=0
for file in "$cell" "$kit"; do
    [ -f "$file" ] || fail "$file: no such file; make builds it (signoff extract)"
done

# expect status 1 and TEXT
refuse() {
    local title=$1 text=$2 folder=$3 out rc
    shift 3
    out=$(env "$@" "$here/run_bench.sh" tt_025C_1v80 "$work/$folder" "${netlists[@]}" 2>&1)
    rc=$?
    if [ "$rc" -ne 1 ]; then echo "FAIL $title: exit status $rc, not 1: $out"; wrong=1; return; fi
    case "$out" in *"$text"*) echo "ok   $title" ;; *) echo "FAIL $title: output lacks \"$text\": $out"; wrong=1 ;; esac
}

netlists=("$cell")
refuse "a netlist without the kit cell fails" "holds no .subckt sky130_fd_sc_hd__a21oi_1" no_kit
netlists=("$cell" "$cases/unknown_model.spice")
refuse "a failed simulation fails" "standby: ngspice" unknown_model
netlists=("$cell" "$kit")
refuse "a recipe without a standby vector fails" "no standby vector" no_vector STANDBY_RECIPE="$cases/recipe_no_vector.toml"
refuse "a Liberty without the kit cell fails" "no whole cell sky130_fd_sc_hd__a21oi_1" no_cell STANDBY_LIBERTY="$cases/case.lib"
refuse "a missing Liberty fails" "no such file" no_liberty STANDBY_LIBERTY="$cases/no_such.lib"

# run without SIGNOFF_NETLIST
out=$(cd "$root" && env -u SIGNOFF_NETLIST SIGNOFF_CORNER=tt_025C_1v80 SIGNOFF_VDD=1.8 SIGNOFF_TEMP=25 SIGNOFF_DIR="$work" \
    SIGNOFF_HEADER="$cases/case.lib" benches/standby/standby.sh prstk_aoi21_1 sky130_fd_sc_hd__a21oi_1 2>&1)
rc=$?
if [ "$rc" -eq 1 ] && [[ "$out" == *"SIGNOFF_NETLIST is not set"* ]]; then echo "ok   a missing SIGNOFF_NETLIST fails"
else echo "FAIL a missing SIGNOFF_NETLIST: exit status $rc: $out"; wrong=1; fi

# run without the cell names
out=$(cd "$root" && SIGNOFF_CORNER=tt_025C_1v80 SIGNOFF_VDD=1.8 SIGNOFF_TEMP=25 SIGNOFF_DIR="$work" \
    SIGNOFF_HEADER="$cases/case.lib" SIGNOFF_NETLIST="$cell" benches/standby/standby.sh prstk_aoi21_1 2>&1)
rc=$?
if [ "$rc" -eq 1 ] && [[ "$out" == *"usage: standby.sh CELL KIT_CELL"* ]]; then echo "ok   a bench without the kit cell's name fails"
else echo "FAIL a bench without the kit cell's name: exit status $rc: $out"; wrong=1; fi

# run against a kit cell of other inputs
out=$(cd "$root" && SIGNOFF_CORNER=tt_025C_1v80 SIGNOFF_VDD=1.8 SIGNOFF_TEMP=25 SIGNOFF_DIR="$work" \
    SIGNOFF_HEADER="$cases/case.lib" SIGNOFF_NETLIST="$cell" benches/standby/standby.sh prstk_aoi21_1 sky130_fd_sc_hd__maj3_1 2>&1)
rc=$?
if [ "$rc" -eq 1 ] && [[ "$out" == *"sky130_fd_sc_hd__maj3_1 has inputs A B C and prstk_aoi21_1 has A1 A2 B1"* ]]; then
    echo "ok   a kit cell of other inputs fails"
else echo "FAIL a kit cell of other inputs: exit status $rc: $out"; wrong=1; fi

[ "$wrong" -eq 0 ] || fail "some cases failed"
echo "test_bench.sh: every case passed"
