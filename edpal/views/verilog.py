"""Verilog models with specify blocks from Liberty"""

import argparse
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from edpal.cell import CELLS, ROOT
from edpal.char import config, logic

CORNER = "tt_025C_1v80"
POINT = (2, 2)  # slew 0.08 ns, load 0.004 pF per unit drive
TOKEN = re.compile(r'\s*(?:(/\*.*?\*/)|("(?:[^"\\]|\\.)*")|([{}();:,])|([^\s{}();:,"]+))', re.S)


class LibertyError(Exception):
    pass


@dataclass
class Group:
    kind: str
    args: list
    attributes: dict = field(default_factory=dict)
    groups: list = field(default_factory=list)

    def find(self, kind):
        return [group for group in self.groups if group.kind == kind]


def _tokens(text):
    text = text.replace("\\\n", " ")
    position = 0
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match or match.end() == position:
            if text[position:].strip():
                raise LibertyError(f"unreadable Liberty near {text[position:position + 40]!r}")
            return
        position = match.end()
        comment, string, symbol, word = match.groups()
        if comment:
            continue
        if string is not None:
            yield ("string", string[1:-1])
        elif symbol is not None:
            yield ("symbol", symbol)
        elif word is not None:
            yield ("word", word)


def parse_liberty(text):
    tokens = list(_tokens(text))
    position = 0

    def take(expected=None):
        nonlocal position
        if position >= len(tokens):
            raise LibertyError("Liberty ends early")
        token = tokens[position]
        position += 1
        if expected and token[1] != expected:
            raise LibertyError(f"expected {expected!r}, found {token[1]!r}")
        return token

    def statement():
        kind = take()[1]
        token = take()
        if token[1] == ":":
            value = []
            while tokens[position][1] != ";":
                value.append(take()[1])
            take(";")
            return ("attribute", kind, " ".join(value))
        if token[1] != "(":
            raise LibertyError(f"unexpected {token[1]!r} after {kind}")
        args = []
        while tokens[position][1] != ")":
            item = take()
            if item[1] != ",":
                args.append(item[1])
        take(")")
        if position < len(tokens) and tokens[position][1] == "{":
            take("{")
            group = Group(kind, args)
            while tokens[position][1] != "}":
                entry = statement()
                if entry[0] == "attribute":
                    group.attributes[entry[1]] = entry[2]
                elif entry[0] == "group":
                    group.groups.append(entry[1])
                else:
                    group.attributes.setdefault(entry[1], []).append(entry[2])
            take("}")
            return ("group", group)
        if position < len(tokens) and tokens[position][1] == ";":
            take(";")
        return ("complex", kind, args)

    entry = statement()
    if entry[0] != "group" or entry[1].kind != "library":
        raise LibertyError("the file holds no library group")
    return entry[1]


def table_value(group, i, j):
    values = group.attributes.get("values")
    if not values:
        raise LibertyError(f"{group.kind} has no values")
    rows = [[float(v) for v in row.split(",")] for row in values[0]]
    try:
        return rows[i][j]
    except IndexError:
        raise LibertyError(f"{group.kind} has no point ({i}, {j})") from None


def verilog_condition(when):
    """Verilog expression of a Liberty when string made of !, &, | and pin names"""
    try:
        function = logic.Function(when)
    except logic.FunctionError as error:
        raise LibertyError(f"unreadable when condition: {error}") from None
    if not function.variables or set(function.tokens) & set("^*+'"):
        raise LibertyError(f"when condition {when!r} uses an operator other than !, & and |")
    return re.sub(r"\s*([&|])\s*", r" \1 ", when.strip())


def specify_lines(cell_group, point=POINT):
    lines = []
    for pin in cell_group.find("pin"):
        for timing in pin.find("timing"):
            related = timing.attributes.get("related_pin")
            sense = timing.attributes.get("timing_sense")
            tables = {group.kind: group for group in timing.groups}
            if "cell_rise" not in tables or "cell_fall" not in tables:
                raise LibertyError(f"{cell_group.args[0]}: arc {related} to {pin.args[0]} lacks a delay table")
            rise = table_value(tables["cell_rise"], *point)
            fall = table_value(tables["cell_fall"], *point)
            arrow = "*>" if sense == "non_unate" else "=>"
            when = timing.attributes.get("when")
            condition = f"if ({verilog_condition(when)}) " if when else ""
            lines.append(f"    {condition}({related} {arrow} {pin.args[0]}) = ({rise:.4f}, {fall:.4f});")
    return lines


def module(cell, cell_group, lib_name, point=POINT):
    ports = cell.outputs + cell.inputs
    specify = specify_lines(cell_group, point) if cell_group is not None else []
    if specify:
        header = (f"// {cell.name}: written by make verilog (edpal.views.verilog), body from cells/{cell.name}/cell.yaml, "
                  f"specify delays from {lib_name} at table point {point}")
    else:
        header = f"// {cell.name}: written by make verilog (edpal.views.verilog), a cell with no timing arcs"
    lines = [header, "`timescale 1ns / 1ps", "`celldefine", f"module {cell.name} ({', '.join(ports)});"]
    lines += [f"  output {name};" for name in cell.outputs]
    lines += [f"  input {name};" for name in cell.inputs]
    body = cell.body.strip()
    if body:
        lines += [""] + [f"  {line}" for line in body.splitlines()]
    if specify:
        lines += ["", "  specify"] + specify + ["  endspecify"]
    lines += ["endmodule", "`endcelldefine", ""]
    return "\n".join(lines)


def write_all(lib_path, out_dir, names):
    lib_path = Path(lib_path)
    if not lib_path.is_file():
        raise LibertyError(f"{lib_path}: no Liberty; run make lib")
    library = parse_liberty(lib_path.read_text())
    cells = {group.args[0]: group for group in library.find("cell")}
    out_dir.mkdir(parents=True, exist_ok=True)
    for name in names:
        cell = config.cell(name)
        if name not in cells:
            raise LibertyError(f"{lib_path}: no cell {name}")
        group = cells[name] if cell.outputs else None
        (out_dir / f"{name}.v").write_text(module(cell, group, f"lib/{lib_path.name}"))
        print(f"verilog: {name}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="write Verilog models with specify blocks")
    parser.add_argument("--build", default=str(ROOT / "build"))
    parser.add_argument("cells", nargs="*")
    args = parser.parse_args(argv)
    build = Path(args.build)
    names = args.cells or config.library_cells()
    try:
        write_all(build / "lib" / f"edpal__{CORNER}.lib", build / "verilog", names)
    except (LibertyError, config.ConfigError) as error:
        print(f"verilog: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
