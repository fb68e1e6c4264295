#!/usr/bin/env bash
# tests/block/test_prove.sh RUN: the block proof passes block/ and fails each broken copy
set -u
run=$1
rm -rf "$run"
mkdir -p "$run"
status=0

# expect the proof of a copy of block/ to pass, or to fail printing a text
check() {
    local name=$1 folder=$2 want=$3 output rc
    output=$(block/central/prove.sh "$folder/central/central.v" "$folder/ref/central.v" "$run/${name//[^A-Za-z0-9]/_}" 2>&1)
    rc=$?
    if [ "$want" = pass ]; then
        if [ $rc -eq 0 ] && grep -q "prove: passed" <<<"$output"; then
            echo "test_prove: $name passes, as it must"
        else
            echo "test_prove: $name fails and must pass:"; echo "$output"; status=1
        fi
    elif [ $rc -ne 0 ] && grep -qF "$want" <<<"$output"; then
        echo "test_prove: $name fails with \"$want\", as it must"
    else
        echo "test_prove: $name must fail with \"$want\", exit $rc:"; echo "$output"; status=1
    fi
}

# a copy of block/ with one patch applied
copy() {
    local name=$1 patch=$2
    mkdir -p "$run/copies/$name"
    cp -r block "$run/copies/$name/"
    patch -s -p1 -d "$run/copies/$name" <"$patch" || { echo "test_prove: $patch does not apply"; exit 1; }
    echo "$run/copies/$name/block"
}

check "block/" block pass
check "GNT[5] and GNT[6] swapped" "$(copy gnt_swap tests/faults/block_gnt_swap.patch)" "arb8 differs from arb8_ref"
check "a prstk cell that drives nothing" "$(copy spare tests/faults/block_spare_cell.patch)" \
    "arb8 spare changes nothing when its outputs are stuck"
mkdir -p "$run/copies/no_reference/block"
cp -r block/central "$run/copies/no_reference/block/"
check "a missing reference" "$run/copies/no_reference/block" "ref/central.v is not readable"

# the kit-only block, each kit counterpart needed
output=$(block/central/prove.sh block/central/central_kit.v block/ref/central.v "$run/kit" \
    sky130_fd_sc_hd__ha_1 sky130_fd_sc_hd__and2b_1 sky130_fd_sc_hd__or2_1 sky130_fd_sc_hd__a21oi_1 sky130_fd_sc_hd__maj3_1 2>&1)
if [ $? -eq 0 ] && grep -q "prove: passed" <<<"$output"; then
    echo "test_prove: the kit-only block passes, as it must"
else
    echo "test_prove: the kit-only block fails and must pass:"; echo "$output"; status=1
fi
exit $status
