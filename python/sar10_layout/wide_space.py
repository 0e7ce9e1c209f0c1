"""Space beside wide metal lines over a long parallel run."""

import argparse
import sys

import klayout.db as db

from sar10_layout.layout import LayoutError, default_layer_map, read_layer_map, read_layout, region

# layer, width above which a line is wide, parallel run above which the rule holds, space (um)
RULES = [
    ("Metal1.drawing", 0.30, 1.0, 0.22),
    ("Metal1.drawing", 10.0, 10.0, 0.60),
    ("Metal2.drawing", 0.39, 1.0, 0.24),
    ("Metal2.drawing", 10.0, 10.0, 0.60),
    ("Metal3.drawing", 0.39, 1.0, 0.24),
    ("Metal3.drawing", 10.0, 10.0, 0.60),
    ("Metal4.drawing", 0.39, 1.0, 0.24),
    ("Metal4.drawing", 10.0, 10.0, 0.60),
    ("Metal5.drawing", 0.39, 1.0, 0.24),
    ("Metal5.drawing", 10.0, 10.0, 0.60),
    ("TopMetal2.drawing", 5.0, 50.0, 5.0),
]


def wide_part(metal, width):
    """The parts of merged metal wider than width (database units)."""
    half = width // 2
    return (metal.sized(-half).sized(half) & metal).merged()


def projection(edge, polygon):
    """Length of the polygon's shadow on the line of the edge."""
    direction = edge.d()
    length = direction.length()
    offsets = [((point - edge.p1).x * direction.x + (point - edge.p1).y * direction.y) / length
               for point in polygon.each_point_hull()]
    low = max(min(offsets), 0.0)
    high = min(max(offsets), length)
    return max(high - low, 0.0)


def violations(metal, width, run, space):
    """(edge, neighbour piece, run) for metal within space of a wide edge over more than run (dbu)."""
    metal = metal.merged()
    wide = wide_part(metal, width)
    if wide.is_empty():
        return []
    # only edges of the wide part that are real metal boundary
    boundary = wide.edges() & metal.edges()
    found = []
    for edge in boundary.each():
        zone = db.Edges([edge]).extended_out(space)
        near = (zone & metal).merged()
        for piece in near.each():
            shadow = projection(edge, piece)
            if shadow > run:
                found.append((edge, piece, shadow))
    return found


def check(layout, cell, layers, rules=RULES):
    dbu = layout.dbu
    results = []
    for name, width, run, space in rules:
        metal = region(layout, cell, layers[name])
        width_dbu = round(width / dbu)
        found = violations(metal, width_dbu, round(run / dbu), round(space / dbu))
        results.append((name, width, run, space, found))
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", nargs="+")
    parser.add_argument("--layers", default=default_layer_map(), help="KLayout layer properties (.lyp)")
    arguments = parser.parse_args(argv)

    failed = False
    try:
        layers = read_layer_map(arguments.layers, sorted({rule[0] for rule in RULES}))
        for path in arguments.gds:
            layout, cell = read_layout(path)
            count = 0
            for name, width, run, space, found in check(layout, cell, layers):
                for edge, piece, shadow in found:
                    failed = True
                    count += 1
                    box = piece.bbox().to_dtype(layout.dbu)
                    print(f"wide space FAIL {cell.name} {name}: under {space:g} um beside a line wider "
                          f"than {width:g} um over {shadow * layout.dbu:.3f} um (run limit {run:g}) "
                          f"at ({box.left:.3f}, {box.bottom:.3f})-({box.right:.3f}, {box.top:.3f})")
            if count == 0:
                print(f"wide space pass {cell.name}: {len(RULES)} rules")
    except LayoutError as error:
        print(f"wide space ERROR: {error}")
        return 2
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
