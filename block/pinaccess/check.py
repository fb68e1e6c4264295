# Pin-access run check: OpenROAD's log, DRC report and exit status of one cell and orientation
import argparse
import re
import sys
from pathlib import Path

FLOW = {
    "header": re.compile(r"pinaccess: cell (\S+) orientation (\S+)$"),
    "placement": re.compile(r"pinaccess: placement checked$"),
    "violations": re.compile(r"pinaccess: violations (\d+)$"),
    "table": re.compile(r"pinaccess: access point table (\d+)$"),
    "pin": re.compile(r"pinaccess: pin (\S+) (input|output) access points (\d+) on met1 tracks (\d+)$"),
    "net": re.compile(r"pinaccess: net (\S+) pins (\d+) routed (yes|no)$"),
    "unrouted": re.compile(r"pinaccess: unrouted nets (\d+)$"),
    "seconds": re.compile(r"pinaccess: seconds (\d+\.\d)$"),
    "end": re.compile(r"pinaccess: end$"),
}
ONCE = {
    "header": "the cell and orientation",
    "placement": "the placement check",
    "violations": "detailed_route's violation count",
    "table": "the access point table",
    "unrouted": "the unrouted net count",
    "seconds": "the run time",
    "end": "the end",
}
ERROR = re.compile(r"\[ERROR [A-Z]+-\d+\]")
ITERATION = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.$")
COMPLETE = "[INFO DRT-0198] Complete detail routing."
SUMMARY = re.compile(r"#(\w[\w ]*?)\s*=\s*(\d+)$")
SUMMARY_KEYS = ["stdCellValidPlanarAp", "stdCellValidViaAp", "stdCellPinNoAp",
                "macroValidPlanarAp", "macroValidViaAp", "macroNoAp"]
MARKER = re.compile(r"violation type: (.+)$")
SOURCES = re.compile(r"\tsrcs: (.*)$")
BOX = re.compile(r"\tbbox = \((-?[\d.]+), (-?[\d.]+)\) - \((-?[\d.]+), (-?[\d.]+)\) on Layer (\S+)$")


def signal_pins(lef, cell):
    # read the signal pins from the LEF
    pins = {}
    macro = pin = None
    for line in lef.read_text(errors="replace").splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == "MACRO" and len(words) == 2:
            macro = words[1]
        elif macro != cell:
            continue
        elif words[0] == "PIN" and len(words) == 2:
            pin, direction, use = words[1], None, None
        elif pin and words[0] == "DIRECTION" and len(words) >= 2:
            direction = words[1]
        elif pin and words[0] == "USE" and len(words) >= 2:
            use = words[1]
        elif pin and words == ["END", pin]:
            if use == "SIGNAL":
                pins[pin] = direction.lower() if direction else "no direction"
            pin = None
        elif words == ["END", cell]:
            macro = None
    return pins


def read_status(path, fail):
    if not path.is_file():
        fail(f"{path}: no exit status of OpenROAD")
        return
    text = path.read_text(errors="replace").strip()
    if not re.fullmatch(r"\d+", text):
        fail(f"{path}: exit status '{text}' is not a number")
    elif int(text) != 0:
        fail(f"OpenROAD exited with status {text}")


def read_log(path, fail):
    if not path.is_file():
        fail(f"{path}: no OpenROAD log")
        return None
    try:
        return path.read_bytes().decode("utf-8").splitlines()
    except UnicodeDecodeError as error:
        fail(f"{path}: not text ({error})")
        return None


def check_log(lines, args, pins, fail, report):
    found = {key: [] for key in FLOW}
    iterations = []
    complete = False
    summary = {}
    missing = []

    # read every line that the check knows
    for number, line in enumerate(lines, 1):
        line = line.rstrip()
        if "DRT-0073" in line or ERROR.search(line) or line.startswith("Error:"):
            fail(line.strip())
        if line.startswith("pinaccess:"):
            for key, pattern in FLOW.items():
                if match := pattern.match(line):
                    found[key].append(match.groups())
                    break
            else:
                fail(f"log line {number} is no line of the flow: {line!r}")
        elif "Number of violations" in line:
            if match := ITERATION.search(line):
                iterations.append(int(match.group(1)))
            else:
                fail(f"log line {number}: violation count not read: {line!r}")
        elif re.match(r"#\w", line) and "=" in line:
            if match := SUMMARY.match(line):
                summary[match.group(1)] = int(match.group(2))
            else:
                fail(f"log line {number}: pin access summary not read: {line!r}")
        elif line == COMPLETE:
            complete = True

    # require each section once
    for key, name in ONCE.items():
        if not found[key]:
            missing.append(name)
        elif len(found[key]) > 1:
            fail(f"the log holds {name} {len(found[key])} times")
    missing += [f"#{key}" for key in SUMMARY_KEYS if key not in summary]
    if not complete:
        missing.append("the end of detailed routing")
    if not iterations:
        missing.append("a violation count of detailed routing")
    if found["header"] and found["header"][0] != (args.cell, args.orientation):
        fail("the log is of {} in {}".format(*found["header"][0]))

    # count access points per pin
    reported = {}
    for name, direction, points, on_track in found["pin"]:
        if name in reported:
            fail(f"the log holds pin {name} twice")
        reported[name] = (direction, int(points), int(on_track))
    for name in sorted(set(pins) | set(reported)):
        if name not in reported:
            missing.append(f"pin {name}")
        elif name not in pins:
            fail(f"pin {name} is in the log but no signal pin of {args.cell} in {args.lef}")
        else:
            direction, points, on_track = reported[name]
            report(f"pin {name} {direction}: {points} access points, {on_track} on met1 tracks")
            if direction != pins[name]:
                fail(f"pin {name} is {direction} in the log, {pins[name]} in {args.lef}")
            if points == 0:
                fail(f"pin {name} has no access point")
    for key in ["stdCellPinNoAp", "macroNoAp"]:
        if summary.get(key, 0) > 0:
            fail(f"pin access counts #{key} = {summary[key]}")
    if found["table"] and all(key in summary for key in SUMMARY_KEYS):
        # Pin access counts an access point that has both planar and via access in both sums,
        # so the table lies between the greater sum and their total.
        planar = summary["stdCellValidPlanarAp"] + summary["macroValidPlanarAp"]
        via = summary["stdCellValidViaAp"] + summary["macroValidViaAp"]
        table = int(found["table"][0][0])
        if not max(planar, via) <= table <= planar + via:
            fail(f"the block holds {table} access points, pin access found {planar} valid planar "
                 f"and {via} valid via ones")

    # find violations left and unrouted nets
    if iterations:
        report(f"violations by iteration: {', '.join(map(str, iterations))}")
        if iterations[-1] > 0:
            fail(f"violations left after detailed routing: {iterations[-1]}")
    if found["violations"] and int(found["violations"][0][0]) > 0:
        fail(f"detailed_route counts violations: {found['violations'][0][0]}")
    nets = {}
    for name, count, routed in found["net"]:
        nets[name] = routed
        if int(count) < 2:
            fail(f"net {name} has {count} pins")
        if routed != "yes":
            fail(f"net {name} is not routed")
    if found["end"] and len(nets) != len(pins):
        fail(f"the log lists {len(nets)} nets for {len(pins)} signal pins")
    if found["unrouted"] and int(found["unrouted"][0][0]) != list(nets.values()).count("no"):
        fail(f"the log counts {found['unrouted'][0][0]} unrouted nets against its own net lines")
    if found["seconds"]:
        report(f"{found['seconds'][0][0]} s in the flow")
    if missing:
        fail(f"the log lacks {', '.join(missing)}")


def check_drc(path, fail):
    # read every marker of the report
    if not path.is_file():
        fail(f"{path}: no DRC report")
        return
    markers = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        if not line.strip():
            continue
        if match := MARKER.match(line):
            markers.append([match.group(1), "no sources", "no box"])
        elif markers and (match := SOURCES.match(line)):
            markers[-1][1] = match.group(1)
        elif markers and (match := BOX.match(line)):
            markers[-1][2] = "({}, {}) - ({}, {}) um on {}".format(*match.groups())
        else:
            fail(f"{path}, line {number} is no marker line: {line!r}")
    for kind, sources, box in markers:
        fail(f"DRC report: {kind} at {box}, {sources}")


def main():
    parser = argparse.ArgumentParser(description="judge one pin-access run")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--orientation", required=True, choices=["R0", "MX"])
    parser.add_argument("--lef", required=True, type=Path)
    parser.add_argument("--log", required=True, type=Path)
    parser.add_argument("--drc", required=True, type=Path)
    parser.add_argument("--status", required=True, type=Path)
    args = parser.parse_args()
    title = f"pinaccess {args.cell} {args.orientation}"
    reasons = []

    def report(text):
        print(f"{title}: {text}")

    def fail(reason):
        reasons.append(reason)
        report(f"FAIL: {reason}")

    # read the cell's signal pins
    pins = {}
    if not args.lef.is_file():
        fail(f"{args.lef}: no such LEF")
    else:
        pins = signal_pins(args.lef, args.cell)
        if not pins:
            fail(f"{args.lef}: no signal pin of macro {args.cell}")

    read_status(args.status, fail)
    lines = read_log(args.log, fail)
    if lines is not None:
        check_log(lines, args, pins, fail, report)
    check_drc(args.drc, fail)

    if reasons:
        report(f"FAIL ({len(reasons)} {'reason' if len(reasons) == 1 else 'reasons'})")
        return 1
    report("PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main())
