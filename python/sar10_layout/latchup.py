"""LU.b: every part of an N+ area outside NWell lies within 20 um of a substrate tie."""

import argparse
import math
import sys

import klayout.db as db

from sar10_layout.layout import LayoutError, default_layer_map, read_layer_map, read_layout, region

DISTANCE_UM = 20.0
LAYERS = ["Activ.drawing", "pSD.drawing", "nSD.drawing", "nSD.block", "NWell.drawing", "Cont.drawing"]

# An inscribed polygon only ever shrinks the 20 um circle (by 0.002 um with 256
# points), so the check errs on the strict side.
CIRCLE_POINTS = 256


def circle(radius):
    points = []
    for k in range(CIRCLE_POINTS):
        angle = 2 * math.pi * k / CIRCLE_POINTS
        points.append(db.Point(round(radius * math.cos(angle)), round(radius * math.sin(angle))))
    return db.Polygon(points)


def check(layout, cell, layers, distance_um=DISTANCE_UM):
    """Parts of N+ outside NWell farther than distance_um from every substrate tie, with counts."""
    dbu = layout.dbu
    activ = region(layout, cell, layers["Activ.drawing"])
    psd = region(layout, cell, layers["pSD.drawing"])
    nsd = region(layout, cell, layers["nSD.drawing"])
    nsd_block = region(layout, cell, layers["nSD.block"])
    nwell = region(layout, cell, layers["NWell.drawing"])
    cont = region(layout, cell, layers["Cont.drawing"])

    # N+ as the kit's deck derives it: drawn nSD, or Activ that neither pSD nor the
    # nSD block covers
    n_plus = activ & (nsd + (activ - (psd + nsd_block)))
    p_plus = activ - n_plus
    n_outside = (n_plus - nwell).merged()
    ties = (p_plus - nwell).merged().interacting(cont)

    reach = ties.minkowski_sum(circle(distance_um / dbu)) if not ties.is_empty() else db.Region()
    far = (n_outside - reach).merged()
    return far, n_outside.count(), ties.count()


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", nargs="+")
    parser.add_argument("--layers", default=default_layer_map(), help="KLayout layer properties (.lyp)")
    parser.add_argument("--distance", type=float, default=DISTANCE_UM, help="largest distance to a tie, um")
    arguments = parser.parse_args(argv)

    failed = False
    try:
        layers = read_layer_map(arguments.layers, LAYERS)
        for path in arguments.gds:
            layout, cell = read_layout(path)
            far, areas, ties = check(layout, cell, layers, arguments.distance)
            if far.is_empty():
                print(f"LU.b pass {cell.name}: {areas} N+ areas outside NWell, {ties} substrate ties")
                continue
            failed = True
            for polygon in far.each():
                box = polygon.bbox().to_dtype(layout.dbu)
                print(f"LU.b FAIL {cell.name}: N+ outside NWell more than {arguments.distance:g} um "
                      f"from a substrate tie at ({box.left:.3f}, {box.bottom:.3f})-({box.right:.3f}, {box.top:.3f})")
    except LayoutError as error:
        print(f"LU.b ERROR: {error}")
        return 2
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
