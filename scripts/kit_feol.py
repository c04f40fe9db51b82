"""The kit's front-end deck on each cell"""

import argparse
import os
import re
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

KIT_DECK = Path("sky130A/libs.tech/klayout/drc/sky130A.lydrc")
DECK_NAME = "sky130A_feol.lydrc"

# Front-end section on, one thread
SWITCHES = {
    "FEOL    = false # front-end-of-line checks": "FEOL    = true # front-end-of-line checks",
    "threads(4)": "threads(1)",
}

# Allow these on the tap cell only. Its implant strips at the row edge are under the least area alone, as in the
# kit's own sky130_fd_sc_hd__tapvpwrvgnd_1, and merge with a neighbour's in a row. Abutted rows are not checked here.
TAP_CATEGORIES = ("n/psdm.10a", "n/psdm.10b")

CATEGORY_PART = re.compile(r"'((?:[^'\\]|\\.)*)'|([A-Za-z0-9_$]+)")


class CheckError(Exception):
    pass


@dataclass
class Item:
    category: str
    cell: str
    value: str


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
        items.append(Item(category, element.findtext("cell") or "", values[0] if values else ""))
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


def main(argv=None):
    parser = argparse.ArgumentParser(description="the kit's KLayout deck with its front-end section on, on each cell alone")
    parser.add_argument("gds", nargs="+", type=Path)
    parser.add_argument("--tap", action="append", default=[], metavar="CELL",
                        help=f"a tap cell, where {' and '.join(TAP_CATEGORIES)} are allowed (repeat for more)")
    parser.add_argument("--out", type=Path, default=Path("build/kit_feol"), metavar="DIR",
                        help="folder for the deck copy, the reports and the logs (default build/kit_feol)")
    parser.add_argument("--klayout", default="klayout", metavar="PROGRAM", help="the KLayout program (default klayout)")
    args = parser.parse_args(argv)

    # Copy the deck, because a run without it cannot be judged
    try:
        source = kit_deck()
        deck = copy_deck(source, args.out / DECK_NAME)
    except (CheckError, OSError) as error:
        print(f"kit-feol: error: {error}")
        print(f"kit-feol: {counted(len(args.gds), 'file')}, 0 fail, 1 error: KIT FEOL FAIL")
        return 2
    print(f"kit-feol: {source} with FEOL on and one thread, as {deck}")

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

    verdict = "FAIL" if failed or errors else "PASS"
    print(f"kit-feol: {counted(len(args.gds), 'file')}, {failed} fail, {errors} error: KIT FEOL {verdict}")
    if errors:
        return 2
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
