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
