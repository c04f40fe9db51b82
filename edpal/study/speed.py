"""Delay of Edpal cells against their kit peers"""

import argparse
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import yaml

from edpal import config
from edpal.cell import ROOT
from edpal.char import logic, waveform

from . import margin
from .margin import MarginError

PAIRS = ROOT / "tech" / "kit_pairs.yaml"
EXTRACTED = ROOT / "build" / "extracted"
KIT_CONFIG = ROOT / "signoff" / "kit.toml"
CORNERS = margin.CORNERS[:2]
SLEW_NS = 0.05
LOAD_PF = 0.01
START_NS = 0.2
STOP_NS = 10.0
MAX_STEP_PS = 2
SUPPLIES = {"VGND": "VGND", "VNB": "VGND", "VPWR": "VPWR", "VPB": "VPWR"}
EDGES = ("rise", "fall")
KIT_LIMIT = 2.0  # greatest Edpal delay as a multiple of the kit peer's


@dataclass(frozen=True)
class Arc:
    pin: str
    output: str
    side: tuple = ()

    @property
    def label(self):
        side = ", ".join(f"{name}={level}" for name, level in self.side)
        return f"{self.pin} to {self.output}" + (f" ({side})" if side else "")


@dataclass
class Pair:
    cell: str
    kit: str
    function: str
    arcs: list
    pins: dict = field(default_factory=dict)

    def kit_pin(self, pin):
        return self.pins.get(pin, pin)


# read the pair list

def read_pairs(path=PAIRS):
    """Edpal cells, their kit peers and the arcs compared, from the pair list"""
    path = Path(path)
    if not path.is_file():
        raise MarginError(f"{path}: no pair list")
    try:
        data = yaml.safe_load(path.read_text())
    except yaml.YAMLError as error:
        raise MarginError(f"{path}: {error}") from None
    if not isinstance(data, dict) or not isinstance(data.get("pairs"), list) or not data["pairs"]:
        raise MarginError(f"{path}: expected a non-empty list under pairs")
    pairs = []
    for index, entry in enumerate(data["pairs"], start=1):
        where = f"{path}: pair {index}"
        if not isinstance(entry, dict) or set(entry) - {"cell", "kit", "arcs", "pins"}:
            raise MarginError(f"{where}: expected cell, kit, arcs and optional pins")
        cell, kit = entry.get("cell"), entry.get("kit")
        if not isinstance(cell, str) or not isinstance(kit, str) or not cell or not kit:
            raise MarginError(f"{where}: cell and kit must name cells")
        try:
            function = config.cell(cell).function
        except config.ConfigError as error:
            raise MarginError(f"{where}: {error}") from None
        pins = entry.get("pins") or {}
        if not isinstance(pins, dict):
            raise MarginError(f"{where}: pins must map Edpal pins to kit pins")
        arcs = [_arc(f"{where} ({cell})", text, function) for text in entry.get("arcs") or []]
        if not arcs:
            raise MarginError(f"{where}: no arcs")
        pairs.append(Pair(cell, kit, function, arcs, {str(key): str(value) for key, value in pins.items()}))
    names = [pair.cell for pair in pairs]
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise MarginError(f"{path}: {', '.join(repeated)} listed twice")
    return pairs


def _arc(where, text, function):
    """One arc, written as 'A0 Y A1=0 S=0': input, output and the levels of the other inputs"""
    if not isinstance(text, str) or len(text.split()) < 2:
        raise MarginError(f"{where}: arc {text!r} needs an input and an output")
    pin, output, *rest = text.split()
    if output not in function:
        raise MarginError(f"{where}: arc {text!r}: {output} is no output")
    side = []
    for word in rest:
        name, _, level = word.partition("=")
        if level not in ("0", "1") or not name:
            raise MarginError(f"{where}: arc {text!r}: {word!r} is not PIN=0 or PIN=1")
        side.append((name, int(level)))
    arc = Arc(pin, output, tuple(side))
    sense(arc, function[output])
    return arc


def sense(arc, function_text):
    """True where the output follows the input, False where it inverts it"""
    try:
        function = logic.Function(function_text)
        levels = dict(arc.side)
        names = set(function.variables)
    except logic.FunctionError as error:
        raise MarginError(f"{arc.label}: {error}") from None
    if arc.pin not in names or arc.pin in levels:
        raise MarginError(f"{arc.label}: {arc.pin} is not a free input of {function_text}")
    if set(levels) | {arc.pin} != names:
        raise MarginError(f"{arc.label}: the other inputs of {function_text} must all be given")
    low = function.evaluate({**levels, arc.pin: 0})
    high = function.evaluate({**levels, arc.pin: 1})
    if low == high:
        raise MarginError(f"{arc.label}: the output does not follow {arc.pin} in this state")
    return high > low


# write the deck

def edge(node, vdd, rising, start_ns=START_NS, slew_ns=SLEW_NS, pairs=None):
    """PWL source of the stated driver edge, scaled to its 20% to 80% time"""
    points = waveform.scaled(pairs or waveform.load(), slew_ns)
    words = ["0", margin._fmt(0 if rising else vdd)]
    for at, share in points:
        level = share if rising else 1 - share
        words += [f"{margin._fmt(start_ns + at)}n", margin._fmt(level * vdd)]
    return f"V{node} {node} 0 PWL({' '.join(words)})"


def deck(subcircuit, arc, corner, rising_output, pins=None, pdk=None, slew_ns=SLEW_NS, load_pf=LOAD_PF,
         stop_ns=STOP_NS):
    """One transient with an instance for each input edge, measuring both output edges"""
    pdk = margin.model_kit(pdk)
    pins = pins or {}
    vdd = corner.vdd
    half = margin._fmt(vdd / 2)
    connections = {pins.get(name, name): "VPWR" if level else "VGND" for name, level in arc.side}
    connections.update(SUPPLIES)
    lines = [
        f"* {subcircuit.name}, {arc.label} at {corner.name}",
        f'.lib "{pdk}/{margin.MODELS}" {corner.process}',
        margin.spice_text([subcircuit]),
        f".temp {margin._fmt(corner.temp)}",
        ".option method=gear",
        f"Vvpwr VPWR 0 {margin._fmt(vdd)}",
        "Vvgnd VGND 0 0",
    ]
    measures = []
    for input_edge in EDGES:
        rising = input_edge == "rise"
        output_edge = "rise" if rising == rising_output else "fall"
        nodes = dict(connections, **{pins.get(arc.pin, arc.pin): f"in_{input_edge}",
                                     pins.get(arc.output, arc.output): f"out_{input_edge}"})
        missing = [port for port in subcircuit.ports if port not in nodes]
        if missing:
            raise MarginError(f"{subcircuit.name}: ports {', '.join(missing)} are not set by {arc.label}")
        lines += [
            "",
            f"* input {input_edge}s, output {output_edge}s",
            edge(f"in_{input_edge}", vdd, rising, slew_ns=slew_ns),
            f"X{input_edge} {' '.join(nodes[port] for port in subcircuit.ports)} {subcircuit.name}",
            f"Cload_{input_edge} out_{input_edge} 0 {margin._fmt(load_pf)}p",
        ]
        measures += [
            f"meas tran {output_edge} trig v(in_{input_edge}) val={half} cross=1 "
            f"targ v(out_{input_edge}) val={half} cross=1",
            f'echo "RESULT {output_edge} = $&{output_edge}"',
        ]
    lines += [
        "",
        ".control",
        "set num_threads=1",
        f"tran 1p {margin._fmt(stop_ns)}n 0 {MAX_STEP_PS}p",
        *measures,
        *margin.END,
    ]
    return "\n".join(lines)


# run

def netlist_subcircuit(path, name):
    return margin._only(margin.read_cdl(path), name)


def delays(subcircuit, arc, rising_output, corner, folder, pins=None, load_pf=LOAD_PF, stop_ns=STOP_NS):
    """Output rise and fall delays in ps, from one ngspice session in its own folder"""
    text = deck(subcircuit, arc, corner, rising_output, pins, load_pf=load_pf, stop_ns=stop_ns)
    try:
        values = margin.parse(margin.session(text, folder), EDGES)
    except MarginError as error:
        raise MarginError(f"{subcircuit.name} at {corner.name}: {error}; see {Path(folder) / 'run.log'}") from None
    result = {}
    for name, value in values.items():
        if not 0 < value < stop_ns * 1e-9:
            raise MarginError(f"{subcircuit.name} at {corner.name}: {name} delay {value} s is outside the run")
        result[name] = value * 1e12
    return result


@dataclass
class Comparison:
    pair: str
    arc: str
    corner: str
    edge: str
    cell_ps: float
    kit_ps: float

    @property
    def ratio(self):
        if self.kit_ps <= 0:
            raise MarginError(f"{self.pair} {self.arc}: kit delay {self.kit_ps} ps")
        return self.cell_ps / self.kit_ps


def within(comparison, limit=KIT_LIMIT):
    """True where the Edpal delay is at most limit times the kit's, to a part in a million"""
    return round(comparison.ratio, 6) <= limit


def compare(pairs, build, corners=CORNERS, extracted=EXTRACTED, workers=4):
    """Delays of every pair's arcs at every corner, each Edpal figure beside its kit peer's"""
    jobs = []
    for pair in pairs:
        for side, name in (("cell", pair.cell), ("kit", pair.kit)):
            path = Path(extracted) / f"{name}.spice"
            if not path.is_file():
                hint = "make extract" if side == "cell" else f"signoff extract {KIT_CONFIG.relative_to(ROOT)}"
                raise MarginError(f"{path}: {name} is not extracted ({hint})")
            subcircuit = netlist_subcircuit(path, name)
            for index, arc in enumerate(pair.arcs):
                for corner in corners:
                    folder = Path(build) / "speed" / corner.name / f"{name}_{index}"
                    jobs.append((pair, index, arc, side, subcircuit, corner, folder))

    def attempt(job):
        pair, index, arc, side, subcircuit, corner, folder = job
        pins = pair.pins if side == "kit" else None
        start = time.monotonic()
        result = delays(subcircuit, arc, sense(arc, pair.function[arc.output]), corner, folder, pins)
        print(f"speed: {subcircuit.name} {arc.label} at {corner.name} in {time.monotonic() - start:.1f} s", flush=True)
        return result

    with ThreadPoolExecutor(max_workers=workers) as pool:
        results = list(pool.map(attempt, jobs))
    found = {(job[0].cell, job[1], job[3], job[5].name): result for job, result in zip(jobs, results)}
    rows = []
    for pair in pairs:
        for index, arc in enumerate(pair.arcs):
            for corner in corners:
                for output_edge in ("fall", "rise"):
                    rows.append(Comparison(pair.cell, arc.label, corner.name, f"{arc.output} {output_edge}",
                                           found[(pair.cell, index, "cell", corner.name)][output_edge],
                                           found[(pair.cell, index, "kit", corner.name)][output_edge]))
    return rows


def table(rows):
    header = ("cell", "arc", "corner", "edge", "Edpal (ps)", "kit (ps)", "ratio", f"within {KIT_LIMIT:g}")
    lines = [header]
    for row in rows:
        lines.append((row.pair, row.arc, row.corner, row.edge, f"{row.cell_ps:.1f}", f"{row.kit_ps:.1f}",
                      f"{row.ratio:.2f}", "yes" if within(row) else "no"))
    return margin.aligned(lines)


def write_summary(rows, path):
    """Every comparison as YAML, for the characterisation report"""
    lines = ["# delays of Edpal cells against their kit peers, written by make speed (edpal.study.speed)",
             f"slew_ps: {SLEW_NS * 1000:g}", f"load_fF: {LOAD_PF * 1000:g}", "rows:"]
    for row in rows:
        lines += [f"  - cell: {row.pair}", f"    arc: {row.arc}", f"    corner: {row.corner}", f"    edge: {row.edge}",
                  f"    cell_ps: {row.cell_ps:.1f}", f"    kit_ps: {row.kit_ps:.1f}", f"    ratio: {row.ratio:.2f}",
                  f"    within: {'yes' if within(row) else 'no'}"]
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description="delays of Edpal cells against their kit peers")
    parser.add_argument("--build", default=str(ROOT / "build"))
    parser.add_argument("--pairs", default=str(PAIRS))
    parser.add_argument("--out", help="write the figures as YAML here")
    parser.add_argument("--cell", action="append", help="compare only this Edpal cell (repeatable)")
    args = parser.parse_args(argv)
    try:
        pairs = read_pairs(args.pairs)
        if args.cell:
            unknown = sorted(set(args.cell) - {pair.cell for pair in pairs})
            if unknown:
                raise MarginError(f"{args.pairs}: no pair for {', '.join(unknown)}")
            pairs = [pair for pair in pairs if pair.cell in args.cell]
        rows = compare(pairs, args.build)
    except MarginError as error:
        print(f"speed: {error}", file=sys.stderr)
        return 1
    print(f"speed: extracted netlists, stated driver edge of {SLEW_NS * 1000:g} ps (20% to 80%) from an ideal source, "
          f"{LOAD_PF * 1000:g} fF load, delay from 50% to 50%")
    print(table(rows))
    if args.out:
        write_summary(rows, args.out)
        print(f"speed: wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
