"""Fine-step bench"""

import argparse
import itertools
import math
import os
import re
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import yaml

from edpal import config, pending
from edpal.cell import ROOT
from edpal.char import logic, parse, spice, waveform
from edpal.views.verilog import LibertyError, parse_liberty, table_value

CASES = ROOT / "tests" / "cases" / "fine_step" / "cases.yaml"
PREFIX = "fine_step:"
MODELS = "sky130A/libs.tech/combined/sky130.lib.spice"
ERROR_PCT = 5.0
ERROR_PS = 2.0
STEP_PS = 0.2
START_NS = 0.1
FIELDS = ("delay_rise", "delay_fall", "slew_rise", "slew_fall")
TABLES = {"delay_rise": "cell_rise", "delay_fall": "cell_fall", "slew_rise": "rise_transition",
          "slew_fall": "fall_transition"}
CASE_KEYS = {"id", "cell", "pin", "output", "when", "slew_ns", "load_pf", "corners"}
LIB_NAME = "edpal__{corner}.lib"


class FineStepError(Exception):
    pass


@dataclass(frozen=True)
class Case:
    ident: str
    cell: str
    pin: str
    output: str
    when: str
    slew_ns: float
    load_pf: float
    corners: tuple


@dataclass
class Figure:
    field: str
    table_ps: float
    simulated_ps: float

    @property
    def bar_ps(self):
        return max(ERROR_PCT / 100 * abs(self.simulated_ps), ERROR_PS)

    @property
    def error_ps(self):
        return self.table_ps - self.simulated_ps

    @property
    def holds(self):
        # round away the float noise of an error exactly at the bar
        return round(abs(self.error_ps) - self.bar_ps, 9) <= 0


@dataclass
class Record:
    case: Case
    corner: str
    figures: list

    @property
    def key(self):
        return f"{self.case.ident}/{self.corner}"

    @property
    def holds(self):
        return all(figure.holds for figure in self.figures)


def _positive(where, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise FineStepError(f"{where} is {value!r}, not a positive number")
    return float(value)


def read_cases(path=CASES):
    """Cases of the bench, refusing a missing or unknown key and a repeated id"""
    path = Path(path)
    if not path.is_file():
        raise FineStepError(f"{path}: no case list")
    try:
        entries = yaml.safe_load(path.read_text())
    except yaml.YAMLError as error:
        raise FineStepError(f"{path}: unreadable YAML: {error}") from None
    if not isinstance(entries, list) or not entries:
        raise FineStepError(f"{path}: expected a list of cases")

    cases = []
    for number, entry in enumerate(entries, start=1):
        where = f"{path} case {number}"
        if not isinstance(entry, dict):
            raise FineStepError(f"{where} is not a mapping")
        missing = sorted(CASE_KEYS - set(entry))
        unknown = sorted(set(entry) - CASE_KEYS)
        if missing or unknown:
            raise FineStepError(f"{where}: missing {missing}, unknown {unknown}")
        for key in ("id", "cell", "pin", "output"):
            if not isinstance(entry[key], str) or not entry[key]:
                raise FineStepError(f"{where}: {key} is {entry[key]!r}, not a name")
        if not isinstance(entry["when"], str):
            raise FineStepError(f"{where}: when is {entry['when']!r}, not a condition or an empty string")
        corners = entry["corners"]
        if not isinstance(corners, list) or not corners or not all(isinstance(c, str) for c in corners):
            raise FineStepError(f"{where}: corners is {corners!r}, not a list of names")
        if len(set(corners)) != len(corners):
            raise FineStepError(f"{where}: a corner is listed twice")
        cases.append(Case(entry["id"], entry["cell"], entry["pin"], entry["output"], entry["when"],
                          _positive(f"{where} slew_ns", entry["slew_ns"]),
                          _positive(f"{where} load_pf", entry["load_pf"]), tuple(corners)))
    idents = [case.ident for case in cases]
    repeated = sorted({ident for ident in idents if idents.count(ident) > 1})
    if repeated:
        raise FineStepError(f"{path}: ids listed twice: {', '.join(repeated)}")
    return cases


def side_levels(cell, case):
    """Level of every other input, from a when condition made of single literals joined by &"""
    levels = {}
    for literal in case.when.split("&") if case.when.strip() else []:
        match = re.fullmatch(r"\s*(!?)\s*(\w+)\s*", literal)
        if not match:
            raise FineStepError(f"{case.ident}: when {case.when!r} is not a product of pins")
        name = match.group(2)
        if name not in cell.inputs or name == case.pin or name in levels:
            raise FineStepError(f"{case.ident}: when {case.when!r} names {name} wrongly")
        levels[name] = 0 if match.group(1) else 1
    unset = [name for name in cell.inputs if name != case.pin and name not in levels]
    if unset:
        raise FineStepError(f"{case.ident}: when {case.when!r} leaves {', '.join(unset)} unset")
    return levels


def check_case(cell, case):
    """Refuse an arc that the bench's ideal source and rail thresholds do not describe"""
    if case.pin not in cell.inputs or case.output not in cell.outputs:
        raise FineStepError(f"{case.ident}: {cell.name} has no arc {case.pin} to {case.output}")
    if case.pin in cell.through:
        raise FineStepError(f"{case.ident}: {case.pin} is a pass input, which the stated driver feeds in Liberty")
    if case.output in cell.levels and case.pin in cell.weak_from.get(case.output, []):
        raise FineStepError(f"{case.ident}: {case.output} falls to a weak low from {case.pin}, not to the rail")


def same_logic(first, second):
    """Whether two when conditions hold for the same input states"""
    functions = [logic.Function(first), logic.Function(second)]
    names = sorted(set(functions[0].variables) | set(functions[1].variables))
    for state in itertools.product((False, True), repeat=len(names)):
        values = dict(zip(names, state))
        if functions[0].evaluate(values) != functions[1].evaluate(values):
            return False
    return True


def timing_group(library, case):
    """The timing group of the case's arc, matched by related pin and when"""
    cells = [group for group in library.find("cell") if case.cell in group.args]
    if len(cells) != 1:
        raise FineStepError(f"{case.ident}: {len(cells)} cell groups {case.cell}")
    pins = [group for group in cells[0].find("pin") if case.output in group.args]
    if len(pins) != 1:
        raise FineStepError(f"{case.ident}: {len(pins)} pin groups {case.output}")
    found = []
    for group in pins[0].find("timing"):
        if group.attributes.get("related_pin") != case.pin:
            continue
        when = group.attributes.get("when")
        if not case.when.strip():
            matched = when is None
        else:
            matched = when is not None and same_logic(when, case.when)
        if matched:
            found.append(group)
    if len(found) != 1:
        raise FineStepError(f"{case.ident}: {len(found)} timing groups from {case.pin} when {case.when}")
    return found[0]


def _index(group, name, value, where):
    entry = group.attributes.get(name)
    if not isinstance(entry, list) or len(entry) != 1 or not isinstance(entry[0], list) or len(entry[0]) != 1:
        raise FineStepError(f"{where} has no single {name}")
    text = entry[0][0]
    try:
        points = [float(item) for item in text.split(",")]
    except ValueError:
        raise FineStepError(f"{where} {name} holds a value that is not a number") from None
    matches = [number for number, point in enumerate(points) if math.isclose(point, value, rel_tol=1e-9)]
    if len(matches) != 1:
        raise FineStepError(f"{where}: {value:g} is not a point of {name} ({text})")
    return matches[0]


def table_ps(timing, case):
    """Table entries of the case's point in ps, by field"""
    values = {}
    for field, kind in TABLES.items():
        tables = timing.find(kind)
        where = f"{case.ident} {kind}"
        if len(tables) != 1:
            raise FineStepError(f"{where}: {len(tables)} tables")
        i = _index(tables[0], "index_1", case.slew_ns, where)
        j = _index(tables[0], "index_2", case.load_pf, where)
        try:
            values[field] = table_value(tables[0], i, j) * 1e3
        except LibertyError as error:
            raise FineStepError(f"{where}: {error}") from None
    return values


def senses(timing, case):
    """Whether the output rises on the input's rising edge"""
    sense = timing.attributes.get("timing_sense")
    if sense == "positive_unate":
        return True
    if sense == "negative_unate":
        return False
    raise FineStepError(f"{case.ident}: timing_sense {sense!r} is neither positive_unate nor negative_unate")


def hold_ns(case):
    # settle five 25 kohm time constants past the edge, as a slow X1 output would
    return 2.0 + 5 * 25.0 * (case.load_pf + 0.003)


def deck(cell, case, corner, netlist, pairs, positive, pdk):
    """ngspice deck of one case at one corner: the input rises, then falls"""
    ports = re.search(rf"^\.subckt\s+{re.escape(cell.name)}\s+(.*)$", Path(netlist).read_text(), re.I | re.M)
    if not ports:
        raise FineStepError(f"{netlist}: no .subckt {cell.name}")
    nodes = {"VGND": "VGND", "VNB": "VGND", "VPWR": "VPWR", "VPB": "VPWR"}
    nodes.update({name: name for name in cell.inputs + cell.outputs})
    unknown = [port for port in ports.group(1).split() if port not in nodes]
    if unknown:
        raise FineStepError(f"{netlist}: ports {', '.join(unknown)} are not pins of {cell.name}")

    # edge of the stated driver at the case's slew
    vdd = corner.vdd
    edge = waveform.scaled(pairs, case.slew_ns)
    length = edge[-1][0]
    fall_at = START_NS + length + hold_ns(case)
    stop = fall_at + length + hold_ns(case)
    points = [(0.0, 0.0)] + [(START_NS + t, share) for t, share in edge]
    points += [(fall_at + t, 1 - share) for t, share in edge]
    source = " ".join(f"{t:.6g}n {share * vdd:.6g}" for t, share in points)

    lines = [
        f"* {cell.name} {case.pin} to {case.output} at {corner.name}, fine-step bench",
        f'.lib "{pdk}/{MODELS}" {corner.process}',
        f'.include "{Path(netlist).resolve()}"',
        f".temp {corner.temp:g}",
        ".option klu method=gear reltol=1e-4",
        f"Vvpwr VPWR 0 {vdd:g}",
        "Vvgnd VGND 0 0",
        f"Vin {case.pin} 0 PWL({source})",
    ]
    lines += [f"Vside_{name} {name} 0 {level * vdd:g}" for name, level in side_levels(cell, case).items()]
    lines += [
        f"Cload {case.output} 0 {case.load_pf:g}p",
        f"Xdut {' '.join(nodes[port] for port in ports.group(1).split())} {cell.name}",
        ".control",
        "set num_threads=1",
        f"tran {STEP_PS / 2:g}p {stop:.6g}n 0 {STEP_PS:g}p",
    ]

    # read each output edge after its input edge
    middle, low, high = 0.5 * vdd, 0.2 * vdd, 0.8 * vdd
    for name, rising_in, start in (("r", True, 0.0), ("f", False, fall_at)):
        rising_out = rising_in == positive
        edge_in, edge_out = ("rise" if rising_in else "fall"), ("rise" if rising_out else "fall")
        first, last = (low, high) if rising_out else (high, low)
        lines += [
            f"meas tran in50_{name} when v({case.pin})={middle:g} {edge_in}=1 td={start:.6g}n",
            f"meas tran out50_{name} when v({case.output})={middle:g} {edge_out}=1 td={start:.6g}n",
            f"meas tran outa_{name} when v({case.output})={first:g} {edge_out}=1 td={start:.6g}n",
            f"meas tran outb_{name} when v({case.output})={last:g} {edge_out}=1 td={start:.6g}n",
        ]
    names = [f"{kind}_{name}" for name in "rf" for kind in ("in50", "out50", "outa", "outb")]
    lines += ['echo "RESULT fine 0 0 ' + " ".join(f"$&{name}" for name in names) + '"', "quit", ".endc", ".end", ""]
    return "\n".join(lines), names


def figures(values, positive, table):
    """Delays and slews of both output edges in ps, paired with the table's"""
    found = {}
    for name, rising_in in (("r", True), ("f", False)):
        field = "rise" if rising_in == positive else "fall"
        found[f"delay_{field}"] = (values[f"out50_{name}"] - values[f"in50_{name}"]) * 1e12
        found[f"slew_{field}"] = (values[f"outb_{name}"] - values[f"outa_{name}"]) * 1e12
    for field, value in found.items():
        if value <= 0:
            raise FineStepError(f"{field} is {value:.3f} ps: the output did not follow its input")
    return [Figure(field, table[field], found[field]) for field in FIELDS]


def run_case(case, corner_name, libs, build, out, pairs, pdk):
    cell = config.cell(case.cell)
    check_case(cell, case)
    corner = config.corner(corner_name)
    lib_path = Path(libs) / LIB_NAME.format(corner=corner_name)
    if not lib_path.is_file():
        raise FineStepError(f"{lib_path}: no such file")
    try:
        timing = timing_group(parse_liberty(lib_path.read_text()), case)
    except LibertyError as error:
        raise FineStepError(f"{lib_path}: {error}") from None
    positive = senses(timing, case)
    table = table_ps(timing, case)

    netlist = Path(build) / "extracted" / f"{cell.name}.spice"
    if not netlist.is_file():
        raise FineStepError(f"{netlist}: no extracted netlist; run make extract first")
    text, names = deck(cell, case, corner, netlist, pairs, positive, pdk)
    folder = Path(out) / case.ident / corner_name
    try:
        output = spice.session(text, folder)
        values = parse.parse(output, {("fine", 0, 0): list(names)})[("fine", 0, 0)]
    except (spice.CharError, parse.ParseError) as error:
        raise FineStepError(f"{case.ident} at {corner_name}: {error}") from None
    return Record(case, corner_name, figures(values, positive, table))


def judge(records, path=pending.PENDING):
    """Listed misses with their reasons, refusing an unlisted miss and a stale or unknown listing"""
    try:
        misses, problems = pending.judge(records, PREFIX, path, stale="names no case of the bench")
    except pending.PendingError as error:
        raise FineStepError(str(error)) from None
    if problems:
        raise FineStepError("\n".join(problems))
    return misses


def lines(record):
    found = []
    for figure in record.figures:
        outcome = "PASS" if figure.holds else "MISS"
        found.append(f"fine-step: {record.key} {figure.field}: table {figure.table_ps:.2f} ps, "
                     f"ngspice {figure.simulated_ps:.2f} ps, error {figure.error_ps:+.2f} ps "
                     f"(bar {figure.bar_ps:.2f} ps) {outcome}")
    return found


def summary(records):
    return [{"case": record.case.ident, "corner": record.corner, "holds": record.holds,
             "figures": {figure.field: {"table_ps": round(figure.table_ps, 3),
                                        "ngspice_ps": round(figure.simulated_ps, 3),
                                        "bar_ps": round(figure.bar_ps, 3)} for figure in record.figures}}
            for record in records]


def main(argv=None):
    parser = argparse.ArgumentParser(description="re-simulate Liberty table entries with a fine time step")
    parser.add_argument("--cases", default=str(CASES))
    parser.add_argument("--liberty", default=str(ROOT / "build" / "lib"), help="folder of edpal__CORNER.lib")
    parser.add_argument("--build", default=str(ROOT / "build"))
    parser.add_argument("--out", default=str(ROOT / "build" / "fine_step"))
    parser.add_argument("--pending", default=str(pending.PENDING))
    args = parser.parse_args(argv)

    # simulate every case at each of its corners
    started = time.monotonic()
    try:
        pdk = os.environ.get("PDK_ROOT")
        if not pdk:
            raise FineStepError("PDK_ROOT is not set")
        pairs = waveform.load()
        records = []
        for case in read_cases(args.cases):
            for corner in case.corners:
                print(f"fine-step: {case.ident} at {corner}", flush=True)
                records.append(run_case(case, corner, args.liberty, args.build, args.out, pairs, pdk))
                for line in lines(records[-1]):
                    print(line, flush=True)
    except (FineStepError, config.ConfigError, waveform.WaveformError, logic.FunctionError) as error:
        print(f"fine-step: error: {error}")
        return 1

    # judge against the pending list
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    (out / "fine_step.yaml").write_text(yaml.safe_dump(summary(records), sort_keys=False))
    try:
        misses = judge(records, args.pending)
    except FineStepError as error:
        for problem in str(error).splitlines():
            print(f"fine-step: error: {problem}")
        return 1
    print(f"fine-step: {len(records)} case(s) in {time.monotonic() - started:.0f} s, {len(misses)} listed miss(es)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
