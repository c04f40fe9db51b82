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


def write_layout(path, li1=(), labels=(), name=CELL):
    """Two-site cell with both rails plus the given li1 boxes and (text, layer, x, y) labels"""
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell(name)
    boxes = [
        ("prBoundary", (0, 0, WIDTH, HEIGHT)),
        ("met1", (0, -240, WIDTH, 240)),
        ("met1", (0, HEIGHT - 240, WIDTH, HEIGHT + 240)),
    ]
    boxes += [("li1", box) for box in li1]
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
    assert set(layers) == {"A", "Y", "VGND", "VPWR", "OBS"}
    assert layers["A"] == layers["Y"] == {"li1"}
    assert layers["VGND"] == layers["VPWR"] == {"met1"}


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
