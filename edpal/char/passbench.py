"""Pass inputs behind the stated driver"""

from dataclasses import dataclass, field
from pathlib import Path

from edpal import config

from . import deck, measure, parse, spice, waveform

MAX_PATH_ERROR = 0.10
PATH_SLEW_INDEX = 1  # driver input slew of the path comparison, 0.08 ns


class BenchError(Exception):
    pass


@dataclass
class Sample:
    pin: str
    output: str
    side: dict
    pass_rising: bool
    output_rising: bool
    load: float
    driver_slew: float
    pass_slew: float
    pass_delay: float
    path_delay: float


@dataclass
class BenchResult:
    cell: str
    corner: str
    samples: list = field(default_factory=list)
    paths: list = field(default_factory=list)
    max_capacitance: dict = field(default_factory=dict)


def lookup(table, slews, loads, slew, load):
    """NLDM value at (slew, load): bilinear inside the grid, linear beyond it"""

    def bracket(axis, value):
        if len(axis) < 2:
            raise BenchError("a table axis needs two points")
        for index in range(len(axis) - 1):
            if axis[index + 1] <= axis[index]:
                raise BenchError("table axes must rise")
        index = 0
        while index < len(axis) - 2 and value > axis[index + 1]:
            index += 1
        return index, (value - axis[index]) / (axis[index + 1] - axis[index])

    i, u = bracket(slews, slew)
    j, v = bracket(loads, load)
    values = table.values
    if len(values) != len(slews) or any(len(row) != len(loads) for row in values):
        sizes = ", ".join(str(len(row)) for row in values)
        raise BenchError(f"table of {len(values)} rows ({sizes} values) does not fit {len(slews)} slews "
                         f"by {len(loads)} loads")
    low = values[i][j] + (values[i][j + 1] - values[i][j]) * v
    high = values[i + 1][j] + (values[i + 1][j + 1] - values[i + 1][j]) * v
    return low + (high - low) * u


def path_error(driven, estimate):
    if driven <= 0:
        raise BenchError(f"driven path delay {driven:.4g} ns is not positive")
    return (estimate - driven) / driven


def largest_load(errors, loads, limit=MAX_PATH_ERROR):
    """Largest load up to which every error stays within the limit, or None"""
    if len(errors) != len(loads) or not loads:
        raise BenchError("one error per load is needed")
    chosen = None
    for load, error in sorted(zip(loads, errors)):
        if abs(error) > limit:
            break
        chosen = load
    return chosen


def bench(cell_name, corner_name, build):
    """Run the stated-driver bench of one cell at one corner"""
    cell = config.cell(cell_name)
    corner = config.corner(corner_name)
    if not cell.through:
        raise BenchError(f"{cell_name} has no pass inputs")
    netlist = Path(build) / "extracted" / f"{cell_name}.spice"
    driver = Path(build) / "extracted" / f"{deck.DRIVER_CELL}.spice"
    for path in (netlist, driver):
        if not path.is_file():
            raise BenchError(f"{path}: no extracted netlist; run make extract")
    pairs = waveform.load()
    plan = deck.plan(cell, corner, driven=True)
    text = deck.write(plan, netlist, pairs, waveform.span(pairs), driver_netlist=driver)
    output = spice.session(text, spice.run_folder(build, corner, cell) / "bench")
    try:
        results = parse.parse(output, plan.expected)
    except parse.ParseError as error:
        raise BenchError(f"{cell_name} bench at {corner_name}: {error}") from None

    middle = waveform.time_at(pairs, 0.5) / waveform.span(pairs)
    result = BenchResult(cell_name, corner_name)
    count = len(deck.DRIVER_SLEWS_NS)
    for arc in plan.arcs:
        for j, load in enumerate(plan.loads):
            for k, driver_slew in enumerate(deck.DRIVER_SLEWS_NS):
                values = results[("pass", arc.ident, j * count + k)]
                try:
                    pass_slew = measure.input_slew(values, corner.vdd, arc.input_rising)
                    edge = measure.timing(values, corner.vdd, arc.output_rising,
                                          cell.highest_low(arc.output, corner.vdd) if arc.reduced else None)
                except measure.MeasureError as error:
                    raise BenchError(f"{cell_name} {arc.label}, load {load} pF, driver slew {driver_slew} ns: {error}") from None
                driver_middle = (deck.START_NS + driver_slew * middle) * 1e-9
                result.samples.append(Sample(
                    arc.pin, arc.output, arc.side, arc.input_rising, arc.output_rising, load, driver_slew,
                    pass_slew * 1e9, edge.delay * 1e9, (values["out50"] - driver_middle) * 1e9))
    return result


def limit_loads(result, cell_result, driver_result):
    """Path figures through the stated driver, and the largest load of each pass output within 10%

    The estimate is what static timing adds up: the driver's arc into the pass pin's
    capacitance, then the pass arc at the driver's output slew and the load. The load
    found is reported only, because the chain bench sets max_capacitance.
    """
    driver_arc = driver_result.arc("A", "Y")
    slew = deck.DRIVER_SLEWS_NS[PATH_SLEW_INDEX]
    by_output = {}
    for sample in result.samples:
        if sample.driver_slew != slew:
            continue
        cap = cell_result.caps[sample.pin]
        pin_cap = (cap.rise if sample.pass_rising else cap.fall) * 1e12
        # the stated driver inverts, so its output edge is the pass pin's edge
        first = driver_arc.cell_rise if sample.pass_rising else driver_arc.cell_fall
        first_slew = driver_arc.rise_transition if sample.pass_rising else driver_arc.fall_transition
        delay1 = lookup(first, driver_result.slews, driver_result.loads, slew, pin_cap)
        slew1 = lookup(first_slew, driver_result.slews, driver_result.loads, slew, pin_cap)
        arc = cell_result.arc(sample.pin, sample.output)
        second = arc.cell_rise if sample.output_rising else arc.cell_fall
        delay2 = lookup(second, cell_result.slews, cell_result.loads, slew1, sample.load)
        estimate = delay1 + delay2
        error = path_error(sample.path_delay, estimate)
        result.paths.append((sample, estimate, error))
        by_output.setdefault(sample.output, {}).setdefault(sample.load, []).append(error)
    for output, errors in by_output.items():
        loads = sorted(errors)
        worst = [max(errors[load], key=abs) for load in loads]
        result.max_capacitance[output] = largest_load(worst, loads)
    return result
