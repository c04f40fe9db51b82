"""Receiver input margins"""

import argparse
import math
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field, replace
from pathlib import Path

from edpal import config, netlist
from edpal.char import deck, parse as results, spice
from edpal.tech import DEVICES

ROOT = Path(__file__).resolve().parent.parent.parent
CELLS = ROOT / "cells"
MODELS = deck.MODELS


Corner = config.Corner
CORNERS = (
    Corner("tt_025C_1v80", "tt", 1.80, 25),
    Corner("ss_100C_1v60", "ss", 1.60, 100),
    Corner("ff_n40C_1v95", "ff", 1.95, -40),
    Corner("sf_025C_1v80", "sf", 1.80, 25),
    Corner("fs_025C_1v80", "fs", 1.80, 25),
)
REQUIRED = ("tt_025C_1v80", "ss_100C_1v60")
LIMIT = 0.1

SOURCE = "edpal_gdif1_1"
RECEIVER = "edpal_rinv_1"
DRIVER = "edpal_inv_1"
KEEPER = "MK"
KEEPER_GATE = "K"
OPEN_RECEIVER = "edpal_rinv_1_keeper"
INPUT = "A"
OUTPUT = "Y"
EXTRACTED = ROOT / "build" / "extracted" / f"{RECEIVER}.spice"

START_NS = 0.1
RAMP_NS = 0.08  # 20% to 80%
RISE_SAMPLE_NS = 3.0
CONFIG = ROOT / "signoff" / "edpal.toml"
SWEEP_STEP = 0.001
WORKERS = 2

NAMES = ("weak_low", "switching_point", "rising_level", "held_level")
LINE = re.compile(r"^RESULT\s")
END = ("quit", ".endc", ".end", "")


class MarginError(Exception):
    pass


def stated_swing(path=CONFIG):
    """Settle time (ns) and highest low (V) of the source's Y, as the signoff configuration states them"""
    try:
        source = config.cell(SOURCE, path)
        if source.settle_ns is None or "Y" not in source.levels:
            raise MarginError(f"{path}: {SOURCE} states no step_ns and highest low of Y")
        return float(source.settle_ns), config.level_value(source.levels["Y"][0], 0.0)
    except config.ConfigError as error:
        raise MarginError(str(error)) from None


SETTLE_NS, STATED_LOW = stated_swing()


@dataclass
class Device:
    name: str
    nodes: list
    model: str
    parameters: list


@dataclass
class Subcircuit:
    name: str
    ports: list
    lines: list = field(default_factory=list)


@dataclass
class Margins:
    corner: str
    weak_low: float
    switching_point: float
    rising_level: float
    held_level: float
    low: float
    high: float
    stated_low: float = STATED_LOW

    @property
    def holds(self):
        """The weak low reaches the stated highest low within the settle time"""
        weak_low = _level("weak low", self.weak_low)
        return at_least(_level("stated highest low", self.stated_low), weak_low)


# read netlists

def read_cdl(path):
    """Subcircuits of a CDL file, with kit M devices held as Device records"""
    try:
        found, outside = netlist.subcircuits(path)
    except netlist.CdlError as error:
        raise MarginError(str(error)) from None
    for number, text in outside:
        if not text.startswith("."):
            raise MarginError(f"{path}:{number}: {text.split()[0]} lies outside a subcircuit")
    if not found:
        raise MarginError(f"{path}: no .SUBCKT")
    subcircuits = []
    for name, ports, body in found:
        lines = [_device(f"{path}:{number}", text) if text[0].upper() == "M" else text for number, text in body]
        subcircuits.append(Subcircuit(name, ports, lines))
    return subcircuits


def _device(where, text):
    words = [word for word in re.sub(r"\s*=\s*", "=", text).split() if word != "/"]
    positional = [word for word in words if "=" not in word]
    parameters = [word for word in words if "=" in word]
    if len(positional) != 6:
        raise MarginError(f"{where}: a fet line needs a name, four nodes and a model")
    names = [word.split("=", 1)[0].upper() for word in parameters]
    for size in ("W", "L"):
        if size not in names:
            raise MarginError(f"{where}: device has no {size}=")
    return Device(positional[0], positional[1:5], positional[5], parameters)


def spice_text(subcircuits):
    """ngspice text, every kit fet called as the subcircuit the kit models it with"""
    lines = []
    for subcircuit in subcircuits:
        lines.append(f".subckt {subcircuit.name} {' '.join(subcircuit.ports)}")
        for line in subcircuit.lines:
            if isinstance(line, Device):
                line = f"X{line.name} {' '.join(line.nodes)} {line.model} {' '.join(line.parameters)}"
            lines.append(line)
        lines.append(".ends")
    return "\n".join(lines) + "\n"


def subckt_text(path):
    return spice_text(read_cdl(path))


def open_keeper(subcircuit, name=OPEN_RECEIVER, keeper=KEEPER, output=None):
    """Copy of a cell with its keeper's gate on a port of its own, K (output: the gate's net, by default the second port)"""
    if output is None:
        output = subcircuit.ports[1] if len(subcircuit.ports) > 1 else None
    lines, found = [], 0
    for line in subcircuit.lines:
        if isinstance(line, Device) and line.name.upper() == keeper and line.nodes[1] == output:
            line = replace(line, nodes=[line.nodes[0], KEEPER_GATE] + line.nodes[2:])
            found += 1
        lines.append(line)
    if found != 1:
        raise MarginError(f"{subcircuit.name}: no keeper {keeper} with its gate on {output}")
    if KEEPER_GATE in subcircuit.ports:
        raise MarginError(f"{subcircuit.name}: already has a port {KEEPER_GATE}")
    return Subcircuit(name, subcircuit.ports + [KEEPER_GATE], lines)


def _net(node):
    """Net of an extracted node (Y__label1xt2 is a piece of Y)"""
    return node.split("__", 1)[0].upper()


def _extracted_keeper(line):
    """Words of an extracted nfet with its gate on Y, one end on A and the other on VGND, else None"""
    words = line.split() if isinstance(line, str) else []
    if len(words) < 6 or words[0][0].upper() != "X" or words[5] not in (DEVICES["nfet"], DEVICES["special_nfet"]):
        return None
    if _net(words[2]) != OUTPUT or {_net(words[1]), _net(words[3])} != {INPUT, "VGND"}:
        return None
    return words


def open_extracted_keeper(subcircuit, name=OPEN_RECEIVER):
    """Copy of an extracted receiver with its keeper's gate on a port of its own, K"""
    lines, found = [], 0
    for line in subcircuit.lines:
        words = _extracted_keeper(line)
        if words:
            words[2] = KEEPER_GATE
            line = " ".join(words)
            found += 1
        lines.append(line)
    if found != 1:
        raise MarginError(f"{subcircuit.name}: {found} nfets with the gate on {OUTPUT} between {INPUT} and VGND, "
                          "expected one keeper")
    if KEEPER_GATE in subcircuit.ports:
        raise MarginError(f"{subcircuit.name}: already has a port {KEEPER_GATE}")
    return Subcircuit(name, subcircuit.ports + [KEEPER_GATE], lines)


def open_receiver(subcircuit):
    """The receiver with its keeper's gate on K, from a schematic (M lines) or an extracted netlist (X lines)"""
    if any(isinstance(line, Device) for line in subcircuit.lines):
        return open_keeper(subcircuit)
    return open_extracted_keeper(subcircuit)


def cell_netlist(name):
    return CELLS / name / f"{name}.cdl"


def _only(subcircuits, name):
    chosen = [subcircuit for subcircuit in subcircuits if subcircuit.name == name]
    if len(chosen) != 1:
        raise MarginError(f"{name}: expected one .SUBCKT {name}, found {len(chosen)}")
    return chosen[0]


# write the deck

def _fmt(value):
    return f"{value:.6g}"


def ramp(name, node, vdd, rising):
    """PWL source of one input edge, 20% to 80% in RAMP_NS"""
    end = START_NS + RAMP_NS / 0.6
    low, high = ("0", _fmt(vdd)) if rising else (_fmt(vdd), "0")
    return f"{name} {node} 0 PWL(0 {low} {_fmt(START_NS)}n {low} {_fmt(end)}n {high})"


def edge_ns():
    """Time of the input 50% point"""
    return START_NS + RAMP_NS / 0.6 / 2


def model_kit(pdk=None):
    """The PDK root that holds the kit's model library, from PDK_ROOT unless given"""
    pdk = pdk or os.environ.get("PDK_ROOT")
    if not pdk:
        raise MarginError("PDK_ROOT is not set")
    if not (Path(pdk) / MODELS).is_file():
        raise MarginError(f"{Path(pdk) / MODELS}: no such model library")
    return pdk


def deck(corner, pdk=None, weak_ns=None, receiver=None):
    """Deck of one corner, the receiver read from a schematic or extracted netlist of its own when given"""
    pdk = model_kit(pdk)

    # load the cells
    source = _only(read_cdl(cell_netlist(SOURCE)), SOURCE)
    receiver_path = cell_netlist(RECEIVER) if receiver is None else Path(receiver)
    receiver_title = [] if receiver is None else [f"* {RECEIVER} from {receiver_path}",
                                                  f"* {SOURCE} and {DRIVER} from their schematics"]
    receiver = _only(read_cdl(receiver_path), RECEIVER)
    driver = _only(read_cdl(cell_netlist(DRIVER)), DRIVER)
    opened = open_receiver(receiver)

    vdd = corner.vdd
    weak_at = edge_ns() + (SETTLE_NS if weak_ns is None else weak_ns)
    rise_at = edge_ns() + RISE_SAMPLE_NS
    stop = rise_at + 0.1

    # The falling benches hold the keeper gate at VGND, its level before the edge.
    # The real keeper would pull the weak low on to 0 and hide a poor level.
    lines = [
        f"* {SOURCE} into {RECEIVER}, input margins at {corner.name}",
        *receiver_title,
        f'.lib "{pdk}/{MODELS}" {corner.process}',
        spice_text([source, driver, opened]),
        f".temp {_fmt(corner.temp)}",
        ".option method=gear",
        f"Vvpwr VPWR 0 {_fmt(vdd)}",
        "Vvgnd VGND 0 0",
        "",
        "* weak low, keeper off",
        ramp("Vweak", "weak_b", vdd, rising=False),
        f"Xweak_source VGND weak_b weak_y VGND VGND VPWR VPWR {SOURCE}",
        f"Xweak_receiver weak_y weak_out VGND VGND VPWR VPWR VGND {OPEN_RECEIVER}",
        "",
        "* switching point, keeper off",
        "Vsweep sweep_in 0 0",
        f"Xsweep_receiver sweep_in sweep_out VGND VGND VPWR VPWR VGND {OPEN_RECEIVER}",
        "",
        "* rising input against the keeper, held on as while the input is low",
        ramp("Vrise", "rise_in", vdd, rising=False),
        f"Xrise_driver rise_in rise_b VGND VGND VPWR VPWR {DRIVER}",
        f"Xrise_source VGND rise_b rise_y VGND VGND VPWR VPWR {SOURCE}",
        f"Xrise_receiver rise_y rise_out VGND VGND VPWR VPWR VPWR {OPEN_RECEIVER}",
        "",
        "* the same, held with B at VDD",
        f"Xheld_driver VGND held_b VGND VGND VPWR VPWR {DRIVER}",
        f"Xheld_source VGND held_b held_y VGND VGND VPWR VPWR {SOURCE}",
        f"Xheld_receiver held_y held_out VGND VGND VPWR VPWR VPWR {OPEN_RECEIVER}",
        "",
        ".control",
        "set num_threads=1",
        "op",
        "let held_level = v(held_y)",
        'echo "RESULT held_level = $&held_level"',
        f"dc Vsweep 0 {_fmt(vdd)} {_fmt(SWEEP_STEP)}",
        "meas dc switching_point when v(sweep_out)=v(sweep_in)",
        'echo "RESULT switching_point = $&switching_point"',
        f"tran 1p {_fmt(stop)}n 0 2p",
        f"meas tran weak_low find v(weak_y) at={_fmt(weak_at)}n",
        f"meas tran rising_level find v(rise_y) at={_fmt(rise_at)}n",
        'echo "RESULT weak_low = $&weak_low"',
        'echo "RESULT rising_level = $&rising_level"',
        *END,
    ]
    return "\n".join(lines)


# read results

def parse(text, names=NAMES):
    """Values of the RESULT lines, refusing a missing, repeated, unknown or unreadable one"""
    values = {}
    for number, line in enumerate(text.splitlines(), start=1):
        if not LINE.match(line):
            continue
        words = line.split()
        if len(words) == 3 and words[2] == "=":
            raise MarginError(f"line {number}: no value for {words[1]}, so its measurement failed")
        if len(words) != 4 or words[2] != "=":
            raise MarginError(f"line {number}: unreadable result: {line!r}")
        name, word = words[1], words[3]
        if name not in names:
            raise MarginError(f"line {number}: unexpected result {name}")
        if name in values:
            raise MarginError(f"line {number}: repeated result {name}")
        values[name] = results.number_value(number, name, word, MarginError)
    missing = [name for name in names if name not in values]
    if missing:
        raise MarginError(f"no result for {', '.join(missing)}")
    return values


def _level(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise MarginError(f"{name} is {value!r}, not a level")
    if not math.isfinite(value):
        raise MarginError(f"{name} is {value}")
    return float(value)


def margin_low(weak_low, switching_point):
    return _level("switching point", switching_point) - _level("weak low", weak_low)


def margin_high(level, switching_point):
    return _level("rising level", level) - _level("switching point", switching_point)


def at_least(value, bar):
    """A level or margin reaches its bar, their difference rounded to the microvolt"""
    # Every verdict on a level or margin is taken here. Rounding the difference keeps float noise from failing
    # a figure equal to its bar, and lets the report reach the same verdict from figures written to the microvolt.
    return round(_level("level", value) - _level("bar", bar), 6) >= 0


def meets(margin, limit=LIMIT):
    return at_least(_level("margin", margin), limit)


def check(margins, limit=LIMIT):
    """Pass (True) or miss of each corner, from a map of corner to its (low, high) margins"""
    if not margins:
        raise MarginError("no corner to check")
    result = {}
    for corner, pair in margins.items():
        try:
            low, high = pair
        except (TypeError, ValueError):
            raise MarginError(f"{corner}: margins are {pair!r}, not a low and a high") from None
        low = _level(f"{corner} low margin", low)
        high = _level(f"{corner} high margin", high)
        result[corner] = meets(low, limit) and meets(high, limit)
    return result


# run corners

def session(text, folder):
    """Run one single-threaded ngspice session in its own folder and return what it printed"""
    try:
        return spice.session(text, Path(folder))
    except spice.CharError as error:
        raise MarginError(str(error)) from None


def measure(corner, folder, weak_ns=None, receiver=None):
    """Run one corner's deck in its own folder"""
    try:
        output = session(deck(corner, weak_ns=weak_ns, receiver=receiver), folder)
    except MarginError as error:
        raise MarginError(f"{corner.name}: {error}") from None
    try:
        values = parse(output)
    except MarginError as error:
        raise MarginError(f"{corner.name}: {error}; see {Path(folder) / 'run.log'}") from None
    # the receiver is judged against the stated level, which the measured weak low must reach
    return Margins(
        corner.name, values["weak_low"], values["switching_point"], values["rising_level"], values["held_level"],
        margin_low(STATED_LOW, values["switching_point"]),
        margin_high(values["rising_level"], values["switching_point"]),
        STATED_LOW,
    )


def measure_all(build, corners=CORNERS, weak_ns=None, receiver=None, run=None):
    """Results and errors of every corner, two ngspice processes at a time, each in a folder of its own
    (under margin/run when a run name is given)"""
    if not corners:
        raise MarginError("no corner to run")
    base = Path(build) / "margin" if run is None else Path(build) / "margin" / run
    folders = [base / corner.name for corner in corners]
    label = "" if run is None else f"{run} "

    def attempt(job):
        corner, folder = job
        start = time.monotonic()
        try:
            result = measure(corner, folder, weak_ns, receiver)
        except MarginError as error:
            return None, str(error)
        print(f"margin: {label}{corner.name} in {time.monotonic() - start:.1f} s", flush=True)
        return result, None

    with ThreadPoolExecutor(max_workers=min(WORKERS, len(corners))) as pool:
        outcomes = list(pool.map(attempt, zip(corners, folders)))
    results = [result for result, _ in outcomes if result is not None]
    errors = [error for _, error in outcomes if error is not None]
    return results, errors


def verdict(result, limit=LIMIT):
    missed = [side for side, value in (("low", result.low), ("high", result.high)) if not meets(value, limit)]
    if not result.holds:
        missed.append("stated low")
    return "pass" if not missed else "miss " + " and ".join(missed)


def table(results, limit=LIMIT, verdicts=True):
    header = ("corner", "weak low", "stated highest low", "switching point", "low margin", "rising level",
              "held level", "high margin", f"against {limit:g} V")
    header = header if verdicts else header[:-1]
    rows = [header]
    for result in results:
        levels = (result.weak_low, result.stated_low, result.switching_point, result.low, result.rising_level,
                  result.held_level, result.high)
        row = (result.corner, *(f"{value:.3f}" for value in levels))
        rows.append(row + (verdict(result, limit),) if verdicts else row)
    return aligned(rows)


def aligned(rows):
    """Rows of text cells in left-aligned columns"""
    widths = [max(len(row[index]) for row in rows) for index in range(len(rows[0]))]
    return "\n".join("  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows)


def main(argv=None):
    parser = argparse.ArgumentParser(description=f"input margins of {RECEIVER} behind {SOURCE}")
    parser.add_argument("--build", default=str(ROOT / "build"))
    parser.add_argument("--limit", type=float, default=LIMIT)
    parser.add_argument("--out", help="write the figures as YAML here")
    parser.add_argument("--weak-low-ns", type=float,
                        help="sample the weak low this long after the edge instead of the stated settle time")
    parser.add_argument("--netlist", help=f"run this extracted netlist of {RECEIVER} (default: its schematic), "
                                          f"such as {_relative(EXTRACTED)}")
    args = parser.parse_args(argv)
    if args.weak_low_ns is not None and (args.out or args.weak_low_ns <= 0):
        parser.error("--weak-low-ns needs a positive time and writes no figures, because the verdict "
                     "belongs to the stated settle time")
    if args.netlist and not Path(args.netlist).is_file():
        print(f"margin: {args.netlist}: no such netlist (make extract)", file=sys.stderr)
        return 1

    # Find the keeper before any run, so that a schematic given as --netlist is refused and never
    # written up as extracted figures.
    if args.netlist:
        try:
            open_extracted_keeper(_only(read_cdl(args.netlist), RECEIVER))
        except MarginError as error:
            print(f"margin: {args.netlist}: {error}", file=sys.stderr)
            return 1

    # run the extracted receiver in folders of its own
    run = None if args.netlist is None else "extracted"
    results, errors = measure_all(args.build, weak_ns=args.weak_low_ns, receiver=args.netlist, run=run)
    for error in errors:
        print(f"margin: {error}", file=sys.stderr)
    if errors:
        return 1
    weak_ns = SETTLE_NS if args.weak_low_ns is None else args.weak_low_ns
    if args.netlist:
        print(f"margin: {RECEIVER} from {args.netlist}; {SOURCE} and {DRIVER} from their schematics")
    print(f"margin: levels and margins in V, weak low at {weak_ns:g} ns, rising level at {RISE_SAMPLE_NS:g} ns, "
          "held level from the operating point; the low margin is the switching point less the stated highest low")
    # a weak low sampled off the settle time is only printed, never judged
    print(table(results, args.limit, verdicts=args.weak_low_ns is None))
    if args.out:
        write_summary(results, args.out, args.limit, args.netlist)
        print(f"margin: wrote {args.out}")
    return 0


def volts(value):
    """A level or margin as the summaries write it"""
    # Write microvolts, the step at which the verdicts round, so that the report can judge the written
    # figures again and reach the verdict of the unrounded ones.
    return f"{_level('level', value):.6f}"


def _relative(path):
    path = Path(path).resolve()
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def write_summary(results, path, limit=LIMIT, netlist=None):
    """Five-corner figures as YAML, for the characterisation report (netlist: the receiver's extracted netlist)"""
    stated = {result.stated_low for result in results}
    if len(stated) != 1:
        raise MarginError(f"the corners were judged against {len(stated)} stated highest lows, expected one")
    top = {"netlist": "schematic" if netlist is None else "extracted", "settle_ns": f"{SETTLE_NS:g}",
           "stated_highest_low_V": volts(stated.pop()), "limit_V": f"{limit:g}"}
    rows = {result.corner: corner_figures(result, limit) for result in results}
    if netlist is None:
        title = f"receiver margins of {RECEIVER} behind {SOURCE}"
    else:
        title = f"receiver margins of {RECEIVER} from {_relative(netlist)} behind the schematics of {SOURCE} and {DRIVER}"
    write_corners(path, f"{title}, written by make margin (edpal.study.margin)", top, rows)


def corner_figures(result, limit=LIMIT):
    """One corner's levels, margins and verdict, as the summaries write them"""
    return {
        "weak_low_V": volts(result.weak_low),
        "switching_point_V": volts(result.switching_point),
        "low_margin_V": volts(result.low),
        "rising_level_V": volts(result.rising_level),
        "high_margin_V": volts(result.high),
        "verdict": verdict(result, limit),
    }


def write_corners(path, title, top, rows):
    """A title line, the top figures, then each corner's figures, as YAML"""
    lines = [f"# {title}", *(f"{key}: {value}" for key, value in top.items()), "corners:"]
    for corner, figures in rows.items():
        lines.append(f"  {corner}:")
        lines += [f"    {key}: {value}" for key, value in figures.items()]
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    sys.exit(main())
