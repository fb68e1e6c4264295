#!/usr/bin/env bash
# the standby bench's readers and the hand checks' comparison on cases written here
set -u
fail() { echo "parse.sh: $*" >&2; exit 1; }
[ $# -eq 1 ] || fail "usage: parse.sh WORKDIR"
here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
bench=$root/benches/standby
cases=$root/tests/cases/standby
log=$cases/tt_025C_1v80.ngspice.txt
work=$1
rm -rf "$work"
mkdir -p "$work"
wrong=0

# expect success and TEXT
pass() {
    local title=$1 text=$2 out
    shift 2
    if ! out=$("$@" 2>&1); then
        echo "FAIL $title: exit status not 0: $out"; wrong=1; return
    fi
    case "$out" in *"$text"*) echo "ok   $title" ;; *) echo "FAIL $title: output lacks \"$text\": $out"; wrong=1 ;; esac
}

# expect status 1 and TEXT
refuse() {
    local title=$1 text=$2 out rc
    shift 2
    out=$("$@" 2>&1)
    rc=$?
    if [ "$rc" -ne 1 ]; then echo "FAIL $title: exit status $rc, not 1: $out"; wrong=1; return; fi
    case "$out" in *"$text"*) echo "ok   $title" ;; *) echo "FAIL $title: output lacks \"$text\": $out"; wrong=1 ;; esac
}

# expect any failure and TEXT
fails() {
    local title=$1 text=$2 out rc
    shift 2
    out=$("$@" 2>&1)
    rc=$?
    if [ "$rc" -eq 0 ]; then echo "FAIL $title: exit status 0: $out"; wrong=1; return; fi
    case "$out" in *"$text"*) echo "ok   $title" ;; *) echo "FAIL $title: output lacks \"$text\": $out"; wrong=1 ;; esac
}

# copy the log with one edit
variant() {
    local name=$1 edit=$2 made=$3
    sed "$edit" "$log" >"$work/$name.log"
    grep -qF -- "$made" "$work/$name.log" || fail "$name.log was not made"
}

# the AOI21's levels of Y, 000 to 111
aoi21_levels="1 0 1 0 1 0 0 0"
figures() {
    awk -f "$bench/figures.awk" -v vdd=1.8 -v vector=000 -v vectors="000 001 010 011 100 101 110 111" \
        -v cell_outputs=Y -v cell_levels=1 -v kit_outputs=Y -v kit_names=a21oi_1 -v kit_levels="$aoi21_levels" "$1"
}

echo "=== figures.awk"
[ -f "$log" ] || fail "$log: no such file"
# The expected figures agree with the junction study's at tt to the digits it prints.
out=$(figures "$log" 2>&1) && [ "$out" = "$(cat "$cases/tt_025C_1v80.figures")" ] \
    && echo "ok   the case log gives the expected figures" \
    || { echo "FAIL the case log: $out"; wrong=1; }
variant missing '/^kit101_vy = /d' "kit100_vy"
refuse "a missing print fails" "not printed: kit101_vy" figures "$work/missing.log"
variant garbled 's/^kit000_ivpwr = -1.265341998e-13$/kit000_ivpwr = -1.265341998e-1x3/' "e-1x3"
refuse "a garbled print fails" "garbled print line" figures "$work/garbled.log"
variant cut 's/^kit011_ivpb = .*$/kit011_ivpb =/' "kit011_ivpb ="
refuse "a print without its number fails" "garbled print line" figures "$work/cut.log"
variant twice '/^sleep_ivpb = /p' "sleep_ivpb"
refuse "a print given twice fails" "sleep_ivpb printed again" figures "$work/twice.log"
: >"$work/empty.log"
refuse "an empty log fails" "not printed" figures "$work/empty.log"
fails "a missing log fails" "no_such.log" figures "$work/no_such.log"

# pick the least in both orders
variant exchanged 's/^kit000_ivpwr = .*/kit000_ivpwr = -6.390721285e-15/; s/^kit000_ivpb = .*/kit000_ivpb = -1.199249033e-13/; s/^kit110_ivpwr = .*/kit110_ivpwr = -1.265341998e-13/; s/^kit110_ivpb = .*/kit110_ivpb = -5.551115123e-17/' \
    "kit110_ivpb = -5.551115123e-17"
pass "the least is 110 when 110 leaks less" "* kit least at 110" figures "$log"
pass "the least is 000 when 000 leaks less" "* kit least at 000" figures "$work/exchanged.log"
pass "its figure follows it" "leak_kit_least_pw = 0.227368" figures "$work/exchanged.log"

# hold Y within 0.18 V
variant y_inside 's/^sleep_vy = .*/sleep_vy = 1.6201/' "sleep_vy = 1.6201"
variant y_past 's/^sleep_vy = .*/sleep_vy = 1.6199/' "sleep_vy = 1.6199"
pass "Y 0.1799 V off its rail passes" "leak_sleep_pw" figures "$work/y_inside.log"
refuse "Y 0.1801 V off its rail fails" "sleep: Y rests at 1.6199 V" figures "$work/y_past.log"
variant kit_y_past 's/^kit111_vy = .*/kit111_vy = 0.1801/' "kit111_vy = 0.1801"
refuse "the kit's Y 0.1801 V off its rail fails" "kit111: Y rests at 0.1801 V" figures "$work/kit_y_past.log"

# check supply sense and level
variant delivered 's/^sleep_ivpwr = -/sleep_ivpwr = /; s/^sleep_ivpb = -/sleep_ivpb = /' "sleep_ivpb = 8"
refuse "supplies that take power in fail" "leakage is drawn" figures "$work/delivered.log"
variant supply 's/^awake_vvpb = .*/awake_vvpb = 1.6000000000e+00/' "awake_vvpb = 1.6"
refuse "a supply off the corner's VDD fails" "awake: vpb at 1.6" figures "$work/supply.log"
refuse "a vector of two bits against eight kit vectors fails" "needs all 4 vectors, 8 given" \
    awk -f "$bench/figures.awk" -v vdd=1.8 -v vector=00 -v vectors="000 001 010 011 100 101 110 111" \
    -v cell_outputs=Y -v cell_levels=1 -v kit_outputs=Y -v kit_names=a21oi_1 -v kit_levels="$aoi21_levels" "$log"
refuse "seven kit vectors fail" "needs all 8 vectors" \
    awk -f "$bench/figures.awk" -v vdd=1.8 -v vector=000 -v vectors="000 001 010 011 100 101 110" \
    -v cell_outputs=Y -v cell_levels=1 -v kit_outputs=Y -v kit_names=a21oi_1 -v kit_levels="1 0 1 0 1 0 0" "$log"
refuse "seven kit levels for eight vectors fail" "gives 7 levels for 8" \
    awk -f "$bench/figures.awk" -v vdd=1.8 -v vector=000 -v vectors="000 001 010 011 100 101 110 111" \
    -v cell_outputs=Y -v cell_levels=1 -v kit_outputs=Y -v kit_names=a21oi_1 -v kit_levels="1 0 1 0 1 0 0" "$log"
refuse "a kit output that the log does not print fails" "not printed: kit" \
    awk -f "$bench/figures.awk" -v vdd=1.8 -v vector=000 -v vectors="000 001 010 011 100 101 110 111" \
    -v cell_outputs=Y -v cell_levels=1 -v kit_outputs=X -v kit_names=a21oi_1 -v kit_levels="$aoi21_levels" "$log"
# the kit's levels, not the cell's, judge the kit's output
refuse "a kit level the kit's output does not hold fails" "kit000: Y rests at" \
    awk -f "$bench/figures.awk" -v vdd=1.8 -v vector=000 -v vectors="000 001 010 011 100 101 110 111" \
    -v cell_outputs=Y -v cell_levels=1 -v kit_outputs=Y -v kit_names=a21oi_1 -v kit_levels="0 0 1 0 1 0 0 0" "$log"
refuse "a cell level the cell's output does not hold fails" "sleep: Y rests at" \
    awk -f "$bench/figures.awk" -v vdd=1.8 -v vector=000 -v vectors="000 001 010 011 100 101 110 111" \
    -v cell_outputs=Y -v cell_levels=0 -v kit_outputs=Y -v kit_names=a21oi_1 -v kit_levels="$aoi21_levels" "$log"

# a cell of two outputs beside a kit pair, prstk_pri2_1's figures at 01 at tt
pri2_log=$cases/pri2_tt_025C_1v80.ngspice.txt
pri2_figures() {
    awk -f "$bench/figures.awk" -v vdd=1.8 -v vector=01 -v vectors="00 01 10 11" -v cell_outputs="BLKO GNT" \
        -v cell_levels=10 -v kit_outputs="X;X" -v kit_levels="0 0 1 0;0 1 1 1" -v kit_names="and2b_1 or2_1" "$1"
}
pri2_variant() {
    local name=$1 edit=$2 made=$3
    sed "$edit" "$pri2_log" >"$work/$name.log"
    grep -qF -- "$made" "$work/$name.log" || fail "$name.log was not made"
}
[ -f "$pri2_log" ] || fail "$pri2_log: no such file"
out=$(pri2_figures "$pri2_log" 2>&1) && [ "$out" = "$(cat "$cases/pri2_tt_025C_1v80.figures")" ] \
    && echo "ok   the two-output case log gives the expected figures" \
    || { echo "FAIL the two-output case log: $out"; wrong=1; }
pass "each kit cell's figure is printed" "leak_kit_and2b_1_10_pw = 8.37715" pri2_figures "$pri2_log"
pass "a vector's figure is the pair's sum" "leak_kit_10_pw = 8.74098" pri2_figures "$pri2_log"

# hold each of two outputs within 0.18 V
pri2_variant gnt_inside 's/^sleep_vgnt = .*/sleep_vgnt = 0.1799/' "sleep_vgnt = 0.1799"
pri2_variant gnt_past 's/^sleep_vgnt = .*/sleep_vgnt = 0.1801/' "sleep_vgnt = 0.1801"
pass "the second output 0.1799 V off its rail passes" "leak_sleep_pw" pri2_figures "$work/gnt_inside.log"
refuse "the second output 0.1801 V off its rail fails" "sleep: GNT rests at 0.1801 V" pri2_figures "$work/gnt_past.log"
pri2_variant blko_past 's/^awake_vblko = .*/awake_vblko = 1.6199/' "awake_vblko = 1.6199"
refuse "the first output 0.1801 V off its rail fails" "awake: BLKO rests at 1.6199 V" pri2_figures "$work/blko_past.log"
pri2_variant kit_x_past 's/^kit10_2_vx = .*/kit10_2_vx = 1.6199/' "kit10_2_vx = 1.6199"
refuse "the second kit cell's X 0.1801 V off its rail fails" "kit10_2: X rests at 1.6199 V" pri2_figures "$work/kit_x_past.log"
pri2_variant kit_missing '/^kit11_2_vx = /d' "kit11_2_vvpb"
refuse "a missing print of the second kit cell fails" "not printed: kit11_2_vx" pri2_figures "$work/kit_missing.log"

# pick the least sum in both orders
pri2_variant pri2_exchanged 's/^kit00_1_ivpb = .*/kit00_1_ivpb = -4.501156392e-12/; s/^kit10_1_ivpb = .*/kit10_1_ivpb = -1.501625213e-12/; s/^kit00_1_ivpwr = .*/kit00_1_ivpwr = -1.528143931e-13/; s/^kit10_1_ivpwr = .*/kit10_1_ivpwr = -6.517052523e-14/' \
    "kit10_1_ivpb = -1.501625213e-12"
pass "the least sum is 00 when 00 leaks less" "* kit least at 00" pri2_figures "$pri2_log"
pass "the least sum is 10 when 10 leaks less" "* kit least at 10" pri2_figures "$work/pri2_exchanged.log"

refuse "kit names fewer than the kit cells fail" "must each give 2 kit cells" \
    awk -f "$bench/figures.awk" -v vdd=1.8 -v vector=01 -v vectors="00 01 10 11" -v cell_outputs="BLKO GNT" \
    -v cell_levels=10 -v kit_outputs="X;X" -v kit_levels="0 0 1 0;0 1 1 1" -v kit_names="and2b_1" "$pri2_log"
refuse "one level for two outputs fails" "is not one bit for each of BLKO GNT" \
    awk -f "$bench/figures.awk" -v vdd=1.8 -v vector=01 -v vectors="00 01 10 11" -v cell_outputs="BLKO GNT" \
    -v cell_levels=1 -v kit_outputs="X;X" -v kit_levels="0 0 1 0;0 1 1 1" -v kit_names="and2b_1 or2_1" "$pri2_log"
refuse "the cell's level the second output does not hold fails" "sleep: GNT rests at" \
    awk -f "$bench/figures.awk" -v vdd=1.8 -v vector=01 -v vectors="00 01 10 11" -v cell_outputs="BLKO GNT" \
    -v cell_levels=11 -v kit_outputs="X;X" -v kit_levels="0 0 1 0;0 1 1 1" -v kit_names="and2b_1 or2_1" "$pri2_log"

echo "=== log.awk"
pass "the case log is clean" "" awk -f "$bench/log.awk" -v temp=25 "$log"
variant error 's/^Using SPARSE 1.3 as Direct Linear Solver$/Error: no such vector kit000_vy/' "Error: no such"
refuse "an error line fails" "ngspice reports" awk -f "$bench/log.awk" -v temp=25 "$work/error.log"
variant no_mode '/Compatibility modes selected/d' "Circuit:"
refuse "a run without the kit's mode fails" "compatibility mode" awk -f "$bench/log.awk" -v temp=25 "$work/no_mode.log"
refuse "a run at another temperature fails" "ngspice ran at 25.000000 C, the corner is at 100 C" \
    awk -f "$bench/log.awk" -v temp=100 "$log"
variant no_analysis '/Doing analysis at TEMP/d' "Circuit:"
refuse "a run without an analysis fails" "no analysis" awk -f "$bench/log.awk" -v temp=25 "$work/no_analysis.log"

echo "=== liberty.awk"
lib=$cases/case.lib
liberty() { awk -f "$bench/liberty.awk" -v cell=case_a21 -v pins="A1 A2 B1" -v vector="$1" "$2"; }
libvariant() {
    local name=$1 edit=$2 made=$3
    sed "$edit" "$lib" >"$work/$name.lib"
    grep -qF -- "$made" "$work/$name.lib" || fail "$name.lib was not made"
}
pass "000 reads its own state" "lib_kit_same_pw = 1
lib_kit_cell_leakage_pw = 1.0555" liberty 000 "$lib"
pass "100 is A1 alone" "lib_kit_same_pw = 1.1
" liberty 100 "$lib"
pass "011 is A2 and B1" "lib_kit_same_pw = 1.011
" liberty 011 "$lib"
# drop the group of state 111
awk '/leakage_power \(\)/ { group = $0; next } group != "" { group = group "\n" $0; if ($0 !~ /}/) next; if (group !~ /0\.0011110/) print group; group = ""; next } { print }' \
    "$lib" >"$work/missing_state.lib"
[ "$(grep -c 'leakage_power ()' "$work/missing_state.lib")" -eq 8 ] && ! grep -q 'value : 0.0011110;' "$work/missing_state.lib" \
    || fail "missing_state.lib was not made"
refuse "a missing state fails" "gives 7 leakage states of 8" liberty 000 "$work/missing_state.lib"
libvariant twice 's/when : "A1&A2&B1";/when : "A1\&A2\&!B1";/' 'value : 0.0011110;'
refuse "a state given twice fails" "state 110 (A1&A2&!B1) given twice" liberty 000 "$work/twice.lib"
libvariant garbled 's/value : 0.0011010;/value : 0.00110x10;/' "0.00110x10"
refuse "a garbled value fails" "is not a number" liberty 000 "$work/garbled.lib"
libvariant other_pin 's/when : "!A1&A2&B1";/when : "!A1\&C1\&B1";/' '"!A1&C1&B1"'
refuse "a pin not among the cell's fails" "names C1" liberty 000 "$work/other_pin.lib"
libvariant partial 's/when : "!A1&A2&B1";/when : "!A1\&A2";/' '"!A1&A2"'
refuse "a when of fewer pins fails" "names 2 pins" liberty 000 "$work/partial.lib"
libvariant no_unit '/leakage_power_unit/d' "voltage_unit"
refuse "a library without its unit fails" "no leakage_power_unit" liberty 000 "$work/no_unit.lib"
refuse "a missing cell fails" "no whole cell nokit_cell" \
    awk -f "$bench/liberty.awk" -v cell=nokit_cell -v pins="A1 A2 B1" -v vector=000 "$lib"

echo "=== recipe.awk"
pass "the vector is read from [standby]" "100" awk -f "$bench/recipe.awk" -v want=vector "$cases/recipe_100.toml"
pass "the inputs are read in order" "A1 A2 B1" awk -f "$bench/recipe.awk" -v want=inputs "$cases/recipe_100.toml"
refuse "a recipe without a standby vector fails" "no vector in [standby]" \
    awk -f "$bench/recipe.awk" -v want=vector "$cases/recipe_no_vector.toml"
refuse "a garbled vector fails" "not a quoted string of 0 and 1" \
    awk -f "$bench/recipe.awk" -v want=vector "$cases/recipe_garbled.toml"

pass "the outputs are read" "Y" awk -f "$bench/recipe.awk" -v want=outputs "$cases/recipe_100.toml"
pass "an output's function is read" "!((A1&A2)|B1)" awk -f "$bench/recipe.awk" -v want=function -v output=Y "$cases/recipe_100.toml"
refuse "an output without a function fails" "no function of X in [function]" \
    awk -f "$bench/recipe.awk" -v want=function -v output=X "$cases/recipe_100.toml"

echo "=== function.awk"
levels() { awk -f "$bench/function.awk" -v pins="$1" -v expression="$2" -v vectors="$3"; }
all3="000 001 010 011 100 101 110 111"
pass "the AOI21 of the recipe" "1 0 1 0 1 0 0 0" levels "A1 A2 B1" '!((A1&A2)|B1)' "$all3"
pass "the kit's a21oi_1 in its Liberty's form" "1 0 1 0 1 0 0 0" levels "A1 A2 B1" '(!A1&!B1) | (!A2&!B1)' "$all3"
pass "the inverted majority" "1 1 1 0 1 0 0 0" levels "A B C" '!((A&B)|(A&C)|(B&C))' "$all3"
pass "the kit's maj3_1" "0 0 0 1 0 1 1 1" levels "A B C" '(A&B) | (A&C) | (B&C)' "$all3"
pass "& binds before |" "0 1 0 1 0 1 1 1" levels "A B C" 'A&B|C' "$all3"
pass "exclusive or" "0 1 1 0" levels "A B" 'A^B' "00 01 10 11"
pass "names differing in a digit stay apart" "0 1 0 0" levels "A A1" 'A1&!A' "00 01 10 11"
refuse "a stray character fails" "stray \"+\"" levels "A B" 'A+B' "00"
refuse "an open parenthesis fails" "parenthesis not closed" levels "A B" '(A&B' "00"
refuse "a name not among the pins fails" "names C, which is not among A B" levels "A B" 'A&C' "00"
refuse "a vector of the wrong width fails" "is not 2 bits" levels "A B" 'A&B' "00 1"
refuse "a trailing token fails" "after the end" levels "A B" 'A B' "00"
refuse "an empty function fails" "an empty function" levels "A B" '' "00"

echo "=== pins.awk"
kitlib=${PDK_ROOT:?PDK_ROOT is not set}/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
[ -f "$kitlib" ] || fail "$kitlib: no such file"
pass "maj3_1's pins and function" "inputs A B C
output X (A&B) | (A&C) | (B&C)" awk -f "$bench/pins.awk" -v cell=sky130_fd_sc_hd__maj3_1 "$kitlib"
pass "a21oi_1's pins and function" "inputs A1 A2 B1
output Y (!A1&!B1) | (!A2&!B1)" awk -f "$bench/pins.awk" -v cell=sky130_fd_sc_hd__a21oi_1 "$kitlib"
pass "ha_1's two outputs in the Liberty's order" "inputs A B
output COUT (A&B)
output SUM (A&!B) | (!A&B)" awk -f "$bench/pins.awk" -v cell=sky130_fd_sc_hd__ha_1 "$kitlib"
pass "and2b_1's inverted input by its own name" "inputs A_N B
output X (!A_N&B)" awk -f "$bench/pins.awk" -v cell=sky130_fd_sc_hd__and2b_1 "$kitlib"
refuse "a cell without inputs fails" "case_a21 has no input pin" awk -f "$bench/pins.awk" -v cell=case_a21 "$lib"
libvariant no_function '/function : /d' "direction"
refuse "an output without a function fails" "output Y of case_a21 has no function" \
    awk -f "$bench/pins.awk" -v cell=case_a21 "$work/no_function.lib"
refuse "a missing kit cell fails" "no whole cell nokit_cell" awk -f "$bench/pins.awk" -v cell=nokit_cell "$lib"

echo "=== agree.awk"
agree() { awk -f "$here/agree.awk" -v what=case -v measured="$1" -v reference="$2" -v "$3"; }
pass "2.99% over passes within 3%" "within 3%" agree 1.0299 1 share=0.03
refuse "3.01% over fails" "outside 3%" agree 1.0301 1 share=0.03
pass "2.99% under passes" "within 3%" agree 0.9701 1 share=0.03
refuse "3.01% under fails" "outside 3%" agree 0.9699 1 share=0.03
pass "a ratio of 1.999 is inside a factor of 2" "inside a factor of 2" agree 1.999 1 factor=2
refuse "a ratio of 2 fails" "not inside a factor of 2" agree 2 1 factor=2
pass "a ratio of 0.5001 is inside" "inside a factor of 2" agree 0.5001 1 factor=2
refuse "a ratio of 0.5 fails" "not inside a factor of 2" agree 0.5 1 factor=2
refuse "a garbled figure fails" "not two numbers" agree 0.2x 1 factor=2
refuse "a reference of 0 fails" "both must be above 0" agree 1 0 factor=2

[ "$wrong" -eq 0 ] || fail "some cases failed"
echo "parse.sh: every case passed"
