"""Front-end rules outside the signoff decks"""

import argparse
import math
import sys
from pathlib import Path

try:
    import klayout.db as db
except ImportError:
    sys.exit(f"feol: {sys.executable} has no klayout module; run this with $PYTHON_EXE")

# The kit's Python runs this script, so the project's reader is found from the checkout
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from edpal.pending import PendingError, rows as pending_rows  # noqa: E402
from edpal.rows import RowError, parse as parse_row, place as place_row, plan as plan_rows  # noqa: E402

LAYERS = {
    "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "prBoundary": (235, 4),
}
LIMITS_UM = {"licon.9": 0.11, "npc.4": 0.09, "n/psd.7": 0.13}
RULE_TEXT = {
    "licon.9": "poly licon (licon 66/44 over poly 66/20) to psdm 94/20",
    "npc.4": "gate (poly 66/20 over diff 65/20) to npc 95/20",
    "n/psd.7": "diff 65/20 or tap 65/44 to the implant of the other type (nsdm 93/44, psdm 94/20)",
}
SIDE_TEXT = {"licon.9": "psdm", "npc.4": "npc", "n/psd.7": "nsdm and psdm"}
PENDING_PREFIX = "rule:"

# Least areas in um2, judged on rows only because a cell's edge strips are partial alone. Where the kit's deck is
# stricter than the Periphery Rules of the SkyWater SKY130 PDK documentation, its figure is taken so that it passes.
ROW_LIMITS_UM2 = {
    "n/psd.10a": (0.265, "Periphery Rules, and the kit's sky130A.lydrc n/psdm.10a"),
    "n/psd.10b": (0.265, "the kit's sky130A.lydrc n/psdm.10b, over 0.255 in the Periphery Rules"),
    "n/psd.11": (0.265, "Periphery Rules, not coded in the kit's deck"),
}
ROW_LAYERS = {"n/psd.10a": ("nsdm",), "n/psd.10b": ("psdm",), "n/psd.11": ("nsdm", "psdm")}
ROW_TEXT = {
    "n/psd.10a": "area of each nsdm 93/44 polygon",
    "n/psd.10b": "area of each psdm 94/20 polygon",
    "n/psd.11": "area of each hole in nsdm 93/44 or psdm 94/20",
}
HOLE_RULE = "n/psd.11"


class CheckError(Exception):
    pass


def layer_text(name):
    return f"{name} {LAYERS[name][0]}/{LAYERS[name][1]}"


def spacing_text(spacing_um):
    return "overlap" if spacing_um < 0 else f"{spacing_um:.3f} um"


def box_text(box):
    return f"({box.left:.3f}, {box.bottom:.3f})-({box.right:.3f}, {box.top:.3f})"


def area_text(area_um2):
    return f"{area_um2:.4f} um2"


def counted(count, noun):
    return f"{count} {noun}" + ("" if count == 1 else "s")


def point_to_edge(point, edge):
    x1, y1, x2, y2 = edge.p1.x, edge.p1.y, edge.p2.x, edge.p2.y
    dx, dy = x2 - x1, y2 - y1
    length2 = dx * dx + dy * dy
    t = 0.0 if length2 == 0 else max(0.0, min(1.0, ((point.x - x1) * dx + (point.y - y1) * dy) / length2))
    return math.hypot(point.x - (x1 + t * dx), point.y - (y1 + t * dy))


def edge_gap(pair):
    """Least distance between the two edges of a pair, in database units"""
    first, second = pair.first, pair.second
    return min(
        point_to_edge(first.p1, second), point_to_edge(first.p2, second),
        point_to_edge(second.p1, first), point_to_edge(second.p2, first),
    )


class Cell:
    def __init__(self, path):
        if not path.is_file():
            raise CheckError(f"{path}: no such file")
        self.path = path
        self.layout = db.Layout()
        try:
            self.layout.read(str(path))
        except RuntimeError as error:
            raise CheckError(f"{path}: not a readable GDS ({error})") from None
        tops = self.layout.top_cells()
        if not tops:
            raise CheckError(f"{path}: no top cell")
        if len(tops) > 1:
            names = ", ".join(cell.name for cell in tops)
            raise CheckError(f"{path}: {len(tops)} top cells ({names}), expected one")
        self.top = tops[0]
        self.name = self.top.name
        self.dbu = self.layout.dbu
        extent = self.top.bbox()
        self.search = extent.width() + extent.height()
        self.sides = self.find_sides()

    def region(self, name):
        """Polygons of one layer under the top cell, or None where the layer has none"""
        index = self.layout.find_layer(*LAYERS[name])
        if index is None:
            return None
        region = db.Region(self.top.begin_shapes_rec(index))
        return region if not region.is_empty() else None

    def require(self, rule, names):
        regions = {name: self.region(name) for name in names}
        missing = [layer_text(name) for name, region in regions.items() if region is None]
        if missing:
            raise CheckError(f"{self.path}: {rule}: cell {self.name} has no shapes on {', '.join(missing)}")
        return regions

    def find_sides(self):
        """Left and right side strips, each as wide as the search reach, over the full prBoundary height"""
        boundary = self.region("prBoundary")
        if boundary is None:
            raise CheckError(f"{self.path}: cell {self.name} has no {layer_text('prBoundary')}, so its sides are unknown")
        shapes = list(boundary.each())
        if len(shapes) != 1 or not shapes[0].is_box():
            raise CheckError(f"{self.path}: cell {self.name} has {counted(len(shapes), 'prBoundary shape')}, expected one rectangle")
        box = shapes[0].bbox()
        self.boundary = (box.left, box.bottom, box.right, box.top)
        reach = self.search
        return [
            ("the left side", db.Region(db.Box(box.left - reach, box.bottom, box.left, box.top))),
            ("the right side", db.Region(db.Box(box.right, box.bottom, box.right + reach, box.top))),
        ]

    def gap(self, single, other, what):
        """Least distance from one polygon to a region, negative for an overlap"""
        if single.overlapping(other).count():
            return -1.0
        measured = [edge_gap(pair) for pair in single.separation_check(other, self.search).each()]
        if not measured:
            where = box_text(single.bbox().to_dtype(self.dbu))
            raise CheckError(f"{self.path}: no {what} edge found within {self.search * self.dbu:.3f} um of {where}")
        return min(measured)

    def measure(self, groups):
        """Least gap of every item to its targets and to both sides: (gap, side gap, box, item, target), least first"""
        results = []
        for noun, items, target_name, target in groups:
            for polygon in items.each():
                single = db.Region(polygon)
                found = [(self.gap(single, target, target_name), 0, target_name)]
                found += [(self.gap(single, side, "side"), order, name)
                          for order, (name, side) in enumerate(self.sides, start=1)]
                found.sort()
                gap, _, name = found[0]
                side_gap = min(item[0] for item in found if item[2] != target_name)
                results.append((gap, side_gap, polygon.bbox().to_dtype(self.dbu), noun, name))

        # Sort by spacing, then by place, so the report does not follow drawing order
        results.sort(key=lambda item: (item[0], item[2].left, item[2].bottom))
        return results


# rules

def licon9(cell, no_poly):
    if no_poly:
        return None
    regions = cell.require("licon.9", ("licon", "poly", "psdm"))
    poly_licon = regions["licon"].overlapping(regions["poly"])
    if poly_licon.is_empty():
        raise CheckError(f"{cell.path}: licon.9: cell {cell.name} has no licon over poly, so nothing was measured")
    return [("poly licon", poly_licon, "psdm", regions["psdm"].merged())]


def npc4(cell, no_poly):
    if no_poly:
        return None
    regions = cell.require("npc.4", ("poly", "diff", "npc"))
    gates = (regions["poly"] & regions["diff"]).merged()
    if gates.is_empty():
        raise CheckError(f"{cell.path}: npc.4: cell {cell.name} has no poly over diff, so nothing was measured")
    return [("gate", gates, "npc", regions["npc"].merged())]


def npsd7(cell, no_poly):
    regions = cell.require("n/psd.7", ("nsdm", "psdm"))
    diff, tap = cell.region("diff"), cell.region("tap")
    if diff is None and tap is None:
        raise CheckError(f"{cell.path}: n/psd.7: cell {cell.name} has no shapes on {layer_text('diff')} or {layer_text('tap')}")
    nsdm, psdm = regions["nsdm"].merged(), regions["psdm"].merged()
    active = db.Region()
    for region in (diff, tap):
        if region is not None:
            active += region
    active.merge()

    # Refuse diffusion the implants do not type
    untyped = active - psdm - nsdm
    if not untyped.is_empty():
        where = box_text(untyped.bbox().to_dtype(cell.dbu))
        raise CheckError(f"{cell.path}: n/psd.7: cell {cell.name} has diff or tap under neither implant at {where}")
    both = active & psdm & nsdm
    if not both.is_empty():
        where = box_text(both.bbox().to_dtype(cell.dbu))
        raise CheckError(f"{cell.path}: n/psd.7: cell {cell.name} has diff or tap under both implants at {where}")

    # Type each piece by its implant
    groups = []
    for layer, region in (("diff", diff), ("tap", tap)):
        if region is None:
            continue
        groups.append((f"p {layer}", (region & psdm).merged(), "nsdm", nsdm))
        groups.append((f"n {layer}", (region & nsdm).merged(), "psdm", psdm))

    # A butting edge is exempt from the rule, and no cell has one, so refuse it rather than measure it
    p_type = db.Region()
    n_type = db.Region()
    for noun, items, _, _ in groups:
        if noun.startswith("p "):
            p_type += items
        else:
            n_type += items
    butted = p_type.interacting(n_type)
    if not butted.is_empty():
        where = box_text(butted.bbox().to_dtype(cell.dbu))
        raise CheckError(f"{cell.path}: n/psd.7: cell {cell.name} has a butted junction at {where}, which this check does not handle")
    return groups


RULES = {"licon.9": licon9, "npc.4": npc4, "n/psd.7": npsd7}


def check_rule(cell, rule, no_poly):
    """Status, least spacing in um (None if unmeasured) and message of one rule on one cell"""
    stated = cell.name in no_poly
    if stated and rule != "n/psd.7" and cell.region("poly") is not None:
        return "fail", None, "stated to have no poly (--no-poly), but has poly"
    groups = RULES[rule](cell, stated)
    if groups is None:
        return "n/a", None, f"no poly, so no {'poly licon' if rule == 'licon.9' else 'gate'} and {rule} does not apply (stated with --no-poly)"

    results = cell.measure(groups)
    dbu = cell.dbu
    limit = round(LIMITS_UM[rule] / dbu)
    count = len(results)
    nouns = sorted({item[3] for item in results})
    items = counted(count, nouns[0]) if len(nouns) == 1 else f"{count} shapes ({', '.join(nouns)})"
    least, _, box, noun, target = results[0]
    side_least = min(item[1] for item in results)
    least_um = least * dbu
    summary = (f"least {spacing_text(least_um)} to {target} at the {noun} at {box_text(box)} um, "
               f"{items}, nearest side {spacing_text(side_least * dbu)}")
    violations = [item for item in results if item[0] < limit]
    if not violations:
        return "pass", least_um, summary
    listed = "; ".join(f"{spacing_text(gap * dbu)} to {name} at the {noun} at {box_text(place)}"
                       for gap, _, place, noun, name in violations)
    return "fail", least_um, f"{summary}, {len(violations)} under {LIMITS_UM[rule]:.3f} um: {listed}"


# rows

class RowShapes:
    """Implants of one row, built from the cells it names"""

    def __init__(self, row, cells):
        self.row = row
        self.cells = cells
        missing = sorted({name for name, _ in row.members} - set(cells))
        if missing:
            raise CheckError(f"row {row.name}: {', '.join(missing)} was not read")
        dbus = {cells[name].dbu for name, _ in row.members}
        if len(dbus) != 1:
            raise CheckError(f"row {row.name}: the cells have {len(dbus)} different database units")
        self.dbu = dbus.pop()
        try:
            self.placed, self.width = place_row(row, {name: cells[name].boundary for name, _ in row.members})
        except RowError as error:
            raise CheckError(str(error)) from None
        self.regions = {}

    def region(self, layer):
        """Merged shapes of one layer over the whole row, with the first cell's left side at x = 0"""
        if layer not in self.regions:
            merged = db.Region()
            for name, mirrored, dx, dy in self.placed:
                cell = self.cells[name]
                shapes = cell.region(layer)
                if shapes is None:
                    raise CheckError(f"row {self.row.name}: cell {name} has no shapes on {layer_text(layer)}")
                merged += shapes.transformed(db.Trans(db.Trans.M90 if mirrored else db.Trans.R0, dx, dy))
            self.regions[layer] = merged.merged()
        return self.regions[layer]


def check_row(shapes, rule):
    """Status, least area in um2 (None if nothing was measured) and message of one rule on one row"""
    noun = "hole" if rule == HOLE_RULE else "polygon"
    found = []
    for layer in ROW_LAYERS[rule]:
        region = shapes.region(layer)
        measured = region.holes() if rule == HOLE_RULE else region
        for polygon in measured.each():
            found.append((polygon.area(), polygon.bbox().to_dtype(shapes.dbu), layer))
    if not found:
        return "pass", None, f"no {noun} in {' or '.join(ROW_LAYERS[rule])}"

    # Sort by area, then by place, so the report does not follow drawing order
    found.sort(key=lambda item: (item[0], item[1].left, item[1].bottom))
    scale = shapes.dbu * shapes.dbu
    limit_um2 = ROW_LIMITS_UM2[rule][0]
    limit = round(limit_um2 / scale)
    least, box, layer = found[0]
    summary = f"least {area_text(least * scale)} at the {layer} {noun} at {box_text(box)} um, {counted(len(found), noun)}"
    violations = [item for item in found if item[0] < limit]
    if not violations:
        return "pass", least * scale, summary
    listed = "; ".join(f"{area_text(area * scale)} at the {layer} {noun} at {box_text(place)}"
                       for area, place, layer in violations)
    return "fail", least * scale, f"{summary}, {len(violations)} under {area_text(limit_um2)}: {listed}"


def as_listed(status, message, key):
    """A failure that a pending row lists becomes a miss"""
    if status == "fail" and key is not None:
        return "miss", f"{message}; listed as {key}"
    return status, message


def read_pending(path):
    """Rule and cell or row of every rule: row of a pending list, in the form of signoff/pending"""
    try:
        keys = pending_rows(path)
    except PendingError as error:
        raise CheckError(str(error)) from None
    rows = {}
    for key in keys:
        if not key.startswith(PENDING_PREFIX):
            continue
        rule, _, name = key[len(PENDING_PREFIX):].rpartition("/")
        if rule not in RULES and rule not in ROW_LIMITS_UM2 or not name:
            raise CheckError(f"{path}: {key} is not {PENDING_PREFIX}RULE/CELL with RULE one of {', '.join(RULES)}, "
                             f"or {PENDING_PREFIX}RULE/ROW with RULE one of {', '.join(ROW_LIMITS_UM2)}")
        if rule in ROW_LIMITS_UM2:
            try:
                parse_row(name)
            except RowError as error:
                raise CheckError(f"{path}: {key}: {error}") from None
        rows[(rule, name)] = key
    return rows


def judge_rows(rows, cells, row_rules, pending):
    """Result of every row rule on every row, and the count of rows that could not be judged"""
    results = {rule: {} for rule in row_rules}
    errors = 0
    built = {}
    for rule in row_rules:
        for row in rows:
            try:
                if row.name not in built:
                    built[row.name] = RowShapes(row, cells)
                status, area, message = check_row(built[row.name], rule)
            except CheckError as error:
                errors += 1
                results[rule][row.name] = ("error", None)
                print(f"feol: {rule} {row.name}: ERROR: {error}")
                continue
            status, message = as_listed(status, message, pending.get((rule, row.name)))
            results[rule][row.name] = (status, area)
            print(f"feol: {rule} {row.name}: {status.upper()}: {message}")
    return results, errors


def main(argv=None):
    parser = argparse.ArgumentParser(description="licon.9, npc.4 and n/psd.7 on cell layouts, with the cell sides, "
                                                 "and the implant areas on rows of abutted cells")
    parser.add_argument("gds", nargs="+", type=Path)
    parser.add_argument("--no-poly", action="append", default=[], metavar="CELL",
                        help="a cell without poly, such as a tap cell, where licon.9 and npc.4 do not apply (repeat for more)")
    parser.add_argument("--rows", action="store_true",
                        help=f"also judge {', '.join(ROW_LIMITS_UM2)} on rows of the cells: every ordered pair and every "
                             "tap between two logic cells, each cell as drawn or mirrored (MY)")
    parser.add_argument("--tap", action="append", default=[], metavar="CELL",
                        help="a tap cell, which the rows place between every two logic cells (repeat for more)")
    parser.add_argument("--rule", action="append", choices=[*RULES, *ROW_LIMITS_UM2], metavar="RULE",
                        help=f"check only this rule, one of {', '.join([*RULES, *ROW_LIMITS_UM2])} "
                             "(repeat for more; all by default, the row rules with --rows)")
    parser.add_argument("--pending", type=Path, metavar="FILE",
                        help="pending list whose rule:RULE/CELL and rule:RULE/ROW rows name the misses that do not fail the run")
    args = parser.parse_args(argv)
    wanted = args.rule or [*RULES, *(ROW_LIMITS_UM2 if args.rows else ())]
    rules = [rule for rule in RULES if rule in wanted]
    row_rules = [rule for rule in ROW_LIMITS_UM2 if rule in wanted]
    if row_rules and not args.rows:
        parser.error(f"{', '.join(row_rules)} are judged on rows only, so they need --rows")
    if args.rows and not row_rules:
        parser.error(f"--rows needs one of {', '.join(ROW_LIMITS_UM2)}")

    # Read the listed misses first, because a run without them cannot be judged
    pending = {}
    if args.pending is not None:
        try:
            pending = read_pending(args.pending)
        except CheckError as error:
            print(f"feol: error: {error}")
            print("feol: pending list unreadable: FEOL FAIL")
            return 2
        print(f"feol: {counted(len(pending), 'row')} under {PENDING_PREFIX} in {args.pending}")

    for rule in rules:
        print(f"feol: {rule}: {RULE_TEXT[rule]} >= {LIMITS_UM[rule]:.3f} um, overlap fails, "
              f"both cell sides carry {SIDE_TEXT[rule]} over the full prBoundary height")
    for rule in row_rules:
        limit, source = ROW_LIMITS_UM2[rule]
        print(f"feol: {rule}: {ROW_TEXT[rule]} >= {area_text(limit)} ({source}), on rows only")

    # Check every rule on every cell
    no_poly = set(args.no_poly)
    errors = 0
    results = {rule: {} for rule in rules}
    cells = {}
    for path in args.gds:
        try:
            cell = Cell(path)
        except CheckError as error:
            errors += 1
            print(f"feol: error: {error}")
            continue
        if cell.name in cells:
            errors += 1
            print(f"feol: error: {path}: cell {cell.name} was already checked from another file")
            continue
        cells[cell.name] = cell
        for rule in rules:
            try:
                status, spacing, message = check_rule(cell, rule, no_poly)
            except CheckError as error:
                errors += 1
                results[rule][cell.name] = ("error", None)
                print(f"feol: error: {error}")
                continue
            status, message = as_listed(status, message, pending.get((rule, cell.name)))
            results[rule][cell.name] = (status, spacing)
            print(f"feol: {rule} {cell.name}: {status.upper()}: {message}")

    # Refuse a stated exception that matched no checked cell
    for option, names in (("--no-poly", no_poly), ("--tap", set(args.tap))):
        for name in sorted(names - set(cells)):
            errors += 1
            print(f"feol: error: {option} {name} names no checked cell")

    # Judge the row rules on rows of the cells that were read
    row_results = {rule: {} for rule in row_rules}
    rows = []
    if args.rows:
        try:
            rows = plan_rows(list(cells), [name for name in args.tap if name in cells])
        except RowError as error:
            errors += 1
            print(f"feol: error: {error}")
        taps = ", ".join(name for name in args.tap if name in cells) or "none"
        print(f"feol: rows: {counted(len(rows), 'row')} of {counted(len(cells), 'cell')} (tap {taps}), "
              "abutted on prBoundary, x from the left side of the first cell")
        row_results, row_errors = judge_rows(rows, cells, row_rules, pending)
        errors += row_errors

    # Fail a listed row under which nothing fails now
    stale = 0
    for (rule, name), key in sorted(pending.items()):
        judged, found, noun = (rules, results, "cell") if rule in RULES else (row_rules, row_results, "row")
        if rule not in judged:
            print(f"feol: pending row {key} not judged, {rule} was not run")
            continue
        status = found[rule].get(name, (None, None))[0]
        if status in ("miss", "error"):
            continue
        stale += 1
        reason = f"names no checked {noun}" if status is None else f"{rule} on {name} is {status.upper()} now"
        print(f"feol: stale pending row {key}: {reason}")

    # Summarise each rule, then the run
    failed = 0
    listed = 0
    unmeasured = 0
    for rule in [*rules, *row_rules]:
        found = results[rule] if rule in RULES else row_results[rule]
        statuses = [status for status, _ in found.values()]
        counts = {status: statuses.count(status) for status in ("pass", "n/a", "fail", "miss", "error")}
        failed += counts["fail"]
        listed += counts["miss"]
        least = sorted((value, name) for name, (_, value) in found.items() if value is not None)
        if rule in RULES:
            least_text = f"least {spacing_text(least[0][0])} ({least[0][1]})" if least else "nothing measured"
            print(f"feol: {rule}: {counted(len(found), 'cell')}, {counts['pass']} pass, {counts['n/a']} not applicable, "
                  f"{counts['fail']} fail, {counts['miss']} listed, {counts['error']} error, {least_text}")
        else:
            # A row without holes is normal, so only the area rules must measure something
            if least:
                least_text = f"least {area_text(least[0][0])} ({least[0][1]})"
            else:
                least_text = "no hole in any row" if rule == HOLE_RULE and found else "nothing measured"
            print(f"feol: {rule}: {counted(len(found), 'row')}, {counts['pass']} pass, {counts['fail']} fail, "
                  f"{counts['miss']} listed, {counts['error']} error, {least_text}")
        if least_text == "nothing measured":
            unmeasured += 1
    if errors or failed or stale or unmeasured:
        verdict = "FAIL"
    else:
        verdict = "OPEN" if listed else "PASS"
    judged_rows = f"{counted(len(rows), 'row')}, " if args.rows else ""
    print(f"feol: {counted(len(args.gds), 'file')}, {judged_rows}{counted(len(rules) + len(row_rules), 'rule')}, "
          f"{failed} fail, {listed} listed, {stale} stale, {unmeasured} unmeasured, {errors} error: FEOL {verdict}")
    if errors:
        return 2
    return 1 if failed or stale or unmeasured else 0


if __name__ == "__main__":
    sys.exit(main())
