"""LEF abstracts"""

import itertools
import random
from pathlib import Path

import gdstk
import pytest

from edpal.cell import load_cell
from edpal.tech import HEIGHT, SITE, gds_layer
from edpal.views import lef

ROOT = Path(__file__).resolve().parent.parent
CELL = "edpal_case_1"
WIDTH = 2 * SITE


def um(value):
    return value / 1000


def write_layout(path, li1=(), labels=(), name=CELL, met1=(), mcon=(), boundary=(0, 0, WIDTH, HEIGHT), shapes=()):
    """Two-site cell with both rails plus the given boxes, gdstk shapes and (text, layer, x, y) labels"""
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell(name)
    boxes = [
        ("met1", (0, -240, WIDTH, 240)),
        ("met1", (0, HEIGHT - 240, WIDTH, HEIGHT + 240)),
    ]
    if boundary is not None:
        boxes.append(("prBoundary", boundary))
    boxes += [("li1", box) for box in li1]
    boxes += [("met1", box) for box in met1]
    boxes += [("mcon", box) for box in mcon]
    for layer, (x0, y0, x1, y1) in boxes:
        number, datatype = gds_layer(layer)
        cell.add(gdstk.rectangle((um(x0), um(y0)), (um(x1), um(y1)), layer=number, datatype=datatype))
    cell.add(*shapes)

    # add rail labels, then the case labels
    texts = [("VGND", "met1", SITE // 2, 0), ("VPWR", "met1", SITE // 2, HEIGHT)] + list(labels)
    for text, layer, x, y in texts:
        number, texttype = gds_layer(layer, "label")
        cell.add(gdstk.Label(text, (um(x), um(y)), layer=number, texttype=texttype))
    library.write_gds(str(path))
    return path


def write_yaml(path, text="pins:\n  A: {direction: input}\n"):
    path.write_text(text)
    return path


def lef_pins(text):
    """Layers of each PIN and of the OBS block in LEF text"""
    layers, current = {}, None
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["PIN"]:
            current = words[1]
        elif words[:1] == ["OBS"]:
            current = "OBS"
        elif words[:1] == ["END"] and len(words) == 2 and words[1] == current:
            current = None
        elif words[:1] == ["LAYER"] and current:
            layers.setdefault(current, set()).add(words[1])
    return layers


@pytest.fixture(scope="module")
def inv_gds(tmp_path_factory):
    path = tmp_path_factory.mktemp("inv") / "edpal_inv_1.gds"
    load_cell("edpal_inv_1").write_gds(path)
    return path


def test_inv_abstract(inv_gds, tmp_path):
    out = lef.write_lef(inv_gds, "edpal_inv_1", ROOT / "cells/edpal_inv_1/cell.yaml", tmp_path / "inv.lef")
    layers = lef_pins(out.read_text())
    assert set(layers) == {"A", "Y", "VGND", "VPWR"}
    assert layers["A"] == layers["Y"] == {"li1"}
    assert layers["VGND"] == layers["VPWR"] == {"li1", "met1"}


def test_good_case_layout(tmp_path):
    gds = write_layout(tmp_path / "case.gds", li1=[(145, 425, 315, 1275)], labels=[("A", "li1", 230, 850)])
    out = lef.write_lef(gds, CELL, write_yaml(tmp_path / "cell.yaml"), tmp_path / "case.lef")
    assert lef_pins(out.read_text()) == {"A": {"li1"}, "VGND": {"met1"}, "VPWR": {"met1"}}


def test_missing_gds(tmp_path):
    with pytest.raises(lef.LefError, match="no such layout"):
        lef.read_layout(tmp_path / "absent.gds", CELL)


def test_garbled_gds(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(random.Random(7).randbytes(1024))
    with pytest.raises(lef.LefError, match="unreadable GDS"):
        lef.read_layout(path, CELL)


def test_cell_not_in_gds(tmp_path):
    gds = write_layout(tmp_path / "case.gds")
    with pytest.raises(lef.LefError, match="no cell edpal_absent_1"):
        lef.read_layout(gds, "edpal_absent_1")


def test_missing_cell_yaml(tmp_path):
    with pytest.raises(lef.LefError, match="no cell description"):
        lef.load_pins(tmp_path / "cell.yaml")


@pytest.mark.parametrize(
    "pins",
    ["A: {drives: gate}", "A: {direction: sideways}", "A:", "A: input"],
    ids=["none", "unknown", "empty", "bare"],
)
def test_pin_without_direction(tmp_path, pins):
    path = write_yaml(tmp_path / "cell.yaml", f"pins:\n  {pins}\n")
    with pytest.raises(lef.LefError, match="pin A has no valid direction"):
        lef.load_pins(path)


def test_label_on_no_metal(tmp_path):
    gds = write_layout(tmp_path / "case.gds", li1=[(145, 425, 315, 1275)], labels=[("A", "li1", 690, 850)])
    with pytest.raises(lef.LefError, match="label A lies on no li1 shape"):
        lef.write_lef(gds, CELL, write_yaml(tmp_path / "cell.yaml"), tmp_path / "case.lef")


def test_two_labels_on_one_shape(tmp_path):
    # two boxes that only touch still form one shape
    li1 = [(145, 425, 315, 1275), (315, 425, 775, 595)]
    labels = [("A", "li1", 230, 850), ("Y", "li1", 690, 510)]
    gds = write_layout(tmp_path / "case.gds", li1=li1, labels=labels)
    yaml_path = write_yaml(tmp_path / "cell.yaml", "pins:\n  A: {direction: input}\n  Y: {direction: output}\n")
    with pytest.raises(lef.LefError, match="several labels: A, Y"):
        lef.write_lef(gds, CELL, yaml_path, tmp_path / "case.lef")


def test_pin_without_label(tmp_path):
    gds = write_layout(tmp_path / "case.gds", li1=[(145, 425, 315, 1275), (605, 425, 775, 1275)], labels=[("A", "li1", 230, 850)])
    yaml_path = write_yaml(tmp_path / "cell.yaml", "pins:\n  A: {direction: input}\n  Y: {direction: output}\n")
    with pytest.raises(lef.LefError, match="no labelled shape for Y"):
        lef.write_lef(gds, CELL, yaml_path, tmp_path / "case.lef")


def test_components_any_order():
    # the middle box joins the outer two, the last stands alone
    chain = [(0, 0, 170, 170), (170, 0, 340, 170), (340, 0, 510, 170)]
    alone = (0, 500, 170, 670)
    expected = {frozenset(chain), frozenset([alone])}
    for order in itertools.permutations(chain + [alone]):
        groups = lef.components(list(order))
        assert {frozenset(group) for group in groups} == expected


# metal of a pin's own net

PIN_LI1 = (145, 425, 315, 1275)
STRAP = (115, 1075, 835, 1305)
FAR_LI1 = (605, 425, 775, 1275)


def _strap_case(tmp_path, mcon):
    gds = write_layout(tmp_path / "case.gds", li1=[PIN_LI1], met1=[STRAP], mcon=mcon, labels=[("A", "li1", 230, 850)])
    out = lef.write_lef(gds, CELL, write_yaml(tmp_path / "cell.yaml"), tmp_path / "case.lef")
    return lef_pins(out.read_text())


def test_met1_of_a_pin_net_is_pin_geometry(tmp_path):
    layers = _strap_case(tmp_path, mcon=[(145, 1105, 315, 1275)])
    assert layers["A"] == {"li1", "met1"}
    assert "OBS" not in layers


def test_met1_reached_through_a_second_mcon(tmp_path):
    # the strap joins a second li1 piece, which is then the pin's too
    gds = write_layout(tmp_path / "case.gds", li1=[PIN_LI1, FAR_LI1], met1=[STRAP],
                       mcon=[(145, 1105, 315, 1275), (605, 1105, 775, 1275)][::-1], labels=[("A", "li1", 230, 850)])
    out = lef.write_lef(gds, CELL, write_yaml(tmp_path / "cell.yaml"), tmp_path / "case.lef")
    text = out.read_text()
    assert lef_pins(text) == {"A": {"li1", "met1"}, "VGND": {"met1"}, "VPWR": {"met1"}}
    assert "RECT 0.605 0.425 0.775 1.275" in text.split("END A")[0]


@pytest.mark.parametrize("mcon", [[], [(145, 1275, 315, 1445)], [(145, 1276, 315, 1446)]],
                         ids=["no cut", "cut touching the li1 edge", "cut 1 nm clear"])
def test_met1_without_a_cut_into_the_pin_stays_an_obstruction(tmp_path, mcon):
    layers = _strap_case(tmp_path, mcon=mcon)
    assert layers["A"] == {"li1"}
    assert layers["OBS"] == {"met1"}


def test_cut_overlapping_by_1_nm_joins(tmp_path):
    layers = _strap_case(tmp_path, mcon=[(145, 1274, 315, 1444)])
    assert layers["A"] == {"li1", "met1"}


def test_met1_joining_two_pins_is_refused(tmp_path):
    gds = write_layout(tmp_path / "case.gds", li1=[PIN_LI1, FAR_LI1], met1=[STRAP],
                       mcon=[(145, 1105, 315, 1275), (605, 1105, 775, 1275)],
                       labels=[("A", "li1", 230, 850), ("Y", "li1", 690, 850)])
    yaml_path = write_yaml(tmp_path / "cell.yaml", "pins:\n  A: {direction: input}\n  Y: {direction: output}\n")
    with pytest.raises(lef.LefError, match="several labels: A, Y"):
        lef.write_lef(gds, CELL, yaml_path, tmp_path / "case.lef")


def test_rinv_output_met1_is_under_pin_y(tmp_path):
    gds = tmp_path / "edpal_rinv_1.gds"
    load_cell("edpal_rinv_1").write_gds(gds)
    out = lef.write_lef(gds, "edpal_rinv_1", ROOT / "cells/edpal_rinv_1/cell.yaml", tmp_path / "rinv.lef")
    layers = lef_pins(out.read_text())
    assert layers["Y"] == {"li1", "met1"}
    assert "met1" not in layers.get("OBS", set())


# cell boundary

def polygon(layer, points):
    number, datatype = gds_layer(layer)
    return gdstk.Polygon([(um(x), um(y)) for x, y in points], layer=number, datatype=datatype)


def gds_path(layer, points, width=170):
    """A GDS PATH element, which gdstk reads back as a path rather than a polygon"""
    number, datatype = gds_layer(layer)
    return gdstk.FlexPath([(um(x), um(y)) for x, y in points], um(width), layer=number, datatype=datatype,
                          simple_path=True)


def _boundary_case(tmp_path, boundary=(0, 0, WIDTH, HEIGHT), shapes=()):
    gds = write_layout(tmp_path / "case.gds", li1=[PIN_LI1], labels=[("A", "li1", 230, 850)],
                       boundary=boundary, shapes=shapes)
    return lef.write_lef(gds, CELL, write_yaml(tmp_path / "cell.yaml"), tmp_path / "case.lef")


@pytest.mark.parametrize("sites", [1, 2, 3])
def test_boundary_of_whole_sites(tmp_path, sites):
    out = _boundary_case(tmp_path, boundary=(0, 0, sites * SITE, HEIGHT))
    assert f"SIZE {um(sites * SITE):.3f} BY {um(HEIGHT):.3f} ;" in out.read_text()


@pytest.mark.parametrize("boundary", [
    (0, 0, WIDTH + 1, HEIGHT), (0, 0, WIDTH - 1, HEIGHT),
    (0, 0, WIDTH, HEIGHT + 1), (0, 0, WIDTH, HEIGHT - 1),
    (1, 0, WIDTH + 1, HEIGHT), (0, 1, WIDTH, HEIGHT + 1),
], ids=["1 nm wide", "1 nm narrow", "1 nm tall", "1 nm short", "x shifted", "y shifted"])
def test_boundary_off_the_site_grid(tmp_path, boundary):
    with pytest.raises(lef.LefError, match=r"is not whole sites of the row"):
        _boundary_case(tmp_path, boundary=boundary)


def test_boundary_of_no_sites():
    with pytest.raises(lef.LefError, match=r"boundary \(0, 0, 0, 2380\) is not whole sites"):
        lef.macro(CELL, (0, 0, 0, HEIGHT), {}, {}, {})


def test_no_boundary(tmp_path):
    with pytest.raises(lef.LefError, match=f"{CELL} has no prBoundary"):
        _boundary_case(tmp_path, boundary=None)


def test_two_boundaries(tmp_path):
    second = polygon("prBoundary", [(0, 0), (SITE, 0), (SITE, HEIGHT), (0, HEIGHT)])
    with pytest.raises(lef.LefError, match=f"{CELL} has 2 prBoundary shapes"):
        _boundary_case(tmp_path, shapes=[second])


def test_boundary_not_a_rectangle(tmp_path):
    notched = polygon("prBoundary", [(0, 0), (WIDTH, 0), (WIDTH, HEIGHT), (SITE, HEIGHT), (SITE, 1000), (0, 1000)])
    with pytest.raises(lef.LefError, match="a prBoundary shape is not a rectangle"):
        _boundary_case(tmp_path, boundary=None, shapes=[notched])


# shapes on the routing layers

CORNERS = [(605, 425), (775, 425), (775, 1275), (605, 1275)]


@pytest.mark.parametrize("points", [CORNERS, CORNERS[::-1], CORNERS[2:] + CORNERS[:2]],
                         ids=["counter-clockwise", "clockwise", "from the far corner"])
def test_rectangle_in_any_point_order(tmp_path, points):
    out = _boundary_case(tmp_path, shapes=[polygon("li1", points)])
    assert "RECT 0.605 0.425 0.775 1.275" in out.read_text().split("OBS")[1]


@pytest.mark.parametrize("layer", ["li1", "met1", "mcon"])
@pytest.mark.parametrize("points", [
    [(605, 425), (775, 425), (775, 1275), (690, 1275), (690, 600), (605, 600)],
    [(605, 425), (775, 1275), (775, 425), (605, 1275)],
    [(690, 425), (775, 850), (690, 1275), (605, 850)],
], ids=["L shape", "bow tie", "diamond"])
def test_shape_not_a_rectangle(tmp_path, layer, points):
    with pytest.raises(lef.LefError, match=f"a {layer} shape is not a rectangle"):
        _boundary_case(tmp_path, shapes=[polygon(layer, points)])


def test_straight_path_is_read_as_its_rectangle(tmp_path):
    out = _boundary_case(tmp_path, shapes=[gds_path("li1", [(690, 425), (690, 1275)])])
    assert "RECT 0.605 0.425 0.775 1.275" in out.read_text().split("OBS")[1]


def test_bent_path_is_not_a_rectangle(tmp_path):
    with pytest.raises(lef.LefError, match="a li1 shape is not a rectangle"):
        _boundary_case(tmp_path, shapes=[gds_path("li1", [(690, 425), (690, 1275), (400, 1275)])])


# touching shapes against a 1 nm gap

def _single_pin_case(tmp_path, li1=(PIN_LI1,), met1=()):
    gds = write_layout(tmp_path / "case.gds", li1=li1, met1=met1, labels=[("A", "li1", 230, 850)])
    return lef.write_lef(gds, CELL, write_yaml(tmp_path / "cell.yaml"), tmp_path / "case.lef").read_text()


@pytest.mark.parametrize("x0, joined", [(315, True), (316, False)], ids=["touching", "1 nm apart"])
def test_li1_touching_a_pin_joins_it(tmp_path, x0, joined):
    text = _single_pin_case(tmp_path, li1=[PIN_LI1, (x0, 425, x0 + 170, 595)])
    pin_a = text.split("PIN A")[1].split("END A")[0]
    assert (f"RECT {um(x0):.3f} 0.425" in pin_a) is joined
    assert ("OBS" in text) is not joined


@pytest.mark.parametrize("y0, joined", [(240, True), (241, False)], ids=["touching", "1 nm apart"])
def test_met1_touching_a_rail_joins_it(tmp_path, y0, joined):
    text = _single_pin_case(tmp_path, met1=[(115, y0, 835, y0 + 230)])
    pin_vgnd = text.split("PIN VGND")[1].split("END VGND")[0]
    assert (f"RECT 0.115 {um(y0):.3f}" in pin_vgnd) is joined
    assert ("OBS" in text) is not joined


@pytest.mark.parametrize("x0", [315, 316], ids=["touching", "1 nm apart"])
def test_two_labelled_shapes_touching_or_apart(tmp_path, x0):
    li1 = [PIN_LI1, (x0, 425, x0 + 170, 1275)]
    labels = [("A", "li1", 230, 850), ("Y", "li1", x0 + 85, 850)]
    gds = write_layout(tmp_path / "case.gds", li1=li1, labels=labels)
    yaml_path = write_yaml(tmp_path / "cell.yaml", "pins:\n  A: {direction: input}\n  Y: {direction: output}\n")
    if x0 == 315:
        with pytest.raises(lef.LefError, match="several labels: A, Y"):
            lef.write_lef(gds, CELL, yaml_path, tmp_path / "case.lef")
    else:
        out = lef.write_lef(gds, CELL, yaml_path, tmp_path / "case.lef")
        assert lef_pins(out.read_text())["Y"] == {"li1"}


@pytest.mark.parametrize("x, lies_on", [(315, True), (316, False)], ids=["on the edge", "1 nm outside"])
def test_label_at_the_shape_edge(tmp_path, x, lies_on):
    gds = write_layout(tmp_path / "case.gds", li1=[PIN_LI1], labels=[("A", "li1", x, 850)])
    yaml_path = write_yaml(tmp_path / "cell.yaml")
    if lies_on:
        assert lef_pins(lef.write_lef(gds, CELL, yaml_path, tmp_path / "case.lef").read_text())["A"] == {"li1"}
    else:
        with pytest.raises(lef.LefError, match="label A lies on no li1 shape"):
            lef.write_lef(gds, CELL, yaml_path, tmp_path / "case.lef")


# pins of the layout against cell.yaml

@pytest.mark.parametrize("met1, label", [([], ("Z", "li1", 690, 850)), ([STRAP], ("Z", "met1", 475, 1200))],
                         ids=["li1", "met1"])
def test_label_of_an_unknown_pin(tmp_path, met1, label):
    gds = write_layout(tmp_path / "case.gds", li1=[PIN_LI1, FAR_LI1], met1=met1,
                       labels=[("A", "li1", 230, 850), label])
    with pytest.raises(lef.LefError, match="labelled shapes for unknown pins Z"):
        lef.write_lef(gds, CELL, write_yaml(tmp_path / "cell.yaml"), tmp_path / "case.lef")


def test_every_pin_without_a_label_is_named(tmp_path):
    gds = write_layout(tmp_path / "case.gds", li1=[PIN_LI1], labels=[("A", "li1", 230, 850)])
    yaml_path = write_yaml(tmp_path / "cell.yaml",
                           "pins:\n  A: {direction: input}\n  B: {direction: input}\n  Y: {direction: output}\n")
    with pytest.raises(lef.LefError, match="no labelled shape for B, Y"):
        lef.write_lef(gds, CELL, yaml_path, tmp_path / "case.lef")
