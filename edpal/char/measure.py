"""Measurements of one characterisation point"""

from dataclasses import dataclass

LOWER, MIDDLE, UPPER = 0.2, 0.5, 0.8


class MeasureError(Exception):
    pass


def _edge(rising):
    return "rise" if rising else "fall"


def edge_lines(node, vdd, rising, prefix, occurrence="last"):
    """meas lines for the 20%, 50% and 80% crossings of one edge of a node"""
    edge = _edge(rising)
    lines = []
    for name, share in (("20", LOWER), ("50", MIDDLE), ("80", UPPER)):
        lines.append(f"meas tran {prefix}{name} when v({node})={share * vdd:.6g} {edge}={occurrence}")
    return lines


def arc_lines(pin, output, vdd, input_rising, output_rising, tstop_vector, source, supply="Vvpwr"):
    """meas lines of a timing point, and the result fields they fill"""
    lines = [f"meas tran in50 when v({pin})={MIDDLE * vdd:.6g} cross=1"]
    lines += edge_lines(output, vdd, output_rising, "out")
    lines.append(f"meas tran qvdd integ i({supply}) from=0 to=$&{tstop_vector}")
    lines.append(f"meas tran qin integ i({source}) from=0 to=$&{tstop_vector}")
    lines.append(f"meas tran vend find v({output}) at=$&{tstop_vector}")
    return lines, ["in50", "out20", "out50", "out80", "qvdd", "qin", "vend"]


def through_lines(pin, output, vdd, input_rising, output_rising, tstop_vector, supply="Vvpwr"):
    """meas lines of a pass input driven by the stated driver: its own edge and the output's"""
    lines = edge_lines(pin, vdd, input_rising, "in", occurrence="1")
    lines += edge_lines(output, vdd, output_rising, "out")
    lines.append(f"meas tran qvdd integ i({supply}) from=0 to=$&{tstop_vector}")
    lines.append(f"meas tran vend find v({output}) at=$&{tstop_vector}")
    return lines, ["in20", "in50", "in80", "out20", "out50", "out80", "qvdd", "vend"]


def cap_lines(pin, vdd, rising, tstop_vector, source):
    """meas lines of the charge into a pin up to its 50% point and over the whole swing"""
    lines = [
        f"meas tran in50 when v({pin})={MIDDLE * vdd:.6g} {_edge(rising)}=1",
        f"meas tran qhalf integ i({source}) from=0 to=in50",
        f"meas tran qfull integ i({source}) from=0 to=$&{tstop_vector}",
    ]
    return lines, ["in50", "qhalf", "qfull"]


@dataclass
class Edge:
    delay: float
    slew: float
    settled: float


def timing(values, vdd, output_rising):
    """Delay and 20% to 80% slew of one point, in seconds"""
    try:
        in50, out20, out50, out80, vend = (values[key] for key in ("in50", "out20", "out50", "out80", "vend"))
    except KeyError as missing:
        raise MeasureError(f"no {missing.args[0]} in the result") from None
    target = vdd if output_rising else 0.0
    if abs(vend - target) > 0.1 * vdd:
        raise MeasureError(f"output ends at {vend:.3f} V, not within 10% of {target:.2f} V")
    slew = out80 - out20 if output_rising else out20 - out80
    if slew <= 0:
        raise MeasureError(f"the 20% and 80% crossings are out of order for a {_edge(output_rising)} edge")
    first, last = (out20, out80) if output_rising else (out80, out20)
    if not first <= out50 <= last:
        raise MeasureError("the 50% crossing lies outside the 20% to 80% interval")
    return Edge(delay=out50 - in50, slew=slew, settled=vend)


def energy(values, vdd, load, charges_load, leakage_before, leakage_after, tstop):
    """Energy drawn from VPWR on one edge, less leakage and the load's C V^2 when VPWR charges it (J)"""
    drawn = -values["qvdd"] * vdd
    switch = values["out50"]
    leak = leakage_before * switch + leakage_after * (tstop - switch)
    load_energy = load * vdd * vdd if charges_load else 0.0
    return drawn - leak - load_energy


def input_slew(values, rising):
    """20% to 80% time of a driven input (s)"""
    slew = values["in80"] - values["in20"] if rising else values["in20"] - values["in80"]
    if slew <= 0:
        raise MeasureError(f"the input's 20% and 80% crossings are out of order for a {_edge(rising)} edge")
    return slew


def interpolate(samples, x):
    """Value at x from (x, value) samples, linear between them and beyond the ends"""
    ordered = sorted(samples)
    if len(ordered) < 2:
        raise MeasureError("interpolation needs two samples")
    for (x0, _), (x1, _) in zip(ordered, ordered[1:]):
        if x1 <= x0:
            raise MeasureError(f"two samples share the input slew {x0:.4g}")
    if x <= ordered[0][0]:
        (x0, y0), (x1, y1) = ordered[0], ordered[1]
    elif x >= ordered[-1][0]:
        (x0, y0), (x1, y1) = ordered[-2], ordered[-1]
    else:
        for (x0, y0), (x1, y1) in zip(ordered, ordered[1:]):
            if x0 <= x <= x1:
                break
    return y0 + (y1 - y0) * (x - x0) / (x1 - x0)


def pin_capacitance(values, vdd):
    """Charge into a pin up to its 50% point over half the swing, and over the full swing (F)"""
    half = abs(values["qhalf"]) / (0.5 * vdd)
    full = abs(values["qfull"]) / vdd
    if full <= 0:
        raise MeasureError("no charge flowed into the pin")
    return half, full
