"""Ratio deck of the nMOS pass multiplexer"""

import argparse
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import config, margin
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


def stated_corners(path=margin.CONFIG):
    """Names of the corners at which the stated levels must hold"""
    try:
        return [corner.name for corner in config.corners(path)]
    except config.ConfigError as error:
        raise MarginError(str(error)) from None


# write the deck

def _cell(instance, a0, a1, select, output, keeper_gate=None):
    if keeper_gate is None:
        return f"X{instance} {a0} {a1} {select} {output} VGND VGND VPWR VPWR {CELL}"
    return f"X{instance} {a0} {a1} {select} {output} VGND VGND VPWR VPWR {keeper_gate} {OPEN_CELL}"


def _inputs(path, selected, other):
    """A0 and A1 nodes in port order, the selected one first named"""
    return (selected, other) if path == "A0" else (other, selected)


def deck(corner, pdk=None, netlist=None):
    pdk = margin.model_kit(pdk)
    settle, _ = stated_levels(corner.vdd)

    # load the cells
    cell = margin._only(margin.read_cdl(netlist or margin.cell_netlist(CELL)), CELL)
    driver = margin._only(margin.read_cdl(margin.cell_netlist(DRIVER)), DRIVER)
    opened = margin.open_keeper(cell, OPEN_CELL, KEEPER, OUTPUT)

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
        f"* {OUTPUT} levels of the cell itself, A0 selected",
        margin.ramp("Vfall", "fall_drive", vdd, rising=False),
        f"Xfall_driver fall_drive fall_a0 VGND VGND VPWR VPWR {DRIVER}",
        f"Xfall_hold VPWR fall_a1 VGND VGND VPWR VPWR {DRIVER}",
        _cell("fall", "fall_a0", "fall_a1", "VGND", "fall_y"),
        margin.ramp("Vrise", "rise_drive", vdd, rising=True),
        f"Xrise_driver rise_drive rise_a0 VGND VGND VPWR VPWR {DRIVER}",
        f"Xrise_hold VGND rise_a1 VGND VGND VPWR VPWR {DRIVER}",
        _cell("rise", "rise_a0", "rise_a1", "VGND", "rise_y"),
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
    missed = [side for side, value in (("high", result.high), ("low", result.low)) if not margin.meets(value, limit)]
    stated = result.stated
    if stated is not None:
        if round(result.inner_high - stated.inner_high, 6) < 0:
            missed.append(f"stated {INNER} high")
        if round(stated.y_low - margin._level(f"{OUTPUT} low", result.y_low), 6) < 0:
            missed.append(f"stated {OUTPUT} low")
        if round(margin._level(f"{OUTPUT} high", result.y_high) - stated.y_high, 6) < 0:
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

def measure(corner, folder, judged=(), netlist=None):
    """Run one corner's deck in its own folder"""
    try:
        output = margin.session(deck(corner, netlist=netlist), folder)
        values = margin.parse(output, NAMES)
    except MarginError as error:
        raise MarginError(f"{corner.name}: {error}; see {Path(folder) / 'run.log'}") from None
    result = Ratio(
        corner.name, values["switching_point"],
        {path: values[f"high_{path}"] for path in PATHS}, {path: values[f"low_{path}"] for path in PATHS},
        values["y_low"], values["y_high"],
    )
    if corner.name in judged:
        result.stated = stated_levels(corner.vdd)[1]
    return result


def measure_all(build, corners=CORNERS, netlist=None):
    """Results and errors of every corner, one ngspice process each"""
    if not corners:
        raise MarginError("no corner to run")
    judged = stated_corners()

    def attempt(corner):
        start = time.monotonic()
        try:
            result = measure(corner, Path(build) / "ratio" / corner.name, judged, netlist)
        except MarginError as error:
            return None, str(error)
        print(f"ratio: {corner.name} in {time.monotonic() - start:.1f} s", flush=True)
        return result, None

    with ThreadPoolExecutor(max_workers=2) as pool:
        outcomes = list(pool.map(attempt, corners))
    return [result for result, _ in outcomes if result], [error for _, error in outcomes if error]


def table(results, limit=LIMIT):
    header = ("corner", "inner high", "switching point", "high margin", "pulled low", "low margin",
              f"{OUTPUT} low", f"{OUTPUT} high", f"against {limit:g} V")
    rows = [header]
    for result in results:
        levels = (result.inner_high, result.switching_point, result.high, result.pulled_low, result.low,
                  result.y_low, result.y_high)
        rows.append((result.corner, *(f"{value:.3f}" for value in levels), verdict(result, limit)))
    return margin.aligned(rows)


def write_summary(results, path, limit=LIMIT):
    """Five-corner figures as YAML, for the characterisation report"""
    settle, _ = stated_levels(0.0)
    rows = {result.corner: {
        "inner_high_V": f"{result.inner_high:.3f}",
        "switching_point_V": f"{result.switching_point:.3f}",
        "high_margin_V": f"{result.high:.3f}",
        "pulled_low_V": f"{result.pulled_low:.3f}",
        "low_margin_V": f"{result.low:.3f}",
        "y_low_V": f"{result.y_low:.3f}",
        "y_high_V": f"{result.y_high:.3f}",
        "stated": "yes" if result.stated else "no",
        "verdict": verdict(result, limit),
    } for result in results}
    margin.write_corners(path, f"ratio deck of {CELL}, written by make ratio (edpal.char.ratio)",
                         {"settle_ns": f"{settle:g}", "limit_V": f"{limit:g}"}, rows)


def main(argv=None):
    parser = argparse.ArgumentParser(description=f"pass against restorer and keeper in {CELL}")
    parser.add_argument("--build", default=str(margin.ROOT / "build"))
    parser.add_argument("--out", help="write the figures as YAML here")
    args = parser.parse_args(argv)
    try:
        results, errors = measure_all(args.build)
        for error in errors:
            print(f"ratio: {error}", file=sys.stderr)
        if errors:
            return 1
        verdicts = check(results)
        settle, _ = stated_levels(0.0)
    except MarginError as error:
        print(f"ratio: {error}", file=sys.stderr)
        return 1
    print(f"ratio: levels and margins in V; inner high and {OUTPUT} levels {settle:g} ns after the pass input's edge, "
          "pulled-low level from the operating point with the keeper on; stated levels judged at "
          + ", ".join(stated_corners()))
    print(table(results))
    if args.out:
        write_summary(results, args.out)
        print(f"ratio: wrote {args.out}")
    missed = [name for name, word in verdicts.items() if word != "pass"]
    if missed:
        print(f"ratio: misses at {', '.join(missed)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
