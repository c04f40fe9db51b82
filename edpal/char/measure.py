"""Measurements of one characterisation point"""

from dataclasses import dataclass

LOWER, MIDDLE, UPPER = 0.2, 0.5, 0.8


class MeasureError(Exception):
    pass


def _edge(rising):
    return "rise" if rising else "fall"


def edge_lines(node, vdd, rising, prefix, occurrence="last", reduced=False):
    """meas lines for the 20%, 50% and 80% crossings of one edge of a node (no 20% on a reduced swing)"""
    edge = _edge(rising)
    lines = []
    points = (("50", MIDDLE), ("80", UPPER)) if reduced else (("20", LOWER), ("50", MIDDLE), ("80", UPPER))
    for name, share in points:
        lines.append(f"meas tran {prefix}{name} when v({node})={share * vdd:.6g} {edge}={occurrence}")
    return lines


def settle_lines(output, settle_ns, edge_end="tedge"):
    """meas lines of an output's level its settle time after the input edge ends"""
    if settle_ns is None:
        raise MeasureError("a reduced swing or stated levels need a settle time")
    return [f"let tset = {edge_end} + {settle_ns:.6g}e-9", f"meas tran vset find v({output}) at=$&tset"]


def arc_lines(pin, output, vdd, input_rising, output_rising, tstop_vector, source, supply="Vvpwr", reduced=False,
              settle_ns=None, stated=False):
    """meas lines of a timing point, and the result fields they fill

    A reduced swing, or an output that states its levels, is also read at its
    settle time (vset).
    """
    lines = [f"meas tran in50 when v({pin})={MIDDLE * vdd:.6g} cross=1"]
    lines += edge_lines(output, vdd, output_rising, "out", reduced=reduced)
    lines.append(f"meas tran qvdd integ i({supply}) from=0 to=$&{tstop_vector}")
    lines.append(f"meas tran qin integ i({source}) from=0 to=$&{tstop_vector}")
    lines.append(f"meas tran vend find v({output}) at=$&{tstop_vector}")
    outputs = ["out50", "out80"] if reduced else ["out20", "out50", "out80"]
    fields = ["in50"] + outputs + ["qvdd", "qin", "vend"]
    if reduced or stated:
        lines += settle_lines(output, settle_ns)
        fields.append("vset")
    return lines, fields


def through_lines(pin, output, vdd, input_rising, output_rising, tstop_vector, supply="Vvpwr", reduced=False,
                  settle_ns=None):
    """meas lines of a pass input driven by the stated driver: its own edge and the output's

    The driven input can ring back across a threshold as the pass device opens, so
    each of its crossings is the last one, and its final level shows that it settled.
    """
    lines = edge_lines(pin, vdd, input_rising, "in")
    lines += edge_lines(output, vdd, output_rising, "out", reduced=reduced)
    lines.append(f"meas tran qvdd integ i({supply}) from=0 to=$&{tstop_vector}")
    lines.append(f"meas tran vend find v({output}) at=$&{tstop_vector}")
    lines.append(f"meas tran vinend find v({pin}) at=$&{tstop_vector}")
    outputs = ["out50", "out80"] if reduced else ["out20", "out50", "out80"]
    fields = ["in20", "in50", "in80"] + outputs + ["qvdd", "vend", "vinend"]
    if reduced:
        lines += settle_lines(output, settle_ns, "in80")
        fields.append("vset")
    return lines, fields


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


def timing(values, vdd, output_rising, highest_low=None, stated=False):
    """Delay and 20% to 80% slew of one point, in seconds

    A falling edge with a stated highest low stops short of the rails. It has no
    20% point, so its slew is that of the straight ramp through its 80% and 50%
    points (twice their interval). The settled level of such an edge, or of any
    edge of an output that states its levels, is the level at the settle time.
    It is returned as it is, and the caller cuts the load limit where it misses.
    """
    reduced = highest_low is not None and not output_rising
    keys = ("in50", "out50", "out80", "vend") if reduced else ("in50", "out20", "out50", "out80", "vend")
    if reduced or stated:
        keys += ("vset",)
    try:
        found = {key: values[key] for key in keys}
    except KeyError as missing:
        raise MeasureError(f"no {missing.args[0]} in the result") from None
    in50, out50, out80, vend = found["in50"], found["out50"], found["out80"], found["vend"]
    if reduced:
        if out50 <= out80:
            raise MeasureError("the 80% and 50% crossings are out of order for a fall edge")
        return Edge(delay=out50 - in50, slew=2 * (out50 - out80), settled=found["vset"])
    out20 = found["out20"]
    target = vdd if output_rising else 0.0
    if abs(vend - target) > 0.1 * vdd:
        raise MeasureError(f"output ends at {vend:.3f} V, not within 10% of {target:.2f} V")
    slew = out80 - out20 if output_rising else out20 - out80
    if slew <= 0:
        raise MeasureError(f"the 20% and 80% crossings are out of order for a {_edge(output_rising)} edge")
    first, last = (out20, out80) if output_rising else (out80, out20)
    if not first <= out50 <= last:
        raise MeasureError("the 50% crossing lies outside the 20% to 80% interval")
    return Edge(delay=out50 - in50, slew=slew, settled=found["vset"] if stated else vend)


def energy(values, vdd, load, charges_load, leakage_before, leakage_after, tstop):
    """Energy drawn from VPWR on one edge, less leakage and the load's C V^2 when VPWR charges it (J)"""
    drawn = -values["qvdd"] * vdd
    switch = values["out50"]
    leak = leakage_before * switch + leakage_after * (tstop - switch)
    load_energy = load * vdd * vdd if charges_load else 0.0
    return drawn - leak - load_energy


def input_slew(values, vdd, rising):
    """20% to 80% time of a driven input (s), once it has settled within 10% of its rail"""
    target = vdd if rising else 0.0
    try:
        in20, in80, final = values["in20"], values["in80"], values["vinend"]
    except KeyError as missing:
        raise MeasureError(f"no {missing.args[0]} in the result") from None
    if abs(final - target) > 0.1 * vdd:
        raise MeasureError(f"the driven input ends at {final:.3f} V, not within 10% of {target:.2f} V")
    slew = in80 - in20 if rising else in20 - in80
    if slew <= 0:
        raise MeasureError(f"the input's 20% and 80% crossings are out of order for a {_edge(rising)} edge")
    return slew


def pin_capacitance(values, vdd):
    """Charge into a pin up to its 50% point over half the swing, and over the full swing (F)"""
    half = abs(values["qhalf"]) / (0.5 * vdd)
    full = abs(values["qfull"]) / vdd
    if full <= 0:
        raise MeasureError("no charge flowed into the pin")
    return half, full
