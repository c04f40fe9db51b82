"""edpal7t technology module"""

from pathlib import Path

import yaml

HERE = Path(__file__).resolve().parent


def load(path=HERE / "edpal7t.yaml"):
    with open(path) as handle:
        data = yaml.safe_load(handle)
    if not isinstance(data, dict) or "row" not in data:
        raise ValueError(f"{path}: not an edpal7t template file")
    return data


TECH = load()
ROW = TECH["row"]
RULES = TECH["rules"]
ZONES = TECH["zones"]
WELLS = TECH["wells"]
RAILS = TECH["rails"]
TRACKS = TECH["tracks"]
KEEPOUT = TECH["keepout"]
TAP = TECH["tap"]
GATE_CONTACT = TECH["gate_contact"]
SPLIT = TECH["split_poly"]
DEVICES = TECH["devices"]
LAYERS = TECH["layers"]

HEIGHT = ROW["height"]
SITE = ROW["site_width"]
GRID = TECH["grid_nm"]


def gds_layer(name, purpose="drawing"):
    """GDS layer and datatype of a layer purpose"""
    try:
        return tuple(LAYERS[name][purpose])
    except KeyError:
        raise KeyError(f"no layer {name}/{purpose} in the edpal7t map") from None


def track_x(i):
    return TRACKS["vertical_x0"] + TRACKS["vertical_pitch"] * i


def track_y(j):
    if not 0 <= j < TRACKS["horizontal_count"]:
        raise ValueError(f"horizontal track {j} is outside the row")
    return TRACKS["horizontal_y0"] + TRACKS["horizontal_pitch"] * j


def nfet_model(width_nm):
    """Kit device name for an nfet of this width under areaid.standardc"""
    if width_nm < RULES["nfet_min_width"]:
        raise ValueError(f"nfet width {width_nm} nm is below the {RULES['nfet_min_width']} nm minimum")
    if width_nm < RULES["special_nfet_below"]:
        return DEVICES["special_nfet"]
    return DEVICES["nfet"]


def on_grid(value):
    return value % GRID == 0
