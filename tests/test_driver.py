"""Driver edge crossing and the stated waveform"""

import tomllib
from pathlib import Path

import pytest
import yaml

from edpal.char import driver, waveform

ROOT = Path(__file__).resolve().parent.parent
TIMES = [0.0, 1.0, 2.0, 3.0]
RISING = [0.0, 0.5, 1.5, 2.0]
FALLING = [2.0, 1.5, 0.5, 0.0]
# two rising edges through 1, at 0.5 and 4.5
PULSES = ([0.0, 1.0, 2.0, 3.0, 4.0, 5.0], [0.0, 2.0, 2.0, 0.0, 0.0, 2.0])


@pytest.mark.parametrize(
    "values, level, rising, time",
    [
        (RISING, 1.0, True, 1.5),
        (FALLING, 1.0, False, 1.5),
        (RISING, 0.5, True, 1.0),
        (RISING, 0.5 + 1e-9, True, 1.0 + 1e-9),
        (RISING, 0.5 - 1e-9, True, 1.0 - 2e-9),
        (FALLING, 1.5, False, 1.0),
        (FALLING, 1.5 + 1e-9, False, 1.0 - 2e-9),
        (FALLING, 1.5 - 1e-9, False, 1.0 + 1e-9),
    ],
    ids=["rise", "fall", "rise on sample", "rise above sample", "rise below sample",
         "fall on sample", "fall above sample", "fall below sample"],
)
def test_crossing(values, level, rising, time):
    assert driver.crossing(TIMES, values, level, rising) == pytest.approx(time, abs=1e-12)


@pytest.mark.parametrize("after, time", [(None, 0.5), (0.2, 0.5), (2.5, 4.5), (3.0, 4.5), (0.7, 4.5)],
                         ids=["none", "before first", "between", "on sample", "past first in its segment"])
def test_crossing_after(after, time):
    assert driver.crossing(*PULSES, 1.0, True, after=after) == pytest.approx(time, abs=1e-12)


@pytest.mark.parametrize(
    "values, level, rising, after",
    [
        (RISING, 2.5, True, None),
        (RISING, 1.0, False, None),
        (FALLING, -0.1, False, None),
        (PULSES[1], 1.0, False, 3.5),
    ],
    ids=["above", "wrong direction", "below", "none after"],
)
def test_no_crossing_refused(values, level, rising, after):
    times = PULSES[0] if len(values) == len(PULSES[0]) else TIMES
    with pytest.raises(driver.DriverError, match="never"):
        driver.crossing(times, values, level, rising, after=after)


@pytest.mark.parametrize("times, values", [(TIMES, RISING[:3]), (TIMES[:1], RISING[:1]), ([TIMES], [RISING])],
                         ids=["lengths", "one point", "two dimensions"])
def test_mismatched_arrays_refused(times, values):
    with pytest.raises(driver.DriverError, match="matching time and value arrays"):
        driver.crossing(times, values, 1.0, True)


def test_yaml_and_signoff_agree():
    stated = yaml.safe_load((ROOT / "tech" / "driver_waveform.yaml").read_text())["points"]
    models = tomllib.loads((ROOT / "signoff" / "edpal.toml").read_text())["models"]["waveform"]
    rounded = [[(round(float(time), 4), round(float(share), 4)) for time, share in points] for points in (stated, models)]
    print(f"{len(stated)} points in the YAML, {len(models)} in signoff/edpal.toml")
    assert len(rounded[0]) == len(rounded[1])
    for index, (ours, theirs) in enumerate(zip(*rounded)):
        assert ours == theirs, f"point {index}: {ours} in the YAML, {theirs} in signoff/edpal.toml"


def test_stated_waveform_loads():
    pairs = waveform.load()
    assert pairs[0] == (0.0, 0.0) and pairs[-1][1] == 1.0
    assert waveform.span(pairs) == pytest.approx(1.0, abs=1e-4)


@pytest.mark.parametrize(
    "points, message",
    [
        ([[0, 0], [0.5, 0.4], [0.4, 0.6], [1, 1]], "times must rise"),
        ([[0, 0], [0.5, 0.6], [0.7, 0.4], [1, 1]], "shares must not fall"),
        ([[0.1, 0], [1, 1]], "starts at"),
        ([[0, 0.1], [1, 1]], "starts at"),
        ([[0, 0], [1, 0.9]], "ends at share 1"),
        ([[0, 0], ["x", 0.5], [1, 1]], "number pair"),
        ([[0, 0], [0.5], [1, 1]], "number pair"),
        ([[0, 0], None, [1, 1]], "number pair"),
        ([[0, 0]], "at least two points"),
        (None, "at least two points"),
    ],
    ids=["time order", "share order", "late start", "high start", "short end", "garbled", "single number",
         "empty point", "one point", "no points"],
)
def test_bad_waveform_refused(points, message):
    with pytest.raises(waveform.WaveformError, match=message):
        waveform.check(points)


def test_bad_waveform_file_refused(tmp_path):
    path = tmp_path / "driver_waveform.yaml"
    path.write_text("points:\n  - [0, 0]\n  - [0.5, 0.2]\n  - [3, 0.8]\n  - [4, 1]\n")
    with pytest.raises(waveform.WaveformError, match="must be 1"):
        waveform.load(path)
    with pytest.raises(waveform.WaveformError, match="no driver waveform"):
        waveform.load(tmp_path / "absent.yaml")


# normalised edge and the wrdata reader

def _ramp(vdd, rising, points=101):
    times = [index / (points - 1) for index in range(points)]
    values = [vdd * time if rising else vdd * (1 - time) for time in times]
    return times, values


@pytest.mark.parametrize("rising", [True, False], ids=["rise", "fall"])
def test_normalised_ramp(rising):
    edge, unit = driver.normalised_edge(*_ramp(1.8, rising), 1.8, rising)
    print(f"ramp unit {unit:.4f}, first {edge[0]}, last {edge[-1]}")
    assert unit == pytest.approx(0.6)
    assert [share for _, share in edge] == list(driver.SHARES)
    times = dict((share, time) for time, share in edge)
    assert times[0.0] == pytest.approx(0.0, abs=1e-12)
    assert times[0.2] == pytest.approx(0.19 / 0.6)
    assert times[0.8] - times[0.2] == pytest.approx(1.0)
    assert times[1.0] == pytest.approx(0.98 / 0.6)


def test_normalised_edge_after_first_pulse():
    times = [0.0, 1.0, 2.0, 3.0, 4.0, 5.0]
    values = [0.0, 1.0, 0.0, 0.0, 0.0, 1.0]
    edge, unit = driver.normalised_edge(times, values, 1.0, True, after=2.5)
    print(f"second edge unit {unit:.4f}")
    assert unit == pytest.approx(0.6)
    assert edge[0][0] == 0.0


def test_normalised_edge_out_of_order_refused():
    # the 80% point is crossed by a glitch before the edge itself
    times = [0.0, 1.0, 2.0, 3.0]
    values = [0.7, 0.9, 0.0, 1.0]
    with pytest.raises(driver.DriverError, match="80% point comes before the 20% point"):
        driver.normalised_edge(times, values, 1.0, True)


@pytest.mark.parametrize(
    "values, rising",
    [([0.0, 0.5, 0.98, 0.985], True), ([1.0, 0.5, 0.02, 0.015], False), ([0.0, 0.5, 0.98, 0.985], False)],
    ids=["rise short of 99%", "fall short of 1%", "wrong direction"],
)
def test_normalised_edge_short_refused(values, rising):
    with pytest.raises(driver.DriverError, match="never"):
        driver.normalised_edge([0.0, 1.0, 2.0, 3.0], values, 1.0, rising)


def test_read_wrdata(tmp_path):
    path = tmp_path / "chain.data"
    path.write_text(" 0.000000e+00  0.000000e+00\n 1.000000e-10  9.000000e-01\n 2.000000e-10  1.800000e+00\n")
    times, values = driver.read_wrdata(path)
    assert list(times) == [0.0, 1e-10, 2e-10]
    assert list(values) == [0.0, 0.9, 1.8]


@pytest.mark.parametrize(
    "text, message",
    [
        ("", "expected time and value columns"),
        ("0.0\n1e-10\n", "expected time and value columns"),
        ("0.0 0.0\n1e-10 x\n", "unreadable waveform"),
        ("0.0 0.0\n1e-10\n", "unreadable waveform"),
        ("0.0 0.0\n1e-10 nan\n", "not a finite number"),
        ("0.0 0.0\n1e-10 inf\n", "not a finite number"),
        ("0.0 0.0\n2e-10 0.9\n1e-10 1.8\n", "time falls"),
    ],
    ids=["empty", "one column", "text", "short row", "nan", "inf", "time order"],
)
def test_garbled_wrdata_refused(tmp_path, text, message):
    path = tmp_path / "chain.data"
    path.write_text(text)
    with pytest.raises(driver.DriverError, match=message):
        driver.read_wrdata(path)


def test_missing_wrdata_refused(tmp_path):
    with pytest.raises(driver.DriverError, match="ngspice wrote no waveform"):
        driver.read_wrdata(tmp_path / "absent.data")
