"""Characterisation runs"""

import argparse
import os
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import yaml

from edpal import config
from edpal.cell import ROOT

from . import chains, deck, floor, measure, parse, passbench, waveform
from .spice import CharError, run_folder, session


@dataclass
class Table:
    """One Liberty table: rows by input slew, columns by load"""
    values: list

    def at(self, i, j):
        return self.values[i][j]


@dataclass
class TimingArc:
    pin: str
    output: str
    sense: str
    when: str = ""
    cell_rise: Table = None
    cell_fall: Table = None
    rise_transition: Table = None
    fall_transition: Table = None


@dataclass
class PowerArc:
    pin: str
    output: str
    rise_power: Table = None
    fall_power: Table = None


@dataclass
class PinCap:
    """Charge into a pin up to its 50% point and over the full swing; the full swing is written"""
    rise_half: float = 0.0
    fall_half: float = 0.0
    rise_full: float = 0.0
    fall_full: float = 0.0

    @property
    def rise(self):
        return self.rise_full

    @property
    def fall(self):
        return self.fall_full


@dataclass
class CellResult:
    cell: object
    corner: object
    slews: tuple
    loads: tuple
    leakage: list = field(default_factory=list)
    caps: dict = field(default_factory=dict)
    arcs: dict = field(default_factory=dict)
    power: dict = field(default_factory=dict)
    seconds: float = 0.0
    max_capacitance: dict = field(default_factory=dict)
    bench: object = None
    swing_limit: dict = field(default_factory=dict)
    settled_low: dict = field(default_factory=dict)
    settled_high: dict = field(default_factory=dict)
    chain_limit: dict = field(default_factory=dict)
    floor: dict = field(default_factory=dict)

    def arc(self, pin, output):
        """The one timing arc from pin to output, for a pin that is unate there"""
        found = [arc for (name, out, _), arc in self.arcs.items() if (name, out) == (pin, output)]
        if len(found) != 1:
            raise CharError(f"{self.cell.name}: {len(found)} timing arcs from {pin} to {output}, expected one")
        return found[0]


def assemble(plan, results, vdd):
    """Liberty figures from the parsed result lines"""
    cell = plan.cell
    result = CellResult(cell=cell, corner=plan.corner, slews=plan.slews, loads=plan.loads)
    for index, state in enumerate(plan.states):
        result.leakage.append((state, results[("leak", index, 0)]["power"]))

    for run in plan.caps:
        half, full = measure.pin_capacitance(results[("cap", run.ident, 0)], vdd)
        entry = result.caps.setdefault(run.pin, PinCap())
        if run.rising:
            entry.rise_half, entry.rise_full = max(entry.rise_half, half), max(entry.rise_full, full)
        else:
            entry.fall_half, entry.fall_full = max(entry.fall_half, half), max(entry.fall_full, full)

    leakage = {tuple(sorted(state.items())): power for state, power in result.leakage}
    energy_tables = {}
    whens = arc_conditions(plan.arcs)
    for arc in plan.arcs:
        sense = "positive_unate" if arc.input_rising == arc.output_rising else "negative_unate"
        when = whens[(arc.pin, arc.output, sense)]
        key = (arc.pin, arc.output, when)
        if key not in result.arcs:
            result.arcs[key] = TimingArc(arc.pin, arc.output, sense, when)
        timing = result.arcs[key]
        before = {**arc.side, arc.pin: 0 if arc.input_rising else 1}
        after = {**arc.side, arc.pin: 1 if arc.input_rising else 0}
        leak_before = leakage[tuple(sorted(before.items()))]
        leak_after = leakage[tuple(sorted(after.items()))]
        charges_load = arc.output_rising and cell.restored.get(arc.output, True)
        delays, slews, energies, levels = _grid_tables(plan, results, arc, vdd, charges_load, leak_before, leak_after)
        names = ("cell_rise", "rise_transition", "rise_power") if arc.output_rising else ("cell_fall", "fall_transition", "fall_power")
        for name, table in zip(names[:2], (delays, slews)):
            existing = getattr(timing, name)
            if existing is None:
                setattr(timing, name, Table(table))
            else:
                # slowest side state wins
                merged = [[max(a, b) for a, b in zip(row_a, row_b)] for row_a, row_b in zip(existing.values, table)]
                setattr(timing, name, Table(merged))
        energy_tables.setdefault((arc.pin, arc.output, names[2]), []).append(energies)

        # keep the slowest settled level of each load
        if arc.output in cell.levels:
            kept = (result.settled_high if arc.output_rising else result.settled_low).setdefault(arc.output, {})
            slowest = min if arc.output_rising else max
            for row in levels:
                for load, level in zip(plan.loads, row):
                    kept[load] = slowest(kept.get(load, level), level)

    # limit an output that states levels to the loads at which it reaches them in time
    for output in cell.outputs:
        if output in cell.levels:
            result.swing_limit[output] = swing_limit(result.settled_low.get(output, {}),
                                                     result.settled_high.get(output, {}),
                                                     cell.highest_low(output, vdd), cell.lowest_high(output, vdd))

    # energy is the mean over side states, so that a rise and a fall add up to one cycle
    for (pin, output, name), tables in energy_tables.items():
        mean = [[sum(values) / len(values) for values in zip(*rows)] for rows in zip(*tables)]
        power = result.power.setdefault((pin, output), PowerArc(pin, output))
        setattr(power, name, Table(mean))
    return result


def swing_limit(lows, highs, highest_low, lowest_high):
    """Largest load, counted up from the lightest, before the first that misses a stated level, or None"""
    reached = None
    for load in sorted(set(lows) | set(highs)):
        if lows.get(load, highest_low) > highest_low or highs.get(load, lowest_high) < lowest_high:
            break
        reached = load
    return reached


def _state_term(state):
    return "&".join(name if level else f"!{name}" for name, level in sorted(state.items()))


def arc_conditions(arcs):
    """when of each (pin, output, sense): empty for a unate pin, else the side states of that sense

    A pin whose output follows it in one side state and inverts in another gets one
    timing group for each sense, so that a hold check through it never takes the
    slower sense's delay.
    """
    senses, states = {}, {}
    for arc in arcs:
        sense = "positive_unate" if arc.input_rising == arc.output_rising else "negative_unate"
        senses.setdefault((arc.pin, arc.output), set()).add(sense)
        terms = states.setdefault((arc.pin, arc.output, sense), [])
        term = _state_term(arc.side)
        if term not in terms:
            terms.append(term)
    conditions = {}
    for (pin, output, sense), terms in states.items():
        if len(senses[(pin, output)]) == 1:
            conditions[(pin, output, sense)] = ""
        elif any(not term for term in terms):
            raise CharError(f"{pin} to {output} changes sense with no side input to tell the senses apart")
        elif len(terms) == 1:
            conditions[(pin, output, sense)] = terms[0]
        else:
            conditions[(pin, output, sense)] = "|".join(f"({term})" for term in sorted(terms))
    return conditions


def _point_error(cell, arc, detail, error):
    return CharError(f"{cell.name} {arc.label} at {detail}: {error}")


def _grid_tables(plan, results, arc, vdd, charges_load, leak_before, leak_after):
    """Delay, slew, energy and settled level tables of an arc driven by an ideal source"""
    cell = plan.cell
    size = (len(plan.slews), len(plan.loads))
    tables = [[[0.0] * size[1] for _ in range(size[0])] for _ in range(4)]
    for point in range(size[0] * size[1]):
        i, j = divmod(point, size[1])
        values = results[("arc", arc.ident, point)]
        try:
            edge = measure.timing(values, vdd, arc.output_rising,
                                  cell.highest_low(arc.output, vdd) if arc.reduced else None,
                                  stated=arc.output in cell.levels)
        except measure.MeasureError as error:
            raise _point_error(plan.cell, arc, f"slew {plan.slews[i]} ns, load {plan.loads[j]} pF", error) from None
        stops = plan.tstops[deck.stops_key(plan.cell, arc)]
        energy = measure.energy(values, vdd, plan.loads[j] * 1e-12, charges_load,
                                leak_before, leak_after, stops[point] * 1e-9)
        tables[0][i][j] = edge.delay * 1e9
        tables[1][i][j] = edge.slew * 1e9
        tables[2][i][j] = energy * 1e12
        tables[3][i][j] = edge.settled
    return tables


def characterise(cell_name, corner_name, build):
    start = time.monotonic()
    cell = config.cell(cell_name)
    corner = config.corner(corner_name)
    netlist = Path(build) / "extracted" / f"{cell_name}.spice"
    if not netlist.is_file():
        raise CharError(f"{netlist}: no extracted netlist; run make extract")
    pairs = waveform.load()
    plan = deck.plan(cell, corner)
    text = deck.write(plan, netlist, pairs, waveform.span(pairs))
    output = session(text, run_folder(build, corner, cell))
    try:
        results = parse.parse(output, plan.expected)
    except parse.ParseError as error:
        raise CharError(f"{cell_name} at {corner_name}: {error}") from None
    result = assemble(plan, results, corner.vdd)
    result.seconds = time.monotonic() - start
    return result


def _worker(job):
    cell_name, corner_name, build = job
    try:
        return characterise(cell_name, corner_name, build), None
    except (CharError, config.ConfigError, deck.DeckError, waveform.WaveformError, measure.MeasureError) as error:
        return None, f"{cell_name} at {corner_name}: {error}"


def characterise_all(cells, corners, build, workers=None):
    jobs = [(cell, corner, str(build)) for corner in corners for cell in cells]
    workers = workers or os.cpu_count() or 1
    results, errors = [], []
    with ProcessPoolExecutor(max_workers=min(workers, len(jobs))) as pool:
        for result, error in pool.map(_worker, jobs):
            if error:
                errors.append(error)
            else:
                print(f"char: {result.cell.name} at {result.corner.name} in {result.seconds:.1f} s", flush=True)
                results.append(result)
    return results, errors


def summarise(corner, results):
    """Figures of a corner that Liberty does not hold, for the characterisation report"""
    cells = {}
    for result in sorted(results, key=lambda r: r.cell.name):
        pins = {}
        for pin, cap in result.caps.items():
            pins[pin] = {
                "rise_threshold_fF": round(cap.rise_half * 1e15, 4),
                "rise_full_fF": round(cap.rise_full * 1e15, 4),
                "rise_written_fF": round(cap.rise * 1e15, 4),
                "fall_threshold_fF": round(cap.fall_half * 1e15, 4),
                "fall_full_fF": round(cap.fall_full * 1e15, 4),
                "fall_written_fF": round(cap.fall * 1e15, 4),
            }
        cells[result.cell.name] = {"seconds": round(result.seconds, 1), "pins": pins}
        if result.swing_limit:
            cells[result.cell.name]["swing"] = {
                output: {
                    "highest_low_V": round(result.cell.highest_low(output, corner.vdd), 6),
                    "lowest_high_V": round(result.cell.lowest_high(output, corner.vdd), 6),
                    "settle_ns": result.cell.settle_ns,
                    "low_at_settle_V": _levels_by_load(result.settled_low.get(output, {})),
                    "high_at_settle_V": _levels_by_load(result.settled_high.get(output, {})),
                    "load_limit_fF": None if limit is None else round(limit * 1e3, 2),
                }
                for output, limit in result.swing_limit.items()
            }
        if result.bench is not None:
            cells[result.cell.name]["bench"] = _bench_summary(result)
        if result.chain_limit:
            cells[result.cell.name]["load_limit"] = {
                output: {
                    "chain_fF": result.chain_limit[output],
                    "floor_fF": round(result.floor[output] * 1e3, 4),
                    "swing_fF": None if output not in result.swing_limit or result.swing_limit[output] is None
                    else round(result.swing_limit[output] * 1e3, 4),
                    "written_fF": round(liberty_limit(result, output) * 1e3, 4),
                }
                for output in result.chain_limit
            }
    return {"corner": corner.name, "cells": cells}


def liberty_limit(result, output):
    from .liberty import _max_capacitance
    return _max_capacitance(result, output)


def _levels_by_load(levels):
    return {round(load * 1e3, 2): round(level, 3) for load, level in sorted(levels.items())}


REPORT_LOADS_PF = (0.0005, 0.01, 0.15)
COMPARE_POINT = (0.004, 0.08)  # load (pF) and driver input slew (ns) of the driven-against-ideal figure


def _bench_summary(result):
    bench = result.bench
    first = bench.samples[0]
    chosen = [s for s in bench.samples if (s.pin, s.side) == (first.pin, first.side)]
    slews = [{"edge": "rise" if s.pass_rising else "fall", "load_fF": round(s.load * 1e3, 2),
              "driver_slew_ps": round(s.driver_slew * 1e3, 1), "pass_slew_ps": round(s.pass_slew * 1e3, 1)}
             for s in chosen if s.load in REPORT_LOADS_PF]
    compare = []
    for sample in bench.samples:
        if (sample.load, sample.driver_slew) != COMPARE_POINT:
            continue
        arc = result.arc(sample.pin, sample.output)
        table = arc.cell_rise if sample.output_rising else arc.cell_fall
        ideal = passbench.lookup(table, result.slews, result.loads, sample.pass_slew, sample.load)
        compare.append({
            "arc": f"{sample.pin} {'rise' if sample.pass_rising else 'fall'} to {sample.output}",
            "pass_slew_ps": round(sample.pass_slew * 1e3, 1),
            "driven_ps": round(sample.pass_delay * 1e3, 1),
            "ideal_ps": round(ideal * 1e3, 1),
            "difference_pct": round((sample.pass_delay - ideal) / ideal * 100, 1),
        })
    paths = [{"arc": f"{s.pin} {'rise' if s.pass_rising else 'fall'} to {s.output}", "load_fF": round(s.load * 1e3, 2),
              "driven_ps": round(s.path_delay * 1e3, 1), "static_ps": round(estimate * 1e3, 1),
              "error_pct": round(error * 100, 1)} for s, estimate, error in bench.paths]
    limits = {pin: (None if value is None else round(value * 1e3, 2)) for pin, value in bench.max_capacitance.items()}
    return {"max_capacitance_fF": limits, "pass_slews": slews, "driven_against_ideal": compare, "paths": paths}


def _bench_worker(job):
    cell_name, corner_name, build = job
    try:
        return passbench.bench(cell_name, corner_name, build), None
    except (passbench.BenchError, CharError, config.ConfigError, deck.DeckError) as error:
        return None, f"{cell_name} bench at {corner_name}: {error}"


def bench_all(results, build):
    """Stated-driver benches of every cell with pass inputs, with their path figures"""
    by_key = {(r.cell.name, r.corner.name): r for r in results}
    jobs = [(r.cell.name, r.corner.name, str(build)) for r in results if r.cell.through]
    if not jobs:
        return [], []
    benches, errors = [], []
    with ProcessPoolExecutor(max_workers=min(os.cpu_count() or 1, len(jobs))) as pool:
        for bench, error in pool.map(_bench_worker, jobs):
            if error:
                errors.append(error)
                continue
            driver = by_key.get((deck.DRIVER_CELL, bench.corner))
            if driver is None:
                errors.append(f"{bench.cell} bench at {bench.corner}: {deck.DRIVER_CELL} is not characterised")
                continue
            cell_result = by_key[(bench.cell, bench.corner)]
            passbench.limit_loads(bench, cell_result, driver)
            cell_result.bench = bench
            benches.append(bench)
            print(f"char: {bench.cell} bench at {bench.corner}: paths within 10% up to "
                  + ", ".join(f"{pin} {value} pF" for pin, value in bench.max_capacitance.items()), flush=True)
    return benches, errors


def reader_capacitance(results, cell, corner):
    """Greatest pin capacitance (pF) of the one input of the cell that reads a pass output"""
    found = [r for r in results if (r.cell.name, r.corner.name) == (cell, corner)]
    if len(found) != 1:
        raise CharError(f"the reader {cell} is not characterised at {corner}")
    if len(found[0].caps) != 1:
        raise CharError(f"the reader {cell} has inputs {sorted(found[0].caps)}, expected one")
    cap = next(iter(found[0].caps.values()))
    return max(cap.rise, cap.fall) * 1e12


def apply_limits(results, limits):
    """max_capacitance of every pass output: the chain bench's limit, never below its reader plus 1 fF of wire"""
    for result in results:
        if not result.cell.through:
            continue
        reader = result.cell.receiver or floor.DEFAULT_READER
        least = reader_capacitance(results, reader, result.corner.name) + floor.FLOOR_WIRE_PF
        for output in result.cell.outputs:
            key = (result.corner.name, f"{result.cell.name}/{output}")
            if key not in limits:
                raise CharError(f"no chain limit of {key[1]} at {key[0]} in {chains.LIMITS}")
            chain = 0.0 if limits[key] is None else limits[key] * 1e-3
            result.max_capacitance[output] = max(chain, least)
            result.chain_limit[output] = limits[key]
            result.floor[output] = least


def main(argv=None):
    from . import liberty

    parser = argparse.ArgumentParser(description="characterise Edpal cells and write Liberty")
    parser.add_argument("--build", default=str(ROOT / "build"))
    parser.add_argument("--corner", action="append", help="corner name (default: every corner of the configuration)")
    parser.add_argument("--waveform", help="driver edge to characterise with (default: tech/driver_waveform.yaml)")
    parser.add_argument("--out", help="folder of the Liberty files (default: BUILD/lib)")
    parser.add_argument("cells", nargs="*")
    args = parser.parse_args(argv)
    if args.waveform:
        waveform.DRIVER = Path(args.waveform).resolve()
    cells = args.cells or config.library_cells()
    corners = args.corner or [corner.name for corner in config.corners()]
    results, errors = characterise_all(cells, corners, args.build)
    benches = []
    if not errors:
        benches, errors = bench_all(results, args.build)
    if not errors:
        try:
            apply_limits(results, chains.read_limits())
        except (CharError, chains.ChainError) as error:
            errors.append(str(error))
    for error in errors:
        print(f"char: {error}", file=sys.stderr)
    if errors:
        return 1
    out = Path(args.out) if args.out else Path(args.build) / "lib"
    out.mkdir(parents=True, exist_ok=True)
    for corner_name in corners:
        corner = config.corner(corner_name)
        chosen = [result for result in results if result.corner.name == corner_name]
        path = out / f"edpal__{corner_name}.lib"
        try:
            text = liberty.library(corner, chosen, waveform.load())
        except liberty.LibertyError as error:
            print(f"char: {error}", file=sys.stderr)
            return 1
        path.write_text(text)
        print(f"char: wrote {path}")
        summary = out / f"edpal__{corner_name}.char.yaml"
        summary.write_text(yaml.safe_dump(summarise(corner, chosen), sort_keys=False))
        print(f"char: wrote {summary}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
