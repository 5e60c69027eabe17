"""Implant enclosure of a drawn GDS: every tap and diffusion inside psdm or nsdm by 0.125 um.

The kit's rules psd.5a and nsd.5a ask for 0.125 um of psdm or nsdm around each diffusion or
tap. The kit's KLayout deck carries no such rule, so this script checks it: the implants of the
flattened top cell are shrunk by 0.125 um, and every piece of tap or diffusion left outside
them is a violation. Butted junctions (psd.5b, nsd.5b) are not allowed for here; the array has
none. The script prints the count and the place of each violation and exits 1 on any.
"""

import argparse
import sys

import klayout.db as db

from unit_array import LAYERS as DRAWN_LAYERS

ENCLOSURE_UM = 0.125
LAYERS = {name: DRAWN_LAYERS[name] for name in ("diff", "tap", "nsdm", "psdm")}


def violations(layout, cell):
    """Pieces of tap or diffusion that are not enclosed by an implant by ENCLOSURE_UM."""
    def region(name):
        return db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[name]))).merged()

    shrink = round(ENCLOSURE_UM / layout.dbu)
    inside = region("psdm").sized(-shrink) + region("nsdm").sized(-shrink)
    active = region("diff") + region("tap")
    return (active - inside.merged()).merged()


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds")
    parser.add_argument("--top", help="top cell (default: the layout's only top cell)")
    args = parser.parse_args()

    layout = db.Layout()
    layout.read(args.gds)
    cell = layout.cell(args.top) if args.top else layout.top_cell()
    if cell is None:
        sys.exit("no cell %s in %s" % (args.top, args.gds))
    missing = [name for name, (number, datatype) in LAYERS.items()
               if layout.find_layer(number, datatype) is None]
    if missing:
        sys.exit("%s has no %s layer" % (args.gds, ", ".join(missing)))

    bad = violations(layout, cell)
    print("%s: %d tap or diffusion pieces enclosed by psdm or nsdm by less than %.3f um"
          " (psd.5a, nsd.5a)" % (cell.name, bad.count(), ENCLOSURE_UM))
    for polygon in bad.each():
        box = polygon.bbox().to_dtype(layout.dbu)
        print("  at (%.3f, %.3f) to (%.3f, %.3f)" % (box.left, box.bottom, box.right, box.top))
    sys.exit(1 if bad.count() else 0)


if __name__ == "__main__":
    main()
