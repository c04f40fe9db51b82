"""Rows of abutted cells"""

from dataclasses import dataclass
from itertools import product

MIRROR = "MY"
ORIENTATIONS = (False, True)


class RowError(Exception):
    pass


@dataclass(frozen=True)
class Row:
    name: str
    members: tuple


def member_name(cell, mirrored):
    return f"{cell}:{MIRROR}" if mirrored else cell


def make_row(members):
    members = tuple((cell, bool(mirrored)) for cell, mirrored in members)
    for cell, _ in members:
        if not cell or any(character in cell for character in "+:/") or cell.split() != [cell]:
            raise RowError(f"cell name {cell!r} cannot be written in a row name")
    return Row("+".join(member_name(cell, mirrored) for cell, mirrored in members), members)


def parse(name):
    """The row that a row name describes"""
    members = []
    for part in name.split("+"):
        cell, colon, orientation = part.partition(":")
        if colon and orientation != MIRROR:
            raise RowError(f"row {name}: {part} is not CELL or CELL:{MIRROR}")
        members.append((cell, bool(colon)))
    if len(members) < 2:
        raise RowError(f"row {name}: a row holds two cells or more")
    return make_row(members)


def plan(cells, taps):
    """Every ordered pair of cells side by side, then every tap between two logic cells, each cell as drawn or mirrored"""
    unknown = sorted(set(taps) - set(cells))
    if unknown:
        raise RowError(f"tap cell {', '.join(unknown)} is not among the cells")
    rows = []

    # Pair every cell with every cell, itself and the taps included
    for first, second in product(cells, repeat=2):
        for flips in product(ORIENTATIONS, repeat=2):
            rows.append(make_row(zip((first, second), flips)))

    # Put each tap between every ordered pair of logic cells
    logic = [cell for cell in cells if cell not in taps]
    for tap in [cell for cell in cells if cell in taps]:
        for left, right in product(logic, repeat=2):
            for flips in product(ORIENTATIONS, repeat=3):
                rows.append(make_row(zip((left, tap, right), flips)))
    return rows


def place(row, boundaries):
    """Mirror flag and offset of each member, abutting on prBoundary from x = 0 with the bottom at y = 0

    boundaries maps each cell to its prBoundary (left, bottom, right, top) in integer database units.
    Returns the members as (cell, mirrored, dx, dy) and the row width. A mirrored member maps x to dx - x.
    """
    heights = {boundaries[cell][3] - boundaries[cell][1] for cell, _ in row.members}
    if len(heights) != 1:
        raise RowError(f"row {row.name}: the cells have {len(heights)} different prBoundary heights, so they cannot abut")
    placed = []
    cursor = 0
    for cell, mirrored in row.members:
        left, bottom, right, _ = boundaries[cell]
        dx = cursor + right if mirrored else cursor - left
        placed.append((cell, mirrored, dx, -bottom))
        cursor += right - left
    return placed, cursor
