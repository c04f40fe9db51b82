"""LEF abstracts from generated cell layouts"""

import argparse
import sys
from pathlib import Path

import gdstk
import yaml

from edpal.tech import HEIGHT, ROW, gds_layer

ROUTING_LAYERS = ("li1", "met1")
CUTS = {"mcon": ("li1", "met1")}
RAILS = {"VGND": "GROUND", "VPWR": "POWER"}
DIRECTIONS = {"input": "INPUT", "output": "OUTPUT", "inout": "INOUT"}


class LefError(Exception):
    pass


def _to_nm(value):
    return int(round(value * 1000))


def read_layout(gds_path, cell_name):
    """Rectangles and labels of the routing layers, in nm"""
    path = Path(gds_path)
    if not path.is_file():
        raise LefError(f"{path}: no such layout")
    try:
        library = gdstk.read_gds(str(path))
    except Exception as error:  # gdstk raises a bare RuntimeError on a broken stream
        raise LefError(f"{path}: unreadable GDS ({error})") from None
    cells = {cell.name: cell for cell in library.cells}
    if cell_name not in cells:
        raise LefError(f"{path}: no cell {cell_name}")
    cell = cells[cell_name].flatten()
    scale = library.unit / 1e-6
    rects = {layer: [] for layer in ROUTING_LAYERS + tuple(CUTS)}
    labels = {layer: [] for layer in ROUTING_LAYERS}
    boundaries = []
    drawing = {gds_layer(layer): layer for layer in ROUTING_LAYERS + tuple(CUTS)}
    drawing[gds_layer("prBoundary")] = "prBoundary"
    text = {gds_layer(layer, "label"): layer for layer in ROUTING_LAYERS}

    # take paths as polygons too, or metal drawn as a GDS path would drop out of the abstract
    for polygon in cell.get_polygons():
        key = (polygon.layer, polygon.datatype)
        if key not in drawing:
            continue
        points = [(_to_nm(x * scale), _to_nm(y * scale)) for x, y in polygon.points]
        if not _is_rectangle(points):
            raise LefError(f"{path}: a {drawing[key]} shape is not a rectangle")
        xs, ys = [x for x, _ in points], [y for _, y in points]
        box = (min(xs), min(ys), max(xs), max(ys))
        if drawing[key] == "prBoundary":
            boundaries.append(box)
        else:
            rects[drawing[key]].append(box)
    for label in cell.labels:
        key = (label.layer, label.texttype)
        if key in text:
            x, y = label.origin
            labels[text[key]].append((label.text, _to_nm(x * scale), _to_nm(y * scale)))
    if not boundaries:
        raise LefError(f"{path}: {cell_name} has no prBoundary")
    if len(boundaries) > 1:
        raise LefError(f"{path}: {cell_name} has {len(boundaries)} prBoundary shapes")
    return boundaries[0], rects, labels


def _is_rectangle(points):
    """Four corners joined by horizontal and vertical edges"""
    if len(points) != 4:
        return False
    edges = zip(points, points[1:] + points[:1])
    return all((a[0] == b[0]) != (a[1] == b[1]) for a, b in edges)


def _touch(a, b):
    return a[0] <= b[2] and b[0] <= a[2] and a[1] <= b[3] and b[1] <= a[3]


def _partition(count, pairs):
    """Index groups of count items, joined by the given index pairs"""
    parent = list(range(count))

    def find(index):
        while parent[index] != index:
            parent[index] = parent[parent[index]]
            index = parent[index]
        return index

    for first, second in pairs:
        parent[find(first)] = find(second)
    groups = {}
    for index in range(count):
        groups.setdefault(find(index), []).append(index)
    return list(groups.values())


def components(rects):
    """Groups of rectangles that overlap or touch"""
    pairs = [(i, j) for i in range(len(rects)) for j in range(i + 1, len(rects)) if _touch(rects[i], rects[j])]
    return [[rects[index] for index in group] for group in _partition(len(rects), pairs)]


def _inside(box, x, y):
    return box[0] <= x <= box[2] and box[1] <= y <= box[3]


def _overlap(a, b):
    return a[0] < b[2] and b[0] < a[2] and a[1] < b[3] and b[1] < a[3]


def nets(rects):
    """Shapes of each layer grouped into nets, joined across layers by their cuts"""
    shapes = [(layer, group) for layer in ROUTING_LAYERS for group in components(rects.get(layer, []))]
    pairs = []
    for cut, layers in CUTS.items():
        for box in rects.get(cut, []):
            joined = [index for index, (layer, group) in enumerate(shapes)
                      if layer in layers and any(_overlap(box, rect) for rect in group)]
            pairs += [(joined[0], index) for index in joined[1:]]
    nets_found = []
    for group in _partition(len(shapes), pairs):
        net = {}
        for index in group:
            layer, boxes = shapes[index]
            net.setdefault(layer, []).extend(boxes)
        nets_found.append(net)
    return nets_found


def assign(rects, labels):
    """Split the routing layers into pin shapes, by net, and obstructions

    A label names the whole net it lies on, so metal joined to a pin through a
    cut is written under that pin and never as an obstruction.
    """
    for layer in ROUTING_LAYERS:
        for name, x, y in labels[layer]:
            if not any(_inside(box, x, y) for box in rects[layer]):
                raise LefError(f"label {name} lies on no {layer} shape")
    pins, obstructions = {}, {}
    for net in nets(rects):
        names = {name for layer, group in net.items() for name, x, y in labels[layer]
                 if any(_inside(box, x, y) for box in group)}
        if len(names) > 1:
            layers = "/".join(sorted(net))
            raise LefError(f"{layers} shape carries several labels: {', '.join(sorted(names))}")
        target = pins.setdefault(names.pop(), {}) if names else obstructions
        for layer, group in net.items():
            target.setdefault(layer, []).extend(group)
    return pins, obstructions


def _um(value):
    return f"{value / 1000:.3f}"


def _rect_lines(layer_rects, indent):
    lines = []
    for layer in ROUTING_LAYERS:
        if layer not in layer_rects:
            continue
        lines.append(f"{indent}LAYER {layer} ;")
        for box in sorted(set(layer_rects[layer])):
            lines.append(f"{indent}  RECT {' '.join(_um(v) for v in box)} ;")
    return lines


def load_pins(cell_yaml):
    path = Path(cell_yaml)
    if not path.is_file():
        raise LefError(f"{path}: no cell description")
    data = yaml.safe_load(path.read_text()) or {}
    pins = data.get("pins", {})
    if not isinstance(pins, dict):
        raise LefError(f"{path}: pins must be a mapping")
    for name, info in pins.items():
        direction = info.get("direction") if isinstance(info, dict) else None
        if direction not in DIRECTIONS:
            raise LefError(f"{path}: pin {name} has no valid direction")
    return data


def macro(cell_name, boundary, pins, obstructions, description):
    x0, y0, x1, y1 = boundary
    if (x0, y0) != (0, 0) or y1 != HEIGHT or x1 <= 0 or x1 % ROW["site_width"]:
        raise LefError(f"{cell_name}: boundary {boundary} is not whole sites of the row")
    signal = description.get("pins", {})
    wanted = set(signal) | set(RAILS)
    missing = wanted - set(pins)
    if missing:
        raise LefError(f"{cell_name}: no labelled shape for {', '.join(sorted(missing))}")
    extra = set(pins) - wanted
    if extra:
        raise LefError(f"{cell_name}: labelled shapes for unknown pins {', '.join(sorted(extra))}")
    tap = description.get("class") == "welltap"
    lines = [
        f"MACRO {cell_name}",
        "  CLASS CORE WELLTAP ;" if tap else "  CLASS CORE ;",
        f"  FOREIGN {cell_name} ;",
        "  ORIGIN 0.000 0.000 ;",
        f"  SIZE {_um(x1)} BY {_um(y1)} ;",
        "  SYMMETRY X Y ;",
        f"  SITE {ROW['site']} ;",
    ]
    for name in list(signal) + sorted(RAILS):
        lines.append(f"  PIN {name}")
        if name in RAILS:
            lines += ["    DIRECTION INOUT ;", f"    USE {RAILS[name]} ;", "    SHAPE ABUTMENT ;"]
        else:
            lines += [f"    DIRECTION {DIRECTIONS[signal[name]['direction']]} ;", "    USE SIGNAL ;"]
        lines.append("    PORT")
        lines += _rect_lines(pins[name], "      ")
        lines += ["    END", f"  END {name}"]
    if obstructions:
        lines.append("  OBS")
        lines += _rect_lines(obstructions, "    ")
        lines.append("  END")
    lines.append(f"END {cell_name}")
    return lines


def write_lef(gds_path, cell_name, cell_yaml, out_path):
    description = load_pins(cell_yaml)
    boundary, rects, labels = read_layout(gds_path, cell_name)
    pins, obstructions = assign(rects, labels)
    body = macro(cell_name, boundary, pins, obstructions, description)
    header = [
        f"# {cell_name} abstract, written by edpal.views.lef from the generated layout",
        "VERSION 5.7 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
    ]
    Path(out_path).write_text("\n".join(header + body + ["", "END LIBRARY", ""]))
    return out_path


def main(argv=None):
    parser = argparse.ArgumentParser(description="write a LEF abstract from a cell layout")
    parser.add_argument("gds")
    parser.add_argument("cell")
    parser.add_argument("cell_yaml")
    parser.add_argument("out")
    args = parser.parse_args(argv)
    try:
        write_lef(args.gds, args.cell, args.cell_yaml, args.out)
    except LefError as error:
        print(f"lef: {error}", file=sys.stderr)
        return 1
    print(f"lef: wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
