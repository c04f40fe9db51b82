"""Modelling steps on the chain bench"""

import pytest

from edpal.study import modelling
from edpal.views.verilog import parse_liberty

FIGURES = {"rise_threshold_fF": 1.6, "rise_full_fF": 2.2, "fall_threshold_fF": 1.7, "fall_full_fF": 2.0}

LIBERTY = """library (edpal) {
  capacitive_load_unit (1, pf);
  cell (edpal_tgmux2_1) {
    pin (A1) {
      direction : input;
      capacitance : 0.001;
      rise_capacitance : 0.001;
      fall_capacitance : 0.001;
      max_transition : 1.5;
    }
    pin (S) {
      direction : input;
      capacitance : 0.001;
      rise_capacitance : 0.001;
      fall_capacitance : 0.001;
      max_transition : 1.5;
    }
  }
  cell (edpal_rinv_1) {
    pin (A) {
      direction : input;
      capacitance : 0.001;
      rise_capacitance : 0.001;
      fall_capacitance : 0.001;
      max_transition : 1.5;
    }
  }
}
"""

CELLS = {"edpal_tgmux2_1": {"pins": {"A1": FIGURES, "S": FIGURES}}, "edpal_rinv_1": {"pins": {"A": FIGURES}}}
THROUGH = {"edpal_tgmux2_1": ["A1"], "edpal_rinv_1": []}


def _caps(text, cell, pin):
    group = [c for c in parse_liberty(text).find("cell") if c.args == [cell]][0]
    found = [p for p in group.find("pin") if p.args == [pin]][0].attributes
    return tuple(float(found[name]) * 1e3 for name in ("capacitance", "rise_capacitance", "fall_capacitance"))


# one pin under each step

@pytest.mark.parametrize("step, through, keeper, rise, fall", [
    ("full", False, False, 2.2, 2.0),
    ("full", True, True, 2.2, 2.0),
    ("threshold", False, False, 2.2 / 1.33, 1.7),
    ("pass_133", True, False, 2.2 * 1.33, 2.0 * 1.33),
    ("pass_133", False, False, 2.2, 2.0),
    ("keeper_133", False, True, 2.2 * 1.33, 2.0 * 1.33),
    ("keeper_133", True, False, 2.2, 2.0),
    ("ramp", True, True, 2.2, 2.0),
])
def test_pin_value_by_step(step, through, keeper, rise, fall):
    found = (modelling.pin_value(FIGURES, "rise", step, through, keeper),
             modelling.pin_value(FIGURES, "fall", step, through, keeper))
    print(f"modelling: {step}, through {through}, keeper {keeper}: {found[0]:.4f} and {found[1]:.4f} fF", flush=True)
    assert found == pytest.approx((rise, fall))


def test_threshold_takes_the_charge_to_half_where_it_is_larger():
    figures = {**FIGURES, "rise_threshold_fF": 2.0}
    assert modelling.pin_value(figures, "rise", "threshold", False) == pytest.approx(2.0)


@pytest.mark.parametrize("figures", [{}, {**FIGURES, "rise_full_fF": "many"}, {**FIGURES, "rise_full_fF": None}])
def test_garbled_figures_are_refused(figures):
    with pytest.raises(modelling.StepError):
        modelling.pin_value(figures, "rise", "full", False)


# a whole Liberty text

def test_rewrite_sets_each_pin_and_the_greater_capacitance():
    text = modelling.rewrite(LIBERTY, CELLS, "pass_133", THROUGH)
    assert _caps(text, "edpal_tgmux2_1", "A1") == pytest.approx((2.926, 2.926, 2.66))
    assert _caps(text, "edpal_tgmux2_1", "S") == pytest.approx((2.2, 2.2, 2.0))
    assert _caps(text, "edpal_rinv_1", "A") == pytest.approx((2.2, 2.2, 2.0))


def test_rewrite_by_keeper_step_touches_only_the_keeper_pin():
    text = modelling.rewrite(LIBERTY, CELLS, "keeper_133", THROUGH)
    assert _caps(text, "edpal_rinv_1", "A") == pytest.approx((2.926, 2.926, 2.66))
    assert _caps(text, "edpal_tgmux2_1", "A1") == pytest.approx((2.2, 2.2, 2.0))


def test_pin_missing_from_the_liberty_is_refused():
    cells = {**CELLS, "edpal_tgmux2_1": {"pins": {"A1": FIGURES, "A0": FIGURES}}}
    with pytest.raises(modelling.StepError, match="A0"):
        modelling.rewrite(LIBERTY, cells, "full", THROUGH)


def test_cell_missing_from_the_liberty_is_refused():
    cells = {**CELLS, "edpal_inv_1": {"pins": {"A": FIGURES}}}
    with pytest.raises(modelling.StepError, match="edpal_inv_1"):
        modelling.rewrite(LIBERTY, cells, "full", THROUGH)
