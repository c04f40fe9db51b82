"""Timing groups by sense and their when conditions"""

import pytest

from edpal.char import deck, logic, run
from edpal.views import verilog


def _arcs(function, inputs, pin, output="X"):
    arcs = []
    for side, sense in logic.sensitising_states(logic.Function(function), pin, inputs):
        for rising in (True, False):
            output_rising = rising if sense == "positive" else not rising
            arcs.append(deck.Arc(len(arcs), pin, output, side, rising, output_rising))
    return arcs


MUX = "(S&A1)|(!S&A0)"


def test_mux_select_splits_by_sense():
    conditions = run.arc_conditions(_arcs(MUX, ["A0", "A1", "S"], "S"))
    assert conditions == {("S", "X", "positive_unate"): "!A0&A1", ("S", "X", "negative_unate"): "A0&!A1"}


def test_mux_data_input_has_no_condition():
    conditions = run.arc_conditions(_arcs(MUX, ["A0", "A1", "S"], "A0"))
    assert conditions == {("A0", "X", "positive_unate"): ""}


def test_several_side_states_of_one_sense_are_ored():
    # X = A ^ B ^ C: each sense of A holds in two states of B and C
    conditions = run.arc_conditions(_arcs("A^B^C", ["A", "B", "C"], "A"))
    assert conditions == {("A", "X", "positive_unate"): "(!B&!C)|(B&C)",
                          ("A", "X", "negative_unate"): "(!B&C)|(B&!C)"}


def test_order_of_arcs_does_not_change_conditions():
    arcs = _arcs("A^B^C", ["A", "B", "C"], "A")
    assert run.arc_conditions(arcs) == run.arc_conditions(list(reversed(arcs)))


def test_sense_change_without_a_side_input_refused():
    arcs = [deck.Arc(0, "A", "X", {}, True, True), deck.Arc(1, "A", "X", {}, True, False)]
    with pytest.raises(run.CharError, match="no side input"):
        run.arc_conditions(arcs)


def test_result_gives_the_one_arc_of_a_unate_pin():
    result = run.CellResult(cell=type("Cell", (), {"name": "edpal_case_1"})(), corner=None, slews=(), loads=())
    result.arcs[("A0", "X", "")] = run.TimingArc("A0", "X", "positive_unate")
    result.arcs[("S", "X", "!A0&A1")] = run.TimingArc("S", "X", "positive_unate", "!A0&A1")
    result.arcs[("S", "X", "A0&!A1")] = run.TimingArc("S", "X", "negative_unate", "A0&!A1")
    assert result.arc("A0", "X").pin == "A0"
    with pytest.raises(run.CharError, match="2 timing arcs from S to X"):
        result.arc("S", "X")
    with pytest.raises(run.CharError, match="0 timing arcs from A1 to X"):
        result.arc("A1", "X")


@pytest.mark.parametrize("when, expected", [
    ("!A0&A1", "!A0 & A1"),
    ("(!B&C)|(B&!C)", "(!B & C) | (B & !C)"),
])
def test_verilog_condition(when, expected):
    assert verilog.verilog_condition(when) == expected


@pytest.mark.parametrize("when", ["", "A0&", "(A0", "A0^A1", "A0*A1", "1&A0"])
def test_garbled_when_refused(when):
    with pytest.raises(verilog.LibertyError):
        verilog.verilog_condition(when)


def test_specify_line_of_a_conditioned_arc():
    text = """library (case) { cell (edpal_case_1) { pin (X) {
      timing () { related_pin : S; when : "A0&!A1"; timing_sense : negative_unate;
        cell_rise (t) { values ("0.1, 0.2", "0.3, 0.4"); }
        cell_fall (t) { values ("0.5, 0.6", "0.7, 0.8"); } } } } }"""
    cell = verilog.parse_liberty(text).find("cell")[0]
    assert verilog.specify_lines(cell, (1, 0)) == ["    if (A0 & !A1) (S => X) = (0.3000, 0.7000);"]
