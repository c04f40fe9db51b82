"""Result lines and timing of a characterisation point"""

import pytest

from edpal.char import measure, parse

VDD = 1.8
ARC = ["in50", "out20", "out50", "out80", "qvdd", "qin", "vend"]
EXPECTED = {("leak", 0, 0): ["ivdd"], ("arc", 0, 0): ARC, ("arc", 0, 1): ARC}
GOOD = """\
Circuit: * edpal_inv_1 characterisation at tt_025C_1v80
RESULT leak 0 0 3.2e-12
in50                =  1.200000e-10
RESULT arc 0 0 1.2e-10 1.3e-10 1.5e-10 1.9e-10 -2.1e-15 -4e-16 1.79
RESULT arc 0 1 1.2e-10 1.4e-10 1.7e-10 2.3e-10 -2.3e-15 -4e-16 1.8
ngspice-45 done
"""


def _replace(old, new):
    assert old in GOOD
    return GOOD.replace(old, new)


def test_good_text_parses():
    results = parse.parse(GOOD, EXPECTED)
    assert set(results) == set(EXPECTED)
    assert results[("leak", 0, 0)] == {"ivdd": 3.2e-12}
    assert results[("arc", 0, 1)]["out80"] == pytest.approx(2.3e-10)
    assert results[("arc", 0, 0)]["vend"] == pytest.approx(1.79)


@pytest.mark.parametrize(
    "text, message",
    [
        (_replace("RESULT leak 0 0 3.2e-12\n", ""), r"1 result lines missing, first \('leak', 0, 0\)"),
        (GOOD + "RESULT leak 0 0 3.2e-12\n", r"repeated result \('leak', 0, 0\)"),
        (GOOD + "RESULT leak 1 0 3.2e-12\n", r"unexpected result \('leak', 1, 0\)"),
        (GOOD + "RESULT cap 0 0 1e-10 1e-15 2e-15\n", r"unexpected result \('cap', 0, 0\)"),
        (_replace("1.5e-10 1.9e-10", "1.2e-1x 1.9e-10"), "out50 = '1.2e-1x' is not a number"),
        (_replace("1.3e-10 1.5e-10 1.9e-10", "1.3e-10  1.9e-10"), "6 values for 7 fields .* a measurement failed"),
        (_replace("3.2e-12", ""), "0 values for 1 fields"),
        (_replace("-2.3e-15", "nan"), "qvdd is nan"),
        (_replace("RESULT leak 0 0", "RESULT leak zero 0"), "unreadable key"),
        (_replace("RESULT arc 0 1 ", "RESULT arc 0 1.7 "), "unreadable key"),
    ],
    ids=["missing", "repeated", "unexpected id", "unexpected kind", "garbled", "empty field", "no value", "nan", "bad id",
         "fractional point"],
)
def test_bad_text_refused(text, message):
    with pytest.raises(parse.ParseError, match=message):
        parse.parse(text, EXPECTED)


def _point(in50, out20, out50, out80, vend):
    return {"in50": in50 * 1e-12, "out20": out20 * 1e-12, "out50": out50 * 1e-12, "out80": out80 * 1e-12, "vend": vend}


@pytest.mark.parametrize(
    "values, rising, delay, slew",
    [
        (_point(100, 120, 160, 230, VDD), True, 60, 110),
        (_point(180, 120, 130, 175, VDD), True, -50, 55),
        (_point(100, 240, 145, 130, 0.0), False, 45, 110),
        (_point(200, 190, 180, 135, 0.0), False, -20, 55),
    ],
    ids=["rise late", "rise early", "fall late", "fall early"],
)
def test_timing_signs_and_values(values, rising, delay, slew):
    edge = measure.timing(values, VDD, rising)
    assert edge.delay == pytest.approx(delay * 1e-12, abs=1e-16)
    assert edge.slew == pytest.approx(slew * 1e-12, abs=1e-16)


@pytest.mark.parametrize(
    "values, rising",
    [(_point(100, 230, 160, 120, VDD), True), (_point(100, 130, 145, 240, 0.0), False)],
    ids=["rise", "fall"],
)
def test_swapped_crossings_refused(values, rising):
    with pytest.raises(measure.MeasureError, match="out of order"):
        measure.timing(values, VDD, rising)


def test_middle_crossing_outside_refused():
    with pytest.raises(measure.MeasureError, match="50% crossing"):
        measure.timing(_point(100, 120, 240, 230, VDD), VDD, True)


@pytest.mark.parametrize("rising, rail", [(True, VDD), (False, 0.0)], ids=["rise", "fall"])
def test_unsettled_output(rising, rail):
    step = -1 if rising else 1
    times = (100, 120, 160, 230) if rising else (100, 230, 160, 120)
    with pytest.raises(measure.MeasureError, match="not within 10%"):
        measure.timing(_point(*times, rail + step * 0.19), VDD, rising)
    edge = measure.timing(_point(*times, rail + step * 0.17), VDD, rising)
    assert edge.settled == pytest.approx(rail + step * 0.17)


def test_missing_field_refused():
    values = _point(100, 120, 160, 230, VDD)
    del values["out50"]
    with pytest.raises(measure.MeasureError, match="no out50"):
        measure.timing(values, VDD, True)
