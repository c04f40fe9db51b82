"""GDS writer for laygo2 designs"""

import gdstk
import numpy as np
from laygo2.object.physical import Pin, Rect, Text

from . import gds_layer

UNIT = 1e-6
PRECISION = 1e-9
NM = 1e-3  # um per laygo2 unit


def _transform(xy, origin, transform):
    points = np.asarray(xy, dtype=float)
    if transform == "MY":
        points = points * np.array([-1, 1])
    elif transform != "R0":
        raise ValueError(f"instance transform {transform} is not supported")
    points = points + np.asarray(origin, dtype=float)
    return np.sort(points, axis=0)


def _rectangle(cell, xy, layer, purpose):
    number, datatype = gds_layer(layer, purpose)
    (x0, y0), (x1, y1) = xy
    cell.add(gdstk.rectangle((x0 * NM, y0 * NM), (x1 * NM, y1 * NM), layer=number, datatype=datatype))


def _label(cell, text, xy, layer):
    number, texttype = gds_layer(layer, "label")
    points = np.asarray(xy, dtype=float)
    centre = points.mean(axis=0) if points.ndim == 2 else points
    x, y = (int(value) // 5 * 5 for value in centre)
    cell.add(gdstk.Label(text, (x * NM, y * NM), layer=number, texttype=texttype))


def flatten(design):
    """Every rectangle of a design and its virtual instances as (layer, purpose, xy)"""
    shapes = []
    for item in design.rects.values():
        shapes.append((item.layer[0], item.layer[1], np.sort(np.asarray(item.xy), axis=0)))
    for instance in design.virtual_instances.values():
        for element in instance.native_elements.values():
            if isinstance(element, Rect):
                xy = _transform(element.xy, instance.xy, instance.transform)
                shapes.append((element.layer[0], element.layer[1], xy))
    return shapes


def write(design, path, shapes=None):
    """Write one design as a flat GDS cell with pin shapes and labels, from its flattened shapes unless given"""
    library = gdstk.Library(unit=UNIT, precision=PRECISION)
    cell = library.new_cell(design.cellname if hasattr(design, "cellname") else design.name)
    for layer, purpose, xy in flatten(design) if shapes is None else shapes:
        _rectangle(cell, xy, layer, purpose)
    for pin in design.pins.values():
        if not isinstance(pin, Pin):
            continue
        layer = pin.layer[0]
        _rectangle(cell, pin.xy, layer, "pin")
        _label(cell, pin.netname, pin.xy, layer)
    for text in design.texts.values():
        if isinstance(text, Text):
            _label(cell, text.text, text.xy, text.layer[0])
    library.write_gds(str(path))
    return path
