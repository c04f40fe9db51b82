"""Ratio deck of the nMOS pass multiplexer"""

import argparse
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from edpal import config
from edpal.tech import DEVICES

from . import margin
from .margin import MarginError

CELL = "edpal_npmux2_1"
DRIVER = margin.DRIVER
KEEPER = "MPK"
OUTPUT = "Y"
INNER = "N"
OPEN_CELL = f"{CELL}_keeper"
CORNERS = margin.CORNERS
LIMIT = margin.LIMIT
STOP_AFTER_NS = 0.2
SWEEP_STEP = margin.SWEEP_STEP

EXTRACTED = margin.ROOT / "build" / "extracted" / f"{CELL}.spice"

# selected input and the select level that passes it
PATHS = {"A0": "VGND", "A1": "VPWR"}
NAMES = ("switching_point", "high_A0", "high_A1", "low_A0", "low_A1", "y_low", "y_high")


@dataclass
class Stated:
    inner_high: float
    y_low: float
    y_high: float


@dataclass
class Ratio:
    corner: str
    switching_point: float
    highs: dict
    lows: dict
    y_low: float
    y_high: float
    stated: Stated = None
    load_pf: float = None

    @property
    def inner_high(self):
        return worst(self.highs, min, "inner high")

    @property
    def pulled_low(self):
        return worst(self.lows, max, "pulled-low level")

    @property
    def high(self):
        return margin.margin_high(self.inner_high, self.switching_point)

    @property
    def low(self):
        return margin.margin_low(self.pulled_low, self.switching_point)


def worst(levels, pick, name):
    """Worst level over the two pass paths: the least high or the greatest low"""
    if not isinstance(levels, dict) or sorted(levels) != sorted(PATHS):
        raise MarginError(f"{name}: expected a level for each of {', '.join(PATHS)}, got {levels!r}")
    return pick(margin._level(f"{name} through {path}", value) for path, value in levels.items())


# stated levels

def stated_levels(vdd, path=margin.CONFIG):
    """Stated inner high and Y levels at a supply, with the settle time they hold at"""
    try:
        cell = config.cell(CELL, path)
        if cell.settle_ns is None or OUTPUT not in cell.levels or INNER not in cell.inner_high:
            raise MarginError(f"{CELL} states no step_ns, {OUTPUT} levels and {INNER} lowest high")
        stated = Stated(config.level_value(cell.inner_high[INNER], vdd),
                        cell.highest_low(OUTPUT, vdd), cell.lowest_high(OUTPUT, vdd))
        return float(cell.settle_ns), stated
    except config.ConfigError as error:
        raise MarginError(str(error)) from None


def max_capacitance(text, cell=CELL, pin=OUTPUT):
    """max_capacitance (pF) of one output pin in the text of a Liberty file"""
    start = re.search(rf"^\s*cell\s*\(\s*\"?{re.escape(cell)}\"?\s*\)\s*{{", text, re.MULTILINE)
    if not start:
        raise MarginError(f"no cell {cell}")
    following = re.search(r"^\s*cell\s*\(", text[start.end():], re.MULTILINE)
    body = text[start.end():start.end() + following.start()] if following else text[start.end():]
    group = re.search(rf"^\s*pin\s*\(\s*\"?{re.escape(pin)}\"?\s*\)\s*{{", body, re.MULTILINE)
    if not group:
        raise MarginError(f"{cell} has no pin {pin}")
    following = re.search(r"^\s*(pin|timing|internal_power)\s*\(", body[group.end():], re.MULTILINE)
    pin_text = body[group.end():group.end() + following.start()] if following else body[group.end():]
    found = re.findall(r"^\s*max_capacitance\s*:\s*([^;\s]+)\s*;", pin_text, re.MULTILINE)
    if len(found) != 1:
        raise MarginError(f"{cell} pin {pin} has {len(found)} max_capacitance lines")
    try:
        value = float(found[0])
    except ValueError:
        raise MarginError(f"{cell} pin {pin}: max_capacitance {found[0]!r} is not a number") from None
    if not value > 0:
        raise MarginError(f"{cell} pin {pin}: max_capacitance {found[0]} is not positive")
    return value


def output_loads(corners=CORNERS, path=margin.CONFIG):
    """Y's load at each corner: its own Liberty's max_capacitance, else the greatest of those written"""
    try:
        configured = {corner.name: corner.lib for corner in config.corners(path)}
    except config.ConfigError as error:
        raise MarginError(str(error)) from None
    written = {}
    for name, libs in configured.items():
        if len(libs) != 1:
            raise MarginError(f"corner {name} names {len(libs)} Liberty files, expected one")
        lib = margin.ROOT / libs[0]
        if not lib.is_file():
            raise MarginError(f"{lib}: no such Liberty file")
        try:
            written[name] = max_capacitance(lib.read_text())
        except MarginError as error:
            raise MarginError(f"{lib}: {error}") from None
    if not written:
        raise MarginError(f"{path}: no corner with a Liberty file")
    largest = max(written.values())
    return {corner.name: written.get(corner.name, largest) for corner in corners}


# write the deck

def _cell(instance, a0, a1, select, output, keeper_gate=None):
    if keeper_gate is None:
        return f"X{instance} {a0} {a1} {select} {output} VGND VGND VPWR VPWR {CELL}"
    return f"X{instance} {a0} {a1} {select} {output} VGND VGND VPWR VPWR {keeper_gate} {OPEN_CELL}"


def _base(node):
    """Net of an extracted node (Y__label2xt3 is a piece of Y)"""
    return node.split("__", 1)[0].upper()


def extracted_device(line):
    """Words of an extracted fet line of the cell, else None"""
    words = line.split() if isinstance(line, str) else []
    fets = (DEVICES["nfet"], DEVICES["special_nfet"], DEVICES["pfet"])
    if len(words) < 6 or words[0][0].upper() != "X" or words[5] not in fets:
        return None
    return words


def extracted_role(words):
    """Role of an extracted fet by its nets: pass, restore (nfet finger), MPR, MPK, or None"""
    kind = "pfet" if words[5] == DEVICES["pfet"] else "nfet"
    gate = _base(words[2])
    ends = {_base(words[1]), _base(words[3])}
    if gate == INNER:
        return "MPR" if kind == "pfet" else "restore"
    if kind == "pfet" and gate == OUTPUT and INNER in ends:
        return KEEPER
    if kind == "nfet" and INNER in ends and ends & set(PATHS):
        return "pass"
    return None


def open_keeper(subcircuit):
    """Copy of the cell with the keeper's gate on a port of its own, from a schematic or an extracted netlist"""
    if any(isinstance(line, margin.Device) for line in subcircuit.lines):
        return margin.open_keeper(subcircuit, OPEN_CELL, KEEPER, OUTPUT)
    lines, found = [], 0
    for line in subcircuit.lines:
        words = extracted_device(line)
        if words and extracted_role(words) == KEEPER:
            words[2] = margin.KEEPER_GATE
            line = " ".join(words)
            found += 1
        lines.append(line)
    if found != 1:
        raise MarginError(f"{subcircuit.name}: {found} pfets from N with their gate on {OUTPUT}, expected one keeper")
    if margin.KEEPER_GATE in subcircuit.ports:
        raise MarginError(f"{subcircuit.name}: already has a port {margin.KEEPER_GATE}")
    return margin.Subcircuit(OPEN_CELL, subcircuit.ports + [margin.KEEPER_GATE], lines)


def _inputs(path, selected, other):
    """A0 and A1 nodes in port order, the selected one first named"""
    return (selected, other) if path == "A0" else (other, selected)


def deck(corner, load_pf, pdk=None, netlist=None):
    pdk = margin.model_kit(pdk)
    settle, _ = stated_levels(corner.vdd)

    # load the cells
    cell = margin._only(margin.read_cdl(netlist or margin.cell_netlist(CELL)), CELL)
    driver = margin._only(margin.read_cdl(margin.cell_netlist(DRIVER)), DRIVER)
    opened = open_keeper(cell)

    vdd = corner.vdd
    half = margin._fmt(vdd / 2)
    stop = margin.edge_ns() + settle + STOP_AFTER_NS
    lines = [
        f"* {CELL} ratio deck at {corner.name}",
        f'.lib "{pdk}/{margin.MODELS}" {corner.process}',
        margin.spice_text([cell, opened, driver]),
        f".temp {margin._fmt(corner.temp)}",
        ".option method=gear",
        f"Vvpwr VPWR 0 {margin._fmt(vdd)}",
        "Vvgnd VGND 0 0",
        "",
        "* switching point: A0 swept through MN0 with the keeper off",
        "Vsweep sweep_a0 0 0",
        _cell("sweep", "sweep_a0", "VGND", "VGND", "sweep_y", "VPWR"),
    ]
    measures = []
    for path, select in PATHS.items():
        tag = path.lower()
        a0, a1 = _inputs(path, f"high_{tag}_in", f"high_{tag}_other")
        lines += [
            "",
            f"* {path} rises behind {DRIVER}, the other input held low, keeper off",
            margin.ramp(f"Vhigh_{tag}", f"high_{tag}_drive", vdd, rising=False),
            f"Xhigh_{tag}_driver high_{tag}_drive high_{tag}_in VGND VGND VPWR VPWR {DRIVER}",
            f"Xhigh_{tag}_hold VPWR high_{tag}_other VGND VGND VPWR VPWR {DRIVER}",
            _cell(f"high_{tag}", a0, a1, select, f"high_{tag}_y", "VPWR"),
        ]
        a0, a1 = _inputs(path, f"low_{tag}_in", f"low_{tag}_other")
        lines += [
            "",
            f"* {path} held low by {DRIVER}, the other input high, keeper on",
            f"Xlow_{tag}_driver VPWR low_{tag}_in VGND VGND VPWR VPWR {DRIVER}",
            f"Xlow_{tag}_hold VGND low_{tag}_other VGND VGND VPWR VPWR {DRIVER}",
            _cell(f"low_{tag}", a0, a1, select, f"low_{tag}_y", "VGND"),
        ]
        measures += [
            f"meas tran edge_{tag} when v(high_{tag}_in)={half} cross=1",
            f"let at_{tag} = edge_{tag} + {margin._fmt(settle)}e-9",
            f"meas tran high_{path} find v(xhigh_{tag}.{INNER.lower()}) at=$&at_{tag}",
            f'echo "RESULT high_{path} = $&high_{path}"',
        ]
    lines += [
        "",
        f"* {OUTPUT} levels of the cell itself, A0 selected, with {OUTPUT}'s max_capacitance on it",
        margin.ramp("Vfall", "fall_drive", vdd, rising=False),
        f"Xfall_driver fall_drive fall_a0 VGND VGND VPWR VPWR {DRIVER}",
        f"Xfall_hold VPWR fall_a1 VGND VGND VPWR VPWR {DRIVER}",
        _cell("fall", "fall_a0", "fall_a1", "VGND", "fall_y"),
        f"Cfall fall_y 0 {margin._fmt(load_pf)}p",
        margin.ramp("Vrise", "rise_drive", vdd, rising=True),
        f"Xrise_driver rise_drive rise_a0 VGND VGND VPWR VPWR {DRIVER}",
        f"Xrise_hold VGND rise_a1 VGND VGND VPWR VPWR {DRIVER}",
        _cell("rise", "rise_a0", "rise_a1", "VGND", "rise_y"),
        f"Crise rise_y 0 {margin._fmt(load_pf)}p",
        "",
        ".control",
        "set num_threads=1",
        "op",
    ]
    for path in PATHS:
        lines += [f"let low_{path} = v(xlow_{path.lower()}.{INNER.lower()})", f'echo "RESULT low_{path} = $&low_{path}"']
    lines += [
        f"dc Vsweep 0 {margin._fmt(vdd)} {margin._fmt(SWEEP_STEP)}",
        f"meas dc switching_point when v(sweep_y)=v(xsweep.{INNER.lower()})",
        'echo "RESULT switching_point = $&switching_point"',
        f"tran 1p {margin._fmt(stop)}n 0 2p",
        *measures,
        f"meas tran edge_fall when v(fall_a0)={half} cross=1",
        f"let at_fall = edge_fall + {margin._fmt(settle)}e-9",
        "meas tran y_low find v(fall_y) at=$&at_fall",
        f"meas tran edge_rise when v(rise_a0)={half} cross=1",
        f"let at_rise = edge_rise + {margin._fmt(settle)}e-9",
        "meas tran y_high find v(rise_y) at=$&at_rise",
        'echo "RESULT y_low = $&y_low"',
        'echo "RESULT y_high = $&y_high"',
        *margin.END,
    ]
    return "\n".join(lines)


# judge

def verdict(result, limit=LIMIT):
    """pass, or the margins and stated levels that a corner misses"""
    if not isinstance(result.stated, Stated):
        raise MarginError(f"{result.corner}: no stated levels to judge")
    return judge(result.high, result.low, result.inner_high, result.y_low, result.y_high, result.stated, limit)


def judge(high, low, inner_high, y_low, y_high, stated, limit=LIMIT):
    """pass, or the misses of one corner's margins, levels and stated levels, as written or measured"""
    missed = [side for side, value in (("high", high), ("low", low)) if not margin.meets(value, limit)]
    if not isinstance(stated, Stated):
        raise MarginError("no stated levels to judge")
    level = margin._level
    if not margin.at_least(level("inner high", inner_high), level(f"stated {INNER} high", stated.inner_high)):
        missed.append(f"stated {INNER} high")
    if not margin.at_least(level(f"stated {OUTPUT} low", stated.y_low), level(f"{OUTPUT} low", y_low)):
        missed.append(f"stated {OUTPUT} low")
    if not margin.at_least(level(f"{OUTPUT} high", y_high), level(f"stated {OUTPUT} high", stated.y_high)):
        missed.append(f"stated {OUTPUT} high")
    return "pass" if not missed else "miss " + " and ".join(missed)


def check(results, corners=CORNERS, limit=LIMIT):
    """Verdict of each corner; every corner must have exactly one result"""
    wanted = [corner.name for corner in corners]
    if not wanted:
        raise MarginError("no corner to check")
    names = [result.corner for result in results]
    missing = [name for name in wanted if name not in names]
    if missing:
        raise MarginError(f"no ratio result for {', '.join(missing)}")
    extra = sorted({name for name in names if name not in wanted or names.count(name) > 1})
    if extra:
        raise MarginError(f"unexpected or repeated ratio result for {', '.join(extra)}")
    return {result.corner: verdict(result, limit) for result in results}


# run corners

def measure(corner, folder, load_pf, netlist=None):
    """Run one corner's deck in its own folder and judge its stated levels"""
    try:
        output = margin.session(deck(corner, load_pf, netlist=netlist), folder)
        values = margin.parse(output, NAMES)
    except MarginError as error:
        raise MarginError(f"{corner.name}: {error}; see {Path(folder) / 'run.log'}") from None
    result = Ratio(
        corner.name, values["switching_point"],
        {path: values[f"high_{path}"] for path in PATHS}, {path: values[f"low_{path}"] for path in PATHS},
        values["y_low"], values["y_high"], stated_levels(corner.vdd)[1], load_pf,
    )
    return result


def measure_all(build, corners=CORNERS, netlist=None, loads=None):
    """Results and errors of every corner, one ngspice process each"""
    if not corners:
        raise MarginError("no corner to run")
    loads = loads or output_loads(corners)
    folder = Path(build) / "ratio" / ("schematic" if netlist is None else Path(netlist).stem)

    def attempt(corner):
        start = time.monotonic()
        try:
            result = measure(corner, folder / corner.name, loads[corner.name], netlist)
        except MarginError as error:
            return None, str(error)
        print(f"ratio: {corner.name} in {time.monotonic() - start:.1f} s", flush=True)
        return result, None

    with ThreadPoolExecutor(max_workers=2) as pool:
        outcomes = list(pool.map(attempt, corners))
    return [result for result, _ in outcomes if result], [error for _, error in outcomes if error]


def table(results, limit=LIMIT):
    header = ("corner", "inner high", "switching point", "high margin", "pulled low", "low margin",
              f"{OUTPUT} load (fF)", f"{OUTPUT} low", f"{OUTPUT} high", f"against {limit:g} V")
    rows = [header]
    for result in results:
        levels = (result.inner_high, result.switching_point, result.high, result.pulled_low, result.low)
        rows.append((result.corner, *(f"{value:.3f}" for value in levels), f"{result.load_pf * 1000:g}",
                     f"{result.y_low:.3f}", f"{result.y_high:.3f}", verdict(result, limit)))
    return margin.aligned(rows)


def write_summary(results, path, limit=LIMIT, netlist=None):
    """Five-corner figures as YAML, for the characterisation report"""
    settle, _ = stated_levels(0.0)
    rows = {result.corner: corner_figures(result, limit) for result in results}
    source = "schematic" if netlist is None else f"netlist {_relative(netlist)}"
    margin.write_corners(path, f"ratio deck of {CELL} on its {source}, written by make ratio (edpal.study.ratio)",
                         {"netlist": "schematic" if netlist is None else "extracted",
                          "settle_ns": f"{settle:g}", "limit_V": f"{limit:g}"}, rows)


def corner_figures(result, limit=LIMIT):
    """One corner's levels, margins, stated levels and verdict, as the summaries write them"""
    word = verdict(result, limit)
    volts = margin.volts
    return {
        "inner_high_V": volts(result.inner_high),
        "switching_point_V": volts(result.switching_point),
        "high_margin_V": volts(result.high),
        "pulled_low_V": volts(result.pulled_low),
        "low_margin_V": volts(result.low),
        "y_low_V": volts(result.y_low),
        "y_high_V": volts(result.y_high),
        "y_load_fF": f"{result.load_pf * 1000:g}",
        "stated_inner_high_V": volts(result.stated.inner_high),
        "stated_y_low_V": volts(result.stated.y_low),
        "stated_y_high_V": volts(result.stated.y_high),
        "verdict": word,
    }


def _relative(path):
    path = Path(path).resolve()
    return path.relative_to(margin.ROOT) if path.is_relative_to(margin.ROOT) else path


def main(argv=None):
    parser = argparse.ArgumentParser(description=f"pass against restorer and keeper in {CELL}")
    parser.add_argument("--build", default=str(margin.ROOT / "build"))
    parser.add_argument("--out", help="write the figures as YAML here")
    parser.add_argument("--netlist", help=f"run this netlist of {CELL} (default: its schematic), such as {_relative(EXTRACTED)}")
    args = parser.parse_args(argv)
    if args.netlist and not Path(args.netlist).is_file():
        print(f"ratio: {args.netlist}: no such netlist (make extract)", file=sys.stderr)
        return 1
    try:
        results, errors = measure_all(args.build, netlist=args.netlist)
        for error in errors:
            print(f"ratio: {error}", file=sys.stderr)
        if errors:
            return 1
        verdicts = check(results)
        settle, _ = stated_levels(0.0)
    except MarginError as error:
        print(f"ratio: {error}", file=sys.stderr)
        return 1
    source = "schematic" if args.netlist is None else args.netlist
    print(f"ratio: {source}; levels and margins in V; inner high and {OUTPUT} levels {settle:g} ns after the pass "
          f"input's edge, {OUTPUT} loaded by its max_capacitance; pulled-low level from the operating point with the "
          "keeper on; stated levels judged at every corner")
    print(table(results))
    if args.out:
        write_summary(results, args.out, netlist=args.netlist)
        print(f"ratio: wrote {args.out}")
    missed = [name for name, word in verdicts.items() if word != "pass"]
    if missed:
        print(f"ratio: misses at {', '.join(missed)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
