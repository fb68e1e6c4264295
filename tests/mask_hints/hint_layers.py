# tests/mask_hints/hint_layers.py CELL.mag BUILT.gds REFERENCE.gds: the GDS layers that the mask hints give
import re
import sys
from pathlib import Path

import klayout.db as db

# the kit's GDS layer of each hint that prstk-place writes
HINT_LAYERS = {"NSDM": (93, 44), "PSDM": (94, 20), "HVTP": (78, 44), "NPC": (95, 20)}
MAG_UNIT_UM = 0.005


class Refused(Exception):
    pass


def read_hints(path):
    """{hint name: [(x0, y0, x1, y1) in .mag units]} from the .mag's string MASKHINTS_ lines."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise Refused(f"{path}: {error.strerror}")
    if "magscale 1 2" not in lines:
        raise Refused(f"{path}: no \"magscale 1 2\" line")
    hints = {}
    for number, line in enumerate(lines, 1):
        if "MASKHINTS_" not in line:
            continue
        found = re.fullmatch(r"string MASKHINTS_(\w+)((?: -?\d+)+)", line)
        if not found:
            raise Refused(f"{path}:{number}: a mask hint line not of the form written: {line}")
        name, values = found[1], [int(v) for v in found[2].split()]
        if name not in HINT_LAYERS:
            raise Refused(f"{path}:{number}: no GDS layer is known for MASKHINTS_{name}")
        if len(values) % 4:
            raise Refused(f"{path}:{number}: MASKHINTS_{name} holds {len(values)} values, not whole rectangles")
        hints[name] = [tuple(values[i:i + 4]) for i in range(0, len(values), 4)]
    if not hints:
        raise Refused(f"{path}: no mask hint")
    return hints


def read_layers(path, cell):
    """{(layer, datatype): merged region} of the cell, and the layout's database unit in um."""
    if not Path(path).is_file():
        raise Refused(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise Refused(f"{path}: not read as GDS: {error}")
    if not layout.has_cell(cell):
        raise Refused(f"{path}: no cell {cell}")
    top = layout.cell(cell)
    layers = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        region = db.Region(top.begin_shapes_rec(index))
        region.merge()
        if not region.is_empty():
            layers[(info.layer, info.datatype)] = region
    if not layers:
        raise Refused(f"{path}: cell {cell} has no shapes")
    return layers, layout.dbu


def compare(mag, built_gds, reference_gds):
    cell = Path(mag).stem
    hints = read_hints(mag)
    built, dbu = read_layers(built_gds, cell)
    reference, reference_dbu = read_layers(reference_gds, cell)
    if dbu != reference_dbu:
        raise Refused(f"database units differ: {dbu} um in {built_gds}, {reference_dbu} um in {reference_gds}")
    faults = []

    # every layer as in the reference
    for key in sorted(set(built) | set(reference)):
        ours = built.get(key, db.Region())
        theirs = reference.get(key, db.Region())
        differ = (ours ^ theirs).area()
        name = f"{key[0]}/{key[1]}"
        print(f"hint_layers.py: layer {name}: {ours.area()} against {theirs.area()} dbu2, {differ} differ")
        if differ:
            faults.append(f"layer {name} differs from the reference over {differ} dbu2")

    # every hint rectangle inside its layer
    scale = MAG_UNIT_UM / dbu
    for name, rectangles in sorted(hints.items()):
        layer = built.get(HINT_LAYERS[name], db.Region())
        for x0, y0, x1, y1 in rectangles:
            box = db.Box(round(x0 * scale), round(y0 * scale), round(x1 * scale), round(y1 * scale))
            outside = (db.Region(box) - layer).area()
            print(f"hint_layers.py: MASKHINTS_{name} {x0} {y0} {x1} {y1}: {outside} dbu2 outside its layer")
            if outside:
                faults.append(f"MASKHINTS_{name} {x0} {y0} {x1} {y1} reaches {outside} dbu2 past its layer")
    return faults


def main(arguments):
    if len(arguments) != 3:
        print("usage: hint_layers.py CELL.mag BUILT.gds REFERENCE.gds", file=sys.stderr)
        return 1
    try:
        faults = compare(*arguments)
    except Refused as refusal:
        print(f"hint_layers.py: error: {refusal}", file=sys.stderr)
        return 1
    for fault in faults:
        print(f"hint_layers.py: error: {fault}", file=sys.stderr)
    if faults:
        return 1
    print("hint_layers.py: every layer as in the reference, every hint inside its layer")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
