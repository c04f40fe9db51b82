"""The kit's front-end deck on cells and rows"""

import argparse
import math
import os
import re
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from edpal.pending import PendingError, rows as pending_rows  # noqa: E402
from edpal.rows import RowError, parse as parse_row, place as place_row, plan as plan_rows  # noqa: E402

KIT_DECK = Path("sky130A/libs.tech/klayout/drc/sky130A.lydrc")
DECK_NAME = "sky130A_feol.lydrc"

# Front-end section on, one thread
SWITCHES = {
    "FEOL    = false # front-end-of-line checks": "FEOL    = true # front-end-of-line checks",
    "threads(4)": "threads(1)",
}

# Allow these on the tap cell alone. Its implant strips at the row edge are under the least area alone, as in the
# kit's own sky130_fd_sc_hd__tapvpwrvgnd_1, and merge with a neighbour's in a row, where nothing is allowed.
TAP_CATEGORIES = ("n/psdm.10a", "n/psdm.10b")

# Rows go one above the other in one flat top cell. The clearance between two rows is far beyond the reach of
# every rule of the deck, and an item belongs to the row whose prBoundary it lies within, give or take the margin.
ROWS_TOP = "edpal_rows"
BOUNDARY = (235, 4)
ROW_CLEARANCE_NM = 10000
ROW_MARGIN_UM = 1.0
PENDING_PREFIX = "kit:"
PLACE_KINDS = ("polygon", "box", "edge", "edge-pair", "path")
NUMBER_PAIR = re.compile(r"(-?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?),(-?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)")

CATEGORY_PART = re.compile(r"'((?:[^'\\]|\\.)*)'|([A-Za-z0-9_$]+)")


class CheckError(Exception):
    pass


@dataclass
class Item:
    category: str
    cell: str
    value: str
    values: tuple = ()


@dataclass
class Report:
    top: str
    categories: set
    items: list


def counted(count, noun):
    return f"{count} {noun}" + ("" if count == 1 else "s")


def kit_deck(environ=None):
    environ = os.environ if environ is None else environ
    root = environ.get("PDK_ROOT")
    if not root:
        raise CheckError("PDK_ROOT is not set, so the kit's deck cannot be found")
    path = Path(root) / KIT_DECK
    if not path.is_file():
        raise CheckError(f"{path}: no such file (the kit's KLayout deck under PDK_ROOT)")
    return path


def copy_deck(source, target):
    """Copy the kit's deck with the front-end section on and one thread"""
    lines = source.read_text().splitlines(keepends=True)
    for old, new in SWITCHES.items():
        found = [index for index, line in enumerate(lines) if line.rstrip("\r\n") == old]
        if len(found) != 1:
            raise CheckError(f"{source}: the line '{old}' is found {counted(len(found), 'time')}, expected once")
        index = found[0]
        lines[index] = new + lines[index][len(old):]
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text("".join(lines))
    return target


def category_path(text):
    """Category of an item as written in a report (word or 'quoted', nested ones joined by dots)"""
    parts = []
    position = 0
    while True:
        match = CATEGORY_PART.match(text, position)
        if not match:
            raise CheckError(f"item category {text!r} cannot be read")
        if match.group(1) is not None:
            parts.append(re.sub(r"\\(.)", r"\1", match.group(1)))
        else:
            parts.append(match.group(2))
        position = match.end()
        if position == len(text):
            return ".".join(parts)
        if text[position] != ".":
            raise CheckError(f"item category {text!r} cannot be read")
        position += 1


def declared_categories(node, prefix=""):
    names = set()
    for category in node.findall("category"):
        name = category.findtext("name")
        if not name:
            raise CheckError("a declared category has no name")
        path = prefix + name
        names.add(path)
        nested = category.find("categories")
        if nested is not None:
            names |= declared_categories(nested, path + ".")
    return names


def read_report(path):
    if not path.is_file():
        raise CheckError(f"{path}: no report")
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise CheckError(f"{path}: not a readable report ({error})") from None
    if root.tag != "report-database":
        raise CheckError(f"{path}: not a report database (root element <{root.tag}>)")

    # Read the declared categories first, because every item must name one
    node = root.find("categories")
    if node is None:
        raise CheckError(f"{path}: no <categories> section")
    try:
        categories = declared_categories(node)
    except CheckError as error:
        raise CheckError(f"{path}: {error}") from None
    if not categories:
        raise CheckError(f"{path}: no declared categories")

    # Read the items
    node = root.find("items")
    if node is None:
        raise CheckError(f"{path}: no <items> section")
    items = []
    for element in node.findall("item"):
        text = element.findtext("category")
        if not text:
            raise CheckError(f"{path}: an item has no category")
        try:
            category = category_path(text.strip())
        except CheckError as error:
            raise CheckError(f"{path}: {error}") from None
        if category not in categories:
            raise CheckError(f"{path}: item category {category} is not among the {len(categories)} declared ones")
        values = [value.text or "" for value in element.iter("value")]
        items.append(Item(category, element.findtext("cell") or "", values[0] if values else "", tuple(values)))
    return Report(root.findtext("top-cell") or "", categories, items)


def judge(name, items, taps):
    """Status and message of one cell's items"""
    if not items:
        return "pass", "no items"
    counts = Counter(item.category for item in items)
    listed = ", ".join(f"{category} {count}" for category, count in sorted(counts.items()))
    failing = [item for item in items if not (name in taps and item.category in TAP_CATEGORIES)]
    if not failing:
        return "pass", f"{listed}, allowed on the tap cell alone"
    first = failing[0]
    where = f"first {first.category} in {first.cell or name} at {first.value or 'no location'}"
    return "fail", f"{counted(len(items), 'item')} ({listed}), {where}"


# rows

@dataclass
class Layout:
    name: str
    cell: object
    boundary: tuple


@dataclass
class Window:
    left: float
    bottom: float
    right: float
    top: float

    def holds(self, box):
        return self.left <= box[0] and self.bottom <= box[1] and box[2] <= self.right and box[3] <= self.top


def box_text(box):
    return f"({box[0]:.3f}, {box[1]:.3f})-({box[2]:.3f}, {box[3]:.3f})"


def read_layout(path):
    """Top cell of one cell GDS with its prBoundary in nm"""
    if not path.is_file():
        raise CheckError(f"{path}: no such file")
    try:
        library = gdstk.read_gds(str(path), unit=1e-6)
    except OSError as error:
        raise CheckError(f"{path}: not a readable GDS ({error})") from None
    tops = library.top_level()
    if len(tops) != 1:
        raise CheckError(f"{path}: {counted(len(tops), 'top cell')}, expected one")
    top = tops[0]
    shapes = top.get_polygons(layer=BOUNDARY[0], datatype=BOUNDARY[1])
    if len(shapes) == 1:
        (left, bottom), (right, upper) = shapes[0].bounding_box()
        area = (right - left) * (upper - bottom)
    if len(shapes) != 1 or area == 0 or not math.isclose(shapes[0].area(), area):
        raise CheckError(f"{path}: cell {top.name} has {counted(len(shapes), 'prBoundary shape')}, expected one rectangle")
    return Layout(top.name, top, tuple(round(value * 1000) for value in (left, bottom, right, upper)))


def write_rows(rows, layouts, path):
    """Write every row into one flat top cell, one above the other, and return the window of each row in um"""
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    top = library.new_cell(ROWS_TOP)
    boundaries = {name: layout.boundary for name, layout in layouts.items()}
    windows = {}
    base = 0
    for row in rows:
        try:
            placed, width = place_row(row, boundaries)
        except RowError as error:
            raise CheckError(str(error)) from None
        first = boundaries[row.members[0][0]]
        height = first[3] - first[1]

        # Place each member by reference, a mirrored one turned half round and reflected about x
        for name, mirrored, dx, dy in placed:
            top.add(gdstk.Reference(layouts[name].cell, (dx / 1000, (dy + base) / 1000),
                                    rotation=math.pi if mirrored else 0, x_reflection=mirrored))
        windows[row.name] = Window(-ROW_MARGIN_UM, base / 1000 - ROW_MARGIN_UM,
                                   width / 1000 + ROW_MARGIN_UM, (base + height) / 1000 + ROW_MARGIN_UM)
        base += height + ROW_CLEARANCE_NM

    # Flatten, so that every item of the deck lies in the top cell and in its coordinates
    top.flatten()
    path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(path))
    return windows


def item_box(item):
    """Bounding box in um of every value of one item"""
    points = []
    for value in item.values or (item.value,):
        kind, _, text = value.partition(": ")
        found = NUMBER_PAIR.findall(text)
        if kind not in PLACE_KINDS or not found:
            raise CheckError(f"item {item.category} has a value that gives no place: {value or '(none)'}")
        points += [(float(x), float(y)) for x, y in found]
    xs = [x for x, _ in points]
    ys = [y for _, y in points]
    return min(xs), min(ys), max(xs), max(ys)


def assign_items(items, windows, top):
    """Items of each row, and one error for each item that lies in no row"""
    found = {name: [] for name in windows}
    errors = []
    for item in items:
        if item.cell and item.cell != top:
            errors.append(f"item {item.category} is in cell {item.cell}, not in {top}, so its row is not known")
            continue
        try:
            box = item_box(item)
        except CheckError as error:
            errors.append(str(error))
            continue
        owners = [name for name, window in windows.items() if window.holds(box)]
        if len(owners) != 1:
            errors.append(f"item {item.category} at {box_text(box)} um lies outside every row")
            continue
        found[owners[0]].append((item, box))
    return found, errors


def judge_row(name, found, window, pending):
    """Status and message of one row's items, the place given from the row's own origin"""
    if not found:
        return "pass", "no items"
    counts = Counter(item.category for item, _ in found)
    listed = ", ".join(f"{category} {count}" for category, count in sorted(counts.items()))
    failing = [(item, box) for item, box in found if (item.category, name) not in pending]
    if not failing:
        keys = ", ".join(sorted({pending[item.category, name] for item, _ in found}))
        return "miss", f"{listed}, listed as {keys}"
    item, box = failing[0]
    x0 = window.left + ROW_MARGIN_UM
    y0 = window.bottom + ROW_MARGIN_UM
    where = box_text((box[0] - x0, box[1] - y0, box[2] - x0, box[3] - y0))
    return "fail", f"{counted(len(found), 'item')} ({listed}), first {item.category} at {where} um in the row"


def read_pending(path):
    """Category and row of every kit: row of a pending list"""
    try:
        keys = pending_rows(path)
    except PendingError as error:
        raise CheckError(str(error)) from None
    listed = {}
    for key in keys:
        if not key.startswith(PENDING_PREFIX):
            continue
        category, _, name = key[len(PENDING_PREFIX):].rpartition("/")
        if not category or not name:
            raise CheckError(f"{path}: {key} is not {PENDING_PREFIX}CATEGORY/ROW")
        try:
            parse_row(name)
        except RowError as error:
            raise CheckError(f"{path}: {key}: {error}") from None
        listed[(category, name)] = key
    return listed


def run_deck(klayout, deck, gds, report, log):
    """Run the deck on one GDS, and time it"""
    # Remove an old report first, so a run that writes none is not judged on it
    report.unlink(missing_ok=True)
    command = [klayout, "-b", "-r", str(deck), "-rd", f"input={gds}", "-rd", f"report={report}"]
    start = time.monotonic()
    try:
        with open(log, "w") as output:
            result = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT)
    except FileNotFoundError:
        raise CheckError(f"{klayout}: no such program") from None
    elapsed = time.monotonic() - start
    if result.returncode != 0:
        lines = log.read_text(errors="replace").strip().splitlines()
        errors = [line for line in lines if line.startswith("ERROR:")]
        cause = (errors or lines or ["no output"])[0]
        raise CheckError(f"{gds}: {klayout} exited with {result.returncode} after {elapsed:.1f} s (log {log}): {cause}")
    return elapsed


def check_rows(args, deck, taps, pending):
    """Run the deck once on every row and judge each row: counts of rows, fails, listed rows and errors"""
    layouts = {}
    errors = 0
    for path in args.gds:
        try:
            layout = read_layout(path)
        except CheckError as error:
            errors += 1
            print(f"kit-feol: error: {error}")
            continue
        if layout.name in layouts or layout.name == ROWS_TOP:
            errors += 1
            print(f"kit-feol: error: {path}: cell {layout.name} is read twice or names the rows cell")
            continue
        layouts[layout.name] = layout

    # Build the rows and run the deck on them once
    gds = args.out / f"{ROWS_TOP}.gds"
    report_path = args.out / f"{ROWS_TOP}.lyrdb"
    try:
        rows = plan_rows(list(layouts), [name for name in taps if name in layouts])
        windows = write_rows(rows, layouts, gds)
        print(f"kit-feol: running {counted(len(rows), 'row')} of {counted(len(layouts), 'cell')} as {gds}", flush=True)
        elapsed = run_deck(args.klayout, deck, gds.resolve(), report_path.resolve(), args.out / f"{ROWS_TOP}.log")
        report = read_report(report_path)
        if report.top != ROWS_TOP:
            raise CheckError(f"{report_path}: top cell {report.top or '(none)'}, expected {ROWS_TOP}")
    except (CheckError, RowError) as error:
        print(f"kit-feol: rows: ERROR: {error}")
        return {}, 0, 0, errors + 1
    print(f"kit-feol: rows: deck ran in {elapsed:.1f} s, {counted(len(report.items), 'item')}")

    # Give each item to its row, then judge each row
    found, strays = assign_items(report.items, windows, ROWS_TOP)
    for message in strays:
        print(f"kit-feol: error: {report_path}: {message}")
    results = {}
    failed = listed = 0
    for row in rows:
        status, message = judge_row(row.name, found[row.name], windows[row.name], pending)
        results[row.name] = {item.category for item, _ in found[row.name]}
        failed += status == "fail"
        listed += status == "miss"
        print(f"kit-feol: row {row.name}: {status.upper()}: {message}")
    return results, failed, listed, errors + len(strays)


def main(argv=None):
    parser = argparse.ArgumentParser(description="the kit's KLayout deck with its front-end section on, on each cell alone "
                                                 "and on rows of abutted cells")
    parser.add_argument("gds", nargs="+", type=Path)
    parser.add_argument("--tap", action="append", default=[], metavar="CELL",
                        help=f"a tap cell, where {' and '.join(TAP_CATEGORIES)} are allowed alone, and which the rows place "
                             "between every two logic cells (repeat for more)")
    parser.add_argument("--rows", action="store_true",
                        help="also run the deck once on rows of the cells: every ordered pair and every tap between two "
                             "logic cells, each cell as drawn or mirrored (MY)")
    parser.add_argument("--pending", type=Path, metavar="FILE",
                        help="pending list whose kit:CATEGORY/ROW rows name the row items that do not fail the run")
    parser.add_argument("--out", type=Path, default=Path("build/kit_feol"), metavar="DIR",
                        help="folder for the deck copy, the row layout, the reports and the logs (default build/kit_feol)")
    parser.add_argument("--klayout", default="klayout", metavar="PROGRAM", help="the KLayout program (default klayout)")
    args = parser.parse_args(argv)
    files = counted(len(args.gds), "file")

    # Copy the deck and read the listed rows, because a run without them cannot be judged
    pending = {}
    try:
        source = kit_deck()
        deck = copy_deck(source, args.out / DECK_NAME)
        if args.pending is not None:
            pending = read_pending(args.pending)
    except (CheckError, OSError) as error:
        print(f"kit-feol: error: {error}")
        print(f"kit-feol: {files}, 0 fail, 0 listed, 0 stale, 1 error: KIT FEOL FAIL")
        return 2
    print(f"kit-feol: {source} with FEOL on and one thread, as {deck}")
    if args.pending is not None:
        print(f"kit-feol: {counted(len(pending), 'row')} under {PENDING_PREFIX} in {args.pending}")

    # Run the deck on each cell, one at a time
    taps = set(args.tap)
    seen = set()
    failed = 0
    errors = 0
    for number, gds in enumerate(args.gds, start=1):
        name = gds.stem
        if name in seen:
            errors += 1
            print(f"kit-feol: error: {gds}: cell {name} was already checked from another file")
            continue
        seen.add(name)
        print(f"kit-feol: running {name} ({number}/{len(args.gds)})", flush=True)
        try:
            if not gds.is_file():
                raise CheckError(f"{gds}: no such file")
            report_path = args.out / f"{name}.lyrdb"
            elapsed = run_deck(args.klayout, deck, gds.resolve(), report_path.resolve(), args.out / f"{name}.log")
            report = read_report(report_path)
            if report.top != name:
                raise CheckError(f"{report_path}: top cell {report.top or '(none)'}, expected {name}")
        except CheckError as error:
            errors += 1
            print(f"kit-feol: {name}: ERROR: {error}")
            continue
        status, message = judge(name, report.items, taps)
        failed += status == "fail"
        print(f"kit-feol: {name}: {status.upper()} in {elapsed:.1f} s: {message}", flush=True)

    # Refuse a tap cell that matched no checked cell
    for name in sorted(taps - seen):
        errors += 1
        print(f"kit-feol: error: --tap {name} names no checked cell")

    # Run the deck on the rows
    listed = 0
    judged = None
    if args.rows:
        judged, row_failed, listed, row_errors = check_rows(args, deck, args.tap, pending)
        failed += row_failed
        errors += row_errors

    # Fail a listed row whose item the deck no longer reports
    stale = 0
    for (category, name), key in sorted(pending.items()):
        if judged is None:
            print(f"kit-feol: pending row {key} not judged, the rows were not run")
            continue
        if category in judged.get(name, ()):
            continue
        stale += 1
        reason = "names no checked row" if name not in judged else f"the deck reports no {category} on {name} now"
        print(f"kit-feol: stale pending row {key}: {reason}")

    if errors or failed or stale:
        verdict = "FAIL"
    else:
        verdict = "OPEN" if listed else "PASS"
    judged_rows = f"{counted(len(judged), 'row')}, " if judged is not None else ""
    print(f"kit-feol: {files}, {judged_rows}{failed} fail, {listed} listed, {stale} stale, {errors} error: KIT FEOL {verdict}")
    if errors:
        return 2
    return 1 if failed or stale else 0


if __name__ == "__main__":
    sys.exit(main())
