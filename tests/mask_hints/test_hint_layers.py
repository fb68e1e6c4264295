# tests/mask_hints/test_hint_layers.py WORKDIR: hint_layers.py on small made-up cells
import subprocess
import sys
from pathlib import Path

import klayout.db as db

HERE = Path(__file__).resolve().parent
MAG = """magic
tech sky130A
magscale 1 2
timestamp 0
<< properties >>
string FIXED_BBOX 0 0 40 40
{hints}<< end >>
"""
HINTS = "string MASKHINTS_NSDM 0 0 20 10\nstring MASKHINTS_NPC 0 20 8 24 10 20 18 24\n"

# shapes in nm, for a GDS of 1 nm units: the hints above, 5 nm a .mag unit, and a diffusion
GOOD = {
    (93, 44): [(0, 0, 100, 50)],
    (95, 20): [(0, 100, 40, 120), (50, 100, 90, 120)],
    (65, 20): [(0, 0, 200, 200)],
}


def with_shapes(base, layer, boxes):
    shapes = {key: list(value) for key, value in base.items()}
    shapes[layer] = boxes
    return shapes


def write_gds(path, shapes, cell="toy", dbu=0.001):
    layout = db.Layout()
    layout.dbu = dbu
    top = layout.create_cell(cell)
    for (layer, datatype), boxes in shapes.items():
        index = layout.layer(layer, datatype)
        for box in boxes:
            top.shapes(index).insert(db.DBox(*(v / 1000 for v in box)))
    layout.write(str(path))
    return path


def run(mag, built, reference):
    result = subprocess.run([sys.executable, str(HERE / "hint_layers.py"), str(mag), str(built), str(reference)],
                            capture_output=True, text=True)
    return result.returncode, result.stderr


def main(work):
    work.mkdir(parents=True, exist_ok=True)
    mag = work / "toy.mag"
    mag.write_text(MAG.format(hints=HINTS))
    good = write_gds(work / "good.gds", GOOD)
    sliver = write_gds(work / "sliver.gds", with_shapes(GOOD, (65, 20), [(0, 0, 201, 200)]))
    extra = write_gds(work / "extra.gds", with_shapes(GOOD, (66, 20), [(0, 0, 10, 10)]))
    short_nsdm = write_gds(work / "short_nsdm.gds", with_shapes(GOOD, (93, 44), [(0, 0, 100, 49)]))
    short_npc = write_gds(work / "short_npc.gds", with_shapes(GOOD, (95, 20), [(0, 100, 40, 120), (50, 100, 89, 120)]))
    other_cell = write_gds(work / "other_cell.gds", GOOD, cell="other")
    half_nm = write_gds(work / "half_nm.gds", GOOD, dbu=0.0005)
    garbled = work / "garbled.gds"
    garbled.write_text("not a GDS file\n")
    missing = work / "missing.gds"

    def mag_with(name, hints):
        path = work / name / "toy.mag"
        path.parent.mkdir(exist_ok=True)
        path.write_text(MAG.format(hints=hints))
        return path

    cases = [
        ("equal layers and every hint inside its layer pass", mag, good, good, None),
        ("a layer 1 nm wider in the built GDS fails", mag, sliver, good, "layer 65/20 differs"),
        ("a layer 1 nm wider in the reference fails", mag, good, sliver, "layer 65/20 differs"),
        ("a layer only in the built GDS fails", mag, extra, good, "layer 66/20 differs"),
        ("a layer only in the reference fails", mag, good, extra, "layer 66/20 differs"),
        ("nsdm 1 nm short of its hint fails", mag, short_nsdm, short_nsdm, "MASKHINTS_NSDM 0 0 20 10 reaches"),
        ("npc 1 nm short of its second hint rectangle fails", mag, short_npc, short_npc,
         "MASKHINTS_NPC 10 20 18 24 reaches"),
        ("a missing built GDS fails", mag, missing, good, "no such file"),
        ("a missing reference fails", mag, good, missing, "no such file"),
        ("a garbled GDS fails", mag, garbled, good, "not read as GDS"),
        ("a GDS without the cell fails", mag, other_cell, good, "no cell toy"),
        ("unequal database units fail", mag, good, half_nm, "database units differ"),
        ("a missing .mag fails", work / "none" / "toy.mag", good, good, "No such file"),
        ("a .mag without hints fails", mag_with("no_hints", ""), good, good, "no mask hint"),
        ("a hint of three values fails", mag_with("three", "string MASKHINTS_NSDM 0 0 20\n"), good, good,
         "not whole rectangles"),
        ("a hint written as a dimension fails", mag_with("dimension", "dimension MASKHINTS_NSDM 0 0 20 10\n"),
         good, good, "not of the form written"),
        ("a hint of no known layer fails", mag_with("unknown", "string MASKHINTS_NOKIT 0 0 20 10\n"), good, good,
         "no GDS layer"),
    ]
    wrong = 0
    for title, case_mag, built, reference, expected in cases:
        status, stderr = run(case_mag, built, reference)
        if expected is None:
            right = status == 0
        else:
            right = status == 1 and expected in stderr
        print(f"test_hint_layers.py: {'ok  ' if right else 'FAIL'} {title}")
        if not right:
            print(f"    exit status {status}, stderr: {stderr.strip()}")
            wrong += 1
    print(f"test_hint_layers.py: {len(cases) - wrong} of {len(cases)} cases right")
    return 1 if wrong else 0


if __name__ == "__main__":
    if len(sys.argv) != 2:
        print("usage: test_hint_layers.py WORKDIR", file=sys.stderr)
        sys.exit(1)
    sys.exit(main(Path(sys.argv[1])))
