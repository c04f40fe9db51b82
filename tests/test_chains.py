"""Chain bench"""

import math
import re
from pathlib import Path

import pytest

from edpal.char import chains
from edpal.char.chains import GOAL_ERROR, Case, ChainError, Ring, Stage

CASES = Path(__file__).parent / "cases" / "chains"
VDD = 1.8
CORNER = "tt_025C_1v80"
START, END = "c2_s0/A1", "c3_s0/A1"


# rings

@pytest.mark.parametrize("entry", chains.RINGS, ids=lambda entry: entry.name)
def test_every_ring_inverts_an_odd_number_of_times(entry):
    print(f"chains: ring {entry.name}, {len(entry.stages)} stages, {entry.inversions()} inversions")
    assert chains.check_ring(entry) is entry
    assert entry.inversions() % 2 == 1


def test_one_more_inverter_latches():
    entry = chains.ring("inv_1")
    longer = Ring("inv_1_even", entry.stages + (chains.INV,))
    assert longer.inversions() == entry.inversions() + 1
    with pytest.raises(ChainError, match="even count"):
        chains.check_ring(longer)


@pytest.mark.parametrize("stages", [
    chains.ring("inv_1").stages[1:] + chains.ring("inv_1").stages[:1],
    (chains.TGMUX,) + (chains.INV,) * 9,
    (),
], ids=["inverter first", "mux on VPWR first", "no stages"])
def test_ring_must_start_at_the_enabling_mux(stages):
    with pytest.raises(ChainError, match="first stage"):
        chains.check_ring(Ring("unenabled", stages))


@pytest.mark.parametrize("stage", [
    Stage("edpal_tgmux2_1", "A0", "X", (("A1", "VGND"), ("S", "VPWR"))),
    Stage("edpal_nand2_1", "A", "Y", (("B", "VPWR"),)),
], ids=["unknown pin", "unknown cell"])
def test_stage_without_a_sense_is_refused(stage):
    entry = Ring("unsensed", (chains.ENABLE,) + (chains.INV,) * 8 + (stage,))
    with pytest.raises(ChainError, match="no sense"):
        chains.check_ring(entry)


def test_unknown_ring_name_is_refused():
    with pytest.raises(ChainError, match="no ring"):
        chains.ring("inv_2")


# period

def _cycles(lengths, start_ns, high=VDD, edge_ns=0.1):
    points = []
    for length in lengths:
        points += [(start_ns, 0.0), (start_ns + edge_ns, high),
                   (start_ns + length / 2, high), (start_ns + length / 2 + edge_ns, 0.0)]
        start_ns += length
    return points


def _wave(points):
    rows = [(0.0, 0.0), *points]
    rows.append((rows[-1][0] + 1.0, rows[-1][1]))
    return [time * 1e-9 for time, _ in rows], [value for _, value in rows]


def _sine(period_ns, rises, start_ns, step_ns=0.001):
    times, values = [], []
    stop_ns = start_ns + rises * period_ns
    for index in range(round((stop_ns + 1.0) / step_ns) + 1):
        time = index * step_ns
        phase = (time - start_ns) / period_ns if start_ns <= time <= stop_ns else 0.0
        times.append(time * 1e-9)
        values.append(0.5 * VDD * (1 - math.cos(2 * math.pi * phase)))
    return times, values


@pytest.mark.parametrize("shape", ["trapezoid", "sine"])
def test_period_of_a_running_ring(shape):
    if shape == "sine":
        times, values = _sine(1.25, 8, 0.3)
    else:
        times, values = _wave(_cycles([1.25] * 8, 0.3))
    found = chains.period(times, values, VDD, chains.EN_AT_NS)
    print(f"chains: {shape} gives {found.cycles} cycles of {found.period_ns!r} ns")
    assert found.cycles == chains.CYCLES
    assert found.period_ns == pytest.approx(1.25, abs=1e-6)


def test_period_ignores_start_up_and_later_cycles():
    times, values = _wave(_cycles([0.8, 0.9] + [1.25] * 6 + [2.0] * 4, 0.3))
    found = chains.period(times, values, VDD, chains.EN_AT_NS)
    assert found.cycles == chains.CYCLES
    assert found.period_ns == pytest.approx(1.25, abs=1e-6)


@pytest.mark.parametrize("rises, cycles, period_ns", [(8, 5, 1.25), (7, 4, None)],
                         ids=["enough rises", "one rise short"])
def test_period_needs_every_counted_cycle(rises, cycles, period_ns):
    times, values = _wave(_cycles([1.25] * rises, 0.3))
    found = chains.period(times, values, VDD, chains.EN_AT_NS)
    print(f"chains: {rises} rises give {found.cycles} cycles, period {found.period_ns!r}")
    assert found.cycles == cycles
    if period_ns is None:
        assert found.period_ns is None
    else:
        assert found.period_ns == pytest.approx(period_ns, abs=1e-6)


@pytest.mark.parametrize("times, values", [
    ([0.0, 5e-9, 10e-9], [0.0, 0.0, 0.0]),
    ([0.0, 5e-9, 10e-9], [0.9 * VDD] * 3),
    ([0.0, 5e-9, 10e-9], [0.5 * VDD] * 3),
    _wave([(0.3, 0.0), (0.4, 0.9 * VDD), (10.0, 0.9 * VDD)]),
], ids=["low", "stuck at 0.9 vdd", "stuck at half supply", "one edge then held"])
def test_stalled_node_counts_no_cycles(times, values):
    found = chains.period(times, values, VDD, chains.EN_AT_NS)
    assert found.cycles == 0
    assert found.period_ns is None


@pytest.mark.parametrize("high, cycles", [(0.5 * VDD, 5), (0.5 * VDD - 1e-6, 0)],
                         ids=["peaks at half supply", "peaks a microvolt below"])
def test_peaks_must_reach_half_supply(high, cycles):
    times, values = _wave(_cycles([1.25] * 8, 0.3, high=high))
    assert chains.period(times, values, VDD, chains.EN_AT_NS).cycles == cycles


@pytest.mark.parametrize("after, cycles", [(8, 5), (7, 4)], ids=["enough after", "one short after"])
def test_crossings_before_en_are_not_counted(after, cycles):
    times, values = _wave(_cycles([0.5] * 3, 0.3) + _cycles([1.25] * after, 2.0))
    found = chains.period(times, values, VDD, 1.9)
    assert found.cycles == cycles
    if cycles == chains.CYCLES:
        assert found.period_ns == pytest.approx(1.25, abs=1e-6)


def test_crossing_just_before_en_is_not_counted():
    # place one rise 0.5 ps before EN, inside a step that ends 1 ps after it
    en = chains.EN_AT_NS
    early = [(en - 0.002, 0.0), (en + 0.001, VDD), (en + 0.3, VDD), (en + 0.4, 0.0)]
    times, values = _wave(early + _cycles([1.25] * 7, 1.0))
    print(f"chains: rises at {[round(t * 1e9, 4) for t in chains.rising_crossings(times, values, 0.5 * VDD)]} ns")
    found = chains.period(times, values, VDD, en)
    assert found.cycles == 4
    assert found.period_ns is None


# waveforms

def test_read_wave_takes_the_named_columns():
    wave = chains.read_wave(CASES / "wave_good.txt", ["v(n1)"])
    assert wave["time"] == pytest.approx([0.0, 1e-10, 2e-10, 3e-10, 4e-10])
    assert wave["v(n1)"] == pytest.approx([1.8, 1.8, 1.35, 0.45, 0.0])
    wave = chains.read_wave(CASES / "wave_good.txt", ["v(n0)"])
    assert wave["v(n0)"] == pytest.approx([0.0, 0.0, 0.45, 1.35, 1.8])


@pytest.mark.parametrize("name, message", [
    ("wave_missing.txt", "no waveform"),
    ("wave_empty.txt", "empty"),
    ("wave_no_time.txt", "not time"),
    ("wave_no_n0.txt", r"no column v\(n0\)"),
    ("wave_short_row.txt", ":3: 2 fields, expected 3"),
    ("wave_not_number.txt", ":3: a field is not a number"),
    ("wave_header_only.txt", "fewer than two points"),
])
def test_garbled_wave_is_refused(name, message):
    with pytest.raises(ChainError, match=message):
        chains.read_wave(CASES / name, ["v(n0)"])


# OpenSTA loop reports

def _report(edge, begin, end, pin=START, start_edge=None):
    first, last = ("^", "v") if edge == "rise" else ("v", "^")
    return "\n".join([
        f"chain: {edge} from {pin}",
        "Startpoint: in (input port clocked by virtual)",
        "Endpoint: out (output port clocked by virtual)",
        "Path Group: virtual",
        "Path Type: max",
        "",
        "     Delay       Time   Description",
        "---------------------------------------------------------------",
        "   0.00000    0.00000   clock virtual (rise edge)",
        "   0.00000    0.00000   clock network delay (ideal)",
        f"   0.00000    0.00000 {last} input external delay",
        f"   0.00000    0.00000 {last} in (in)",
        f"   0.00000    0.00000 {last} c1_s0/A1 (edpal_tgmux2_1)",
        f"   0.00000 {begin:10.5f} {start_edge or first} {pin} (edpal_tgmux2_1)",
        f"   0.04000 {begin + 0.04:10.5f} {first} c2_s0/X (edpal_tgmux2_1)",
        f"{end - begin - 0.04:10.5f} {end:10.5f} {last} {END} (edpal_tgmux2_1)",
        f"   0.20000 {end + 0.2:10.5f} {first} out (out)",
        f"           {end + 0.2:10.5f}   data arrival time",
        "",
        "",
    ])


def _without(text, pin):
    return "\n".join(line for line in text.splitlines() if not line.rstrip().endswith(f"{pin} (edpal_tgmux2_1)"))


@pytest.mark.parametrize("rise, fall", [((0.53523, 1.78901), (0.41002, 1.42518)),
                                        ((0.41002, 1.42518), (0.53523, 1.78901))],
                         ids=["rise larger", "fall larger"])
def test_read_loop_takes_end_less_start(rise, fall):
    text = _report("rise", *rise) + _report("fall", *fall)
    loops = chains.read_loop(text, START, END)
    print(f"chains: loops {loops}")
    assert loops["rise"] == pytest.approx(rise[1] - rise[0], abs=1e-9)
    assert loops["fall"] == pytest.approx(fall[1] - fall[0], abs=1e-9)


def test_read_loop_takes_a_loop_of_one_step():
    loops = chains.read_loop(_report("rise", 0.5, 0.50001) + _report("fall", 0.5, 0.50001), START, END)
    assert loops["rise"] == pytest.approx(1e-5, abs=1e-9)


GOOD_RISE = _report("rise", 0.53523, 1.78901)
GOOD_FALL = _report("fall", 0.41002, 1.42518)
SECOND_PATH = GOOD_RISE.split("\n", 1)[1]


@pytest.mark.parametrize("text, message", [
    (GOOD_RISE, "does not hold a rise and a fall"),
    (GOOD_FALL + GOOD_RISE, "does not hold a rise and a fall"),
    (GOOD_RISE + f"chain: fall from {START}\nNo paths found.\n", "no path"),
    (GOOD_RISE + SECOND_PATH + GOOD_FALL, "2 paths in the rise report"),
    (GOOD_RISE + _without(GOOD_FALL, END), f"no row for {END} in the fall report"),
    (_report("rise", 0.53523, 1.78901, start_edge="v") + GOOD_FALL, "is not a rise"),
    (GOOD_RISE + _report("fall", 0.41002, 0.41002), "not positive"),
    (GOOD_RISE + _report("fall", 0.41002, 0.31002), "not positive"),
    (_report("rise", 0.53523, 1.78901, pin="c2_s0/A0") + GOOD_FALL, "report from c2_s0/A0"),
], ids=["no fall report", "fall first", "no paths found", "two startpoints", "no end row",
        "start edge wrong", "zero loop", "negative loop", "wrong start pin"])
def test_garbled_loop_report_is_refused(text, message):
    with pytest.raises(ChainError, match=message):
        chains.read_loop(text, START, END)


# error and verdict

def _case(error, ring="tgmux2_1", load=3.0):
    period = None if error is None else 1.0 + error
    return Case(ring, CORNER, load, 0 if error is None else chains.CYCLES, period, 0.6, 0.4)


@pytest.mark.parametrize("rise, fall", [(0.7, 0.5), (0.5, 0.7)])
def test_error_is_period_over_the_loop_sum_less_one(rise, fall):
    assert chains.error(1.32, {"rise": rise, "fall": fall}) == pytest.approx(0.1)
    assert chains.error(1.08, {"rise": rise, "fall": fall}) == pytest.approx(-0.1)


@pytest.mark.parametrize("period_ns, loops", [
    (0.0, {"rise": 0.6, "fall": 0.4}),
    (-1.0, {"rise": 0.6, "fall": 0.4}),
    (1.0, {"rise": 0.0, "fall": 0.0}),
], ids=["zero period", "negative period", "zero loop sum"])
def test_error_needs_positive_figures(period_ns, loops):
    with pytest.raises(ChainError, match="must be positive"):
        chains.error(period_ns, loops)


@pytest.mark.parametrize("period_ns, verdict", [
    (1.100001, "short"), (1.1, "pass"), (0.9, "pass"), (0.899999, "long"),
])
def test_verdict_at_the_bar(period_ns, verdict):
    case = Case("inv_1", CORNER, 0.0, chains.CYCLES, period_ns, 0.6, 0.4)
    print(f"chains: error {case.error!r} reads {case.verdict()}")
    assert case.verdict() == verdict


@pytest.mark.parametrize("period_ns, verdict", [
    (1.050001, "short"), (1.05, "pass"), (0.95, "pass"), (0.949999, "long"),
])
def test_verdict_at_the_goal(period_ns, verdict):
    case = Case("inv_1", CORNER, 0.0, chains.CYCLES, period_ns, 0.6, 0.4)
    assert case.verdict(GOAL_ERROR) == verdict
    assert case.verdict() == "pass"


def test_stalled_case_has_no_error():
    case = _case(None)
    assert case.error is None
    assert case.verdict() == "stalled"
    assert case.verdict(GOAL_ERROR) == "stalled"
    assert case.label == "3 fF stalled"


@pytest.mark.parametrize("error, label", [(0.12, "3 fF +12.0%"), (-0.12, "3 fF -12.0%")])
def test_label_gives_load_and_signed_error(error, label):
    assert _case(error).label == label


# derived limits

TG = "edpal_tgmux2_1/X"
GDIF = "edpal_gdif1_1/Y"
LOADS_PF = (0.0021, 0.0031, 0.0051, 0.0081)


def _points(errors, output=TG, ring="tgmux2_1"):
    return [(output, load, _case(error, ring, load_ff))
            for load, load_ff, error in zip(LOADS_PF, chains.LOADS_FF, errors)]


@pytest.mark.parametrize("errors, limit", [
    ([0.0, 0.02, 0.04, 0.09], 3),
    ([0.0, 0.12, 0.0, 0.0], 0),
    ([0.0, 0.0, 0.100001, 0.0], 1),
    ([-0.3, -0.3, -0.3, -0.3], 3),
    ([0.07, 0.08, 0.1, -0.12], 3),
    ([0.0, 0.0, None, 0.0], 1),
    ([0.12, 0.0, 0.0, 0.0], None),
], ids=["all pass", "short at second", "just past the bar", "long never cuts", "goal misses never cut",
        "stalled cuts", "short at lightest"])
def test_limit_stops_below_the_first_cutting_load(errors, limit):
    points = _points(errors)
    found, cut = chains.derive_limits(points)[TG]
    print(f"chains: errors {errors} give limit {found}, cut {None if cut is None else cut[0]}")
    assert found == (None if limit is None else LOADS_PF[limit])
    cutting = [index for index, error in enumerate(errors) if error is None or error > 0.1]
    if cutting:
        assert cut == (LOADS_PF[cutting[0]], points[cutting[0]][2])
    else:
        assert cut is None


@pytest.mark.parametrize("errors, limit", [([0.0, 0.12], 0.0021), ([0.0, 0.0], 0.0081)])
def test_limit_ignores_the_order_of_its_points(errors, limit):
    points = [(TG, 0.0021, _case(errors[0])), (TG, 0.0081, _case(errors[1]))]
    assert chains.derive_limits(points)[TG][0] == limit
    assert chains.derive_limits(points[::-1])[TG][0] == limit


def test_short_case_of_one_ring_cuts_a_load_shared_with_another():
    points = _points([0.0] * 4) + _points([0.0, 0.12, 0.0, 0.0], ring="npmux2_1")
    assert chains.derive_limits(points)[TG][0] == LOADS_PF[0]
    assert chains.derive_limits(points[::-1])[TG][0] == LOADS_PF[0]


@pytest.mark.parametrize("order", [1, -1])
def test_loads_within_one_step_are_one_load(order):
    passing = (TG, 5.1672e-3, _case(-0.017, ring="gdif1_1_a"))
    failing = (TG, 5.1690e-3, _case(0.14))
    lighter = (TG, 3.1692e-3, _case(0.068))
    points = [lighter, passing, failing][::order]
    limit, cut = chains.derive_limits(points)[TG]
    print(f"limit {limit * 1e3:.4f} fF, cut at {cut[0] * 1e3:.4f} fF", flush=True)
    assert limit == pytest.approx(3.1692e-3)
    assert cut[0] == pytest.approx(5.1690e-3)


def test_loads_one_step_apart_are_two_loads():
    points = [(TG, 5.1600e-3, _case(-0.017, ring="gdif1_1_a")), (TG, 5.1800e-3, _case(0.14))]
    assert chains.derive_limits(points)[TG][0] == pytest.approx(5.16e-3)


def test_limits_of_two_outputs_are_kept_apart():
    points = _points([0.0, 0.12, 0.0, 0.0]) + _points([0.0] * 4, output=GDIF, ring="gdif1_1_a")
    limits = chains.derive_limits(points)
    assert limits[TG][0] == LOADS_PF[0]
    assert limits[GDIF] == (LOADS_PF[3], None)


# judging against written limits and pending rows

KEY = f"tgmux2_1/{CORNER}"
HELD_KEY = f"gdif1_1_a_held/{CORNER}"
WRITTEN = {(CORNER, TG): 0.005, (CORNER, GDIF): 0.004}
LOADS = {
    ("tgmux2_1", CORNER, 3.0): [(TG, 0.0045)],
    ("tgmux2_1", CORNER, 6.0): [(TG, 0.0075)],
    ("gdif1_1_a_held", CORNER, 3.0): [(GDIF, 0.0035)],
}


def _judge(cases, rows, loads=LOADS, listed=frozenset({"gdif1_1_a_held"})):
    problems = chains.judge(cases, loads, WRITTEN, set(listed), rows)
    for problem in problems:
        print(f"chains: {problem}")
    return problems


@pytest.mark.parametrize("error", [0.12, -0.12, None], ids=["short", "long", "stalled"])
def test_case_past_the_bar_within_its_limits_must_be_listed(error):
    case = _case(error)
    problems = _judge([case], {})
    assert len(problems) == 1
    assert f"chain:{KEY}" in problems[0] and case.label in problems[0] and "not listed" in problems[0]


@pytest.mark.parametrize("error", [0.12, -0.12, None], ids=["short", "long", "stalled"])
def test_listed_reason_with_the_figure_passes(error):
    case = _case(error)
    assert _judge([case], {KEY: f"OpenSTA misses the ring period ({case.label} at tt)"}) == []


def test_listed_reason_without_the_figure_is_a_problem():
    case = _case(0.12)
    problems = _judge([case], {KEY: "OpenSTA misses the ring period (3 fF +11.0%, 6 fF +14.0%)"})
    assert len(problems) == 1
    assert "3 fF +12.0%" in problems[0]


def test_case_past_its_written_limit_needs_only_a_row():
    case = _case(0.12, load=6.0)
    problems = _judge([case], {})
    assert len(problems) == 1 and "goal only" in problems[0]
    assert _judge([case], {KEY: "OpenSTA misses the ring period beyond the written limit"}) == []


def test_case_of_a_listed_ring_never_needs_the_figure():
    case = _case(0.12, ring="gdif1_1_a_held")
    assert len(_judge([case], {})) == 1
    assert _judge([case], {HELD_KEY: "held B reads slow in OpenSTA"}) == []


@pytest.mark.parametrize("error, listed, count", [
    (0.04, True, 1), (0.04, False, 0), (0.07, True, 0), (0.07, False, 1), (-0.07, False, 1),
], ids=["meets goal, listed", "meets goal, unlisted", "misses goal, listed", "misses goal, unlisted",
        "long past goal, unlisted"])
def test_row_stands_only_while_a_case_misses_the_goal(error, listed, count):
    problems = _judge([_case(error)], {KEY: "OpenSTA misses the goal"} if listed else {})
    assert len(problems) == count
    if listed and count:
        assert "every case meets the goal" in problems[0]


@pytest.mark.parametrize("value, count", [(0.005 + 1e-9, 0), (0.005, 1), (0.005 - 1e-9, 1)],
                         ids=["just beyond", "at the limit", "just within"])
def test_load_at_the_written_limit_is_within_it(value, count):
    loads = {("tgmux2_1", CORNER, 3.0): [(TG, value)]}
    assert len(_judge([_case(0.12)], {KEY: "OpenSTA misses the ring period"}, loads)) == count


@pytest.mark.parametrize("outputs", [
    [(TG, 0.0045), (GDIF, 0.0041)],
    [(GDIF, 0.0041), (TG, 0.0045)],
], ids=["beyond last", "beyond first"])
def test_one_output_beyond_its_limit_puts_the_case_beyond(outputs):
    loads = {("tgmux2_1", CORNER, 3.0): outputs}
    assert _judge([_case(0.12)], {KEY: "OpenSTA misses the ring period"}, loads) == []


def test_row_of_a_ring_not_run_is_left_alone():
    rows = {KEY: "OpenSTA misses the goal", "inv_1/ss_100C_1v60": "goal: 0 fF -6.0%"}
    problems = _judge([_case(0.06)], rows)
    print(f"chains: {problems}", flush=True)
    assert problems == []


@pytest.mark.parametrize("key", ["buf_9/tt_025C_1v80", "inv_1/tt_100C_1v80"])
def test_row_of_no_ring_or_corner_is_refused(key):
    problems = _judge([_case(0.06)], {KEY: "OpenSTA misses the goal", key: "goal"})
    assert len(problems) == 1 and "names no ring and corner" in problems[0]


# committed limits

def test_read_limits_takes_loads_and_nulls():
    limits = chains.read_limits(CASES / "limits_good.yaml")
    assert limits == {
        (CORNER, TG): 4.5, (CORNER, GDIF): None,
        ("ss_100C_1v60", TG): 3, ("ss_100C_1v60", GDIF): 2.125,
    }


@pytest.mark.parametrize("name, message", [
    ("limits_missing.yaml", "no load limits"),
    ("limits_empty.yaml", "not a map of corners"),
    ("limits_list.yaml", "not a map of corners"),
    ("limits_corner_list.yaml", "not a map of outputs"),
    ("limits_negative.yaml", "not a load"),
    ("limits_zero.yaml", "not a load"),
    ("limits_boolean.yaml", "not a load"),
    ("limits_string.yaml", "not a load"),
    ("limits_nan.yaml", "not a load"),
    ("limits_infinite.yaml", "not a load"),
    ("limits_unparsable.yaml", "limits_unparsable.yaml"),
])
def test_garbled_limits_are_refused(name, message):
    with pytest.raises(ChainError, match=message):
        chains.read_limits(CASES / name)


def test_limits_text_reads_back(tmp_path):
    derived = {(CORNER, TG): 4.5, (CORNER, GDIF): None, ("ss_100C_1v60", TG): 2.12344, ("ss_100C_1v60", GDIF): 3.0}
    path = tmp_path / "load_limits.yaml"
    path.write_text(chains.limits_text(derived))
    print(path.read_text())
    assert chains.read_limits(path) == {
        (CORNER, TG): 4.5, (CORNER, GDIF): None, ("ss_100C_1v60", TG): 2.1234, ("ss_100C_1v60", GDIF): 3.0,
    }


# unrolled copies for OpenSTA

INSTANCE = re.compile(r"^  (\w+) (c\d+_[sh]\d+) \((.*)\);$")
CONNECTION = re.compile(r"\.(\w+)\((\w+)\)")
DISABLE = re.compile(r"^set_disable_timing -from (\w+) -to (\w+) \[get_cells \{(.*)\}\]$")
LEVELS = {"VPWR": "hi", "VGND": "lo", "EN": "en"}


def _instances(text):
    found = {}
    for line in text.splitlines():
        match = INSTANCE.match(line)
        if match:
            found[match.group(2)] = (match.group(1), dict(CONNECTION.findall(match.group(3))))
    return found


def _stage_names(entry):
    names = [(f"c{copy}_s{index}", stage) for copy in range(1, chains.COPIES + 1)
             for index, stage in enumerate(entry.stages)]
    return names + [("c5_s0", entry.stages[0])]


@pytest.mark.parametrize("entry", chains.RINGS, ids=lambda entry: entry.name)
def test_unrolled_verilog_holds_four_copies_and_a_load_stage(entry):
    text = chains.unrolled_verilog(entry)
    instances = _instances(text)
    count = len(entry.stages)

    # check the stage instances and the nets that chain them
    stages = {name for name in instances if "_s" in name}
    assert stages == {name for name, _ in _stage_names(entry)}
    for copy in range(1, chains.COPIES + 1):
        for index, stage in enumerate(entry.stages):
            cell, pins = instances[f"c{copy}_s{index}"]
            assert cell == stage.cell
            assert pins[stage.pin] == f"c{copy}_n{index}"
            assert pins[stage.output] == (f"c{copy + 1}_n0" if index == count - 1 else f"c{copy}_n{index + 1}")
    assert instances["c5_s0"][1][entry.stages[0].pin] == "c5_n0"
    assert "  assign c1_n0 = in;" in text.splitlines()
    assert "  assign out = c5_n0;" in text.splitlines()

    # check the tied pins, a held pin through its own inverter on lo
    held = 0
    for name, stage in _stage_names(entry):
        pins = instances[name][1]
        for pin, level in stage.ties:
            if level == "HELD":
                inverter = instances[name.replace("_s", "_h")]
                assert inverter == ("edpal_inv_1", {"A": "lo", "Y": pins[pin]})
                held += 1
            else:
                assert pins[pin] == LEVELS[level]
    assert len(instances) == len(stages) + held
    print(f"chains: ring {entry.name} unrolls to {len(stages)} stages and {held} held inverters")


def _disabled(lines):
    found = []
    for line in lines:
        match = DISABLE.match(line)
        if match:
            found += [(cell, match.group(1), match.group(2)) for cell in match.group(3).split()]
    return found


@pytest.mark.parametrize("entry", chains.RINGS, ids=lambda entry: entry.name)
def test_sta_script_loads_every_net_and_disables_every_tie(entry):
    lines = chains.sta_script(entry, "edpal__tt_025C_1v80.lib", 3.0).splitlines()
    instances = _instances(chains.unrolled_verilog(entry))

    # check the load on every stage input
    loads = [re.fullmatch(r"set_load (\S+) \[get_nets \{(.*)\}\]", line) for line in lines if line.startswith("set_load")]
    assert len(loads) == 1
    assert float(loads[0].group(1)) == pytest.approx(0.003)
    inputs = {instances[name][1][stage.pin] for name, stage in _stage_names(entry)}
    assert sorted(loads[0].group(2).split()) == sorted(inputs)

    # check the case analysis and the reports read_loop expects
    for line in ("set_case_analysis 1 [get_ports en]", "set_case_analysis 1 [get_ports hi]",
                 "set_case_analysis 0 [get_ports lo]", f'puts "chain: rise from {START}"',
                 f'puts "chain: fall from {START}"'):
        assert line in lines
    assert sum(f"-through [get_pins {END}]" in line for line in lines) == 2

    # check one disabled arc for every tied pin
    expected = [(name, pin, stage.output) for name, stage in _stage_names(entry) for pin, _ in stage.ties]
    assert sorted(_disabled(lines)) == sorted(expected)


def test_gdif_ring_disables_b_in_the_same_order_every_time():
    entry = chains.ring("gdif1_1_a")
    rebuilt = Ring(entry.name, tuple(Stage(stage.cell, stage.pin, stage.output, stage.ties) for stage in entry.stages))
    scripts = [chains.sta_script(version, "edpal__tt_025C_1v80.lib", 0.0) for version in (entry, entry, rebuilt)]
    disables = [[line for line in script.splitlines() if line.startswith("set_disable_timing")] for script in scripts]
    assert disables[0] == disables[1] == disables[2]
    assert [line.split(" [")[0] for line in disables[0]] == [
        "set_disable_timing -from A0 -to X",
        "set_disable_timing -from S -to X",
        "set_disable_timing -from B -to Y",
    ]
    gdif = {cell for cell, pin, _ in _disabled(disables[0]) if pin == "B"}
    assert gdif == {f"c{copy}_s{index}" for copy in range(1, chains.COPIES + 1) for index in range(1, 9)}


def test_tied_arcs_can_be_left_to_case_analysis():
    entry = chains.ring("gdif1_1_a")
    kept = chains.sta_script(entry, "edpal.lib", 1.0, disable_tied=False)
    print(f"chains: {kept.count('set_disable_timing')} disable lines with the tied arcs kept", flush=True)
    assert "set_disable_timing" not in kept
    assert "set_case_analysis 1 [get_ports hi]" in kept
    assert chains.sta_script(entry, "edpal.lib", 1.0).count("set_disable_timing -from B -to Y") == 1
