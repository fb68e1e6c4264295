#!/usr/bin/env bash
# the standby bench fails on a missing kit netlist, a failed simulation, missing inputs, a kit cell of
# other inputs, a two-output cell's wrong level and a kit pin map that does not fit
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

# the two-output cells and their kit cells
extracted=$root/build/extracted
ha=$extracted/prstk_ha_1.spice
pri2=$extracted/prstk_pri2_1.spice
for file in "$ha" "$pri2" "$extracted/sky130_fd_sc_hd__ha_1.spice" "$extracted/sky130_fd_sc_hd__and2b_1.spice" \
    "$extracted/sky130_fd_sc_hd__or2_1.spice"; do
    [ -f "$file" ] || fail "$file: no such file; make builds it (signoff extract)"
done

# check each output of a two-output cell
netlists=("$ha" "$extracted/sky130_fd_sc_hd__ha_1.spice")
refuse "a two-output cell whose SUM rests off its function fails" "sleep: SUM rests at" ha_sum \
    BENCH_CELL=prstk_ha_1 BENCH_KIT=sky130_fd_sc_hd__ha_1 STANDBY_RECIPE="$cases/recipe_ha_sum.toml"

# map the kit pair's pins
netlists=("$pri2" "$extracted/sky130_fd_sc_hd__and2b_1.spice" "$extracted/sky130_fd_sc_hd__or2_1.spice")
and2b=sky130_fd_sc_hd__and2b_1
or2="sky130_fd_sc_hd__or2_1:A=REQ,B=BLKI,X=BLKO"
refuse "a map without an entry for a kit pin fails" "the map has no entry for pin B of $and2b" no_entry \
    BENCH_CELL=prstk_pri2_1 BENCH_KIT="$and2b:A_N=BLKI,X=GNT $or2"
refuse "a map naming a pin the kit cell lacks fails" "$and2b has no pin C" other_pin \
    BENCH_CELL=prstk_pri2_1 BENCH_KIT="$and2b:A_N=BLKI,B=REQ,C=REQ,X=GNT $or2"
refuse "a garbled map entry fails" "map entry \"A_N-BLKI\" is not PIN=NET" garbled_entry \
    BENCH_CELL=prstk_pri2_1 BENCH_KIT="$and2b:A_N-BLKI,B=REQ,X=GNT $or2"
refuse "a pin mapped twice fails" "pin B mapped twice" twice_pin \
    BENCH_CELL=prstk_pri2_1 BENCH_KIT="$and2b:A_N=BLKI,B=REQ,B=BLKI,X=GNT $or2"
refuse "an input mapped onto an output fails" "input A_N maps onto GNT, which is not an input" input_output \
    BENCH_CELL=prstk_pri2_1 BENCH_KIT="$and2b:A_N=GNT,B=REQ,X=GNT $or2"
refuse "an output mapped onto an input fails" "output X maps onto REQ, which is not an output" output_input \
    BENCH_CELL=prstk_pri2_1 BENCH_KIT="$and2b:A_N=BLKI,B=REQ,X=REQ $or2"
refuse "two kit outputs onto one output fail" "GNT of prstk_pri2_1 is taken by $and2b X already" taken_twice \
    BENCH_CELL=prstk_pri2_1 BENCH_KIT="$and2b:A_N=BLKI,B=REQ,X=GNT $and2b:A_N=BLKI,B=REQ,X=GNT $or2"
refuse "a kit output of another function fails" "$and2b's X = (!A_N&B) gives 0 1 0 0 over 00 01 10 11, prstk_pri2_1's GNT gives 0 0 1 0" \
    swapped_inputs BENCH_CELL=prstk_pri2_1 BENCH_KIT="$and2b:A_N=REQ,B=BLKI,X=GNT $or2"
refuse "an output of the cell without a kit output fails" "no kit cell's output maps onto BLKO of prstk_pri2_1" uncovered \
    BENCH_CELL=prstk_pri2_1 BENCH_KIT="$and2b:A_N=BLKI,B=REQ,X=GNT"
refuse "a bare kit cell beside a mapped one fails" "$and2b has no pin map" bare_beside \
    BENCH_CELL=prstk_pri2_1 BENCH_KIT="$and2b $or2"
refuse "a bare kit cell of other inputs fails" "$and2b has inputs A_N B and prstk_pri2_1 has REQ BLKI" bare_other \
    BENCH_CELL=prstk_pri2_1 BENCH_KIT="$and2b"

[ "$wrong" -eq 0 ] || fail "some cases failed"
echo "test_bench.sh: every case passed"
