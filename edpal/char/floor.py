"""Floor on pass-output load limits"""

import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from edpal import config, pending
from edpal.views.verilog import LibertyError, parse_liberty

FLOOR_WIRE_PF = 0.001
DEFAULT_READER = "edpal_inv_1"
PREFIX = "max_capacitance:"
LIB_NAME = re.compile(r"edpal__(\w+)\.lib")
READER_KEYS = ("capacitance", "rise_capacitance", "fall_capacitance")
RANGE_KEYS = ("rise_capacitance_range", "fall_capacitance_range")


class FloorError(Exception):
    pass


@dataclass(frozen=True)
class PassOutput:
    cell: str
    pin: str
    reader: str
    reader_pin: str


@dataclass(frozen=True)
class Record:
    corner: str
    cell: str
    pin: str
    max_capacitance: float
    reader: str
    reader_pin: str
    reader_capacitance: float
    floor: float
    holds: bool

    @property
    def key(self):
        return f"{self.cell}/{self.pin}/{self.corner}"


def pass_outputs(cells, lookup=config.cell):
    """Every output of a cell with an input on diffusion, with the pin that reads it"""
    found = []
    for cell in cells:
        if not cell.through:
            continue
        reader = cell.receiver or DEFAULT_READER
        inputs = lookup(reader).inputs
        if len(inputs) != 1:
            raise FloorError(f"{cell.name}: reader {reader} has inputs {inputs}, expected exactly one")
        found += [PassOutput(cell.name, pin, reader, inputs[0]) for pin in cell.outputs]
    return found


def _number(where, value):
    if not isinstance(value, str):
        raise FloorError(f"{where} is {value!r}, not a number")
    try:
        number = float(value)
    except ValueError:
        raise FloorError(f"{where} is {value!r}, not a number") from None
    if not math.isfinite(number) or number < 0:
        raise FloorError(f"{where} is {value!r}, not a capacitance")
    return number


def _range(where, value):
    if not isinstance(value, list) or len(value) != 1 or not isinstance(value[0], list) or len(value[0]) != 2:
        raise FloorError(f"{where} is {value!r}, not a pair of numbers")
    low, high = (_number(where, item) for item in value[0])
    if low > high:
        raise FloorError(f"{where} runs from {low:g} down to {high:g}")
    return low, high


def _only(group, kind, name, where):
    matches = [entry for entry in group.find(kind) if name in entry.args]
    if not matches:
        raise FloorError(f"{where}: no {kind} {name}")
    if len(matches) > 1:
        raise FloorError(f"{where}: {kind} {name} is listed {len(matches)} times")
    return matches[0]


def _pin(library, cell, pin):
    return _only(_only(library, "cell", cell, "Liberty"), "pin", pin, cell)


def _check_unit(library):
    # Refuse any other unit, because the wire allowance and every figure here are in pF.
    unit = library.attributes.get("capacitive_load_unit")
    if not isinstance(unit, list) or len(unit) != 1 or len(unit[0]) != 2:
        raise FloorError(f"capacitive_load_unit is {unit!r}, expected (1, pf)")
    scale, name = unit[0]
    if scale not in ("1", "1.0") or name.lower() != "pf":
        raise FloorError(f"capacitive_load_unit is ({scale}, {name}), expected (1, pf)")


def reader_capacitance(library, cell, pin):
    """Greatest of the pin's capacitances and the upper ends of its ranges"""
    group = _pin(library, cell, pin)
    where = f"{cell} {pin}"
    values = [_number(f"{where} {key}", group.attributes[key]) for key in READER_KEYS if key in group.attributes]
    values += [_range(f"{where} {key}", group.attributes[key])[1] for key in RANGE_KEYS if key in group.attributes]
    if not values:
        raise FloorError(f"{where} has no capacitance")
    return max(values)


def records(text, corner, outputs):
    """One record per pass output of one Liberty file"""
    try:
        library = parse_liberty(text)
    except LibertyError as error:
        raise FloorError(f"unreadable Liberty: {error}") from None
    _check_unit(library)

    found = []
    for output in outputs:
        group = _pin(library, output.cell, output.pin)
        if "max_capacitance" not in group.attributes:
            raise FloorError(f"{output.cell} {output.pin} has no max_capacitance")
        limit = _number(f"{output.cell} {output.pin} max_capacitance", group.attributes["max_capacitance"])
        capacitance = reader_capacitance(library, output.reader, output.reader_pin)
        floor = capacitance + FLOOR_WIRE_PF
        found.append(Record(corner, output.cell, output.pin, limit, output.reader, output.reader_pin, capacitance,
                            floor, round(limit - floor, 9) >= 0))
    return found


def read(path, outputs):
    """Records of one edpal__CORNER.lib file"""
    path = Path(path)
    match = LIB_NAME.fullmatch(path.name)
    if not match:
        raise FloorError(f"{path}: no corner in the name, expected edpal__CORNER.lib")
    if not path.is_file():
        raise FloorError(f"{path}: no such file")
    try:
        return records(path.read_text(), match.group(1), outputs)
    except FloorError as error:
        raise FloorError(f"{path}: {error}") from None


def judge(found, path=pending.PENDING):
    """Listed misses with their reasons, refusing an unlisted miss and a stale or unknown listing"""
    def unlisted(record):
        return (f"{record.key}: max_capacitance {record.max_capacitance * 1e3:.3f} fF is below the floor "
                f"{record.floor * 1e3:.3f} fF and is not listed in {path}")

    try:
        misses, problems = pending.judge(found, PREFIX, path, unlisted, "holds its floor but is listed",
                                         "names no pass output")
    except pending.PendingError as error:
        raise FloorError(str(error)) from None
    if problems:
        raise FloorError("\n".join(problems))
    return misses


def line(record, listed=()):
    outcome = "PASS" if record.holds else "MISS"
    if record.key in listed:
        outcome += " (listed)"
    elif not record.holds:
        outcome += " (not listed)"
    return (f"floor: {record.cell} {record.pin} at {record.corner}: max_capacitance "
            f"{record.max_capacitance * 1e3:.3f} fF, {record.reader} {record.reader_pin} "
            f"{record.reader_capacitance * 1e3:.3f} fF + {FLOOR_WIRE_PF * 1e3:g} fF = {record.floor * 1e3:.3f} fF, "
            f"{outcome}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="check each pass output's max_capacitance against its reader pin")
    parser.add_argument("libs", nargs="+", help="Liberty file named edpal__CORNER.lib")
    parser.add_argument("--pending", default=pending.PENDING, help="pending list (default signoff/pending)")
    args = parser.parse_args(argv)

    # gather the records of every file
    try:
        outputs = pass_outputs([config.cell(name) for name in config.library_cells()])
        if not outputs:
            raise FloorError("the library configuration has no pass output")
        found = []
        for name in args.libs:
            found += read(name, outputs)
        listed = pending.listed(PREFIX, args.pending)
    except (FloorError, config.ConfigError, pending.PendingError) as error:
        print(f"floor: error: {error}")
        return 1
    for record in found:
        print(line(record, listed))

    # judge them against the pending list
    try:
        misses = judge(found, args.pending)
    except FloorError as error:
        for problem in str(error).splitlines():
            print(f"floor: error: {problem}")
        return 1
    print(f"floor: {len(found)} pass output(s) checked, {len(misses)} listed miss(es)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
