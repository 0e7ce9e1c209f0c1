import os
import xml.etree.ElementTree as ElementTree

import klayout.db as db


class LayoutError(Exception):
    pass


def default_layer_map():
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    return os.path.join(root, "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")


def read_layer_map(path, names):
    """GDS layer and datatype of each NAME.PURPOSE in names, from a KLayout .lyp file."""
    if not os.path.isfile(path):
        raise LayoutError(f"no layer map {path}")
    try:
        tree = ElementTree.parse(path)
    except ElementTree.ParseError as error:
        raise LayoutError(f"layer map {path} is not readable: {error}") from error

    found = {}
    for properties in tree.iter("properties"):
        name = properties.findtext("name")
        source = properties.findtext("source")
        if not name or not source or "/" not in source:
            continue
        layer, datatype = source.split("@")[0].split("/")
        try:
            found[name.strip()] = (int(layer), int(datatype))
        except ValueError:
            continue

    missing = [name for name in names if name not in found]
    if missing:
        raise LayoutError(f"layer map {path} has no {', '.join(missing)}")
    return {name: found[name] for name in names}


def read_layout(path):
    """The layout and its single top cell."""
    if not os.path.isfile(path):
        raise LayoutError(f"no layout {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise LayoutError(f"layout {path} is not readable: {error}") from error
    tops = layout.top_cells()
    if len(tops) != 1:
        raise LayoutError(f"layout {path} has {len(tops)} top cells, expected one")
    return layout, tops[0]


def region(layout, cell, layer_datatype):
    """Merged shapes of one GDS layer over the whole hierarchy (empty when absent)."""
    index = layout.find_layer(*layer_datatype)
    if index is None:
        return db.Region()
    shapes = db.Region(cell.begin_shapes_rec(index))
    shapes.merged_semantics = True
    return shapes.merged()
