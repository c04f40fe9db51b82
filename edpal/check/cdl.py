"""CDL device-name rule"""

import argparse
import re
import sys
from decimal import ROUND_HALF_UP, Decimal
from pathlib import Path

from edpal.tech import DEVICES, RULES

NFETS = (DEVICES["nfet"], DEVICES["special_nfet"])
NUMBER = re.compile(r"(\d+(?:\.\d*)?|\.\d+)([un]?)", re.IGNORECASE)
NM_PER_UNIT = {"": 1000, "u": 1000, "n": 1}


class CdlError(Exception):
    pass


def to_nm(text):
    """Size in integer nm from a plain um number or one with a u or n suffix"""
    match = NUMBER.fullmatch(text)
    if not match:
        raise ValueError(text)
    value = Decimal(match.group(1)) * NM_PER_UNIT[match.group(2).lower()]
    return int(value.quantize(Decimal(1), rounding=ROUND_HALF_UP))


def logical_lines(path):
    """(line number, text) with continuations joined and comments dropped"""
    lines = []
    for number, raw in enumerate(path.read_text().splitlines(), start=1):
        text = raw.strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if not lines:
                raise CdlError(f"{path}:{number}: continuation line with nothing to continue")
            start, previous = lines[-1]
            lines[-1] = (start, f"{previous} {text[1:].strip()}")
        else:
            lines.append((number, text))
    return lines


def parse_device(where, text):
    """Name, nodes, model and sizes in nm of one M or X line"""
    tokens = re.sub(r"\s*=\s*", "=", text).split()
    positional, sizes = [], {}
    for token in tokens:
        if "=" not in token:
            if token != "/":
                positional.append(token.lstrip("/"))
            continue
        key, value = token.split("=", 1)
        key = key.upper()
        if key not in ("W", "L"):
            continue
        if key in sizes:
            raise CdlError(f"{where}: {key} is given twice")
        try:
            sizes[key] = to_nm(value)
        except ValueError:
            raise CdlError(f"{where}: {key}={value} is not a size in um, u or n") from None
        if sizes[key] <= 0:
            raise CdlError(f"{where}: {key}={value} is not a positive size")
    if len(positional) < 2:
        raise CdlError(f"{where}: device line has no model name")
    for key in ("W", "L"):
        if key not in sizes:
            raise CdlError(f"{where}: device has no {key}=")
    return positional[0], positional[1:-1], positional[-1], sizes


def check_device(where, nodes, model, sizes):
    if model not in NFETS and model != DEVICES["pfet"]:
        return [f"{where}: model {model} is not one of {', '.join(DEVICES.values())}"]
    if len(nodes) != 4:
        return [f"{where}: {len(nodes)} terminals, a fet has drain, gate, source and bulk"]
    if model == DEVICES["pfet"]:
        return []
    width = sizes["W"]
    expected = DEVICES["special_nfet"] if width < RULES["special_nfet_below"] else DEVICES["nfet"]
    if model != expected:
        return [f"{where}: nfet of W={width} nm must be {expected}, not {model}"]
    return []


def subcircuits(path):
    """Each .SUBCKT as (name, ports, lines), and the lines outside any, a line being (number, text)"""
    path = Path(path)
    if not path.is_file():
        raise CdlError(f"{path}: no such file")
    found, outside, current = [], [], None
    for number, text in logical_lines(path):
        words = text.split()
        card = words[0].upper()
        if card == ".SUBCKT":
            if current is not None:
                raise CdlError(f"{path}:{number}: .SUBCKT inside {current[0]}")
            if len(words) < 2:
                raise CdlError(f"{path}:{number}: .SUBCKT without a name")
            current = (words[1], words[2:], [])
        elif card == ".ENDS":
            if current is None:
                raise CdlError(f"{path}:{number}: .ENDS without a .SUBCKT")
            found.append(current)
            current = None
        else:
            (outside if current is None else current[2]).append((number, text))
    if current is not None:
        raise CdlError(f"{path}: {current[0]} has no .ENDS")
    return found, outside


def check_file(path):
    """Problems with the device names of one CDL file"""
    path = Path(path)
    found, outside = subcircuits(path)
    lines = sorted([(number, text, name) for name, _, body in found for number, text in body]
                   + [(number, text, None) for number, text in outside])
    problems = []
    for number, text, subckt in lines:
        card = text.split()[0].upper()
        if card in (".INCLUDE", ".INC", ".LIB"):
            problems.append(f"{path}:{number}: {card} is not followed, so its devices would go unchecked")
            continue
        if card.startswith("."):
            continue

        # check device lines
        if card[0] not in "MX":
            problems.append(f"{path}:{number}: {text.split()[0]} is not an M or X device")
            continue
        where = f"{path}:{number}"
        if subckt is None:
            problems.append(f"{where}: device {text.split()[0]} lies outside a subcircuit")
            continue
        name, nodes, model, sizes = parse_device(where, text)
        problems += check_device(f"{where}: {subckt}/{name}", nodes, model, sizes)

    if not found:
        raise CdlError(f"{path}: no .SUBCKT")
    return problems


def main(argv=None):
    parser = argparse.ArgumentParser(description="check kit device names in CDL netlists")
    parser.add_argument("files", nargs="+")
    args = parser.parse_args(argv)
    failed = False
    for name in args.files:
        try:
            problems = check_file(name)
        except CdlError as error:
            print(f"cdl: error: {error}")
            failed = True
            continue
        for problem in problems:
            print(f"cdl: {problem}")
        print(f"cdl: {name}: {len(problems)} problem(s)" if problems else f"cdl: {name}: ok")
        failed = failed or bool(problems)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
