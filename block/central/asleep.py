# block/central: the asleep gate-level run (Icarus) and its check for x and z
import argparse
import json
import os
import re
import subprocess
import sys


class Failure(Exception):
    pass


def read_vcd(text):
    """The signals of a VCD file under their full names, and their changes in time order."""
    names = {}
    scope = []
    changes = []
    time = 0
    lines = iter(text.splitlines())
    for line in lines:
        words = line.split()
        if not words:
            continue
        if words[0] == "$scope":
            scope.append(words[2])
        elif words[0] == "$upscope":
            scope.pop()
        elif words[0] == "$var":
            if len(words) < 6:
                raise Failure(f"garbled $var line: {line}")
            names.setdefault(words[3], []).append(".".join(scope + [words[4]]))
        elif words[0] == "$enddefinitions":
            break
    for line in lines:
        line = line.strip()
        if not line or line.startswith("$"):
            continue
        if line[0] == "#":
            time = int(line[1:])
        elif line[0] in "bBrR":
            value, code = line[1:].split()
            changes.append((time, code, value.lower()))
        elif line[0] in "01xzXZ":
            changes.append((time, line[1:], line[0].lower()))
        else:
            raise Failure(f"garbled VCD line: {line}")
    if not names:
        raise Failure("the VCD file declares no signal")
    return names, changes


def check_asleep(text, sleep):
    """Every signal 0 or 1 from SLEEP's rise to its fall; the problems, one a line."""
    names, changes = read_vcd(text)
    codes = [code for code, full in names.items() if sleep in full]
    if not codes:
        raise Failure(f"the VCD file has no signal {sleep}")
    rise = fall = None
    for time, code, value in changes:
        if code == codes[0]:
            if value == "1" and rise is None:
                rise = time
            elif value == "0" and rise is not None and fall is None:
                fall = time
    if rise is None or fall is None:
        raise Failure(f"{sleep} does not rise and fall in the run")

    # each signal's value at the rise, then every change until the fall
    value = {}
    problems = []
    for time, code, level in changes:
        if time > rise:
            break
        value[code] = level
    for code, full in names.items():
        if code not in value:
            problems.append(f"{full[0]} has no value when {sleep} rises")
        elif re.search("[xz]", value[code]):
            problems.append(f"{full[0]} is {value[code]} when {sleep} rises")
    for time, code, level in changes:
        if rise < time < fall and re.search("[xz]", level):
            problems.append(f"{names[code][0]} is {level} at {time} while asleep")
    return rise, fall, len(names), problems


def main():
    parser = argparse.ArgumentParser(description="the block asleep at its standby vector, by Icarus")
    parser.add_argument("--netlist", required=True, help="the routed netlist")
    parser.add_argument("--report", required=True, help="prstk-ivc's report with the vector")
    parser.add_argument("--model", action="append", default=[], help="Verilog models and the reference")
    parser.add_argument("--testbench", required=True)
    parser.add_argument("--run", required=True)
    parser.add_argument("--check", help="check this VCD file only")
    args = parser.parse_args()
    try:
        if args.check:
            if not os.path.isfile(args.check):
                raise Failure(f"{args.check}: no such file")
            with open(args.check) as file:
                rise, fall, count, problems = check_asleep(file.read(), "asleep_tb.dut.SLEEP")
            report(rise, fall, count, problems)
            return
        for path in [args.netlist, args.report, args.testbench, *args.model]:
            if not os.path.isfile(path):
                raise Failure(f"{path}: no such file")
        os.makedirs(args.run, exist_ok=True)

        # the vector, each bus most significant bit first
        with open(args.report) as file:
            levels = json.load(file)["levels"]
        plusargs = []
        for bus, width in (("A", 8), ("CI", 1), ("REQ", 8)):
            names = [bus] if width == 1 else [f"{bus}[{i}]" for i in reversed(range(width))]
            missing = [name for name in names if name not in levels]
            if missing:
                raise Failure(f"{args.report} lacks " + ", ".join(missing))
            plusargs.append(f"+{bus}=" + "".join(str(levels[name]) for name in names))
        print("asleep: vector " + " ".join(plusargs))

        # compile and run
        simulation = os.path.join(args.run, "asleep.vvp")
        compile_command = ["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", "-o", simulation,
                           args.testbench, args.netlist, *args.model]
        print("asleep: " + " ".join(compile_command))
        done = subprocess.run(compile_command, capture_output=True, text=True)
        if done.returncode != 0:
            raise Failure("iverilog failed:\n" + done.stdout + done.stderr)
        done = subprocess.run(["vvp", "-n", os.path.abspath(simulation), *plusargs], capture_output=True,
                              text=True, cwd=args.run)
        with open(os.path.join(args.run, "vvp.log"), "w") as file:
            file.write(done.stdout + done.stderr)
        print(done.stdout, end="")
        if done.returncode != 0 or "asleep_tb: end" not in done.stdout:
            raise Failure("vvp did not reach the end of the test bench")
        if "asleep_tb: awake mismatches 0" not in done.stdout:
            raise Failure("the routed netlist differs from the reference awake")
        with open(os.path.join(args.run, "asleep.vcd")) as file:
            rise, fall, count, problems = check_asleep(file.read(), "asleep_tb.dut.SLEEP")
        report(rise, fall, count, problems)
    except (Failure, OSError, ValueError, KeyError) as error:
        print(f"asleep: FAIL: {error}")
        sys.exit(1)


def report(rise, fall, count, problems):
    print(f"asleep: {count} signals checked from {rise} to {fall} ps, SLEEP's rise to its fall")
    for problem in problems:
        print(f"asleep: {problem}")
    if problems:
        raise Failure(f"{len(problems)} signals x or z while asleep")
    print("asleep: PASS: no signal x or z while asleep")


if __name__ == "__main__":
    main()
