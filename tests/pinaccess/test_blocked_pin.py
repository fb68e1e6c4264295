# tests/pinaccess/test_blocked_pin.py CELL.lef WORKDIR: a met1 obstruction over a pin fails the pin-access run
import re
import shutil
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
RUN = HERE.parent.parent / "block" / "pinaccess" / "run.sh"
GROW = 0.1


def fail(message):
    print(f"test_blocked_pin.py: {message}", file=sys.stderr)
    sys.exit(1)


def first_input(lines):
    # find the first signal input and its li1 box
    pin = layer = None
    for line in lines:
        words = line.split()
        if words[:1] == ["PIN"] and len(words) == 2:
            pin, layer, kind, rects = words[1], None, set(), []
        elif pin and words[:1] in (["DIRECTION"], ["USE"]) and len(words) >= 2:
            kind.add(words[1])
        elif pin and words[:1] == ["LAYER"] and len(words) >= 2:
            layer = words[1]
        elif pin and layer == "li1" and words[:1] == ["RECT"]:
            rects.append([float(value) for value in words[1:5]])
        elif pin and words == ["END", pin]:
            if {"INPUT", "SIGNAL"} <= kind and rects:
                return pin, [min(r[0] for r in rects), min(r[1] for r in rects),
                             max(r[2] for r in rects), max(r[3] for r in rects)]
            pin = None
    fail("no signal input pin on li1")


def blocked(lines, cell, box):
    # cover the box with met1 obstruction
    rect = "        RECT {:.3f} {:.3f} {:.3f} {:.3f} ;".format(
        box[0] - GROW, box[1] - GROW, box[2] + GROW, box[3] + GROW)
    out = []
    done = False
    for line in lines:
        if not done and line.strip() == "OBS":
            out += [line, "      LAYER met1 ;", rect]
            done = True
        elif not done and line.strip() == f"END {cell}":
            out += ["  OBS", "      LAYER met1 ;", rect, "  END", line]
            done = True
        else:
            out.append(line)
    if not done:
        fail(f"no OBS section and no END {cell}")
    return out


def run(cell, lef, orientation, folder):
    result = subprocess.run([str(RUN), cell, orientation, str(lef), str(folder)],
                            capture_output=True, text=True)
    return result.returncode, result.stdout + result.stderr


if len(sys.argv) != 3:
    fail("usage: test_blocked_pin.py CELL.lef WORKDIR")
source = Path(sys.argv[1])
work = Path(sys.argv[2])
if not source.is_file():
    fail(f"{source}: no such file")
lines = source.read_text().splitlines()
macros = [line.split()[1] for line in lines if re.match(r"MACRO \S+$", line)]
if len(macros) != 1:
    fail(f"{source}: {len(macros)} macros, not one")
cell = macros[0]
shutil.rmtree(work, ignore_errors=True)
(work / "clean").mkdir(parents=True)
(work / "blocked").mkdir(parents=True)
wrong = 0

# route the cell as committed
clean = work / "clean" / f"{cell}.lef"
shutil.copyfile(source, clean)
print(f"test_blocked_pin.py: {cell} as built, R0")
status, output = run(cell, clean, "R0", work / "clean" / "R0")
if status == 0 and f"pinaccess {cell} R0: PASS" in output:
    print(f"test_blocked_pin.py: ok   {cell} as built passes")
else:
    print(f"test_blocked_pin.py: FAIL {cell} as built: status {status}\n{output}")
    wrong += 1

# block the first input in both orientations
pin, box = first_input(lines)
copy = work / "blocked" / f"{cell}.lef"
copy.write_text("\n".join(blocked(lines, cell, box)) + "\n")
print(f"test_blocked_pin.py: met1 over {pin} at {box} grown by {GROW} um, in {copy}")
for orientation in ["R0", "MX"]:
    status, output = run(cell, copy, orientation, work / "blocked" / orientation)
    reason = re.search(rf"No access point for prstk/{pin}\b|violations left", output)
    if status == 1 and reason and f"pinaccess {cell} {orientation}: FAIL" in output:
        print(f"test_blocked_pin.py: ok   {pin} blocked fails in {orientation}: {reason.group(0)}")
    else:
        print(f"test_blocked_pin.py: FAIL {pin} blocked in {orientation}: status {status}\n{output}")
        wrong += 1

print(f"test_blocked_pin.py: {wrong} cases wrong")
sys.exit(1 if wrong else 0)
