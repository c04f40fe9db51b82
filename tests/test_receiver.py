"""Receiver sizing sweep"""

from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest
import yaml

from edpal.study import margin, receiver
from edpal.study.margin import MarginError
from edpal.check import cdl

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "receiver"
TT = margin.CORNERS[0]
Point = receiver.Point

DRAWN = Point(0.37, 0.15, 1, 0.94, 1.0)
LONGER = Point(0.37, 0.15, 1, 0.94, 1.025)
SMALL = Point(0.37, 0.15, 1, 0.94, 0.5)
WIDE = Point(0.37, 0.18, 1, 0.94, 1.455)


# sites of the template

def test_listed_points_and_their_sites():
    listed = [
        ((0.37, 0.15, 1, 0.94, 1.0), 5), ((0.37, 0.15, 1, 0.94, 1.025), 5), ((0.37, 0.155, 1, 0.94, 1.02), 5),
        ((0.37, 0.16, 1, 0.94, 1.015), 5), ((0.37, 0.165, 1, 0.94, 1.01), 5), ((0.37, 0.17, 1, 0.94, 1.005), 5),
        ((0.37, 0.18, 1, 0.94, 0.995), 5), ((0.36, 0.155, 1, 0.94, 1.02), 5), ((0.36, 0.16, 1, 0.94, 1.015), 5),
        ((0.37, 0.15, 2, 0.6, 1.025), 5), ((0.37, 0.16, 2, 0.6, 1.015), 5), ((0.37, 0.15, 2, 0.94, 1.025), 5),
        ((0.37, 0.18, 1, 0.94, 1.455), 6), ((0.37, 0.18, 2, 0.94, 1.455), 6), ((0.37, 0.18, 3, 0.94, 1.455), 6),
        ((0.42, 0.5, 2, 0.94, 1.64), 7),
    ]
    for point in receiver.POINTS:
        print(f"receiver: {point.label} is {point.ndiff_nm} nm, {point.sites} sites")
    assert [(tuple(vars(point).values()), point.sites) for point in receiver.POINTS] == listed
    assert len({point.folder for point in receiver.POINTS}) == len({point.label for point in receiver.POINTS}) == 16


@pytest.mark.parametrize("point, width, sites", [
    (DRAWN, 2275, 5),
    (LONGER, 2300, 5),
    (Point(0.37, 0.15, 1, 0.94, 1.03), 2305, 6),
    (Point(0.42, 0.15, 1, 0.94, 1.07), 2300, 5),
    (Point(0.42, 0.15, 1, 0.94, 1.075), 2305, 6),
    (Point(0.415, 0.15, 1, 0.94, 1.07), 2345, 6),
    (Point(0.37, 0.18, 3, 0.94, 1.455), 2760, 6),
    (Point(0.37, 0.18, 3, 0.94, 1.46), 2765, 7),
], ids=["drawn", "MK at the boundary", "MK just past", "MN as wide as MK", "MN as wide as MK, just past",
        "MN narrower than MK", "6 sites at the boundary", "6 sites just past"])
def test_sites_at_a_boundary(point, width, sites):
    assert point.ndiff_nm == width
    assert point.sites == sites


# ranking

@pytest.fixture(autouse=True)
def stated_low(monkeypatch):
    """Judge the cases against their own stated highest low, whatever the configuration states now"""
    monkeypatch.setattr(margin, "STATED_LOW", 0.77)


def _outcome(point=DRAWN, switching_point=0.9, rising_level=1.2, weak_low=0.7, **corners):
    """Margins at every corner; a corner's keyword gives its own switching point, rising level and weak low"""
    results = []
    for corner in margin.CORNERS:
        levels = dict(switching_point=switching_point, rising_level=rising_level, weak_low=weak_low)
        levels.update(corners.get(corner.name.split("_")[0], {}))
        results.append(margin.Margins(
            corner.name, levels["weak_low"], levels["switching_point"], levels["rising_level"], levels["rising_level"],
            margin.margin_low(margin.STATED_LOW, levels["switching_point"]),
            margin.margin_high(levels["rising_level"], levels["switching_point"]), margin.STATED_LOW))
    return receiver.Outcome(point, results)


@pytest.mark.parametrize("ff, fs, least", [
    ({"switching_point": 0.89}, {"rising_level": 1.04}, 0.12),
    ({"switching_point": 0.91}, {"rising_level": 1.01}, 0.11),
], ids=["low sets it", "high sets it"])
def test_least_of_every_low_and_high_margin(ff, fs, least):
    outcome = _outcome(ff=ff, fs=fs)
    assert outcome.least == pytest.approx(least)
    assert outcome.least_low == pytest.approx(min(0.13, ff["switching_point"] - 0.77))


def test_greater_least_margin_wins_in_both_orders():
    better = _outcome(LONGER, ff={"switching_point": 0.89})
    worse = _outcome(DRAWN, ff={"switching_point": 0.88})
    assert better.least > worse.least
    assert receiver.best([better, worse]) is better
    assert receiver.best([worse, better]) is better


def test_least_margins_equal_to_the_microvolt_go_to_fewer_sites():
    narrow = _outcome(SMALL, switching_point=0.9200004)
    wide = _outcome(DRAWN, switching_point=0.9200001)
    assert narrow.least == wide.least and SMALL.sites == 4
    assert receiver.best([wide, narrow]) is narrow
    assert receiver.best([narrow, wide]) is narrow
    # the label settles a tie of margin and sites
    first, second = _outcome(DRAWN), _outcome(LONGER)
    assert receiver.ranked([second, first])[0] is first
    assert receiver.ranked([first, second])[0] is first


@pytest.mark.parametrize("corner", ["tt", "ss"])
@pytest.mark.parametrize("miss", [
    {"switching_point": 0.8699}, {"rising_level": 0.9999}, {"weak_low": 0.7701},
], ids=["low", "high", "stated low"])
def test_point_missing_a_required_corner_is_never_chosen(corner, miss):
    missing = _outcome(LONGER, **{corner: miss})
    holding = _outcome(DRAWN, ff={"rising_level": 0.8})
    print(f"receiver: least {missing.least:.4f} V missing at {corner}, {holding.least:.4f} V holding")
    assert missing.least > holding.least
    assert not missing.holds and holding.holds
    assert receiver.best([missing, holding]) is holding
    assert receiver.best([holding, missing]) is holding


@pytest.mark.parametrize("weak_low, keeps", [(0.77, True), (0.7701, False)])
def test_stated_low_kept_everywhere_goes_first_in_both_orders(weak_low, keeps):
    kept = _outcome(DRAWN, ff={"rising_level": 0.95})
    other = _outcome(LONGER, sf={"weak_low": weak_low})
    assert kept.keeps_stated and other.keeps_stated is keeps
    assert other.least > kept.least and other.holds
    leader = other if keeps else kept
    assert receiver.best([kept, other]) is leader
    assert receiver.best([other, kept]) is leader


def test_point_just_holding_a_required_corner_can_be_chosen():
    just = _outcome(LONGER, tt={"switching_point": 0.87, "weak_low": 0.77})
    assert just.holds and just.missed == {}


def test_point_over_the_sites_is_never_chosen():
    wide = _outcome(WIDE, switching_point=1.0, rising_level=1.4)
    narrow = _outcome(DRAWN, ff={"rising_level": 0.8})
    assert wide.least > narrow.least and wide.holds and not wide.eligible
    assert receiver.best([wide, narrow]) is narrow
    assert receiver.best([narrow, wide]) is narrow
    with pytest.raises(MarginError, match="no point of at most 5 sites meets both margins"):
        receiver.best([wide])


def test_no_point_that_can_be_chosen_fails():
    with pytest.raises(MarginError, match="no point of at most 5 sites meets both margins and the stated low at "
                                          "tt_025C_1v80 and ss_100C_1v60"):
        receiver.best([_outcome(ss={"switching_point": 0.86}), _outcome(LONGER, tt={"weak_low": 0.8})])


def test_misses_name_their_corners():
    outcome = _outcome(ff={"switching_point": 0.86}, sf={"weak_low": 0.8, "rising_level": 0.95})
    assert outcome.missed == {"ff_n40C_1v95": "miss low", "sf_025C_1v80": "miss high and stated low"}


def test_missing_corner_fails():
    outcome = _outcome()
    outcome.results = [result for result in outcome.results if result.corner != "sf_025C_1v80"]
    with pytest.raises(MarginError, match="no result for sf_025C_1v80"):
        outcome.least


def test_repeated_corner_fails():
    outcome = _outcome()
    outcome.results.append(outcome.results[0])
    with pytest.raises(MarginError, match="two results at tt_025C_1v80"):
        receiver.best([outcome])


@pytest.mark.parametrize("field, value", [("low", float("nan")), ("high", None), ("weak_low", "0.7")])
def test_garbled_result_fails(field, value):
    outcome = _outcome()
    setattr(outcome.results[1], field, value)
    with pytest.raises(MarginError):
        receiver.best([outcome])


# schematics

@pytest.mark.parametrize("case, point", [
    ("drawn", DRAWN),
    ("two_fingers", Point(0.36, 0.16, 2, 0.6, 1.015)),
    ("suffixed", Point(0.36, 0.16, 2, 0.6, 1.015)),
    ("wide", Point(0.42, 0.5, 2, 0.94, 1.64)),
])
def test_drawn_point_of_a_good_netlist(case, point):
    assert receiver.drawn_point(CASES / f"{case}.cdl") == point


@pytest.mark.parametrize("case, message", [
    ("absent", "no such file"),
    ("no_subckt", "outside a subcircuit"),
    ("other_cell", "expected one .SUBCKT edpal_rinv_1, found 0"),
    ("other_ports", "ports A VGND VNB VPB VPWR Y, expected A Y VGND VNB VPB VPWR"),
    ("no_keeper", "no MK"),
    ("no_mn", "no MN"),
    ("no_mp", "no MP"),
    ("unequal_fingers", "MP fingers MPA, MPB are not of one size"),
    ("finger_names", "MP fingers MP, MPB, expected MPA, MPB"),
    ("narrow_nfet", "MN of W=370 nm is sky130_fd_pr__nfet_01v8, expected sky130_fd_pr__special_nfet_01v8"),
    ("wide_special", "MN of W=420 nm is sky130_fd_pr__special_nfet_01v8, expected sky130_fd_pr__nfet_01v8"),
    ("narrow_keeper", "MK is 370 nm wide, expected 420"),
    ("long_mp", "MP is 180 nm long, expected 150"),
    ("garbled_width", "MN has W=0.3x7, not a size in um"),
    ("keeper_tied", "MK on A VPWR VGND VNB, expected A Y VGND VNB"),
    ("extra_device", "devices MX are not MN, MP or MK"),
    ("multiplier", "MP has m=2, which the sweep does not size"),
])
def test_drawn_point_of_a_garbled_netlist_is_refused(case, message):
    with pytest.raises(MarginError, match=f"{case}.cdl.*{message}"):
        receiver.drawn_point(CASES / f"{case}.cdl")


@pytest.mark.parametrize("point", receiver.POINTS, ids=lambda point: point.folder)
def test_written_schematic_reads_back_at_its_point(tmp_path, point):
    path = tmp_path / "edpal_rinv_1.cdl"
    path.write_text(receiver.cdl_text(point))
    assert cdl.check_file(path) == []
    assert receiver.drawn_point(path) == point
    opened = margin.open_keeper(margin._only(margin.read_cdl(path), receiver.CELL))
    assert "K" in opened.ports


def test_written_schematic_names_its_fingers():
    lines = receiver.cdl_text(Point(0.42, 0.5, 3, 0.94, 1.64)).splitlines()
    assert lines[2] == "MN Y A VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.5"
    assert [line.split()[0] for line in lines[3:6]] == ["MPA", "MPB", "MPC"]
    assert lines[6] == "MK A Y VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=1.64"
    assert receiver.cdl_text(DRAWN).splitlines()[3] == "MP Y A VPWR VPB sky130_fd_pr__pfet_01v8 W=0.94 L=0.15"


def test_nfet_below_the_minimum_is_refused():
    with pytest.raises(MarginError, match="below the 360 nm minimum"):
        receiver.cdl_text(Point(0.35, 0.15, 1, 0.94, 1.0))


# runs on stand-in sessions

def result_text(switching_point=0.9, rising_level=1.2, weak_low=0.7):
    return (f"RESULT held_level = {rising_level}\nRESULT switching_point = {switching_point}\n"
            f"RESULT weak_low = {weak_low}\nRESULT rising_level = {rising_level}\n")


def _fake_sessions(monkeypatch, favoured=LONGER, garbled=None):
    """Sessions that favour one point, lift the points over 5 sites further, and garble one (point, corner)"""
    ran = []
    read = receiver.drawn_point

    def session(text, folder):
        folder = Path(folder)
        netlist = folder.parent / f"{receiver.CELL}.cdl"
        assert f"* {receiver.CELL} from {netlist}" in text.splitlines()
        ran.append((folder.parent.name, folder.name))
        if garbled == (folder.parent.name, folder.name):
            return result_text().replace("RESULT weak_low = 0.7\n", "")
        if read(netlist).sites > receiver.SITES:
            return result_text(1.0, 1.4)
        return result_text(0.95, 1.2) if folder.parent.name == favoured.folder else result_text()

    monkeypatch.setattr(margin, "session", session)
    return ran


def test_every_point_runs_every_corner(monkeypatch, tmp_path):
    ran = _fake_sessions(monkeypatch)
    outcomes, errors = receiver.run(receiver.POINTS, tmp_path)
    assert errors == []
    assert sorted(ran) == sorted((point.folder, corner.name) for point in receiver.POINTS for corner in margin.CORNERS)
    assert receiver.best(outcomes).point == LONGER
    assert receiver.drawn_point(tmp_path / "receiver" / WIDE.folder / "edpal_rinv_1.cdl") == WIDE


def test_main_writes_every_point(monkeypatch, tmp_path, capsys):
    _fake_sessions(monkeypatch)
    out = tmp_path / "receiver.yaml"
    assert receiver.main(["--build", str(tmp_path), "--out", str(out)]) == 0
    printed = capsys.readouterr().out
    print(printed)
    assert "receiver: chosen point MN 0.37/0.15, MP 1x0.94, MK 0.42/1.025, least margin 0.180 V" in printed
    text = out.read_text()
    assert text.splitlines()[0].endswith("written by make receiver (edpal.study.receiver)")
    figures = yaml.safe_load(text)
    assert figures["chosen"] == LONGER.folder
    assert list(figures["points"]) == [point.folder for point in receiver.POINTS]
    wide = figures["points"][WIDE.folder]
    assert (wide["sites"], wide["eligible"], wide["holds_required"], wide["least_margin_V"]) == (6, False, True, 0.23)
    drawn = figures["points"][DRAWN.folder]
    assert drawn["corners"]["ss_100C_1v60"] == {
        "weak_low_V": 0.7, "switching_point_V": 0.9, "low_margin_V": 0.13, "rising_level_V": 1.2,
        "high_margin_V": 0.3, "verdict": "pass"}
    assert "low_margin_V: 0.130000\n" in text and "least_margin_V: 0.130000\n" in text


def test_missing_result_fails_the_sweep(monkeypatch, tmp_path, capsys):
    _fake_sessions(monkeypatch, garbled=(DRAWN.folder, "ff_n40C_1v95"))
    out = tmp_path / "receiver.yaml"
    assert receiver.main(["--build", str(tmp_path), "--out", str(out)]) == 1
    error = capsys.readouterr().err
    assert "MN 0.37/0.15, MP 1x0.94, MK 0.42/1: ff_n40C_1v95: no result for weak_low" in error
    assert not out.exists()


def test_failed_session_fails_the_sweep(monkeypatch, tmp_path, capsys):
    def session(text, folder):
        raise MarginError(f"ngspice exited 1; see {Path(folder) / 'run.log'}")

    monkeypatch.setattr(margin, "session", session)
    assert receiver.main(["--build", str(tmp_path), "--out", str(tmp_path / "receiver.yaml")]) == 1
    assert "ngspice exited 1" in capsys.readouterr().err
    assert not (tmp_path / "receiver.yaml").exists()


@pytest.mark.parametrize("favoured, code", [(DRAWN, 0), (LONGER, 1)], ids=["drawn chosen", "other chosen"])
def test_check_drawn(monkeypatch, tmp_path, capsys, favoured, code):
    _fake_sessions(monkeypatch, favoured=favoured)
    read = receiver.drawn_point
    monkeypatch.setattr(receiver, "drawn_point", lambda path=None: read(CASES / "drawn.cdl"))
    out = tmp_path / "receiver.yaml"
    assert receiver.main(["--build", str(tmp_path), "--out", str(out), "--check-drawn"]) == code
    assert yaml.safe_load(out.read_text())["chosen"] == favoured.folder
    error = capsys.readouterr().err
    if code:
        assert ("edpal_rinv_1 is drawn at MN 0.37/0.15, MP 1x0.94, MK 0.42/1, not at the chosen "
                "MN 0.37/0.15, MP 1x0.94, MK 0.42/1.025") in error
    else:
        assert error == ""


def test_no_point_that_can_be_chosen_fails_main(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(margin, "session", lambda text, folder: result_text(0.85))
    assert receiver.main(["--build", str(tmp_path), "--out", str(tmp_path / "receiver.yaml")]) == 1
    assert "no point of at most 5 sites" in capsys.readouterr().err


# simulation

def test_written_schematic_against_the_margin_deck(tmp_path):
    case = CASES / "two_fingers.cdl"
    point = receiver.drawn_point(case)
    print(f"\nreceiver: {point.label} at {TT.name}, written and as the case file, in {tmp_path}", flush=True)
    with ThreadPoolExecutor(max_workers=2) as pool:
        swept = pool.submit(receiver.run, [point], tmp_path / "sweep", 1, [TT])
        direct = pool.submit(margin.measure, TT, tmp_path / "direct", receiver=case)
        (outcome,), errors = swept.result()
        expected = direct.result()
    assert errors == []
    (result,) = outcome.results
    print(margin.table([result, expected]), flush=True)
    for name in ("weak_low", "switching_point", "rising_level", "low", "high"):
        assert getattr(result, name) == pytest.approx(getattr(expected, name), abs=1e-6), name
