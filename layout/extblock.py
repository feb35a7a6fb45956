"""EXTBlock over the rppd resistors of a GDS written by Magic, which leaves it out."""
import sys

import klayout.db as db

POLY = (5, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)


def main(gds):
    layout = db.Layout()
    layout.read(gds)
    top = layout.top_cell()
    poly = db.Region(top.begin_shapes_rec(layout.layer(*POLY)))
    polyres = db.Region(top.begin_shapes_rec(layout.layer(*POLYRES)))
    bodies = (poly.interacting(polyres) + polyres).merged()

    # cover the resistor, heads included, by 0.18 um as Magic's own output rule would
    block = bodies.sized(int(round(0.18 / layout.dbu))).merged()
    top.shapes(layout.layer(*EXTBLOCK)).insert(block)
    layout.write(gds)
    print(f"extblock: {block.count()} shapes on 111/0 over {bodies.count()} resistor bodies in {gds}")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: extblock.py LAYOUT.gds")
    main(sys.argv[1])
