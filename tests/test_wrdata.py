"""Reading ngspice wrdata files"""

import pytest

from wrdata import ReadError, crossing, read_table

GOOD_TABLE = """\
 time            v(in)           v(x)
 0.00000000e+00  0.00000000e+00  1.80000000e+00
 1.00000000e-10  9.00000000e-01  9.00000000e-01
 2.00000000e-10  1.80000000e+00  0.00000000e+00
"""


def test_table_and_crossing(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(GOOD_TABLE)
    table = read_table(path, ["v(in)", "v(x)"])
    assert crossing(table["time"], table["v(in)"], 0.45, True) == pytest.approx(0.5e-10)
    assert crossing(table["time"], table["v(x)"], 0.45, False) == pytest.approx(1.5e-10)


@pytest.mark.parametrize("text, names, message", [
    (GOOD_TABLE, ["v(in)", "v(y)"], "columns"),
    (GOOD_TABLE.replace(" 9.00000000e-01\n", "\n", 1), ["v(in)", "v(x)"], "2 values for 3 columns"),
    (GOOD_TABLE.replace("9.00000000e-01", "9.0000000xe-01", 1), ["v(in)", "v(x)"], "not a number"),
    (GOOD_TABLE.replace(" 2.00000000e-10", " 1.00000000e-10"), ["v(in)", "v(x)"], "time does not rise"),
    (GOOD_TABLE.splitlines()[0] + "\n", ["v(in)", "v(x)"], "fewer than two"),
    ("", ["v(in)", "v(x)"], "empty"),
])
def test_garbled_table_is_refused(tmp_path, text, names, message):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    with pytest.raises(ReadError, match=message):
        read_table(path, names)


def test_missing_table_is_refused(tmp_path):
    with pytest.raises(ReadError, match="no such file"):
        read_table(tmp_path / "wave.txt", ["v(in)"])


@pytest.mark.parametrize("values, rising, message", [
    ([0.0, 0.0, 0.0], True, "0 rising crossings"),
    ([0.0, 1.8, 0.0, 1.8], True, "2 rising crossings"),
    ([1.8, 0.0, 1.8, 0.0], False, "2 falling crossings"),
])
def test_crossing_must_be_single(values, rising, message):
    with pytest.raises(ReadError, match=message):
        crossing(list(range(len(values))), values, 0.9, rising)
