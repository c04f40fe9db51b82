"""Cell layout on the edpal7t row"""

import importlib.util
from pathlib import Path

from laygo2.object.database import Design
from laygo2.object.physical import Pin, Text

from .tech import HEIGHT, SITE, templates
from .tech import gds

ROOT = Path(__file__).resolve().parent.parent
CELLS = ROOT / "cells"


class CellLayout:
    def __init__(self, name, sites, npc=False, implants=True, **boundary):
        self.name = name
        self.sites = sites
        self.width = sites * SITE
        self.design = Design(name=name, libname="edpal")
        self.place(templates.boundary, "boundary", sites=sites, npc=npc, implants=implants, **boundary)

    def place(self, template, name, **params):
        instance = template.generate(name=name, params=params)
        self.design.append(instance)
        return instance.params["shapes"]

    def li1(self, x0, y0, x1, y1, net=None):
        self.design.append(templates.rect("li1", x0, y0, x1, y1, net=net))

    def shape(self, layer, x0, y0, x1, y1):
        self.design.append(templates.rect(layer, x0, y0, x1, y1))

    def label(self, net, x, y, layer="met1"):
        self.design.append(Text(xy=[x, y], layer=[layer, "label"], text=net, name=f"label_{net}_{layer}_{x}_{y}"))

    def pin(self, net, x0, y0, x1, y1, layer="li1"):
        self.design.append(templates.rect(layer, x0, y0, x1, y1, net=net))
        self.design.append(Pin(xy=[[x0, y0], [x1, y1]], layer=[layer, "pin"], netname=net, name=f"pin_{net}_{x0}_{y0}"))

    def rail_pins(self):
        half = 240
        self.design.append(Pin(xy=[[0, -half], [self.width, half]], layer=["met1", "pin"], netname="VGND", name="pin_VGND"))
        self.design.append(Pin(xy=[[0, HEIGHT - half], [self.width, HEIGHT + half]], layer=["met1", "pin"], netname="VPWR", name="pin_VPWR"))

    def body_labels(self):
        x = SITE // 2
        self.design.append(Text(xy=[x, HEIGHT], layer=["nwell", "label"], text="VPB", name="label_VPB"))
        self.design.append(Text(xy=[x, 0], layer=["pwell", "label"], text="VNB", name="label_VNB"))

    def write_gds(self, path):
        return gds.write(self.design, path, self.shapes())

    def shapes(self):
        return templates.lift_npc(gds.flatten(self.design), self.width)


def cell_names():
    return sorted(path.name for path in CELLS.iterdir() if (path / f"{path.name}.py").exists())


def load_cell(name):
    """Import cells/NAME/NAME.py and return its layout"""
    source = CELLS / name / f"{name}.py"
    if not source.exists():
        raise FileNotFoundError(f"no layout source {source}")
    spec = importlib.util.spec_from_file_location(f"edpal_cells.{name}", source)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module.layout()
