"""Characterisation figures from result lines"""

import itertools

import pytest

from edpal import config
from edpal.char import deck, run

VDD = 1.8
CORNER = config.Corner("tt_025C_1v80", "tt", VDD, 25)
SLEWS = (0.01,)
LOADS = (0.001, 0.01)
STATED_LOW = 0.77
STATED_HIGH = 1.75


def _cell(levels=True):
    stated = {"levels": {"Y": [STATED_LOW, "vdd - 0.05"]}, "settle_ns": 2.0} if levels else {}
    return config.Cell(name="edpal_case_1", function={"Y": "A|(A&B)"}, inputs=["A", "B"], outputs=["Y"],
                       weak_from={"Y": ["A"]}, **stated)


def _plan(arcs=(), caps=(), cell=None, slews=SLEWS):
    cell = cell or _cell()
    plan = deck.Plan(cell=cell, corner=CORNER, slews=slews, loads=LOADS, arcs=list(arcs), caps=list(caps))
    plan.states = [dict(zip(cell.inputs, levels)) for levels in itertools.product((0, 1), repeat=2)]
    points = len(slews) * len(LOADS)
    plan.tstops = {"arc": [5.0] * points, "arc stated": [5.0] * points}
    return plan


def _point(delay_ns, slew_ns, rising, settled=None, level=None):
    """Result fields of one point with the given delay and 20% to 80% slew

    settled gives a reduced fall that stays at that level. A full swing reads
    level at its settle time, or its rail when level is None.
    """
    in50 = 1e-10
    out50 = in50 + delay_ns * 1e-9
    half = slew_ns * 1e-9 / 2
    values = {"in50": in50, "out50": out50, "qvdd": 0.0, "qin": 0.0}
    if settled is not None:
        return dict(values, out80=out50 - half, vend=settled, vset=settled)
    early, late = out50 - half, out50 + half
    out20, out80 = (early, late) if rising else (late, early)
    rail = VDD if rising else 0.0
    return dict(values, out20=out20, out80=out80, vend=rail, vset=rail if level is None else level)


def _results(plan, points):
    """Leakage of every state and the given points of each arc, keyed as the parser keys them"""
    results = {("leak", index, 0): {"power": 0.0} for index, _ in enumerate(plan.states)}
    for arc, rows in zip(plan.arcs, points):
        for point, values in enumerate(rows):
            results[("arc", arc.ident, point)] = values
    return results


# slowest side state of an arc

@pytest.mark.parametrize("order", [(0, 1), (1, 0)], ids=["B low first", "B high first"])
def test_slowest_side_state_wins_each_point(order):
    # B low is slower at the light load, B high at the heavy one
    delays = {0: (0.30, 0.50), 1: (0.20, 0.60)}
    slews = {0: (0.10, 0.40), 1: (0.15, 0.35)}
    plan = _plan(deck.Arc(ident, "A", "Y", {"B": side}, True, True) for ident, side in enumerate(order))
    points = [[_point(delay, slew, True) for delay, slew in zip(delays[side], slews[side])] for side in order]
    result = run.assemble(plan, _results(plan, points), VDD)
    timing = result.arcs[("A", "Y", "")]
    print(f"merged delays {timing.cell_rise.values}, slews {timing.rise_transition.values}")
    assert timing.cell_rise.values == [pytest.approx([0.30, 0.60])]
    assert timing.rise_transition.values == [pytest.approx([0.15, 0.40])]


# pin capacitance

@pytest.mark.parametrize("half, full", [(1.0e-15, 1.2e-15), (1.3e-15, 1.2e-15), (1.0e-15, 3.0e-15)],
                         ids=["full larger", "half larger", "full far larger"])
def test_written_pin_capacitance_is_the_full_swing_charge(half, full):
    cap = run.PinCap(rise_half=half, rise_full=full, fall_half=half, fall_full=full)
    assert cap.rise == pytest.approx(full, rel=1e-9)
    assert cap.fall == pytest.approx(full, rel=1e-9)


def test_rise_and_fall_take_their_own_charges():
    cap = run.PinCap(rise_half=1.0e-15, rise_full=1.4e-15, fall_half=1.2e-15, fall_full=1.0e-15)
    assert cap.rise == pytest.approx(1.4e-15)
    assert cap.fall == pytest.approx(1.0e-15)


def _cap_point(half_fF, full_fF):
    return {"in50": 1e-10, "qhalf": half_fF * 1e-15 * 0.5 * VDD, "qfull": -full_fF * 1e-15 * VDD}


@pytest.mark.parametrize("order", [(0, 1), (1, 0)], ids=["B low first", "B high first"])
def test_largest_charge_of_the_side_states_is_kept(order):
    # B low gives the larger half-swing charge, B high the larger full-swing one
    figures = {0: (1.2, 1.3), 1: (1.0, 1.8)}
    caps = [deck.CapRun(ident, "A", {"B": side}, True) for ident, side in enumerate(order)]
    plan = _plan(caps=caps)
    results = _results(plan, [])
    for run_, side in zip(caps, order):
        results[("cap", run_.ident, 0)] = _cap_point(*figures[side])
    cap = run.assemble(plan, results, VDD).caps["A"]
    print(f"A rise: half {cap.rise_half * 1e15:.3f} fF, full {cap.rise_full * 1e15:.3f} fF, "
          f"written {cap.rise * 1e15:.3f} fF")
    assert cap.rise_half == pytest.approx(1.2e-15)
    assert cap.rise_full == pytest.approx(1.8e-15)
    assert cap.rise == pytest.approx(1.8e-15)
    assert (cap.fall_half, cap.fall_full) == (0.0, 0.0)


# reduced swing level and load limit

def _reduced_arcs(count):
    return [deck.Arc(ident, "A", "Y", {"B": 1}, False, False, reduced=True) for ident in range(count)]


def _assemble_levels(rows):
    """Assembled result of reduced falls of A, each with its own settled levels at the two loads"""
    plan = _plan(_reduced_arcs(len(rows)))
    points = [[_point(0.3, 0.2, False, settled=level) for level in levels] for levels in rows]
    return plan, run.assemble(plan, _results(plan, points), VDD)


@pytest.mark.parametrize("rows", [[(0.60, 0.70), (0.65, 0.68)], [(0.65, 0.68), (0.60, 0.70)]],
                         ids=["higher first", "higher last"])
def test_highest_settled_level_of_each_load_is_kept(rows):
    _, result = _assemble_levels(rows)
    assert result.settled_low["Y"] == {0.001: pytest.approx(0.65), 0.01: pytest.approx(0.70)}
    assert result.settled_high == {}


@pytest.mark.parametrize("levels, limit", [
    ((0.70, 0.7699), 0.01),
    ((0.70, STATED_LOW), 0.01),
    ((0.70, 0.7701), 0.001),
    ((0.7701, 0.70), None),
    ((0.7701, 0.7701), None),
], ids=["just inside", "at the level", "just past", "light load misses", "both miss"])
def test_swing_limit_against_the_stated_low(levels, limit):
    _, result = _assemble_levels([levels])
    print(f"settled {levels} V against {STATED_LOW} V: limit {limit} pF")
    assert result.swing_limit == {"Y": limit}


@pytest.mark.parametrize("rows", [[(0.70, 0.7699), (0.70, 0.7701)], [(0.70, 0.7701), (0.70, 0.7699)]],
                         ids=["miss last", "miss first"])
def test_swing_limit_takes_the_worst_side_state(rows):
    _, result = _assemble_levels(rows)
    assert result.swing_limit == {"Y": 0.001}


def test_output_without_stated_levels_has_no_swing_limit():
    # the deck reads no settle level where no levels are stated
    arcs = [deck.Arc(0, "B", "Y", {"A": 0}, False, False), deck.Arc(1, "B", "Y", {"A": 0}, True, True)]
    plan = _plan(arcs, cell=_cell(levels=False))
    points = [[_point(0.3, 0.2, rising) for _ in LOADS] for rising in (False, True)]
    for row in points:
        for values in row:
            del values["vset"]
    result = run.assemble(plan, _results(plan, points), VDD)
    assert result.swing_limit == {}
    assert (result.settled_low, result.settled_high) == ({}, {})


@pytest.mark.parametrize("levels, limit", [((0.0, STATED_LOW), 0.01), ((0.0, 0.7701), 0.001)],
                         ids=["at the level", "just past"])
def test_full_swing_fall_of_a_stated_output_is_limited(levels, limit):
    plan = _plan([deck.Arc(0, "B", "Y", {"A": 0}, False, False)])
    points = [[_point(0.3, 0.2, False, level=level) for level in levels]]
    result = run.assemble(plan, _results(plan, points), VDD)
    print(f"full-swing fall settled {levels} V against {STATED_LOW} V: limit {result.swing_limit}")
    assert result.swing_limit == {"Y": limit}


def test_reduced_point_without_its_settle_level_names_it():
    plan = _plan(_reduced_arcs(1))
    points = [[_point(0.3, 0.2, False, settled=0.7) for _ in LOADS]]
    del points[0][1]["vset"]
    with pytest.raises(run.CharError, match="load 0.01 pF: no vset in the result"):
        run.assemble(plan, _results(plan, points), VDD)


@pytest.mark.parametrize("rising", [True, False], ids=["rise", "fall"])
def test_stated_point_without_its_settle_level_names_it(rising):
    plan = _plan([deck.Arc(0, "B", "Y", {"A": 0}, rising, rising)])
    points = [[_point(0.3, 0.2, rising) for _ in LOADS]]
    del points[0][1]["vset"]
    edge = "rise" if rising else "fall"
    with pytest.raises(run.CharError, match=rf"B {edge} to Y \(A=0\) at slew 0.01 ns, load 0.01 pF: no vset in the result"):
        run.assemble(plan, _results(plan, points), VDD)


# stated levels on both edges

def _rising_arcs(count, start=0):
    return [deck.Arc(start + ident, "B", "Y", {"A": 0}, True, True) for ident in range(count)]


def _assemble_both(lows, highs, rising_first=False):
    """Assembled result of one reduced fall and one rise, each with its settled levels at the two loads"""
    fall = [_point(0.3, 0.2, False, settled=level) for level in lows]
    rise = [_point(0.3, 0.2, True, level=level) for level in highs]
    if rising_first:
        arcs = _rising_arcs(1) + [deck.Arc(1, "A", "Y", {"B": 1}, False, False, reduced=True)]
        points = [rise, fall]
    else:
        arcs = _reduced_arcs(1) + _rising_arcs(1, start=1)
        points = [fall, rise]
    plan = _plan(arcs)
    return run.assemble(plan, _results(plan, points), VDD)


@pytest.mark.parametrize("rows", [[(1.78, 1.77), (1.77, 1.78)], [(1.77, 1.78), (1.78, 1.77)]],
                         ids=["lower last", "lower first"])
def test_lowest_settled_high_of_each_load_is_kept(rows):
    plan = _plan(_rising_arcs(len(rows)))
    points = [[_point(0.3, 0.2, True, level=level) for level in levels] for levels in rows]
    result = run.assemble(plan, _results(plan, points), VDD)
    assert result.settled_high["Y"] == {0.001: pytest.approx(1.77), 0.01: pytest.approx(1.77)}
    assert result.settled_low == {}


@pytest.mark.parametrize("rising, rows, kept", [
    (True, [(1.78, 1.77), (1.77, 1.78)], 1.77),
    (True, [(1.77, 1.78), (1.78, 1.77)], 1.77),
    (False, [(0.60, 0.70), (0.70, 0.60)], 0.70),
    (False, [(0.70, 0.60), (0.60, 0.70)], 0.70),
], ids=["rise, fast slew lower at the light load", "rise, slow slew lower at the light load",
        "fall, fast slew higher at the heavy load", "fall, slow slew higher at the heavy load"])
def test_slowest_level_over_the_input_slews_is_kept(rising, rows, kept):
    # one arc at two input slews, each row giving the levels at the two loads
    plan = _plan(_rising_arcs(1) if rising else _reduced_arcs(1), slews=(0.01, 1.5))
    if rising:
        points = [_point(0.3, 0.2, True, level=level) for row in rows for level in row]
    else:
        points = [_point(0.3, 0.2, False, settled=level) for row in rows for level in row]
    result = run.assemble(plan, _results(plan, [points]), VDD)
    levels = (result.settled_high if rising else result.settled_low)["Y"]
    print(f"kept {levels} V from {rows}")
    assert levels == {0.001: pytest.approx(kept), 0.01: pytest.approx(kept)}


@pytest.mark.parametrize("highs, limit", [
    ((1.76, 1.7501), 0.01),
    ((1.76, STATED_HIGH), 0.01),
    ((1.76, 1.7499), 0.001),
    ((1.7499, 1.76), None),
    ((1.7499, 1.7499), None),
], ids=["just inside", "at the level", "just past", "light load misses", "both miss"])
def test_swing_limit_against_the_stated_high(highs, limit):
    result = _assemble_both((0.70, 0.70), highs)
    print(f"settled highs {highs} V against {STATED_HIGH} V: limit {limit} pF")
    assert result.swing_limit == {"Y": limit}


@pytest.mark.parametrize("rising_first", [False, True], ids=["fall arc first", "rise arc first"])
@pytest.mark.parametrize("lows, highs, limit", [
    ((0.70, 0.70), (1.76, 1.7499), 0.001),
    ((0.70, 0.7701), (1.76, 1.76), 0.001),
    ((0.70, STATED_LOW), (1.76, STATED_HIGH), 0.01),
    ((0.7701, 0.70), (1.76, 1.76), None),
    ((0.70, 0.70), (1.7499, 1.76), None),
], ids=["rise cuts", "fall cuts", "both at their levels", "fall misses the light load",
        "rise misses the light load"])
def test_swing_limit_cut_by_either_edge(rising_first, lows, highs, limit):
    result = _assemble_both(lows, highs, rising_first)
    print(f"lows {lows} V, highs {highs} V: limit {limit} pF")
    assert result.settled_low["Y"] == {load: pytest.approx(level) for load, level in zip(LOADS, lows)}
    assert result.settled_high["Y"] == {load: pytest.approx(level) for load, level in zip(LOADS, highs)}
    assert result.swing_limit == {"Y": limit}


def test_swing_limit_stops_at_the_first_miss():
    # the heaviest load is back within the levels, but a lighter one missed first
    assert run.swing_limit({1: 0.1, 2: 0.8, 3: 0.1}, {1: 1.76, 2: 1.76, 3: 1.76}, STATED_LOW, STATED_HIGH) == 1
    assert run.swing_limit({1: 0.1, 2: 0.1, 3: 0.1}, {1: 1.76, 2: 1.70, 3: 1.76}, STATED_LOW, STATED_HIGH) == 1


def test_only_the_stated_output_is_limited():
    cell = config.Cell(name="edpal_case_1", function={"Y": "!A", "Z": "A"}, inputs=["A", "B"], outputs=["Y", "Z"],
                       levels={"Y": [STATED_LOW, "vdd - 0.05"]}, settle_ns=2.0)
    arcs = [deck.Arc(0, "A", "Y", {"B": 0}, True, False), deck.Arc(1, "A", "Z", {"B": 0}, True, True)]
    plan = _plan(arcs, cell=cell)
    points = [[_point(0.3, 0.2, False, level=0.5) for _ in LOADS], [_point(0.3, 0.2, True, level=0.5) for _ in LOADS]]
    del points[1][0]["vset"], points[1][1]["vset"]
    result = run.assemble(plan, _results(plan, points), VDD)
    assert result.swing_limit == {"Y": 0.01}
    assert result.settled_high == {}


# summary of the stated levels

@pytest.mark.parametrize("highs, limit", [((1.76, 1.7499), 1.0), ((1.7499, 1.76), None)], ids=["cut", "none"])
def test_summary_gives_both_levels_and_the_limit(highs, limit):
    result = _assemble_both((0.70, 0.7654), highs)
    swing = run.summarise(CORNER, [result])["cells"]["edpal_case_1"]["swing"]
    print(f"swing summary {swing}")
    assert swing == {"Y": {"highest_low_V": STATED_LOW, "lowest_high_V": STATED_HIGH, "settle_ns": 2.0,
                           "low_at_settle_V": {1.0: 0.7, 10.0: 0.765},
                           "high_at_settle_V": {1.0: round(highs[0], 3), 10.0: round(highs[1], 3)},
                           "load_limit_fF": limit}}


def test_summary_of_an_output_without_stated_levels_has_no_swing():
    plan = _plan([deck.Arc(0, "B", "Y", {"A": 0}, True, True)], cell=_cell(levels=False))
    result = run.assemble(plan, _results(plan, [[_point(0.3, 0.2, True) for _ in LOADS]]), VDD)
    assert "swing" not in run.summarise(CORNER, [result])["cells"]["edpal_case_1"]


# transient length of an output with stated levels

def _netlist(tmp_path):
    path = tmp_path / "edpal_case_1.spice"
    path.write_text(".subckt edpal_case_1 A Y VGND VNB VPB VPWR\n.ends\n")
    return path


@pytest.mark.parametrize("levels, stated", [({"Y": [0.05, "vdd - 0.05"]}, True), ({}, False)],
                         ids=["restored with levels", "no levels"])
def test_stated_levels_hold_the_transient_past_the_settle_time(tmp_path, monkeypatch, levels, stated):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    cell = config.Cell(name="edpal_case_1", function={"Y": "!A"}, inputs=["A"], outputs=["Y"], levels=levels,
                       settle_ns=2.0 if levels else None)
    plan = deck.plan(cell, CORNER)
    deck.write(plan, _netlist(tmp_path), [(0.0, 0.0), (1.0, 1.0)], 1.0)
    keys = {deck.stops_key(cell, arc) for arc in plan.arcs}
    assert keys == ({"arc stated"} if stated else {"arc"})
    shortest = min(plan.tstops[keys.pop()])
    print(f"shortest transient {shortest:.3f} ns")
    assert (shortest > 2.0) == stated


@pytest.mark.parametrize("levels", [{"Y": [0.05, "vdd - 0.05"]}, {}], ids=["stated", "not stated"])
def test_every_arc_of_a_stated_output_reads_its_settle_level(tmp_path, monkeypatch, levels):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    path = tmp_path / "edpal_case_2.spice"
    path.write_text(".subckt edpal_case_2 A B Y Z VGND VNB VPB VPWR\n.ends\n")
    cell = config.Cell(name="edpal_case_2", function={"Y": "!(A&B)", "Z": "A&B"}, inputs=["A", "B"],
                       outputs=["Y", "Z"], levels=levels, settle_ns=2.0 if levels else None)
    plan = deck.plan(cell, CORNER)
    text = deck.write(plan, path, [(0.0, 0.0), (1.0, 1.0)], 1.0)
    reading = {arc.output: set() for arc in plan.arcs}
    for (kind, ident, _), fields in plan.expected.items():
        if kind == "arc":
            reading[plan.arcs[ident].output].add("vset" in fields)
    stated = sum(arc.output in levels for arc in plan.arcs)
    print(f"{stated} of {len(plan.arcs)} arcs read a settle level")
    assert reading == {"Y": {bool(levels)}, "Z": {False}}
    # each arc measures once, and again in the run with the output's step cap
    assert text.count("meas tran vset find v(Y)") == 2 * stated
    assert "meas tran vset find v(Z)" not in text


def test_every_point_runs_again_where_the_step_cap_is_coarse_for_its_output(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    path = tmp_path / "edpal_case_1.spice"
    path.write_text(".subckt edpal_case_1 A Y VGND VNB VPB VPWR\n.ends\n")
    cell = config.Cell(name="edpal_case_1", function={"Y": "!A"}, inputs=["A"], outputs=["Y"])
    plan = deck.plan(cell, CORNER)
    text = deck.write(plan, path, [(0.0, 0.0), (1.0, 1.0)], 1.0)
    runs = text.count("  tran $&tsi $&tei 0 $&tmi")
    again = text.count(f"  if tmi gt span / {deck.OUTPUT_STEPS}")
    print(f"{len(plan.arcs)} arcs, {runs} first runs, {again} runs again")
    assert runs == again == len(plan.arcs)
    blocks = text.split(f"  if tmi gt span / {deck.OUTPUT_STEPS}")[1:]
    for block in blocks:
        rerun = block.split("\n  end\n")[0]
        assert "    tran $&tsi $&tei 0 $&tmo" in rerun
        assert "    meas tran out50 " in rerun and "    meas tran out80 " in rerun


@pytest.mark.parametrize("kohm", [None, 100.0], ids=["default", "slow output"])
def test_settle_resistance_lengthens_the_transients(tmp_path, monkeypatch, kohm):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    cell = config.Cell(name="edpal_case_1", function={"Y": "!A"}, inputs=["A"], outputs=["Y"], settle_kohm=kohm)
    plan = deck.plan(cell, CORNER)
    deck.write(plan, _netlist(tmp_path), [(0.0, 0.0), (1.0, 1.0)], 1.0)
    longest = max(plan.tstops["arc"])
    expected = deck.settle_ns(plan.slews[-1], plan.loads[-1], 1.0, 1.0, kohm or deck.DRIVE_KOHM)
    print(f"longest transient {longest:.2f} ns")
    assert longest == pytest.approx(expected)
    assert (longest > 50) == (kohm is not None)


# load limits of pass outputs

TT = config.Corner("tt_025C_1v80", "tt", 1.8, 25.0)


def _limited(chain_fF, reader_rise=2.0e-15, reader_fall=2.5e-15, receiver=""):
    mux = config.Cell(name="edpal_case_mux", function={"X": "A"}, inputs=["A"], outputs=["X"], through=["A"],
                      receiver=receiver)
    reader = config.Cell(name="edpal_inv_1", function={"Y": "!A"}, inputs=["A"], outputs=["Y"])
    results = [run.CellResult(cell=mux, corner=TT, slews=SLEWS, loads=(0.0005, 0.15)),
               run.CellResult(cell=reader, corner=TT, slews=SLEWS, loads=(0.0005, 0.15))]
    results[1].caps["A"] = run.PinCap(rise_full=reader_rise, fall_full=reader_fall)
    limits = {} if chain_fF == "absent" else {("tt_025C_1v80", "edpal_case_mux/X"): chain_fF}
    run.apply_limits(results, limits)
    return results[0]


@pytest.mark.parametrize("chain, written", [
    (6.0, 6.0e-3), (3.4999, 3.5e-3), (3.5001, 3.5001e-3), (None, 3.5e-3),
], ids=["above the floor", "just under the floor", "just over the floor", "lightest load cut"])
def test_pass_output_limit_is_never_below_its_reader_plus_wire(chain, written):
    result = _limited(chain)
    print(f"chain {chain} fF: max_capacitance {result.max_capacitance['X'] * 1e3:.4f} fF, "
          f"floor {result.floor['X'] * 1e3:.4f} fF", flush=True)
    assert result.max_capacitance["X"] == pytest.approx(written, rel=1e-9)
    assert result.floor["X"] == pytest.approx(3.5e-3)


@pytest.mark.parametrize("rise, fall", [(2.5e-15, 2.0e-15), (2.0e-15, 2.5e-15)])
def test_floor_takes_the_greater_edge_of_the_reader(rise, fall):
    assert _limited(1.0, rise, fall).floor["X"] == pytest.approx(3.5e-3)


def test_missing_chain_limit_is_refused():
    with pytest.raises(run.CharError, match="no chain limit of edpal_case_mux/X"):
        _limited("absent")


def test_reader_not_characterised_is_refused():
    with pytest.raises(run.CharError, match="edpal_rinv_1 is not characterised"):
        _limited(6.0, receiver="edpal_rinv_1")


@pytest.mark.parametrize("edge, tstop, cap", [
    (0.035, 0.5, 0.0007),  # a fiftieth of a fast input edge
    (0.2495, 1.5, 0.00499),  # just inside the coarsest step
    (0.2505, 1.5, deck.STEP_CAP_NS),  # just past it
    (5.29, 5.8, deck.STEP_CAP_NS),  # the slowest table edge
    (0.035, 80.0, deck.STEP_CAP_NS),  # a long settle
    (0.001, 0.05, 0.0002),  # the finest step
])
def test_step_cap(edge, tstop, cap):
    found = deck._max_step(edge, tstop)
    print(f"step cap {found * 1e3:.3f} ps for a {edge} ns edge and a {tstop} ns transient")
    assert found == pytest.approx(cap)
