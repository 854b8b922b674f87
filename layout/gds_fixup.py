#-------------------------------------------------------------------------------
# gds_fixup.py   add the IHP layers that Magic leaves out
#-------------------------------------------------------------------------------
"""Copy Magic's GDS of a drawn block and add what its IHP output leaves out.

Magic writes rppd without EXTBlock (111/0); the kit's own rppd cell draws EXTBlock over
each SalBlock (28/0) area of the resistor, so every SalBlock shape of a cell that also
holds PolyRes (128/0) is copied onto EXTBlock.

    python3 layout/gds_fixup.py IN.gds OUT.gds
"""

import sys

import klayout.db as db

SALBLOCK = (28, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)


def fix(src, dst):
    layout = db.Layout()
    layout.read(src)
    sal = layout.find_layer(*SALBLOCK)
    res = layout.find_layer(*POLYRES)
    ext = layout.layer(*EXTBLOCK)
    added = 0
    if sal is not None and res is not None:
        for cell in layout.each_cell():
            if cell.shapes(res).is_empty() or cell.shapes(sal).is_empty():
                continue
            for shape in cell.shapes(sal).each():
                cell.shapes(ext).insert(shape)
                added += 1
    layout.write(dst)
    return added


def main(argv):
    if len(argv) != 3:
        print("usage: gds_fixup.py IN.gds OUT.gds", file=sys.stderr)
        return 2
    added = fix(argv[1], argv[2])
    print(f"gds_fixup: {added} EXTBlock shapes added")
    if added == 0:
        print("gds_fixup: no rppd found, nothing to add", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
