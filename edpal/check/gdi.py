"""GDI receiver rule"""

import argparse
import json
import sys
from pathlib import Path

SOURCE = "edpal_gdif1_1"
RECEIVER = "edpal_rinv_1"


class GdiError(Exception):
    pass


def load(path):
    """Modules of a Yosys write_json netlist"""
    path = Path(path)
    if not path.is_file():
        raise GdiError(f"{path}: no such file")
    try:
        netlist = json.loads(path.read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise GdiError(f"{path}: not a JSON netlist ({error})") from None
    if not isinstance(netlist, dict) or not isinstance(netlist.get("modules"), dict):
        raise GdiError(f"{path}: no modules in the JSON")
    return netlist["modules"]


def _section(where, entry, key):
    section = entry.get(key, {})
    if not isinstance(section, dict):
        raise GdiError(f"{where}: {key} is not a JSON object")
    return section


def _bits(where, entry, key):
    bits = entry.get(key)
    if not isinstance(bits, list) or not all(isinstance(bit, (int, str)) for bit in bits):
        raise GdiError(f"{where}: {key} has no list of bits")
    return bits


def _net_name(netnames, bit):
    """Readable name of a net bit, a public name where there is one"""
    names = sorted(
        (entry.get("hide_name", 0), name)
        for name, entry in netnames.items()
        if isinstance(entry, dict) and bit in (entry.get("bits") or [])
    )
    return names[0][1] if names else f"bit {bit}"


def check_module(module_name, module):
    """Instance count and problems of the gdif1_1 outputs in one module"""
    cells = _section(module_name, module, "cells")
    ports = _section(module_name, module, "ports")
    netnames = _section(module_name, module, "netnames")

    # index pins and ports by net bit
    pins = {}
    for name, cell in cells.items():
        where = f"{module_name}/{name}"
        if not isinstance(cell, dict):
            raise GdiError(f"{where}: cell is not a JSON object")
        directions = _section(where, cell, "port_directions")
        connections = _section(where, cell, "connections")
        for pin in connections:
            for bit in _bits(where, connections, pin):
                pins.setdefault(bit, []).append((name, cell.get("type"), pin, directions.get(pin)))
    port_bits = {}
    for name, port in ports.items():
        if not isinstance(port, dict):
            raise GdiError(f"{module_name}: port {name} is not a JSON object")
        for bit in _bits(f"{module_name} port {name}", port, "bits"):
            port_bits.setdefault(bit, []).append((name, port.get("direction", "port")))

    problems = []
    count = 0
    for instance, cell in cells.items():
        if cell.get("type") != SOURCE:
            continue
        count += 1
        where = f"{module_name}/{instance}"
        output = cell.get("connections", {}).get("Y")
        if not output:
            raise GdiError(f"{where}: {SOURCE} has no Y connection")
        if len(output) != 1:
            raise GdiError(f"{where}: Y of {SOURCE} is {len(output)} bits wide, not 1")
        bit = output[0]

        # refuse constant ties
        if isinstance(bit, str):
            problems.append(f"{where}: Y is tied to constant {bit}, and only {RECEIVER} A may be on it")
            continue
        net = _net_name(netnames, bit)

        # refuse module ports
        for name, direction in port_bits.get(bit, []):
            problems.append(f"{where}: Y net {net} is module {direction} {name}")

        # sort the other pins on the net
        receivers, others = [], []
        for name, cell_type, pin, direction in pins[bit]:
            if name == instance and pin == "Y":
                continue
            if cell_type == RECEIVER and pin == "A":
                receivers.append(f"{name}.A")
            else:
                others.append(f"{cell_type} {name}.{pin} ({direction or 'unknown direction'})")
        if others:
            problems.append(f"{where}: Y net {net} also reaches {', '.join(others)}")
        if not receivers:
            problems.append(f"{where}: Y net {net} has no {RECEIVER} A")
        elif len(receivers) > 1:
            problems.append(f"{where}: Y net {net} reaches {len(receivers)} {RECEIVER} ({', '.join(receivers)})")

    return count, problems


def scan(modules):
    """Instance count and problems over every module"""
    count, problems = 0, []
    for module_name, module in modules.items():
        if not isinstance(module, dict):
            raise GdiError(f"{module_name}: module is not a JSON object")
        module_count, module_problems = check_module(module_name, module)
        count += module_count
        problems += module_problems
    return count, problems


def inspect(path):
    """Instance count and problems of one netlist file"""
    modules = load(path)
    try:
        return scan(modules)
    except GdiError as error:
        raise GdiError(f"{path}: {error}") from None


def check(path):
    """Problems with the receivers of every gdif1_1 in one netlist"""
    return inspect(path)[1]


def main(argv=None):
    parser = argparse.ArgumentParser(description=f"check that only {RECEIVER} reads {SOURCE}")
    parser.add_argument("netlists", nargs="+", help="Yosys write_json netlist")
    args = parser.parse_args(argv)
    failed = False
    for name in args.netlists:
        try:
            count, problems = inspect(name)
        except GdiError as error:
            print(f"gdi: error: {error}")
            failed = True
            continue
        for problem in problems:
            print(f"gdi: {problem}")
        summary = f"{len(problems)} problem(s)" if problems else "ok"
        print(f"gdi: {name}: {count} {SOURCE} checked, {summary}")
        failed = failed or bool(problems)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
