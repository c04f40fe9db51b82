"""Sizing sweep of edpal_npmux2_1"""

import re
from pathlib import Path

import pytest
import yaml

from edpal.study import margin, ratio, sizing
from edpal.study.margin import Device, MarginError

TIMED = sizing.TIMED
POINT = sizing.Point(0.44, 1, 0.44, 3, 0.42, 0.3, 0.42, 0.25)
KIT = {(corner, edge): 100.0 for corner in TIMED for edge in ("fall", "rise")}
STATED = ratio.Stated(1.0, 0.05, 1.75)


def _margins(highs=None, lows=None):
    """Ratio results at every corner; highs and lows map a corner to its inner high or pulled-low level"""
    highs, lows = highs or {}, lows or {}
    return [ratio.Ratio(corner.name, 0.7, dict.fromkeys(ratio.PATHS, highs.get(corner.name, 1.2)),
                        dict.fromkeys(ratio.PATHS, lows.get(corner.name, 0.2)), 0.0, 1.8, STATED, 0.01)
            for corner in ratio.CORNERS]


def _outcome(point=POINT, delays=None, **levels):
    outcome = sizing.Outcome(point, dict(delays or KIT), _margins(**levels))
    outcome.kit = dict(KIT)
    return outcome


def _slower(factor, corner="ss_100C_1v60", edge="fall"):
    return {**KIT, (corner, edge): 100.0 * factor}


# least margins

@pytest.mark.parametrize("highs", [
    {"ss_100C_1v60": 0.85, "fs_025C_1v80": 0.95},
    {"ss_100C_1v60": 0.95, "fs_025C_1v80": 0.85},
])
def test_least_high_margin_over_the_corners(highs):
    assert _outcome(highs=highs).least_high == pytest.approx(0.15)


@pytest.mark.parametrize("lows", [
    {"tt_025C_1v80": 0.3, "sf_025C_1v80": 0.5},
    {"tt_025C_1v80": 0.5, "sf_025C_1v80": 0.3},
])
def test_least_low_margin_over_the_corners(lows):
    assert _outcome(lows=lows).least_low == pytest.approx(0.2)


@pytest.mark.parametrize("high, holds", [(0.7999, False), (0.8, True), (0.8001, True)])
def test_high_margin_at_the_limit(high, holds):
    assert _outcome(highs={"fs_025C_1v80": high}).holds is holds


@pytest.mark.parametrize("low, holds", [(0.6001, False), (0.6, True), (0.5999, True)])
def test_low_margin_at_the_limit(low, holds):
    assert _outcome(lows={"ss_100C_1v60": low}).holds is holds


def test_missing_corner_fails():
    outcome = _outcome()
    outcome.margins = [result for result in outcome.margins if result.corner != "sf_025C_1v80"]
    with pytest.raises(MarginError, match="no ratio result for sf_025C_1v80"):
        outcome.least_high


def test_stated_misses_name_their_corner():
    outcome = _outcome(highs={"fs_025C_1v80": 0.95})
    assert outcome.misses == ["stated N high at fs_025C_1v80"]
    assert outcome.holds


# best point

def test_best_point_in_both_orders():
    fast = _outcome(sizing.Point(0.44, 1, 0.44, 3, 0.42, 0.2, 0.42, 0.25), _slower(4.0))
    slow = _outcome(sizing.Point(0.44, 1, 0.44, 3, 0.42, 0.3, 0.42, 0.25), _slower(5.0))
    assert sizing.best([fast, slow]) is fast
    assert sizing.best([slow, fast]) is fast


def test_fewer_delays_over_the_bar_come_first():
    one_over = _outcome(sizing.Point(0.44, 1, 0.44, 3, 0.42, 0.2, 0.42, 0.25), _slower(6.0))
    two_over = _outcome(sizing.Point(0.44, 1, 0.44, 3, 0.42, 0.3, 0.42, 0.25),
                        {**_slower(5.0), ("ss_100C_1v60", "rise"): 200.01})
    assert two_over.over == [("ss_100C_1v60", "fall"), ("ss_100C_1v60", "rise")]
    assert sizing.best([two_over, one_over]) is one_over
    assert sizing.best([one_over, two_over]) is one_over


def test_delay_just_past_the_bar_counts_over():
    assert _outcome(delays={**KIT, ("tt_025C_1v80", "rise"): 200.0}).over == []
    assert _outcome(delays={**KIT, ("tt_025C_1v80", "rise"): 200.01}).over == [("tt_025C_1v80", "rise")]


def test_best_point_holds_its_margins():
    fast = _outcome(sizing.Point(0.44, 1, 0.44, 3, 0.42, 0.2, 0.42, 0.25), _slower(2.0),
                    highs={"fs_025C_1v80": 0.7999})
    slow = _outcome(sizing.Point(0.44, 1, 0.44, 3, 0.42, 0.3, 0.42, 0.25), _slower(5.0))
    assert sizing.best([fast, slow]) is slow


def test_best_point_fits_the_sites():
    wide = _outcome(sizing.Point(0.44, 1, 0.44, 4, 0.42, 0.3, 0.42, 0.25), _slower(3.0))
    narrow = _outcome(POINT, _slower(5.0))
    assert wide.point.sites == sizing.SITES + 1
    assert sizing.best([wide, narrow]) is narrow


def test_worst_ratio_takes_the_greatest_edge():
    delays = {**KIT, ("tt_025C_1v80", "rise"): 150.0, ("ss_100C_1v60", "fall"): 450.0}
    assert _outcome(delays=delays).worst_ratio == pytest.approx(4.5)
    delays = {**KIT, ("tt_025C_1v80", "rise"): 450.0, ("ss_100C_1v60", "fall"): 150.0}
    assert _outcome(delays=delays).worst_ratio == pytest.approx(4.5)


def test_no_holding_point_fails():
    with pytest.raises(MarginError, match="no point holds"):
        sizing.best([_outcome(highs={"ss_100C_1v60": 0.75})])


@pytest.mark.parametrize("delays, message", [
    ({key: value for key, value in KIT.items() if key != ("ss_100C_1v60", "rise")}, "expected Y fall and rise"),
    ({**KIT, ("tt_025C_1v80", "fall"): 0.0}, "fall delay at tt_025C_1v80 is 0.0"),
    ({**KIT, ("tt_025C_1v80", "fall"): float("nan")}, "is nan"),
    ([100.0, 100.0], "expected Y fall and rise"),
])
def test_missing_or_garbled_delays_fail(delays, message):
    with pytest.raises(MarginError, match=message):
        sizing.check_delays(delays, "point")


# summary for the report

@pytest.mark.parametrize("highs, lows", [
    ({"ss_100C_1v60": 0.8500014, "fs_025C_1v80": 0.8600026}, {"tt_025C_1v80": 0.2999988, "sf_025C_1v80": 0.2899976}),
    ({"ss_100C_1v60": 0.8600026, "fs_025C_1v80": 0.8500014}, {"tt_025C_1v80": 0.2899976, "sf_025C_1v80": 0.2999988}),
], ids=["least first", "least second"])
def test_summary_writes_every_corner_to_the_microvolt(tmp_path, highs, lows):
    outcome = _outcome(highs=highs, lows=lows)
    path = tmp_path / "sizing.yaml"
    sizing.write_summary([outcome], path, "test sweep", outcome)
    text = path.read_text()
    print(text)

    # every level and margin to the microvolt
    figures = re.findall(r"^ *(\w+_V): (\S+)$", text, re.MULTILINE)
    assert len(figures) == 2 + 10 * len(ratio.CORNERS)
    assert [value for _, value in figures if not re.fullmatch(r"-?\d+\.\d{6}", value)] == []
    point = yaml.safe_load(text)["points"][POINT.folder]
    assert (point["least_high_V"], point["least_low_V"]) == (0.150001, 0.400001)

    # each corner as the ratio deck writes it
    assert list(point["corners"]) == [corner.name for corner in ratio.CORNERS]
    for result in outcome.margins:
        written = {key: yaml.safe_load(value) for key, value in ratio.corner_figures(result).items()}
        assert point["corners"][result.corner] == written
    assert point["corners"]["ss_100C_1v60"]["verdict"] == "miss stated N high"
    assert point["corners"]["tt_025C_1v80"]["verdict"] == "pass"
    assert point["stated_missed"] == ["stated N high at ss_100C_1v60", "stated N high at fs_025C_1v80"]


def test_summary_of_a_point_short_of_a_corner_is_refused(tmp_path):
    outcome = _outcome()
    outcome.margins = outcome.margins[:-1]
    with pytest.raises(MarginError, match="no ratio result for fs_025C_1v80"):
        sizing.write_summary([outcome], tmp_path / "sizing.yaml", "test sweep", outcome)


# a point's netlists and sessions

def test_sized_schematic_draws_every_finger():
    base = margin._only(margin.read_cdl(margin.cell_netlist(sizing.CELL)), sizing.CELL)
    point = sizing.Point(0.84, 2, 0.44, 4, 0.64, 0.35, 0.42, 0.2)
    devices = {line.name: line for line in sizing.sized(base, point).lines if isinstance(line, Device)}
    assert sorted(name for name in devices if name.startswith("MNR")) == ["MNRA", "MNRB", "MNRC", "MNRD"]
    assert sorted(name for name in devices if name.startswith("MN0")) == ["MN0", "MN0B"]
    assert devices["MPR"].parameters[:2] == ["W=0.64", "L=0.35"]
    assert devices["MPK"].parameters[:2] == ["W=0.42", "L=0.2"]
    assert devices["MN1B"].model == "sky130_fd_pr__nfet_01v8"
    narrow = sizing.sized(base, sizing.Point(0.37, 1, 0.44, 2, 0.42, 0.3, 0.42, 0.3))
    assert [line.model for line in narrow.lines if isinstance(line, Device) and line.name == "MN0"] == \
        ["sky130_fd_pr__special_nfet_01v8"]


def test_sizing_refuses_a_cell_without_its_keeper():
    base = margin._only(margin.read_cdl(margin.cell_netlist(sizing.CELL)), sizing.CELL)
    base.lines = [line for line in base.lines if not (isinstance(line, Device) and line.name == "MPK")]
    with pytest.raises(MarginError, match="no MPK to size"):
        sizing.sized(base, POINT)


def test_written_schematic_reads_back_at_its_point(tmp_path):
    base = margin._only(margin.read_cdl(margin.cell_netlist(sizing.CELL)), sizing.CELL)
    path = tmp_path / "cell.cdl"
    path.write_text(sizing.cdl_text(sizing.sized(base, POINT), "test point"))
    assert sizing.drawn_point(path) == POINT


RATIO_TEXT = """\
RESULT low_A0 = 0.18
RESULT low_A1 = 0.18
RESULT switching_point = 0.6
RESULT high_A0 = 1.1
RESULT high_A1 = 1.1
RESULT y_low = 0.0
RESULT y_high = 1.8
"""
DELAY_TEXT = "RESULT fall = 2e-10\nRESULT rise = 2.5e-10\n"


def _fake_sessions(monkeypatch, ratio_text=RATIO_TEXT, delay_text=DELAY_TEXT):
    def session(text, folder):
        return delay_text if Path(folder).name.startswith("delay_") else ratio_text

    monkeypatch.setattr(margin, "session", session)


def test_point_reads_every_session(monkeypatch, tmp_path):
    _fake_sessions(monkeypatch)
    base = margin._only(margin.read_cdl(margin.cell_netlist(sizing.CELL)), sizing.CELL)
    outcome = sizing.schematic_point(POINT, tmp_path, base)
    assert outcome.delays[("ss_100C_1v60", "rise")] == pytest.approx(250.0)
    assert outcome.least_high == pytest.approx(0.5)


@pytest.mark.parametrize("ratio_text, delay_text, message", [
    (RATIO_TEXT.replace("RESULT high_A1 = 1.1", "RESULT high_A1 = 1.1.1"), DELAY_TEXT, "high_A1"),
    (RATIO_TEXT.replace("RESULT y_high = 1.8\n", ""), DELAY_TEXT, "no result for y_high"),
    (RATIO_TEXT, DELAY_TEXT.replace("RESULT rise = 2.5e-10", "RESULT rise ="), "no value for rise"),
    (RATIO_TEXT, "RESULT fall = 2e-10\n", "no result for rise"),
])
def test_garbled_session_fails_the_point(monkeypatch, tmp_path, ratio_text, delay_text, message):
    _fake_sessions(monkeypatch, ratio_text, delay_text)
    base = margin._only(margin.read_cdl(margin.cell_netlist(sizing.CELL)), sizing.CELL)
    with pytest.raises(MarginError, match=message):
        sizing.schematic_point(POINT, tmp_path, base)


def test_kit_cell_missing_from_the_extraction_is_refused(tmp_path):
    with pytest.raises(MarginError, match="sky130_fd_sc_hd__mux2i_1 is not extracted"):
        sizing.kit_delays(tmp_path, extracted=tmp_path)


# extracted netlist resized to another point

EXTRACTED = [
    "X0 Y__l1 n__a1 VGND__l2 VNB sky130_fd_pr__nfet_01v8 ad=0.06 pd=0.7 as=0.06 ps=0.7 w=0.44 l=0.15",
    "X1 n__a2 sb A0__l3 VNB sky130_fd_pr__nfet_01v8 ad=0.06 pd=0.7 as=0.1 ps=1.3 w=0.44 l=0.15",
    "X2 A1__l4 S__l5 n__a3 VNB sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.3 as=0.06 ps=0.7 w=0.44 l=0.15",
    "X3 Y__l6 n VPWR__l7 VPB sky130_fd_pr__pfet_01v8 ad=0.1 pd=1.3 as=0.1 ps=1.3 w=0.42 l=0.3",
    "X4 n__a4 Y__l8 VPWR__l9 VPB sky130_fd_pr__pfet_01v8 ad=0.1 pd=1.3 as=0.1 ps=1.3 w=0.42 l=0.25",
    "X5 VGND S__l10 sb VNB sky130_fd_pr__special_nfet_01v8 ad=0.1 pd=1.3 as=0.1 ps=1.3 w=0.37 l=0.15",
    "Rw0 n n__a1 100",
]
DRAWN = sizing.Point(0.44, 1, 0.44, 1, 0.42, 0.3, 0.42, 0.25)


def test_extracted_devices_take_the_new_sizes():
    cell = margin.Subcircuit(sizing.CELL, ["A0", "A1", "S", "Y", "VGND", "VNB", "VPB", "VPWR"], list(EXTRACTED))
    target = sizing.Point(0.44, 1, 0.44, 2, 0.64, 0.35, 0.42, 0.2)
    lines = sizing.resized(cell, DRAWN, target).lines
    assert "w=0.88 l=0.15" in lines[0]
    assert lines[1].endswith("w=0.44 l=0.15") and lines[2].endswith("w=0.44 l=0.15")
    assert lines[3].endswith("w=0.64 l=0.35")
    assert lines[4].endswith("w=0.42 l=0.2")
    assert lines[5] == EXTRACTED[5] and lines[6] == EXTRACTED[6]


def test_extracted_netlist_without_a_keeper_is_refused():
    cell = margin.Subcircuit(sizing.CELL, [], [line for line in EXTRACTED if not line.startswith("X4")])
    with pytest.raises(MarginError, match="no extracted MPK device"):
        sizing.resized(cell, DRAWN, DRAWN)


# choice on the extracted netlist

POINTS = [sizing.Point(0.44, 1, 0.44, 3, 0.42, length, 0.42, 0.2) for length in (0.2, 0.25, 0.3, 0.35, 0.4, 0.5)]


def _extracted_run(failing):
    """A stand-in for the extracted runs, where the points in failing miss the high margin"""
    calls = []

    def run(points):
        calls.append(list(points))
        return [_outcome(point, highs={"fs_025C_1v80": 0.75} if point in failing else None) for point in points]

    return run, calls


def test_first_point_that_holds_on_the_extracted_netlist_is_chosen():
    order = [_outcome(point) for point in POINTS]
    run, calls = _extracted_run({POINTS[0]})
    chosen, shown = sizing.choose(order, run)
    assert chosen.point == POINTS[1]
    assert [outcome.point for outcome in shown] == POINTS[1:4]
    assert calls == [POINTS[:3], POINTS[3:5]]


def test_chosen_point_follows_the_ranking_not_the_extracted_figures():
    order = [_outcome(point) for point in POINTS]
    run, _ = _extracted_run(set())
    chosen, shown = sizing.choose(order, run)
    assert chosen.point == POINTS[0] and len(shown) == 3


def test_no_point_that_holds_on_the_extracted_netlist_fails():
    order = [_outcome(point) for point in POINTS]
    run, _ = _extracted_run(set(POINTS))
    with pytest.raises(MarginError, match="holds both margins on the extracted netlist"):
        sizing.choose(order, run)
