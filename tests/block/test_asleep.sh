#!/usr/bin/env bash
# tests/block/test_asleep.sh: the asleep run's check on VCD cases that it writes
set -u
python=${PYTHON_EXE:-python3}
status=0
cases=$(mktemp -d)
trap 'rm -rf "$cases"' EXIT

# write a case: the definitions that every case shares, then its changes
write_case() {
    cat >"$cases/$1.vcd" <<'VCD'
$date
	test case of tests/block/test_asleep.sh
$end
$version
	written for this test in the form of Icarus Verilog's output
$end
$timescale
	1ps
$end
$scope module asleep_tb $end
$scope module dut $end
$var wire 1 ! SLEEP $end
$var wire 1 " A $end
$var wire 1 # Y $end
$var wire 2 $ bus [1:0] $end
$upscope $end
$upscope $end
$enddefinitions $end
VCD
    cat >>"$cases/$1.vcd"
}

# the cases, in the form of Icarus Verilog's output
write_case clean <<'VCD'
#0
$dumpvars
0!
1"
0#
b01 $
$end
#100
1!
#200
b10 $
#300
0!
#400
0"
1#
VCD
write_case x_asleep <<'VCD'
#0
$dumpvars
0!
1"
0#
b01 $
$end
#100
1!
#200
b0x $
#250
b01 $
#300
0!
VCD
write_case x_before_fall <<'VCD'
#0
#0
$dumpvars
0!
1"
0#
b01 $
$end
#100
1!
#299
x#
#300
0!
#301
1#
VCD
write_case x_at_fall <<'VCD'
#0
#0
$dumpvars
0!
1"
0#
b01 $
$end
#100
1!
#300
0!
x#
#301
1#
VCD
write_case z_at_rise <<'VCD'
#0
$dumpvars
0!
1"
z#
b01 $
$end
#100
1!
#150
0#
#300
0!
VCD
write_case no_fall <<'VCD'
#0
$dumpvars
0!
1"
0#
b01 $
$end
#100
1!
#200
b10 $
VCD
write_case garbled <<'VCD'
#0
$dumpvars
0!
1"
0#
b01 $
$end
#100
1!
#200
q$
#300
0!
VCD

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
