import klayout.db as db
import pytest

from sar10_layout import latchup, wide_space
from sar10_layout.layout import LayoutError, default_layer_map, read_layer_map

NAMES = sorted(set(latchup.LAYERS) | {rule[0] for rule in wide_space.RULES})


@pytest.fixture(scope="module")
def layers():
    return read_layer_map(default_layer_map(), NAMES)


def write(tmp_path, layers, shapes, name="case"):
    """shapes: (layer name, x1, y1, x2, y2) in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    for layer, x1, y1, x2, y2 in shapes:
        index = layout.layer(*layers[layer])
        cell.shapes(index).insert(db.DBox(x1, y1, x2, y2))
    path = tmp_path / f"{name}.gds"
    layout.write(str(path))
    return str(path)


# SUBSTRATE TIES

def ptap(x, y):
    return [("Activ.drawing", x, y, x + 1, y + 1), ("pSD.drawing", x - 0.2, y - 0.2, x + 1.2, y + 1.2),
            ("Cont.drawing", x + 0.42, y + 0.42, x + 0.58, y + 0.58)]


def nplus(x, y, width=1.0):
    return [("Activ.drawing", x, y, x + width, y + 1)]


@pytest.mark.parametrize("reach, fails", [(9.5, False), (19.5, False), (20.5, True), (39.0, True)])
def test_latchup_distance(tmp_path, layers, reach, fails):
    # tie spans x 0..1, the far edge of a 1 um N+ lies reach um to its right
    path = write(tmp_path, layers, ptap(0, 0) + nplus(reach, 0))
    assert latchup.main([path]) == (1 if fails else 0)


def test_latchup_reports_only_the_far_part(tmp_path, layers):
    path = write(tmp_path, layers, ptap(0, 0) + nplus(10, 0, width=20))
    layout = db.Layout()
    layout.read(path)
    far, areas, ties = latchup.check(layout, layout.top_cells()[0], layers)
    assert (areas, ties) == (1, 1)
    box = far.bbox().to_dtype(layout.dbu)
    assert box.left == pytest.approx(21.0, abs=0.01)
    assert box.right == pytest.approx(30.0, abs=0.001)


def test_latchup_nwell_excludes(tmp_path, layers):
    shapes = ptap(0, 0) + nplus(40, 0) + [("NWell.drawing", 38, -2, 43, 3)]
    assert latchup.main([write(tmp_path, layers, shapes)]) == 0


def test_latchup_tie_needs_pplus_and_contact(tmp_path, layers):
    # an N+ tap is no substrate tie, nor is P+ without a contact
    no_psd = [shape for shape in ptap(0, 0) if shape[0] != "pSD.drawing"]
    assert latchup.main([write(tmp_path, layers, no_psd + nplus(5, 0), "no_psd")]) == 1
    no_cont = [shape for shape in ptap(0, 0) if shape[0] != "Cont.drawing"]
    assert latchup.main([write(tmp_path, layers, no_cont + nplus(5, 0), "no_cont")]) == 1


def test_latchup_pplus_far_away_is_no_nplus(tmp_path, layers):
    far_pplus = [("Activ.drawing", 50, 0, 51, 1), ("pSD.drawing", 49.8, -0.2, 51.2, 1.2)]
    assert latchup.main([write(tmp_path, layers, ptap(0, 0) + far_pplus)]) == 0


def test_latchup_drawn_nsd_is_nplus(tmp_path, layers):
    # nSD over pSD still makes N+, as in the kit's deck
    shapes = ptap(0, 0) + [("Activ.drawing", 50, 0, 51, 1), ("pSD.drawing", 49.8, -0.2, 51.2, 1.2),
                           ("nSD.drawing", 49.8, -0.2, 51.2, 1.2)]
    assert latchup.main([write(tmp_path, layers, shapes)]) == 1


# WIDE METAL SPACING

def pair(layer, width, space, run, length=None):
    """A wide line and a narrow neighbour above it running alongside for run um."""
    length = length or run + 4
    top = width + space
    return [(layer, 0, 0, length, width), (layer, 2, top, 2 + run, top + 0.2)]


@pytest.mark.parametrize("layer, width, space, run, fails", [
    ("Metal1.drawing", 0.31, 0.21, 1.5, True),
    ("Metal1.drawing", 0.31, 0.22, 1.5, False),
    ("Metal1.drawing", 0.30, 0.20, 1.5, False),
    ("Metal1.drawing", 0.31, 0.21, 1.0, False),
    ("Metal1.drawing", 0.31, 0.21, 1.1, True),
    ("Metal1.drawing", 0.35, 0.23, 1.5, False),
    ("Metal2.drawing", 0.40, 0.23, 1.5, True),
    ("Metal2.drawing", 0.40, 0.24, 1.5, False),
    ("Metal2.drawing", 0.35, 0.23, 1.5, False),
    ("Metal3.drawing", 0.40, 0.23, 1.5, True),
    ("Metal4.drawing", 0.40, 0.23, 1.5, True),
    ("Metal5.drawing", 0.40, 0.23, 1.5, True),
    ("Metal3.drawing", 10.5, 0.5, 11.0, True),
    ("Metal3.drawing", 10.5, 0.6, 11.0, False),
    ("Metal3.drawing", 10.5, 0.5, 9.0, False),
    ("Metal1.drawing", 10.5, 0.5, 11.0, True),
    ("TopMetal2.drawing", 6.0, 4.9, 60.0, True),
    ("TopMetal2.drawing", 6.0, 5.0, 60.0, False),
    ("TopMetal2.drawing", 6.0, 4.9, 40.0, False),
    ("TopMetal2.drawing", 4.5, 4.9, 60.0, False),
])
def test_wide_space(tmp_path, layers, layer, width, space, run, fails):
    path = write(tmp_path, layers, pair(layer, width, space, run))
    assert wide_space.main([path]) == (1 if fails else 0)


def test_wide_space_other_layer_is_no_neighbour(tmp_path, layers):
    shapes = [("Metal2.drawing", 0, 0, 5, 0.5), ("Metal3.drawing", 1, 0.6, 4, 0.8)]
    assert wide_space.main([write(tmp_path, layers, shapes)]) == 0


def test_wide_space_reports_run(tmp_path, layers):
    path = write(tmp_path, layers, pair("Metal2.drawing", 0.5, 0.22, 2.0))
    layout = db.Layout()
    layout.read(path)
    results = wide_space.check(layout, layout.top_cells()[0], layers)
    found = [(name, space, hits) for name, width, run, space, hits in results if hits]
    assert [(name, space) for name, space, hits in found] == [("Metal2.drawing", 0.24)]
    assert found[0][2][0][2] * layout.dbu == pytest.approx(2.0)


# INPUTS

@pytest.mark.parametrize("module", [latchup, wide_space])
def test_missing_layout_fails(tmp_path, module):
    assert module.main([str(tmp_path / "none.gds")]) == 2


@pytest.mark.parametrize("module", [latchup, wide_space])
def test_garbled_layout_fails(tmp_path, module):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58 not a stream")
    assert module.main([str(path)]) == 2


@pytest.mark.parametrize("module", [latchup, wide_space])
def test_missing_layer_map_fails(tmp_path, layers, module):
    path = write(tmp_path, layers, ptap(0, 0))
    assert module.main([path, "--layers", str(tmp_path / "nokit.lyp")]) == 2


@pytest.mark.parametrize("module", [latchup, wide_space])
def test_incomplete_layer_map_fails(tmp_path, layers, module):
    path = write(tmp_path, layers, ptap(0, 0))
    partial = tmp_path / "partial.lyp"
    partial.write_text("<layer-properties><properties><name>Activ.drawing</name>"
                       "<source>1/0@1</source></properties></layer-properties>")
    assert module.main([path, "--layers", str(partial)]) == 2


def test_layer_map_reads_kit_numbers(layers):
    assert layers["Metal1.drawing"] == (8, 0)
    assert layers["pSD.drawing"] == (14, 0)
    with pytest.raises(LayoutError):
        read_layer_map(default_layer_map(), ["Metal9.drawing"])


@pytest.mark.parametrize("side", ["above", "below", "left", "right"])
def test_wide_space_every_side(tmp_path, layers, side):
    # a 0.5 um Metal2 square of 3 um with a neighbour 0.22 um away over 2 um
    neighbour = {"above": (0.5, 3.22, 2.5, 3.42), "below": (0.5, -0.42, 2.5, -0.22),
                 "left": (-0.42, 0.5, -0.22, 2.5), "right": (3.22, 0.5, 3.42, 2.5)}[side]
    shapes = [("Metal2.drawing", 0, 0, 3, 3), ("Metal2.drawing", *neighbour)]
    assert wide_space.main([write(tmp_path, layers, shapes)]) == 1


@pytest.mark.parametrize("corner, fails", [(13.0, False), (15.0, True)])
def test_latchup_distance_is_euclidean(tmp_path, layers, corner, fails):
    # the far corner of the N+ square lies (corner, corner) from the tie's corner:
    # 18.4 um and 21.2 um, both inside a square reach of 20 um
    shapes = ptap(0, 0) + [("Activ.drawing", corner, corner, corner + 1, corner + 1)]
    assert latchup.main([write(tmp_path, layers, shapes)]) == (1 if fails else 0)
