"""ngspice characterisation decks"""

import itertools
import os
import re
from dataclasses import dataclass, field
from pathlib import Path

from . import logic, measure

MODELS = "sky130A/libs.tech/combined/sky130.lib.spice"
SLEWS_NS = (0.01, 0.03, 0.08, 0.2, 0.4, 0.8, 1.5)
LOADS_PF = (0.0005, 0.0015, 0.004, 0.01, 0.025, 0.06, 0.15)
CAP_POINT = (0, 0)  # the fastest edge and lightest load, where signoff takes its charge
DRIVER_SLEWS_NS = (0.02, 0.08, 0.3, 1.0)
BENCH_LOADS_PF = (0.0005, 0.0015, 0.002, 0.0025, 0.003, 0.004, 0.01, 0.025, 0.06, 0.15)
DRIVER_CELL = "edpal_inv_1"
START_NS = 0.02
DRIVE_KOHM = 25.0  # pessimistic X1 output resistance, sets the settle time only
OUTPUT_STEPS = 25  # least steps across an output's 20% to 80% interval
STEP_CAP_NS = 0.005  # coarsest step anywhere, because a slow inner node (N of edpal_npmux2_1) moves long after the edges


class DeckError(Exception):
    pass


@dataclass
class Arc:
    ident: int
    pin: str
    output: str
    side: dict
    input_rising: bool
    output_rising: bool
    through: bool = False
    reduced: bool = False

    @property
    def label(self):
        edge = "rise" if self.input_rising else "fall"
        side = " ".join(f"{name}={level}" for name, level in self.side.items())
        return f"{self.pin} {edge} to {self.output}" + (f" ({side})" if side else "")


@dataclass
class CapRun:
    ident: int
    pin: str
    side: dict
    rising: bool


@dataclass
class Plan:
    cell: object
    corner: object
    slews: tuple
    loads: tuple
    arcs: list = field(default_factory=list)
    caps: list = field(default_factory=list)
    states: list = field(default_factory=list)
    expected: dict = field(default_factory=dict)
    tstops: dict = field(default_factory=dict)
    sweeps: dict = field(default_factory=dict)


def subckt_ports(netlist, name):
    text = Path(netlist).read_text()
    match = re.search(rf"^\.subckt\s+{re.escape(name)}\s+(.*)$", text, re.IGNORECASE | re.MULTILINE)
    if not match:
        raise DeckError(f"{netlist}: no .subckt {name}")
    return match.group(1).split()


def grid(cell):
    return SLEWS_NS, tuple(round(load * cell.drive, 6) for load in LOADS_PF)


def plan(cell, corner, driven=False):
    """Runs of one session: every arc from ideal sources, or with driven=True only
    the pass inputs, each behind the stated driver and swept over its input slew"""
    slews, loads = grid(cell)
    if driven:
        loads = tuple(round(load * cell.drive, 6) for load in BENCH_LOADS_PF)
    result = Plan(cell=cell, corner=corner, slews=slews, loads=loads)
    inputs = cell.inputs
    result.states = [dict(zip(inputs, levels)) for levels in itertools.product((0, 1), repeat=len(inputs))]
    for index, _ in enumerate(result.states):
        result.expected[("leak", index, 0)] = ["power"]

    for output in cell.outputs:
        function = logic.Function(cell.function[output])
        for pin in inputs:
            if driven and pin not in cell.through:
                continue
            states = logic.sensitising_states(function, pin, inputs)
            # the bench needs one side state of each pass input, the tables every one
            for side, sense in states[:1] if driven else states:
                for rising in (True, False):
                    output_rising = rising if sense == "positive" else not rising
                    reduced = (not output_rising and output in cell.levels
                               and pin in cell.weak_from.get(output, []))
                    arc = Arc(len(result.arcs), pin, output, side, rising, output_rising, driven, reduced)
                    result.arcs.append(arc)
                    if arc.through:
                        fields = measure.through_lines(pin, output, 1.0, rising, output_rising, "t", reduced=reduced,
                                                       settle_ns=cell.settle_ns)[1]
                        for point in range(len(loads) * len(DRIVER_SLEWS_NS)):
                            result.expected[("pass", arc.ident, point)] = fields
                    else:
                        fields = measure.arc_lines(pin, output, 1.0, rising, output_rising, "t", "v", reduced=reduced,
                                                   settle_ns=cell.settle_ns, stated=output in cell.levels)[1]
                        for point in range(len(slews) * len(loads)):
                            result.expected[("arc", arc.ident, point)] = fields

    # refuse an input that no output depends on
    idle = [] if driven else [pin for pin in inputs if not any(arc.pin == pin for arc in result.arcs)]
    if idle:
        raise DeckError(f"{cell.name}: no output depends on {', '.join(idle)}; check the function in cell.yaml")

    for pin in [] if driven else inputs:
        sides = {tuple(sorted(arc.side.items())) for arc in result.arcs if arc.pin == pin} or {tuple()}
        for side in sorted(sides):
            for rising in (True, False):
                run = CapRun(len(result.caps), pin, dict(side), rising)
                result.caps.append(run)
                result.expected[("cap", run.ident, 0)] = ["in50", "qhalf", "qfull"]
    return result


def settle_ns(slew, load, drive, waveform_end, kohm=DRIVE_KOHM):
    tau = kohm / drive * (load + 0.003)
    return START_NS + slew * waveform_end + 5 * tau + 0.05


def _fmt(value):
    return f"{value:.6g}"


def _pwl(pin, pairs, node=None, inverted=False):
    """PWL of an input: the driver edge when act_PIN is 1, else the static level st_PIN

    An inverted source feeds the stated driver in front of a pass input, so it moves
    against the edge wanted at the pin.
    """
    points = []
    for index, (time, share) in enumerate([(0.0, 0.0)] + list(pairs)):
        rise, fall = (1 - share, share) if inverted else (share, 1 - share)
        moving = f"(r*{_fmt(rise)}+(1-r)*{_fmt(fall)})"
        static = f"(1-st_{pin})" if inverted else f"st_{pin}"
        level = f"{{vdd*(act_{pin}*{moving}+(1-act_{pin})*{static})}}"
        when = "0" if index == 0 else f"{{{_fmt(START_NS)}n+sl*1n*{_fmt(time)}}}"
        points.append(f"{when} {level}")
    return f"Vpin_{pin} {node or pin} 0 PWL({' '.join(points)})"


def write(plan_, netlist, pairs, unit_span, driver_netlist=None):
    """Deck text for one cell at one corner"""
    cell, corner = plan_.cell, plan_.corner
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise DeckError("PDK_ROOT is not set")
    ports = subckt_ports(netlist, cell.name)
    nodes = {"VGND": "VGND", "VNB": "VGND", "VPWR": "VPWR", "VPB": "VPWR"}
    for pin in cell.inputs + cell.outputs:
        nodes[pin] = pin
    unknown = [port for port in ports if port not in nodes]
    if unknown:
        raise DeckError(f"{cell.name}: netlist ports {', '.join(unknown)} are not in cell.yaml")
    vdd = corner.vdd
    waveform = [(time / unit_span, share) for time, share in pairs]
    waveform_end = waveform[-1][0]

    params = ["vdd=" + _fmt(vdd), "sl=0.1", "r=1"]
    params += [f"act_{pin}=0 st_{pin}=0" for pin in cell.inputs]
    params += [f"cl_{output}={_fmt(plan_.loads[CAP_POINT[1]])}" for output in cell.outputs]
    lines = [
        f"* {cell.name} characterisation at {corner.name}",
        f'.lib "{pdk}/{MODELS}" {corner.process}',
        f'.include "{Path(netlist).resolve()}"',
    ]
    driven = {arc.pin for arc in plan_.arcs if arc.through}
    if driven:
        if driver_netlist is None or not Path(driver_netlist).is_file():
            raise DeckError(f"{cell.name}: the stated driver needs the extracted {DRIVER_CELL} netlist")
        if cell.name != DRIVER_CELL:
            lines.append(f'.include "{Path(driver_netlist).resolve()}"')
    lines += [
        f".param {' '.join(params)}",
        f".temp {_fmt(corner.temp)}",
        ".option klu method=gear reltol=1e-3",
        "Vvpwr VPWR 0 {vdd}",
        "Vvgnd VGND 0 0",
        f"Xdut {' '.join(nodes[port] for port in ports)} {cell.name}",
    ]
    # pass inputs on the bench are driven through the stated driver, on a supply of its own
    if driven:
        lines.append("Vvdrv VPWR_DRV 0 {vdd}")
        driver_ports = subckt_ports(driver_netlist, DRIVER_CELL)
    for pin in cell.inputs:
        if pin in driven:
            lines.append(_pwl(pin, waveform, node=f"{pin}_drv", inverted=True))
            ends = {"A": f"{pin}_drv", "Y": f"{pin}_o", "VGND": "VGND", "VNB": "VGND", "VPWR": "VPWR_DRV", "VPB": "VPWR_DRV"}
            lines.append(f"Xdrv_{pin} {' '.join(ends[port] for port in driver_ports)} {DRIVER_CELL}")
            lines.append(f"Vam_{pin} {pin}_o {pin} 0")
        else:
            lines.append(_pwl(pin, waveform))
    lines += [f"Cload_{output} {output} 0 {{cl_{output}*1p}}" for output in cell.outputs]
    lines += [".control", "set num_threads=1"]

    # leakage of every input state
    for pin in cell.inputs:
        lines.append(f"alterparam act_{pin}=0")
    for index, state in enumerate(plan_.states):
        lines.append(f"* leakage state {index}")
        lines += [f"alterparam st_{pin}={level}" for pin, level in state.items()]
        # every source counts, because a pass input feeds the output from its driver
        sources = " + ".join([f"{_fmt(vdd)}*(-i(Vvpwr))"] + [f"v({pin})*(-i(Vpin_{pin}))" for pin in cell.inputs])
        lines += ["reset", "op", f"let power = {sources}", f'echo "RESULT leak {index} 0 $&power"', "destroy all"]

    # pin capacitance
    slew, load = plan_.slews[CAP_POINT[0]], plan_.loads[CAP_POINT[1]]
    kohm = cell.settle_kohm or DRIVE_KOHM
    tstop = settle_ns(slew, load, cell.drive, waveform_end, kohm)
    lines += [f"alterparam sl={_fmt(slew)}", f"let tstop = {_fmt(tstop * 0.999)}e-9"]
    for run in plan_.caps:
        lines.append(f"* pin capacitance {run.ident}: {run.pin} {'rise' if run.rising else 'fall'}")
        lines += _set_inputs(cell, run.pin, run.side, run.rising)
        meas, fields = measure.cap_lines(run.pin, vdd, run.rising, "tstop", f"Vpin_{run.pin}")
        lines += ["reset", f"tran {_fmt(tstop / 2000)}n {_fmt(tstop)}n 0 {_fmt(slew * waveform_end / 50)}n"]
        lines += meas
        lines += [f'echo "RESULT cap {run.ident} 0 ' + " ".join(f"$&{name}" for name in fields) + '"', "destroy all"]

    # timing and energy of every arc
    points = list(itertools.product(range(len(plan_.slews)), range(len(plan_.loads))))
    slews = [plan_.slews[i] for i, _ in points]
    loads = [plan_.loads[j] for _, j in points]
    tstops = [settle_ns(s, c, cell.drive, waveform_end, kohm) for s, c in zip(slews, loads)]
    sweep = list(itertools.product(range(len(plan_.loads)), range(len(DRIVER_SLEWS_NS))))
    sweep_loads = [plan_.loads[j] for j, _ in sweep]
    sweep_slews = [DRIVER_SLEWS_NS[k] for _, k in sweep]
    sweep_stops = [1.2 * settle_ns(u, c + 0.005, cell.drive, waveform_end, kohm) for u, c in zip(sweep_slews, sweep_loads)]

    # an output with stated levels runs at least its settle time past the input edge, where the levels are stated
    settle = cell.settle_ns or 0.0  # only such outputs use it, and config refuses levels without a settle time
    stated_stops = [max(t, START_NS + s * waveform_end + settle + 0.1) for s, t in zip(slews, tstops)]
    stated_sweep = [max(t, 1.2 * (START_NS + u * waveform_end) + settle + 0.3) for u, t in zip(sweep_slews, sweep_stops)]
    plan_.tstops.update({"arc": tstops, "pass": sweep_stops, "arc stated": stated_stops, "pass stated": stated_sweep})
    for arc in plan_.arcs:
        lines.append(f"* arc {arc.ident}: {arc.label}")
        lines += _set_inputs(cell, arc.pin, arc.side, arc.input_rising)
        if arc.through:
            kind, count = "pass", len(sweep)
            stops = plan_.tstops[stops_key(cell, arc)]
            values = (sweep_slews, sweep_loads, stops, [_max_step(u * waveform_end, t) for u, t in zip(sweep_slews, stops)])
            meas, fields = measure.through_lines(arc.pin, arc.output, vdd, arc.input_rising, arc.output_rising, "tfi",
                                                 reduced=arc.reduced, settle_ns=cell.settle_ns)
        else:
            kind, count = "arc", len(points)
            stops = plan_.tstops[stops_key(cell, arc)]
            values = (slews, loads, stops, [_max_step(s * waveform_end, t) for s, t in zip(slews, stops)])
            meas, fields = measure.arc_lines(arc.pin, arc.output, vdd, arc.input_rising, arc.output_rising, "tfi",
                                             f"Vpin_{arc.pin}", reduced=arc.reduced, settle_ns=cell.settle_ns,
                                             stated=arc.output in cell.levels)
        lines += [
            "compose sl_v values " + " ".join(_fmt(v) for v in values[0]),
            "compose cl_v values " + " ".join(_fmt(v) for v in values[1]),
            "compose te_v values " + " ".join(_fmt(v * 1e-9) for v in values[2]),
            "compose tm_v values " + " ".join(_fmt(v * 1e-9) for v in values[3]),
            "let n = 0",
            f"while n < {count}",
            "  let sli = sl_v[n]",
            "  let cli = cl_v[n]",
            "  let tei = te_v[n]",
            "  let tmi = tm_v[n]",
            "  let tsi = tei / 2000",
            "  let tfi = tei * 0.999",
            f"  let tedge = {_fmt(START_NS)}e-9 + sli * 1e-9 * {_fmt(waveform_end)}",
            "  alterparam sl = $&sli",
            f"  alterparam cl_{arc.output} = $&cli",
            "  reset",
            "  tran $&tsi $&tei 0 $&tmi",
        ]
        lines += ["  " + line for line in meas]
        # run again where the step cap is coarse for the output's own edge, which a slow input can hide
        lines += [
            "  let span = 2 * abs(out80 - out50)",
            f"  if tmi gt span / {OUTPUT_STEPS}",
            f"    let tmo = span / {OUTPUT_STEPS}",
            "    reset",
            "    tran $&tsi $&tei 0 $&tmo",
        ]
        lines += ["    " + line for line in meas]
        lines.append("  end")
        lines += [
            f'  echo "RESULT {kind} {arc.ident} $&n ' + " ".join(f"$&{name}" for name in fields) + '"',
            "  destroy all",
            "  let n = n + 1",
            "end",
        ]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def stops_key(cell, arc):
    """Transient lengths of an arc: its output's stated settle time holds them up, if it has one"""
    kind = "pass" if arc.through else "arc"
    return f"{kind} stated" if arc.output in cell.levels else kind


def _max_step(edge, tstop):
    """First step cap: fine enough for the input edge, and never above STEP_CAP_NS

    The deck runs a point again where this cap is coarse for the output's own edge.
    """
    return min(max(min(edge, 0.2 * tstop) / 50, tstop / 1000, 0.0002), STEP_CAP_NS)


def _set_inputs(cell, pin, side, rising):
    lines = [f"alterparam r={1 if rising else 0}"]
    for other in cell.inputs:
        lines.append(f"alterparam act_{other}={1 if other == pin else 0}")
        if other != pin:
            lines.append(f"alterparam st_{other}={side.get(other, 0)}")
    return lines
