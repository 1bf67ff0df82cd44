"""EXTBlock and nSD for Magic's poly resistors."""

import argparse
import sys

import klayout.db as db

POLYRES = (128, 0)
PSD = (14, 0)
EXTBLOCK = (111, 0)
NSD = (7, 0)


def add_extblock(layout):
    """Give every cell that holds a poly resistor an EXTBlock over its pSD; return the cells changed."""
    polyres = layout.find_layer(*POLYRES)
    psd = layout.find_layer(*PSD)
    if polyres is None:
        return []
    extblock = layout.layer(*EXTBLOCK)
    changed = []
    for cell in layout.each_cell():
        if cell.shapes(polyres).is_empty():
            continue
        if psd is None or cell.shapes(psd).is_empty():
            raise ValueError(f"cell {cell.name}: poly resistor with no pSD to place EXTBlock on")
        if not cell.shapes(extblock).is_empty():
            continue
        cell.shapes(extblock).insert(db.Region(cell.shapes(psd)).merged())
        changed.append(cell.name)
    return changed


def add_rhigh_nsd(layout):
    """Give every rhigh cell an nSD over its pSD, which Magic leaves out; return the cells changed.

    The GDS holds no other mark that tells rhigh from rppd, so the cell name is used.
    """
    changed = []
    psd = layout.find_layer(*PSD)
    for cell in layout.each_cell():
        if not cell.name.startswith("rhigh"):
            continue
        if psd is None or cell.shapes(psd).is_empty():
            raise ValueError(f"cell {cell.name}: rhigh with no pSD to place nSD on")
        nsd = layout.layer(*NSD)
        if not cell.shapes(nsd).is_empty():
            continue
        cell.shapes(nsd).insert(db.Region(cell.shapes(psd)).merged())
        changed.append(cell.name)
    return changed


def main(argv=None):
    parser = argparse.ArgumentParser(description="add EXTBlock (111/0) over the pSD of each poly resistor cell, and nSD (7/0) over that of each rhigh cell, in place")
    parser.add_argument("gds")
    args = parser.parse_args(argv)

    layout = db.Layout()
    try:
        layout.read(args.gds)
        changed = add_extblock(layout)
        doped = add_rhigh_nsd(layout)
    except (RuntimeError, ValueError) as error:
        print(f"extblock: error: {error}", file=sys.stderr)
        return 1
    layout.write(args.gds)
    print(f"extblock: {args.gds}: EXTBlock added in {len(changed)} cells {' '.join(changed)}")
    print(f"extblock: {args.gds}: nSD added in {len(doped)} rhigh cells {' '.join(doped)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
