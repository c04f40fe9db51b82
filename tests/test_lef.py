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


def write_layout(path, li1=(), labels=(), name=CELL, met1=(), mcon=()):
    """Two-site cell with both rails plus the given boxes and (text, layer, x, y) labels"""
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell(name)
    boxes = [
        ("prBoundary", (0, 0, WIDTH, HEIGHT)),
        ("met1", (0, -240, WIDTH, 240)),
        ("met1", (0, HEIGHT - 240, WIDTH, HEIGHT + 240)),
    ]
    boxes += [("li1", box) for box in li1]
    boxes += [("met1", box) for box in met1]
    boxes += [("mcon", box) for box in mcon]
    for layer, (x0, y0, x1, y1) in boxes:
        number, datatype = gds_layer(layer)
        cell.add(gdstk.rectangle((um(x0), um(y0)), (um(x1), um(y1)), layer=number, datatype=datatype))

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
