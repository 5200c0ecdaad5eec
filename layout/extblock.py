import sys

import klayout.db as db

# Magic writes rppd without EXTBlock, which the kit's LVS needs to find the device:
# cover the pSD around each resistor body with it, as the kit's own rppd does.
polyres = (128, 0)
psd = (14, 0)
extblock = (111, 0)


def mark(gds):
    layout = db.Layout()
    layout.read(gds)
    top = layout.top_cell()
    bodies = db.Region(top.begin_shapes_rec(layout.layer(*polyres)))
    if bodies.is_empty():
        return 0
    implant = db.Region(top.begin_shapes_rec(layout.layer(*psd))).merged()
    cover = implant.interacting(bodies)
    top.shapes(layout.layer(*extblock)).insert(cover)
    layout.write(gds)
    return cover.count()


if __name__ == "__main__":
    print(f"{sys.argv[1]}: {mark(sys.argv[1])} EXTBlock shapes")
