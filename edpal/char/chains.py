"""Chain bench"""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import yaml

from edpal import config, pending
from edpal.cell import ROOT
from edpal.views.verilog import LibertyError, parse_liberty

from . import deck, floor
from .spice import CharError, session

LOADS_FF = (0.0, 1.0, 3.0, 6.0)
START_UP_CYCLES = 2
CYCLES = 5
EN_AT_NS = 0.2
# Transients run this many OpenSTA loop sums past EN. A ring that shows fewer than
# CYCLES cycles after start-up runs once more at the longer span, then counts as stalled.
SPANS = (12, 30)
MAX_STEP_PS = 5.0
MAX_ERROR = 0.10
GOAL_ERROR = 0.05
LOAD_STEP_PF = 1e-5
INPUT_SLEW_NS = 0.05
COPIES = 4
LIMITS = ROOT / "tech" / "load_limits.yaml"


class ChainError(Exception):
    pass


@dataclass(frozen=True)
class Stage:
    """One cell of a ring: the signal enters at pin and leaves at output"""
    cell: str
    pin: str
    output: str
    ties: tuple = ()  # (pin, VPWR | VGND | EN | HELD); HELD is an edpal_inv_1 output with its input on VGND

    def tie(self, name):
        return dict(self.ties).get(name)


@dataclass(frozen=True)
class Ring:
    name: str
    stages: tuple
    note: str = ""
    listed: bool = False  # a use whose error feeds the datasheet, never a limit

    def inversions(self):
        return sum(1 for stage in self.stages if STAGE_SENSE[(stage.cell, stage.pin)] < 0)


# the sense of each stage kind as it is used here (side inputs as tied)
STAGE_SENSE = {
    ("edpal_inv_1", "A"): -1,
    ("edpal_rinv_1", "A"): -1,
    ("edpal_tgmux2_1", "A1"): 1,
    ("edpal_gdif1_1", "A"): -1,
    ("edpal_npmux2_1", "A0"): -1,
}

ENABLE = Stage("edpal_tgmux2_1", "A1", "X", (("A0", "VGND"), ("S", "EN")))
INV = Stage("edpal_inv_1", "A", "Y")
TGMUX = Stage("edpal_tgmux2_1", "A1", "X", (("A0", "VGND"), ("S", "VPWR")))
GDIF_TIE = Stage("edpal_gdif1_1", "A", "Y", (("B", "VPWR"),))
GDIF_HELD = Stage("edpal_gdif1_1", "A", "Y", (("B", "HELD"),))
NPMUX = Stage("edpal_npmux2_1", "A0", "Y", (("A1", "VGND"), ("S", "VGND")))
RINV = Stage("edpal_rinv_1", "A", "Y")

RINGS = (
    Ring("inv_1", (ENABLE,) + (INV,) * 9),
    Ring("tgmux2_1", (ENABLE, INV) + (TGMUX, INV) * 6,
         "7 stages of edpal_inv_1 into A1 of edpal_tgmux2_1, the first of them the enabling one"),
    Ring("gdif1_1_a", (ENABLE,) + (GDIF_TIE,) * 8 + (INV,),
         "gdif1_1 through A with B on a supply-strength net (VPWR)"),
    Ring("gdif1_1_a_held", (ENABLE,) + (GDIF_HELD,) * 8 + (INV,),
         "gdif1_1 through A with each B from its own edpal_inv_1 held high, as a mapped design ties it",
         listed=True),
    Ring("npmux2_1", (ENABLE, INV) + (NPMUX,) * 5 + (INV,),
         "5 edpal_npmux2_1 through A0 (S and A1 low), each driving the next one's A0"),
    Ring("rinv_1", (ENABLE,) + (RINV,) * 8 + (INV,)),
)


def ring(name):
    for entry in RINGS:
        if entry.name == name:
            return entry
    raise ChainError(f"no ring {name}")


def check_ring(entry):
    """A ring must invert an odd number of times and start at its enabling mux"""
    unknown = [(s.cell, s.pin) for s in entry.stages if (s.cell, s.pin) not in STAGE_SENSE]
    if unknown:
        raise ChainError(f"ring {entry.name}: no sense for stage {unknown[0]}")
    if not entry.stages or entry.stages[0].tie("S") != "EN":
        raise ChainError(f"ring {entry.name}: the first stage must be the mux enabled by EN")
    if entry.inversions() % 2 == 0:
        raise ChainError(f"ring {entry.name}: {entry.inversions()} inversions, an even count latches")
    return entry


# ngspice

def _net(copy, index):
    return f"n{index}" if copy is None else f"c{copy}_n{index}"


def spice_instances(entry, ports):
    """Instance lines of one ring; ports maps each cell to its .subckt port order"""
    check_ring(entry)
    rails = {"VGND": "VGND", "VNB": "VGND", "VPB": "VPWR", "VPWR": "VPWR"}
    count = len(entry.stages)
    lines = []
    for index, stage in enumerate(entry.stages):
        nodes = {stage.pin: _net(None, index), stage.output: _net(None, (index + 1) % count)}
        for pin, level in stage.ties:
            if level == "HELD":
                nodes[pin] = f"held{index}"
                lines.append(_spice_line(f"Xheld{index}", "edpal_inv_1", ports["edpal_inv_1"],
                                         {"A": "VGND", "Y": f"held{index}"}, rails))
            else:
                nodes[pin] = level
        lines.append(_spice_line(f"Xs{index}", stage.cell, ports[stage.cell], nodes, rails))
    for index in range(count):
        lines.append(f"Cw{index} {_net(None, index)} 0 {{cw}}")
    return lines


def _spice_line(name, cell, ports, nodes, rails):
    missing = [port for port in ports if port not in nodes and port not in rails]
    if missing:
        raise ChainError(f"{cell}: no node for ports {', '.join(missing)}")
    return f"{name} {' '.join(nodes.get(port) or rails[port] for port in ports)} {cell}"


def spice_deck(entry, corner, netlists, stops_ns, pdk):
    """One session: a transient for each load, each writing the ring's nets"""
    ports = {cell: deck.subckt_ports(path, cell) for cell, path in netlists.items()}
    count = len(entry.stages)
    vdd = corner.vdd
    lines = [
        f"* chain bench: ring {entry.name} at {corner.name}",
        f'.lib "{pdk}/{deck.MODELS}" {corner.process}',
        *[f'.include "{path}"' for path in netlists.values()],
        f".temp {corner.temp:g}",
        ".param cw=0",
        f"Vvpwr VPWR 0 {vdd:g}",
        "Vvgnd VGND 0 0",
        f"Ven EN 0 PWL(0 0 {EN_AT_NS:g}n 0 {EN_AT_NS + 0.02:g}n {vdd:g})",
        *spice_instances(entry, ports),
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
    ]
    vectors = " ".join(f"v({_net(None, index)})" for index in range(count))
    for load, stop in stops_ns.items():
        lines += [
            f"alterparam cw={load * 1e-15:g}",
            "reset",
            f"tran 1p {stop:.4f}n 0 {MAX_STEP_PS:g}p",
            f"wrdata {wave_name(load)} {vectors}",
            "destroy all",
        ]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def wave_name(load):
    return f"wave_{load:g}fF.txt"


def read_wave(path, columns):
    """Time and named columns of a wrdata file written with wr_singlescale and wr_vecnames"""
    path = Path(path)
    if not path.is_file():
        raise ChainError(f"{path}: no waveform")
    lines = path.read_text().splitlines()
    if not lines:
        raise ChainError(f"{path}: empty waveform")
    header = lines[0].split()
    if not header or header[0] != "time":
        raise ChainError(f"{path}: the first column is not time")
    missing = [name for name in columns if name not in header]
    if missing:
        raise ChainError(f"{path}: no column {missing[0]}")
    index = {name: header.index(name) for name in ["time", *columns]}
    data = {name: [] for name in index}
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise ChainError(f"{path}:{number}: {len(fields)} fields, expected {len(header)}")
        try:
            values = [float(text) for text in fields]
        except ValueError:
            raise ChainError(f"{path}:{number}: a field is not a number") from None
        for name, column in index.items():
            data[name].append(values[column])
    if len(data["time"]) < 2:
        raise ChainError(f"{path}: fewer than two points")
    return data


def rising_crossings(times, values, level, after=0.0):
    """Times at which values rise through level, after a time"""
    found = []
    for (t0, v0), (t1, v1) in zip(zip(times, values), zip(times[1:], values[1:])):
        if t1 <= after:
            continue
        if v0 < level <= v1 and v1 > v0:
            at = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
            if at > after:
                found.append(at)
    return found


@dataclass
class Period:
    cycles: int  # whole cycles after start-up, at most CYCLES
    period_ns: float = None  # None when fewer than CYCLES were seen


def period(times, values, vdd, after_ns):
    """Mean period of the CYCLES cycles after START_UP_CYCLES, in ns"""
    crossings = rising_crossings(times, values, 0.5 * vdd, after_ns * 1e-9)
    counted = crossings[START_UP_CYCLES:]
    cycles = max(0, min(CYCLES, len(counted) - 1))
    if cycles < CYCLES:
        return Period(cycles)
    return Period(cycles, (counted[CYCLES] - counted[0]) / CYCLES * 1e9)


# OpenSTA

def _verilog_pins(stage, nodes):
    return ", ".join(f".{pin}({net})" for pin, net in nodes.items())


def unrolled_verilog(entry):
    """Four copies of the ring, each feeding the next, and the first stage of a fifth as load"""
    check_ring(entry)
    count = len(entry.stages)
    body, wires = [], set()
    for copy in range(1, COPIES + 2):
        stages = entry.stages if copy <= COPIES else entry.stages[:1]
        for index, stage in enumerate(stages):
            nets = {stage.pin: _net(copy, index)}
            out = _net(copy + 1, 0) if index == count - 1 else _net(copy, index + 1)
            nets[stage.output] = out
            for pin, level in stage.ties:
                if level == "HELD":
                    held = f"c{copy}_held{index}"
                    body.append(f"  edpal_inv_1 c{copy}_h{index} (.A(lo), .Y({held}));")
                    wires.add(held)
                    nets[pin] = held
                else:
                    nets[pin] = {"VPWR": "hi", "VGND": "lo", "EN": "en"}[level]
            body.append(f"  {stage.cell} c{copy}_s{index} ({_verilog_pins(stage, nets)});")
            wires.update(net for net in nets.values() if net.startswith("c"))
    wires.discard(_net(1, 0))
    wires.discard(_net(COPIES + 1, 0))
    lines = [
        f"// chain bench: ring {entry.name}, {COPIES} unrolled copies, written by edpal.char.chains",
        f"module chain_{entry.name} (in, en, hi, lo, out);",
        "  input in, en, hi, lo;",
        "  output out;",
        *[f"  wire {net};" for net in sorted(wires)],
        f"  assign {_net(1, 0)} = in;",
        *body,
        f"  assign out = {_net(COPIES + 1, 0)};",
        "endmodule",
        "",
    ]
    return "\n".join(lines)


def loaded_nets(entry):
    count = len(entry.stages)
    return [_net(copy, index) for copy in range(1, COPIES + 1) for index in range(count)] + [_net(COPIES + 1, 0)]


def sta_script(entry, liberty, load_ff, disable_tied=True):
    first = entry.stages[0]
    start, end = f"c2_s0/{first.pin}", f"c3_s0/{first.pin}"
    nets = " ".join(loaded_nets(entry))
    lines = [
        f"read_liberty {liberty}",
        f"read_verilog chain_{entry.name}.v",
        f"link_design chain_{entry.name}",
        "create_clock -name virtual -period 1000",
        "set_input_delay 0 -clock virtual [get_ports in]",
        "set_output_delay 0 -clock virtual [get_ports out]",
        f"set_input_transition {INPUT_SLEW_NS:g} [get_ports in]",
        "set_case_analysis 1 [get_ports en]",
        "set_case_analysis 1 [get_ports hi]",
        "set_case_analysis 0 [get_ports lo]",
        f"set_load {load_ff * 1e-3:g} [get_nets {{{nets}}}]",
    ]
    # disable arcs from tied pins: OpenSTA still merges their output slews under case analysis
    for stage in dict.fromkeys(stage for stage in entry.stages if stage.ties and disable_tied):
        cells = " ".join(f"c{copy}_s{index}" for copy in range(1, COPIES + 2)
                         for index, other in enumerate(entry.stages if copy <= COPIES else entry.stages[:1])
                         if other == stage)
        for pin, _ in stage.ties:
            lines.append(f"set_disable_timing -from {pin} -to {stage.output} [get_cells {{{cells}}}]")
    for edge in ("rise", "fall"):
        lines.append(f"puts \"chain: {edge} from {start}\"")
        lines.append(f"report_checks -path_delay max -{edge}_through [get_pins {start}] "
                     f"-through [get_pins {end}] -to [get_ports out] -format full -fields {{input_pin}} -digits 5")
    lines.append("")
    return "\n".join(lines)


PIN_ROW = re.compile(r"^\s*(-?\d+\.\d+)\s+(-?\d+\.\d+)\s+([v^])\s+(\S+)\s+\((\S+)\)\s*$")


def read_loop(text, start, end):
    """Loop delay (ns) of each starting edge at start, from the two path reports"""
    marks = list(re.finditer(r"^chain: (rise|fall) from (\S+)$", text, re.M))
    if [m.group(1) for m in marks] != ["rise", "fall"]:
        raise ChainError("the OpenSTA log does not hold a rise and a fall report")
    loops = {}
    for number, mark in enumerate(marks):
        if mark.group(2) != start:
            raise ChainError(f"report from {mark.group(2)}, expected {start}")
        block = text[mark.end():marks[number + 1].start() if number + 1 < len(marks) else len(text)]
        if "No paths found" in block or "Startpoint:" not in block:
            raise ChainError(f"OpenSTA found no path through {start} ({mark.group(1)})")
        if block.count("Startpoint:") != 1:
            raise ChainError(f"{block.count('Startpoint:')} paths in the {mark.group(1)} report, expected one")
        rows = {}
        for line in block.splitlines():
            row = PIN_ROW.match(line)
            if row and row.group(4) in (start, end):
                if row.group(4) in rows:
                    raise ChainError(f"pin {row.group(4)} twice in the {mark.group(1)} report")
                rows[row.group(4)] = (float(row.group(2)), row.group(3))
        for pin in (start, end):
            if pin not in rows:
                raise ChainError(f"no row for {pin} in the {mark.group(1)} report")
        expected = "^" if mark.group(1) == "rise" else "v"
        if rows[start][1] != expected:
            raise ChainError(f"{start} is not a {mark.group(1)} in its report")
        # an odd ring turns the edge over once round the loop
        if rows[end][1] == expected:
            raise ChainError(f"{end} has the edge of {start} in the {mark.group(1)} report, so the loop does not invert")
        delay = rows[end][0] - rows[start][0]
        if delay <= 0:
            raise ChainError(f"loop delay {delay:.5f} ns from {start} is not positive")
        loops[mark.group(1)] = delay
    return loops


def run_sta(entry, liberty, load_ff, folder, disable_tied=True):
    if shutil.which("sta") is None:
        raise ChainError("sta (OpenSTA) is not on PATH")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"chain_{entry.name}.v").write_text(unrolled_verilog(entry))
    (folder / "run.tcl").write_text(sta_script(entry, Path(liberty).resolve(), load_ff, disable_tied))
    done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", "run.tcl"], cwd=folder,
                          capture_output=True, text=True, timeout=300)
    output = done.stdout + done.stderr
    (folder / "sta.log").write_text(output)
    if done.returncode != 0:
        raise ChainError(f"sta exited {done.returncode}; see {folder / 'sta.log'}")
    problems = [line for line in output.splitlines() if line.startswith(("Error", "Warning"))]
    if problems:
        raise ChainError(f"sta: {problems[0]}; see {folder / 'sta.log'}")
    pin = entry.stages[0].pin
    return read_loop(output, f"c2_s0/{pin}", f"c3_s0/{pin}")


# judging

def error(period_ns, loops):
    """Period over the OpenSTA loop sum, less one: positive where OpenSTA reads short"""
    total = loops["rise"] + loops["fall"]
    if total <= 0 or period_ns <= 0:
        raise ChainError("a period and a loop sum must be positive")
    return period_ns / total - 1


@dataclass
class Case:
    ring: str
    corner: str
    load_ff: float
    cycles: int
    period_ns: float
    sta_rise_ns: float
    sta_fall_ns: float

    @property
    def sta_ns(self):
        return self.sta_rise_ns + self.sta_fall_ns

    @property
    def error(self):
        if self.period_ns is None:
            return None
        return error(self.period_ns, {"rise": self.sta_rise_ns, "fall": self.sta_fall_ns})

    def verdict(self, limit=MAX_ERROR):
        """pass, short (OpenSTA optimistic), long (pessimistic) or stalled"""
        if self.period_ns is None:
            return "stalled"
        value = round(self.error, 6)
        if value > limit:
            return "short"
        if value < -limit:
            return "long"
        return "pass"

    @property
    def label(self):
        figure = "stalled" if self.error is None else f"{self.error * 100:+.1f}%"
        return f"{self.load_ff:g} fF {figure}"


def pass_cells():
    """Cells with an input on diffusion, whose outputs take their load limit from this bench"""
    return {name for name in config.library_cells() if config.cell(name).through}


def output_loads(entry, library, load_ff, cells):
    """(cell/output, load in pF) of every stage of a pass cell in the ring, its reader's pin capacitance included"""
    count = len(entry.stages)
    loads = []
    for index, stage in enumerate(entry.stages):
        if stage.cell not in cells:
            continue
        reader = entry.stages[(index + 1) % count]
        try:
            pin_cap = floor.reader_capacitance(library, reader.cell, reader.pin)
        except floor.FloorError as failure:
            raise ChainError(f"ring {entry.name}: {failure}") from None
        loads.append((f"{stage.cell}/{stage.output}", pin_cap + load_ff * 1e-3))
    return loads


def derive_limits(points):
    """Largest load of each output up to which no case reads short, from (output, load, case) points

    A case that reads long is pessimistic and never cuts a limit; a stalled case cuts it,
    because its error is unknown. The limit is None where the lightest load already cuts.
    """
    by_output = {}
    for output, load, case in points:
        by_output.setdefault(output, []).append((load, case))
    limits = {}
    for output, entries in sorted(by_output.items()):
        limit, cut = None, None
        # compare loads to LOAD_STEP_PF, because the readers' pin capacitances differ by less than their accuracy
        for step in sorted({round(load / LOAD_STEP_PF) for load, _ in entries}):
            group = [(load, case) for load, case in entries if round(load / LOAD_STEP_PF) == step]
            failing = [(load, case) for load, case in group if case.verdict() in ("short", "stalled")]
            if failing:
                cut = min(failing, key=lambda item: item[0])
                break
            limit = max(load for load, _ in group)
        limits[output] = (limit, cut)
    return limits


def written_limit(library, output):
    cell, pin = output.split("/")
    group = floor._pin(library, cell, pin)
    if "max_capacitance" not in group.attributes:
        raise ChainError(f"{output} has no max_capacitance")
    return floor._number(f"{output} max_capacitance", group.attributes["max_capacitance"])


def judge(cases, loads, written, listed_rings, rows):
    """Problems of one run: cases over the bar within the written limits and goal misses must stand in rows

    loads maps (ring, corner, load) to the (output, pF) of its pass stages, written maps
    (corner, output) to the written max_capacitance, and rows are the pending rows under
    chain: keyed RING/CORNER. A case within every limit of its ring that misses the 10%
    bar must appear in its row's reason as LOAD fF and its error.
    """
    problems, needed = [], {}
    for case in cases:
        key = f"{case.ring}/{case.corner}"
        within = case.ring not in listed_rings and all(
            round(value - written[(case.corner, output)], 9) <= 0 for output, value in loads[(case.ring, case.corner, case.load_ff)])
        misses_bar = case.verdict() != "pass"
        misses_goal = case.verdict(GOAL_ERROR) != "pass"
        if misses_goal or misses_bar:
            needed.setdefault(key, [])
        if within and misses_bar:
            needed[key].append(case)
    for key, bar_cases in sorted(needed.items()):
        if key not in rows:
            figures = ", ".join(case.label for case in bar_cases) or "goal only"
            problems.append(f"chain:{key} misses ({figures}) and is not listed in signoff/pending")
            continue
        for case in bar_cases:
            if case.label not in rows[key]:
                problems.append(f"chain:{key}: the listed reason does not give {case.label}")
    # rows of rings or corners that were not run are neither needed nor stale
    run = {f"{case.ring}/{case.corner}" for case in cases}
    for key in sorted(set(rows) & run - set(needed)):
        problems.append(f"chain:{key} is listed but every case meets the goal")
    for key in sorted(set(rows) - run):
        ring_name, _, corner = key.partition("/")
        if ring_name not in {entry.name for entry in RINGS} or corner not in {case.corner for case in cases} | {
                c.name for c in config.corners()}:
            problems.append(f"chain:{key} names no ring and corner of the bench")
    return problems


# runs

def netlists(build, entry):
    cells = {stage.cell for stage in entry.stages} | {"edpal_inv_1"}
    found = {}
    for cell in sorted(cells):
        path = Path(build) / "extracted" / f"{cell}.spice"
        if not path.is_file():
            raise ChainError(f"{path}: no extracted netlist; run make extract")
        found[cell] = path.resolve()
    return found


def _pdk():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk or not (Path(pdk) / deck.MODELS).is_file():
        raise ChainError("PDK_ROOT is not set or holds no combined models")
    return pdk


def _simulate(entry, corner, build, folder, stops):
    try:
        session(spice_deck(entry, corner, netlists(build, entry), stops, _pdk()), folder)
    except CharError as failure:
        raise ChainError(f"ring {entry.name} at {corner.name}: {failure}") from None
    found = {}
    for load in stops:
        wave = read_wave(folder / wave_name(load), ["v(n0)"])
        found[load] = period(wave["time"], wave["v(n0)"], corner.vdd, EN_AT_NS)
    return found


def run_ring(job):
    """Every load of one ring at one corner: OpenSTA first, its loop sum sizing the transient"""
    name, corner_name, liberty, build, out, periods, disable_tied = job
    entry = ring(name)
    corner = config.corner(corner_name)
    folder = Path(out) / corner_name / name
    started = time.monotonic()
    loops = {load: run_sta(entry, liberty, load, folder / f"sta_{load:g}fF", disable_tied) for load in LOADS_FF}
    if periods is None:
        measured = {}
        for attempt, span in enumerate(SPANS):
            left = [load for load in LOADS_FF if load not in measured or measured[load].cycles < CYCLES]
            if not left:
                break
            stops = {load: EN_AT_NS + span * (loops[load]["rise"] + loops[load]["fall"]) for load in left}
            measured.update(_simulate(entry, corner, build, folder / f"spice_{attempt + 1}", stops))
        periods = {(name, corner_name, load): (found.cycles, found.period_ns) for load, found in measured.items()}
    cases = []
    for load in LOADS_FF:
        if (name, corner_name, load) not in periods:
            raise ChainError(f"no period of ring {name} at {corner_name}, {load:g} fF")
        cycles, period_ns = periods[(name, corner_name, load)]
        cases.append(Case(name, corner_name, load, cycles, period_ns, loops[load]["rise"], loops[load]["fall"]))
    return cases, time.monotonic() - started


def run_all(names, corners, liberty, build, out, periods=None, workers=1, disable_tied=True):
    jobs = [(name, corner, liberty.format(corner=corner), str(build), str(out), periods, disable_tied)
            for corner in corners for name in names]
    cases, errors = [], []
    with ProcessPoolExecutor(max_workers=max(1, min(workers, len(jobs)))) as pool:
        futures = [pool.submit(run_ring, job) for job in jobs]
        for job, future in zip(jobs, futures):
            try:
                found, seconds = future.result()
            except (ChainError, config.ConfigError, deck.DeckError) as failure:
                errors.append(f"{job[0]} at {job[1]}: {failure}")
                continue
            print(f"chains: ring {job[0]} at {job[1]} in {seconds:.1f} s", flush=True)
            for case in found:
                print(f"chains: {case.ring} at {case.corner}, {case.load_ff:g} fF: {case.cycles} cycles, period "
                      f"{'none' if case.period_ns is None else f'{case.period_ns:.4f} ns'}, OpenSTA {case.sta_ns:.4f} ns, "
                      f"{case.label.split(' ', 2)[2]}", flush=True)
            cases += found
    return cases, errors


def read_periods(path):
    """ngspice periods of an earlier run, by ring, corner and load"""
    try:
        data = yaml.safe_load(Path(path).read_text())
        return {(row["ring"], row["corner"], float(row["load_fF"])): (int(row["cycles"]), row["period_ns"])
                for row in data["cases"]}
    except (OSError, yaml.YAMLError, KeyError, TypeError, ValueError) as failure:
        raise ChainError(f"{path}: no periods to take ({failure})") from None


def read_limits(path=LIMITS):
    """Committed chain limits in fF by corner and cell/output; None where the lightest load cuts"""
    path = Path(path)
    if not path.is_file():
        raise ChainError(f"{path}: no load limits")
    try:
        data = yaml.safe_load(path.read_text())
    except yaml.YAMLError as failure:
        raise ChainError(f"{path}: unreadable ({failure})") from None
    if not isinstance(data, dict):
        raise ChainError(f"{path}: not a map of corners")
    limits = {}
    for corner, outputs in data.items():
        if not isinstance(outputs, dict):
            raise ChainError(f"{path}: {corner} is not a map of outputs")
        for output, value in outputs.items():
            if value is not None and (isinstance(value, bool) or not isinstance(value, (int, float))
                                      or not math.isfinite(value) or value <= 0):
                raise ChainError(f"{path}: {corner} {output} is {value!r}, not a load in fF")
            limits[(corner, output)] = value
    return limits


def limits_text(derived):
    lines = ["# Pass-output load limits in fF from the chain bench, written by make chains-sta WRITE=1 (edpal.char.chains)"]
    for corner in sorted({corner for corner, _ in derived}):
        lines.append(f"{corner}:")
        for (where, output), value in sorted(derived.items()):
            if where == corner:
                lines.append(f"  {output}: {'null' if value is None else round(value, 4)}")
    return "\n".join(lines) + "\n"


def _heaviest(loads):
    """Heaviest load (fF) of each pass output over its stages in a ring"""
    found = {}
    for output, value in loads:
        found[output] = max(found.get(output, 0.0), round(value * 1e3, 4))
    return found


def summary(cases, loads, derived, seconds):
    rows = []
    for case in cases:
        rows.append({
            "ring": case.ring, "corner": case.corner, "load_fF": case.load_ff, "cycles": case.cycles,
            "period_ns": None if case.period_ns is None else round(case.period_ns, 5),
            "sta_rise_ns": round(case.sta_rise_ns, 5), "sta_fall_ns": round(case.sta_fall_ns, 5),
            "sta_ns": round(case.sta_ns, 5),
            "error_pct": None if case.error is None else round(case.error * 100, 2),
            "verdict": case.verdict(),
            "goal": case.verdict(GOAL_ERROR) == "pass",
            "outputs_fF": _heaviest(loads[(case.ring, case.corner, case.load_ff)]),
        })
    limits = [{"corner": corner, "output": output, "limit_fF": value,
               "cut_by": None if cut is None else f"{cut[1].ring} {cut[1].label}"}
              for (corner, output), (value, cut) in sorted(derived.items())]
    return {"loads_fF": list(LOADS_FF), "limit_pct": MAX_ERROR * 100, "goal_pct": GOAL_ERROR * 100,
            "listed_rings": [entry.name for entry in RINGS if entry.listed],
            "seconds": round(seconds, 1), "limits": limits, "cases": rows}


def main(argv=None):
    parser = argparse.ArgumentParser(description="rings of extracted cells against OpenSTA")
    parser.add_argument("--build", default=str(ROOT / "build"))
    parser.add_argument("--out", default=None)
    parser.add_argument("--corner", action="append")
    parser.add_argument("--liberty", help="Liberty file with {corner} in its name (default: BUILD/lib)")
    parser.add_argument("--workers", type=int, default=os.cpu_count() or 1)
    parser.add_argument("--periods", help="chains.yaml of an earlier run whose ngspice periods are taken again")
    parser.add_argument("--limits", default=str(LIMITS))
    parser.add_argument("--pending", default=str(pending.PENDING))
    parser.add_argument("--write-limits", action="store_true", help="write the derived limits to --limits")
    args = parser.parse_args(argv)
    build = Path(args.build)
    out = Path(args.out) if args.out else build / "chains"
    corners = args.corner or [c.name for c in config.corners()]
    liberty = args.liberty or str(build / "lib" / "edpal__{corner}.lib")
    started = time.monotonic()
    try:
        periods = read_periods(args.periods) if args.periods else None
        cases, errors = run_all([entry.name for entry in RINGS], corners, liberty, build, out, periods, args.workers)
        for failure in errors:
            print(f"chains: {failure}", file=sys.stderr)
        if errors:
            return 1

        # loads of the pass outputs and the limits they give
        cells = pass_cells()
        listed_rings = {entry.name for entry in RINGS if entry.listed}
        libraries, loads, written, points = {}, {}, {}, {}
        for corner in corners:
            path = Path(liberty.format(corner=corner))
            try:
                libraries[corner] = parse_liberty(path.read_text())
            except (OSError, LibertyError) as failure:
                raise ChainError(f"{path}: {failure}") from None
        for case in cases:
            key = (case.ring, case.corner, case.load_ff)
            loads[key] = output_loads(ring(case.ring), libraries[case.corner], case.load_ff, cells)
            for output, value in loads[key]:
                written[(case.corner, output)] = written_limit(libraries[case.corner], output)
                if case.ring not in listed_rings:
                    points.setdefault(case.corner, []).append((output, value, case))
        derived = {(corner, output): found for corner in corners for output, found in derive_limits(points.get(corner, [])).items()}
        for (corner, output), (value, cut) in sorted(derived.items()):
            cut_text = "nothing cuts it" if cut is None else f"cut at {cut[0] * 1e3:.4g} fF by {cut[1].ring} {cut[1].label}"
            shown = "none" if value is None else f"{value * 1e3:.4f} fF"
            print(f"chains: {output} at {corner}: limit {shown}, {cut_text}; written {written[(corner, output)] * 1e3:.4f} fF")

        # record, then judge against the committed limits and the pending rows
        out.mkdir(parents=True, exist_ok=True)
        text = "# chain bench figures, written by make chains-sta (edpal.char.chains)\n"
        (out / "chains.yaml").write_text(text + yaml.safe_dump(summary(cases, loads, derived, time.monotonic() - started),
                                                               sort_keys=False))
        print(f"chains: wrote {out / 'chains.yaml'}")
        derived_ff = {key: (None if value is None else value * 1e3) for key, (value, _) in derived.items()}
        if args.write_limits:
            Path(args.limits).write_text(limits_text(derived_ff))
            print(f"chains: wrote {args.limits}; run make lib again to write them into Liberty")
        problems = []
        committed = read_limits(args.limits)
        for key, value in sorted(derived_ff.items()):
            if key not in committed:
                problems.append(f"{args.limits} has no limit of {key[1]} at {key[0]}")
            elif (value is None) != (committed[key] is None) or (value is not None and abs(value - committed[key]) > 5e-4):
                problems.append(f"{key[1]} at {key[0]}: derived limit {value} fF, committed {committed[key]} fF; "
                                f"run make chains-sta WRITE=1")
        for key in sorted(set(committed) - set(derived_ff)):
            if key[0] in corners:
                problems.append(f"{args.limits}: {key[1]} at {key[0]} is no output of the rings")
        rows = pending.listed("chain:", args.pending)
        problems += judge(cases, loads, written, listed_rings, rows)
    except (ChainError, pending.PendingError, floor.FloorError) as failure:
        print(f"chains: {failure}", file=sys.stderr)
        return 1
    for problem in problems:
        print(f"chains: {problem}", file=sys.stderr)
    for key, reason in sorted(rows.items()):
        print(f"chains: MISS chain:{key} (listed): {reason}")
    print(f"chains: {len(cases)} cases in {time.monotonic() - started:.0f} s, "
          f"{sum(case.verdict() == 'pass' for case in cases)} within 10%, {len(problems)} problems")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
