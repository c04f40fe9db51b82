"""The stated driver edge"""

from pathlib import Path

import yaml

from edpal.cell import ROOT

DRIVER = ROOT / "tech" / "driver_waveform.yaml"
LOWER, UPPER = 0.2, 0.8


class WaveformError(Exception):
    pass


def check(points):
    """Points (time, share of swing) must rise from 0 to 1 in time order"""
    if not isinstance(points, list) or len(points) < 2:
        raise WaveformError("a waveform needs at least two points")
    try:
        pairs = [(float(time), float(share)) for time, share in points]
    except (TypeError, ValueError):
        raise WaveformError("each waveform point must be a number pair") from None
    if pairs[0] != (0.0, 0.0) or pairs[-1][1] != 1.0:
        raise WaveformError("a waveform starts at (0, 0) and ends at share 1")
    for (t0, v0), (t1, v1) in zip(pairs, pairs[1:]):
        if t1 <= t0 or v1 < v0:
            raise WaveformError("waveform times must rise and shares must not fall")
    return pairs


def time_at(pairs, share):
    for (t0, v0), (t1, v1) in zip(pairs, pairs[1:]):
        if v0 <= share <= v1 and v1 > v0:
            return t0 + (share - v0) * (t1 - t0) / (v1 - v0)
    raise WaveformError(f"the waveform never reaches {share}")


def span(pairs):
    """Time from 20% to 80% of the swing"""
    return time_at(pairs, UPPER) - time_at(pairs, LOWER)


def load(path=None):
    path = Path(path or DRIVER)
    if not path.is_file():
        raise WaveformError(f"{path}: no driver waveform")
    data = yaml.safe_load(path.read_text()) or {}
    pairs = check(data.get("points"))
    if abs(span(pairs) - 1.0) > 1e-3:
        raise WaveformError(f"{path}: the 20% to 80% time must be 1, it is {span(pairs):.4f}")
    return pairs


def scaled(pairs, slew):
    """(time, share) of the edge whose 20% to 80% time is slew"""
    unit = span(pairs)
    return [(time * slew / unit, share) for time, share in pairs]
