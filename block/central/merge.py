# block/central: the routed DEF and the cells' GDS in one GDS (KLayout)
import argparse
import os
import re
import sys

import klayout.db as db


def fail(message):
    print(f"merge: {message}", file=sys.stderr)
    sys.exit(1)


def main():
    parser = argparse.ArgumentParser(description="merge the routed block with the cells' GDS")
    parser.add_argument("--def", dest="def_path", required=True)
    parser.add_argument("--lef", action="append", default=[], help="tech LEF and cell LEF, in order")
    parser.add_argument("--gds", action="append", default=[], help="GDS of the cells")
    parser.add_argument("--map", required=True, help="the kit's KLayout layer map")
    parser.add_argument("--top", required=True)
    parser.add_argument("--out", required=True)
    args = parser.parse_args()
    for path in [args.def_path, args.map, *args.lef, *args.gds]:
        if not os.path.isfile(path):
            fail(f"{path}: no such file")

    # read the DEF with the LEF abstracts
    options = db.LoadLayoutOptions()
    config = options.lefdef_config
    config.map_file = args.map
    # KLayout looks for a relative LEF path beside the DEF, and where it finds none it makes an
    # empty macro, which places a flipped cell off its site
    config.lef_files = [os.path.abspath(path) for path in args.lef]
    config.read_lef_with_def = False
    config.dbu = 0.001
    layout = db.Layout()
    layout.read(args.def_path, options)
    top = layout.cell(args.top)
    if top is None:
        fail(f"{args.def_path} holds no cell {args.top}")
    print(f"merge: read {args.def_path}, {top.child_instances()} instances in {args.top}")

    # every cell needs its LEF macro, or the reader has placed it without its size
    children = {layout.cell(index).name for index in top.each_child_cell()}
    masters = {name for name in children if name.startswith(("sky130_fd_sc_hd__", "prstk_"))}
    macros = set()
    for path in args.lef:
        with open(path) as file:
            macros.update(re.findall(r"^\s*MACRO\s+(\S+)", file.read(), re.MULTILINE))
    unknown = sorted(masters - macros)
    if unknown:
        fail("no LEF macro of " + ", ".join(unknown))

    # empty every cell that a GDS draws, then read the GDS over it
    # The DEF's via cells stay as the reader made them.
    for name in masters:
        layout.cell(name).clear()
    for path in args.gds:
        layout.read(path)
    missing = sorted(name for name in masters if layout.cell(name).is_empty())
    if missing:
        fail("no GDS draws " + ", ".join(missing))
    print(f"merge: {len(masters)} cells from GDS, {len(children - masters)} via cells from the DEF: "
          + ", ".join(sorted(children - masters)))

    # keep the top and what it uses
    merged = db.Layout()
    merged.dbu = layout.dbu
    merged.create_cell(args.top).copy_tree(top)
    merged.write(args.out)
    print(f"merge: wrote {args.out}")


if __name__ == "__main__":
    main()
