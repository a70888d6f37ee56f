"""rhigh layers that Magic leaves out

Magic writes an rhigh resistor without the nSD (7/0) and EXTBlock (111/0) layers that the kit's
DRC deck needs to recognise it. This step adds both to a cell's GDS, over the pSD of every rhigh
piece, and closes the gaps between pieces that lie side by side, so that pSD, nSD, EXTBlock and
SalBlock each form one block. Run it on build/layout/CELL.gds right after Magic.
"""

import sys

import klayout.db as db

PSD = (14, 0)
NSD = (7, 0)
SALBLOCK = (28, 0)
EXTBLOCK = (111, 0)
POLYRES = (128, 0)

# The pieces lie 0.14 um apart in pSD and 0.1 um apart in SalBlock, so 0.1 um each way closes both.
CLOSING_UM = 0.1


def layer_region(layout, top, layer):
    """Every shape of one layer under the top cell, flattened and merged."""
    index = layout.layer(*layer)
    return db.Region(top.begin_shapes_rec(index)).merged()


def closed(region, dbu):
    step = round(CLOSING_UM / dbu)
    return region.sized(step).sized(-step)


def main(path):
    print(f"adding nSD and EXTBlock to the rhigh pieces of {path}")
    layout = db.Layout()
    layout.read(path)
    top = layout.top_cell()
    polyres = layer_region(layout, top, POLYRES)
    if polyres.is_empty():
        print(f"{path} holds no rhigh resistor")
        return 1

    # implant and block regions of the resistors alone
    psd = layer_region(layout, top, PSD).interacting(polyres)
    salblock = layer_region(layout, top, SALBLOCK).interacting(polyres)
    psd_block = closed(psd, layout.dbu)
    salblock_block = closed(salblock, layout.dbu)

    # nSD and pSD must be identical over rhigh, and EXTBlock covers the same.
    for layer, region in ((PSD, psd_block), (NSD, psd_block), (EXTBLOCK, psd_block), (SALBLOCK, salblock_block)):
        top.shapes(layout.layer(*layer)).insert(region)
    layout.write(path)
    print(f"{polyres.count()} rhigh pieces in {psd_block.count()} blocks, wrote {path}")
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 2:
        print("usage: rhigh_layers.py CELL.gds")
        sys.exit(2)
    sys.exit(main(sys.argv[1]))
