"""Characterisation figures from result lines"""

import itertools

import pytest

from edpal.char import config, deck, run

VDD = 1.8
CORNER = config.Corner("tt_025C_1v80", "tt", VDD, 25)
SLEWS = (0.01,)
LOADS = (0.001, 0.01)
STATED_LOW = 0.77


def _cell():
    return config.Cell(name="edpal_case_1", function={"Y": "A|(A&B)"}, inputs=["A", "B"], outputs=["Y"],
                       weak_from={"Y": ["A"]}, levels={"Y": [STATED_LOW, "vdd - 0.05"]}, settle_ns=2.0)


def _plan(arcs=(), caps=()):
    cell = _cell()
    plan = deck.Plan(cell=cell, corner=CORNER, slews=SLEWS, loads=LOADS, arcs=list(arcs), caps=list(caps))
    plan.states = [dict(zip(cell.inputs, levels)) for levels in itertools.product((0, 1), repeat=2)]
    points = len(SLEWS) * len(LOADS)
    plan.tstops = {"arc": [5.0] * points, "arc stated": [5.0] * points}
    return plan


def _point(delay_ns, slew_ns, rising, settled=None):
    """Result fields of one point with the given delay and 20% to 80% slew"""
    in50 = 1e-10
    out50 = in50 + delay_ns * 1e-9
    half = slew_ns * 1e-9 / 2
    values = {"in50": in50, "out50": out50, "qvdd": 0.0, "qin": 0.0}
    if settled is not None:
        return dict(values, out80=out50 - half, vend=settled, vset=settled)
    early, late = out50 - half, out50 + half
    out20, out80 = (early, late) if rising else (late, early)
    return dict(values, out20=out20, out80=out80, vend=VDD if rising else 0.0)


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

@pytest.mark.parametrize("half, full, written", [
    (1.0e-15, 1.2e-15, 1.0e-15),
    (1.0e-15, 1.4e-15, 1.4e-15 / 1.33),
    (1.0e-15, 1.33e-15 * 0.9999, 1.0e-15),
    (1.0e-15, 1.33e-15 * 1.0001, 1.33e-15 * 1.0001 / 1.33),
], ids=["half larger", "full larger", "just inside the clamp", "just past the clamp"])
def test_written_pin_capacitance_is_the_larger_figure(half, full, written):
    cap = run.PinCap(rise_half=half, rise_full=full, fall_half=half, fall_full=full)
    assert cap.rise == pytest.approx(written, rel=1e-9)
    assert cap.fall == pytest.approx(written, rel=1e-9)


def test_rise_and_fall_clamp_on_their_own_figures():
    cap = run.PinCap(rise_half=1.0e-15, rise_full=1.4e-15, fall_half=1.2e-15, fall_full=1.0e-15)
    assert cap.rise == pytest.approx(1.4e-15 / 1.33)
    assert cap.fall == pytest.approx(1.2e-15)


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
    assert cap.rise == pytest.approx(1.8e-15 / 1.33)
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
    plan, result = _assemble_levels(rows)
    assert plan.settled == {("Y", 0.001): pytest.approx(0.65), ("Y", 0.01): pytest.approx(0.70)}
    assert result.settled["Y"] == {0.001: pytest.approx(0.65), 0.01: pytest.approx(0.70)}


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


def test_full_swing_output_has_no_swing_limit():
    arcs = [deck.Arc(0, "A", "Y", {"B": 1}, False, False)]
    plan = _plan(arcs)
    result = run.assemble(plan, _results(plan, [[_point(0.3, 0.2, False)] * 2]), VDD)
    assert result.swing_limit == {}
    assert result.settled == {}


def test_reduced_point_without_its_settle_level_names_it():
    plan = _plan(_reduced_arcs(1))
    points = [[_point(0.3, 0.2, False, settled=0.7) for _ in LOADS]]
    del points[0][1]["vset"]
    with pytest.raises(run.CharError, match="load 0.01 pF: no vset in the result"):
        run.assemble(plan, _results(plan, points), VDD)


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
