"""Liberty pin limits and capacitance"""

from types import SimpleNamespace

import pytest

from edpal import config
from edpal.char import liberty, run

LOADS = (0.0005, 0.004, 0.15)


def _limits(bench=None, swing=None):
    result = SimpleNamespace(loads=LOADS, max_capacitance={}, swing_limit={})
    if bench != "absent":
        result.max_capacitance["Y"] = bench
    if swing != "absent":
        result.swing_limit["Y"] = swing
    return result


@pytest.mark.parametrize("bench, swing, written", [
    (0.0025, 0.01, 0.0025),
    (0.01, 0.0025, 0.0025),
    (0.06, 0.15, 0.06),
    (0.15, 0.06, 0.06),
    (0.2, 0.3, 0.15),
    (0.15, 0.15, 0.15),
], ids=["bench lower", "swing lower", "bench lower, heavy", "swing lower, heavy", "both past the table",
        "both at the table"])
def test_max_capacitance_is_the_least_limit(bench, swing, written):
    assert liberty._max_capacitance(_limits(bench, swing), "Y") == written


@pytest.mark.parametrize("bench, swing", [(None, 0.01), (0.01, None), (None, None), (None, "absent"),
                                          ("absent", None)])
def test_missing_limit_falls_back_to_the_lightest_load(bench, swing):
    assert liberty._max_capacitance(_limits(bench, swing), "Y") == LOADS[0]


@pytest.mark.parametrize("bench, swing, written", [("absent", "absent", 0.15), (0.01, "absent", 0.01),
                                                   ("absent", 0.004, 0.004)])
def test_output_without_a_limit_gets_the_heaviest_load(bench, swing, written):
    assert liberty._max_capacitance(_limits(bench, swing), "Y") == written


def test_limit_of_another_output_is_not_taken():
    result = _limits("absent", "absent")
    result.max_capacitance["X"] = 0.0005
    assert liberty._max_capacitance(result, "Y") == 0.15


# input pin capacitance

def _result(monkeypatch):
    monkeypatch.setattr(liberty, "area_um2", lambda name: 1.0)
    cell = config.Cell(name="edpal_case_1", function={"Y": "A"}, inputs=["A"], outputs=["Y"])
    return run.CellResult(cell=cell, corner=None, slews=(0.01, 1.5), loads=LOADS, leakage=[({}, 1e-12)])


def _pin_lines(monkeypatch, cap):
    """Capacitance attributes written for input A, in pF"""
    result = _result(monkeypatch)
    result.caps["A"] = cap
    lines = [line.strip() for line in liberty.cell_group(result)]
    start = lines.index("pin (A) {")
    return {line.split(" : ")[0]: float(line.split(" : ")[1].rstrip(";"))
            for line in lines[start:lines.index("}", start)] if "capacitance :" in line}


@pytest.mark.parametrize("rise, fall", [(1.5e-15, 1.2e-15), (1.2e-15, 1.5e-15)], ids=["rise larger", "fall larger"])
def test_pin_capacitance_is_the_larger_edge(monkeypatch, rise, fall):
    written = _pin_lines(monkeypatch, run.PinCap(rise_full=rise, fall_full=fall))
    print(f"written A capacitance {written}")
    assert written == {"capacitance": pytest.approx(1.5e-3), "rise_capacitance": pytest.approx(rise * 1e12),
                       "fall_capacitance": pytest.approx(fall * 1e12)}


def test_pin_capacitance_takes_the_full_swing_charge(monkeypatch):
    # the charge to half swing is reported, never written
    written = _pin_lines(monkeypatch, run.PinCap(rise_half=2.5e-15, fall_half=1.0e-15, rise_full=1.5e-15, fall_full=2.1e-15))
    assert written["capacitance"] == pytest.approx(2.1e-3)
    assert written["rise_capacitance"] == pytest.approx(1.5e-3)
    assert written["fall_capacitance"] == pytest.approx(2.1e-3)


def test_pin_without_a_capacitance_fails(monkeypatch):
    with pytest.raises(liberty.LibertyError, match="edpal_case_1: no capacitance of input A"):
        liberty.cell_group(_result(monkeypatch))
