#!/usr/bin/env bash
# tests/block/test_asleep.sh: the asleep run's check on VCD files written here
set -u
python=${PYTHON_EXE:-python3}
status=0
cases=tests/cases/block

# expect the check of a file to pass, or to fail printing a text
check() {
    local file=$1 want=$2 output rc
    output=$($python block/central/asleep.py --netlist - --report - --testbench - --run - --check "$file" 2>&1)
    rc=$?
    if [ "$want" = pass ]; then
        if [ $rc -eq 0 ] && grep -q "asleep: PASS" <<<"$output"; then
            echo "test_asleep: $file passes, as it must"
        else
            echo "test_asleep: $file fails and must pass:"; echo "$output"; status=1
        fi
    elif [ $rc -ne 0 ] && grep -qF "$want" <<<"$output"; then
        echo "test_asleep: $file fails with \"$want\", as it must"
    else
        echo "test_asleep: $file must fail with \"$want\", exit $rc:"; echo "$output"; status=1
    fi
}

check $cases/clean.vcd pass
check $cases/x_asleep.vcd "asleep_tb.dut.bus is 0x at 200 while asleep"
check $cases/x_before_fall.vcd "asleep_tb.dut.Y is x at 299 while asleep"
check $cases/x_at_fall.vcd pass
check $cases/z_at_rise.vcd "asleep_tb.dut.Y is z when asleep_tb.dut.SLEEP rises"
check $cases/no_fall.vcd "does not rise and fall"
check $cases/garbled.vcd "garbled VCD line"
check $cases/no_such.vcd "no such file"
exit $status
