"""Receiver input margins"""

import math
import os
from dataclasses import dataclass, replace
from pathlib import Path

import pytest

from edpal.study import margin
from edpal.pending import PENDING, PendingError, listed
from wrdata import ReadError, crossing, read_table, switching_point

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "margin"
PFET = "sky130_fd_pr__pfet_01v8"
TT = margin.CORNERS[0]

# Read the pfet threshold from an ngspice operating point of the kit's model, at two
# source-to-body biases. The small drain voltage keeps DIBL out of the figure.
PROBE_VSB = 0.7
PROBE_VDS = 0.05
# Assume the textbook 2phiF of an n-well near 1e17 cm^-3. Only the curvature of the
# body-effect term depends on it.
TWO_PHI_F = 0.8


# measurement arithmetic

@pytest.mark.parametrize("switching_point, passes", [(0.899, False), (0.901, True)])
def test_low_margin_at_the_limit(switching_point, passes):
    low = margin.margin_low(0.8, switching_point)
    assert low == pytest.approx(switching_point - 0.8)
    assert margin.check({"tt": (low, 0.5)}) == {"tt": passes}


@pytest.mark.parametrize("level, passes", [(0.999, False), (1.001, True)])
def test_high_margin_at_the_limit(level, passes):
    high = margin.margin_high(level, 0.9)
    assert high == pytest.approx(level - 0.9)
    assert margin.check({"tt": (0.5, high)}) == {"tt": passes}


def test_weak_low_on_either_side_of_the_switching_point():
    assert margin.margin_low(0.6, 0.9) == pytest.approx(0.3)
    assert margin.margin_low(0.95, 0.9) == pytest.approx(-0.05)
    assert margin.check({"below": (margin.margin_low(0.6, 0.9), 0.5),
                         "above": (margin.margin_low(0.95, 0.9), 0.5)}) == {"below": True, "above": False}


def test_rising_level_on_either_side_of_the_switching_point():
    assert margin.margin_high(1.4, 0.9) == pytest.approx(0.5)
    assert margin.margin_high(0.2, 0.9) == pytest.approx(-0.7)
    assert margin.check({"above": (0.5, margin.margin_high(1.4, 0.9)),
                         "below": (0.5, margin.margin_high(0.2, 0.9))}) == {"above": True, "below": False}


@pytest.mark.parametrize("value", [None, "0.7", float("nan"), float("inf"), True])
def test_missing_or_garbled_level_fails(value):
    with pytest.raises(margin.MarginError):
        margin.margin_low(value, 0.9)
    with pytest.raises(margin.MarginError):
        margin.margin_high(value, 0.9)
    with pytest.raises(margin.MarginError):
        margin.margin_low(0.7, value)


@pytest.mark.parametrize("pair", [(None, 0.5), (0.5, None), (float("nan"), 0.5), (0.5,), None])
def test_missing_margin_never_passes(pair):
    with pytest.raises(margin.MarginError):
        margin.check({"tt": (0.5, 0.5), "ss": pair})


def test_check_needs_a_corner():
    with pytest.raises(margin.MarginError):
        margin.check({})


# verdict against the stated highest low

def _margins(weak_low=0.7, low=0.5, high=0.5, stated_low=0.77):
    return margin.Margins("tt", weak_low, 0.9, 1.4, 1.5, low, high, stated_low)


@pytest.mark.parametrize("weak_low, holds", [(0.7699, True), (0.77, True), (0.7701, False)])
def test_weak_low_against_the_stated_low(weak_low, holds):
    result = _margins(weak_low=weak_low)
    assert result.holds is holds
    assert margin.verdict(result) == ("pass" if holds else "miss stated low")


@pytest.mark.parametrize("weak_low, holds", [(0.7700004, True), (0.7700006, False), (0.7699996, True),
                                             (0.7699994, True)],
                         ids=["stated + 0.4 uV", "stated + 0.6 uV", "stated - 0.4 uV", "stated - 0.6 uV"])
def test_weak_low_within_a_microvolt_of_the_stated_low(weak_low, holds):
    assert abs(abs(weak_low - 0.77) - 0.5e-6) > 0.05e-6
    print(f"margin: weak low {weak_low!r} V against 0.77 V, {weak_low - 0.77!r} V apart")
    result = _margins(weak_low=weak_low)
    assert result.holds is holds
    assert margin.verdict(result) == ("pass" if holds else "miss stated low")


@pytest.mark.parametrize("value, passes", [(0.0999996, True), (0.0999994, False), (0.1000004, True),
                                           (0.1000006, True)],
                         ids=["limit - 0.4 uV", "limit - 0.6 uV", "limit + 0.4 uV", "limit + 0.6 uV"])
def test_margin_within_a_microvolt_of_the_limit(value, passes):
    assert abs(abs(value - margin.LIMIT) - 0.5e-6) > 0.05e-6
    print(f"margin: {value!r} V against {margin.LIMIT} V, {value - margin.LIMIT!r} V apart")
    assert margin.meets(value) is passes
    assert margin.verdict(_margins(low=value)) == ("pass" if passes else "miss low")
    assert margin.verdict(_margins(high=value)) == ("pass" if passes else "miss high")


@pytest.mark.parametrize("value, passes", [(0.0999, False), (0.1, True), (0.1001, True)])
def test_verdict_at_the_limit_on_each_side(value, passes):
    assert margin.verdict(_margins(low=value)) == ("pass" if passes else "miss low")
    assert margin.verdict(_margins(high=value)) == ("pass" if passes else "miss high")


def test_verdict_margin_at_the_limit_after_subtraction():
    low = margin.margin_low(0.77, 0.87)
    high = margin.margin_high(0.97, 0.87)
    print(f"margins {low!r} and {high!r} V against {margin.LIMIT} V")
    assert margin.verdict(_margins(low=low, high=high)) == "pass"


def test_verdict_names_every_miss():
    assert margin.verdict(_margins(weak_low=0.78, low=0.05, high=0.0999)) == "miss low and high and stated low"
    assert margin.verdict(_margins(low=0.05, high=0.0999)) == "miss low and high"


@pytest.mark.parametrize("weak_low, message", [(None, "weak low is None"), (float("nan"), "weak low is nan"),
                                               ("0.7", "weak low is '0.7'")])
def test_missing_weak_low_never_holds(weak_low, message):
    with pytest.raises(margin.MarginError, match=message):
        margin.verdict(_margins(weak_low=weak_low))


def test_missing_stated_low_never_holds():
    with pytest.raises(margin.MarginError, match="stated highest low is None"):
        _margins(stated_low=None).holds


# summary for the report

@pytest.mark.parametrize("stated", [(0.77, 0.78), (0.78, 0.77)], ids=["higher second", "higher first"])
def test_summary_of_two_stated_lows_is_refused(tmp_path, stated):
    results = [_margins(stated_low=stated[0]), replace(_margins(stated_low=stated[1]), corner="ss")]
    with pytest.raises(margin.MarginError, match="judged against 2 stated highest lows, expected one"):
        margin.write_summary(results, tmp_path / "margins.yaml")
    assert not (tmp_path / "margins.yaml").exists()


def test_summary_in_microvolts(tmp_path):
    path = tmp_path / "margins.yaml"
    margin.write_summary([_margins(weak_low=0.770001, low=0.099999, high=0.1)], path)
    text = path.read_text()
    print(text)
    assert "stated_highest_low_V: 0.770000\n" in text
    assert "weak_low_V: 0.770001\n" in text and "low_margin_V: 0.099999\n" in text
    assert "high_margin_V: 0.100000\n" in text
    assert "verdict: miss low and stated low\n" in text


def test_summary_of_a_garbled_level_is_refused(tmp_path):
    with pytest.raises(margin.MarginError, match="level is nan"):
        margin.write_summary([replace(_margins(), rising_level=float("nan"))], tmp_path / "margins.yaml")


# deck output

GOOD = """\
Doing analysis at TEMP = 25.000000 and TNOM = 27.000000
RESULT held_level = 0.170191
switching_point     =  8.728908e-01
RESULT switching_point = 0.872891
weak_low            =  7.301687e-01
RESULT weak_low = 0.730169
RESULT rising_level = 0.170191
"""


def test_parse_reads_every_value():
    assert margin.parse(GOOD) == {"held_level": 0.170191, "switching_point": 0.872891,
                                  "weak_low": 0.730169, "rising_level": 0.170191}


@pytest.mark.parametrize("text, message", [
    (GOOD.replace("RESULT weak_low = 0.730169\n", ""), "no result for weak_low"),
    (GOOD.replace("RESULT weak_low = 0.730169", " meas tran weak_low find v(weak_y) at=1.16667n failed!\n"
                                                "RESULT weak_low = "), "no value for weak_low"),
    (GOOD + "RESULT weak_low = 0.730169\n", "repeated result weak_low"),
    (GOOD.replace("0.730169", "0.73x"), "is not a number"),
    (GOOD.replace("0.730169", "nan"), "weak_low is nan"),
    (GOOD.replace("RESULT weak_low = 0.730169", "RESULT weak_low 0.730169"), "unreadable result"),
    (GOOD + "RESULT strong_low = 0.1\n", "unexpected result strong_low"),
    ("", "no result for"),
])
def test_parse_refuses_a_bad_value(text, message):
    with pytest.raises(margin.MarginError, match=message):
        margin.parse(text)


# netlists

def test_fet_lines_become_subcircuit_calls():
    text = margin.subckt_text(margin.cell_netlist("edpal_gdif1_1"))
    lines = text.splitlines()
    assert lines[0] == ".subckt edpal_gdif1_1 A B Y VGND VNB VPB VPWR"
    assert "XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15" in lines
    assert "XMP Y A B VPB sky130_fd_pr__pfet_01v8 W=0.94 L=0.15" in lines
    assert lines[-1] == ".ends"
    assert not [line for line in lines if line.upper().startswith("M")]


def test_keeper_gate_is_brought_out():
    receiver = margin.read_cdl(margin.cell_netlist("edpal_rinv_1"))[0]
    text = margin.spice_text([margin.open_keeper(receiver)])
    assert text.splitlines()[0] == ".subckt edpal_rinv_1_keeper A Y VGND VNB VPB VPWR K"
    assert "XMK A K VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=1.015" in text
    assert "XMN Y A VGND VNB sky130_fd_pr__special_nfet_01v8 W=0.36 L=0.16" in text


@pytest.mark.parametrize("path, message", [
    (CASES / "absent.cdl", "no such file"),
    (CASES / "no_subckt.cdl", "outside a subcircuit"),
])
def test_unreadable_netlist_is_refused(path, message):
    with pytest.raises(margin.MarginError, match=message):
        margin.subckt_text(path)


def test_netlist_without_subckt_is_refused(tmp_path):
    path = tmp_path / "comments.cdl"
    path.write_text("* nothing but a comment\n")
    with pytest.raises(margin.MarginError, match="no .SUBCKT"):
        margin.subckt_text(path)


def test_receiver_without_keeper_is_refused():
    with pytest.raises(margin.MarginError, match="no keeper MK"):
        margin.open_keeper(margin.read_cdl(CASES / "keeper_tied.cdl")[0])
    with pytest.raises(margin.MarginError, match="no keeper MK"):
        margin.open_keeper(margin.read_cdl(margin.cell_netlist("edpal_inv_1"))[0])


# keeper of an extracted netlist

EXTRACTED = """\
* edpal_rinv_1, extracted
.subckt edpal_rinv_1 A Y VGND VNB VPB VPWR
X0 VGND__label2xt1 A__label0xt1 Y__label1xt0 VNB__label5xt1 sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.16
X1 VPWR__label3xt0 A__label0xt2 Y__label1xt1 VPB__label4xt0 sky130_fd_pr__pfet_01v8 w=0.94 l=0.15
X2 A__label0xt0 Y__label1xt2 VGND__label2xt0 VNB__label5xt0 sky130_fd_pr__nfet_01v8 w=0.42 l=1.015
Rw5 Y__label1xn0 Y__label1xt2 421.575
Cw15 A__label0xt2 Y__label1xt2 4.209e-17
.ends edpal_rinv_1
"""
KEEPER_LINE = "X2 A__label0xt0 Y__label1xt2 VGND__label2xt0 VNB__label5xt0 sky130_fd_pr__nfet_01v8 w=0.42 l=1.015"


def _extracted(tmp_path, text=EXTRACTED):
    path = tmp_path / "edpal_rinv_1.spice"
    path.write_text(text)
    return margin._only(margin.read_cdl(path), margin.RECEIVER)


@pytest.mark.parametrize("keeper, opened", [
    (KEEPER_LINE, "X2 A__label0xt0 K VGND__label2xt0 VNB__label5xt0 sky130_fd_pr__nfet_01v8 w=0.42 l=1.015"),
    ("X2 VGND__label2xt0 Y__label1xt2 A__label0xt0 VNB__label5xt0 sky130_fd_pr__nfet_01v8 w=0.42 l=1.015",
     "X2 VGND__label2xt0 K A__label0xt0 VNB__label5xt0 sky130_fd_pr__nfet_01v8 w=0.42 l=1.015"),
], ids=["drain on A", "source on A"])
def test_extracted_keeper_gate_is_brought_out(tmp_path, keeper, opened):
    receiver = margin.open_receiver(_extracted(tmp_path, EXTRACTED.replace(KEEPER_LINE, keeper)))
    print(f"extracted keeper {keeper!r} opened as {opened!r}")
    assert receiver.name == margin.OPEN_RECEIVER
    assert receiver.ports == ["A", "Y", "VGND", "VNB", "VPB", "VPWR", margin.KEEPER_GATE]
    assert opened in receiver.lines
    assert [line for line in receiver.lines if " K " in line] == [opened]

    # leave the inverter and the parasitics as they are
    assert "Rw5 Y__label1xn0 Y__label1xt2 421.575" in receiver.lines
    assert "Cw15 A__label0xt2 Y__label1xt2 4.209e-17" in receiver.lines
    assert any(line.startswith("X0 VGND__label2xt1 A__label0xt1 Y__label1xt0") for line in receiver.lines)


@pytest.mark.parametrize("keeper, count", [
    ("X2 A__label0xt0 A__label0xt3 VGND__label2xt0 VNB__label5xt0 sky130_fd_pr__nfet_01v8 w=0.42 l=1.015", 0),
    ("X2 A__label0xt0 Y__label1xt2 VPWR__label3xt1 VNB__label5xt0 sky130_fd_pr__nfet_01v8 w=0.42 l=1.015", 0),
    ("X2 A__label0xt0 Y__label1xt2 VGND__label2xt0 VPB__label4xt1 sky130_fd_pr__pfet_01v8 w=0.42 l=1.015", 0),
    ("X2 Y__label1xt3 Y__label1xt2 VGND__label2xt0 VNB__label5xt0 sky130_fd_pr__nfet_01v8 w=0.42 l=1.015", 0),
    (KEEPER_LINE + "\nX3 VGND__label2xt2 Y__label1xt3 A__label0xt3 VNB__label5xt0 sky130_fd_pr__nfet_01v8 "
     "w=0.42 l=1.015", 2),
], ids=["gate on A", "other end on VPWR", "pfet", "drain on Y", "two keepers"])
def test_extracted_netlist_needs_one_keeper(tmp_path, keeper, count):
    receiver = _extracted(tmp_path, EXTRACTED.replace(KEEPER_LINE, keeper))
    with pytest.raises(margin.MarginError, match=f"edpal_rinv_1: {count} nfets with the gate on Y between A and "
                                                 "VGND, expected one keeper"):
        margin.open_receiver(receiver)


def test_extracted_receiver_with_a_port_k_is_refused(tmp_path):
    receiver = _extracted(tmp_path, EXTRACTED.replace("VPB VPWR\n", "VPB VPWR K\n", 1))
    with pytest.raises(margin.MarginError, match="already has a port K"):
        margin.open_receiver(receiver)


def test_schematic_receiver_keeps_its_keeper_by_name():
    receiver = margin.open_receiver(margin.read_cdl(margin.cell_netlist(margin.RECEIVER))[0])
    assert "XMK A K VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=1.015" in margin.spice_text([receiver])
    with pytest.raises(margin.MarginError, match="no keeper MK"):
        margin.open_receiver(margin.read_cdl(CASES / "keeper_tied.cdl")[0])


def test_deck_of_an_extracted_receiver(tmp_path):
    path = tmp_path / "edpal_rinv_1.spice"
    path.write_text(EXTRACTED)
    text = margin.deck(TT, receiver=path)
    lines = text.splitlines()
    assert lines[1:3] == [f"* edpal_rinv_1 from {path}", "* edpal_gdif1_1 and edpal_inv_1 from their schematics"]
    assert ".subckt edpal_rinv_1_keeper A Y VGND VNB VPB VPWR K" in lines
    assert "X2 A__label0xt0 K VGND__label2xt0 VNB__label5xt0 sky130_fd_pr__nfet_01v8 w=0.42 l=1.015" in lines
    assert "XMK A K VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=1.015" not in lines
    assert "XMP Y A B VPB sky130_fd_pr__pfet_01v8 W=0.94 L=0.15" in lines


# deck and command line

def test_deck_holds_the_keeper_gates():
    text = margin.deck(TT)
    assert text.splitlines()[0].startswith("* edpal_gdif1_1 into edpal_rinv_1")
    receivers = {line.split()[0]: line.split()[-2] for line in text.splitlines() if line.startswith("X")
                 and line.split()[-1] == margin.OPEN_RECEIVER}
    assert receivers == {"Xweak_receiver": "VGND", "Xsweep_receiver": "VGND",
                         "Xrise_receiver": "VPWR", "Xheld_receiver": "VPWR"}
    assert "set num_threads=1" in text


def _fake_sessions(monkeypatch, broken=None):
    def fake(text, folder):
        if broken and broken in text.splitlines()[0]:
            return GOOD.replace("RESULT weak_low = 0.730169\n", "")
        return GOOD

    monkeypatch.setattr(margin, "session", fake)


def test_command_line_exits_zero_with_misses(monkeypatch, tmp_path, capsys):
    _fake_sessions(monkeypatch)
    assert margin.main(["--build", str(tmp_path)]) == 0
    rows = [line for line in capsys.readouterr().out.splitlines() if line.split()[0] in
            [corner.name for corner in margin.CORNERS]]
    assert len(rows) == len(margin.CORNERS)

    # the faked deck gives every corner the same levels, so every row carries the verdict of those levels
    values = margin.parse(GOOD)
    faked = margin.Margins("any", values["weak_low"], values["switching_point"], values["rising_level"],
                           values["held_level"], margin.margin_low(margin.STATED_LOW, values["switching_point"]),
                           margin.margin_high(values["rising_level"], values["switching_point"]), margin.STATED_LOW)
    word = margin.verdict(faked)
    assert "high" in word
    assert all(row.endswith(word) for row in rows)


def test_command_line_fails_on_a_missing_result(monkeypatch, tmp_path, capsys):
    _fake_sessions(monkeypatch, broken="ss_100C_1v60")
    assert margin.main(["--build", str(tmp_path)]) == 1
    assert "ss_100C_1v60: no result for weak_low" in capsys.readouterr().err


def _weak_sample_ns(text):
    line = next(line for line in text.splitlines() if line.startswith("meas tran weak_low"))
    return float(line.split("at=")[1].rstrip("n"))


def test_weak_low_sample_moves():
    stated = _weak_sample_ns(margin.deck(TT)) - margin.edge_ns()
    moved = _weak_sample_ns(margin.deck(TT, weak_ns=1.0)) - margin.edge_ns()
    print(f"weak low sampled {stated:.4f} ns and {moved:.4f} ns after the edge")
    assert stated == pytest.approx(margin.SETTLE_NS, abs=1e-5)
    assert moved == pytest.approx(1.0, abs=1e-5)


def test_moved_sample_is_printed_without_verdicts(monkeypatch, tmp_path, capsys):
    _fake_sessions(monkeypatch)
    assert margin.main(["--build", str(tmp_path), "--weak-low-ns", "1"]) == 0
    out = capsys.readouterr().out
    assert "weak low at 1 ns" in out
    assert "miss" not in out and "against" not in out


@pytest.mark.parametrize("extra", [["--weak-low-ns", "0"], ["--weak-low-ns", "-1"], ["--weak-low-ns", "1", "--out", "x"]],
                         ids=["zero", "negative", "with out"])
def test_moved_sample_refused(monkeypatch, tmp_path, capsys, extra):
    _fake_sessions(monkeypatch)
    with pytest.raises(SystemExit):
        margin.main(["--build", str(tmp_path), *extra])
    assert "--weak-low-ns needs a positive time" in capsys.readouterr().err


def test_command_line_runs_the_extracted_receiver(monkeypatch, tmp_path, capsys):
    netlist = tmp_path / "edpal_rinv_1.spice"
    netlist.write_text(EXTRACTED)
    folders = []

    def fake(text, folder):
        assert "X2 A__label0xt0 K VGND__label2xt0" in text
        folders.append(Path(folder))
        return GOOD

    monkeypatch.setattr(margin, "session", fake)
    out = tmp_path / "margin" / "extracted.yaml"
    assert margin.main(["--build", str(tmp_path), "--netlist", str(netlist), "--out", str(out)]) == 0
    assert sorted(folders) == sorted(tmp_path / "margin" / "extracted" / corner.name for corner in margin.CORNERS)
    printed = capsys.readouterr().out
    assert f"margin: edpal_rinv_1 from {netlist}; edpal_gdif1_1 and edpal_inv_1 from their schematics" in printed
    lines = out.read_text().splitlines()
    print("\n".join(lines[:3]))
    assert lines[0] == (f"# receiver margins of edpal_rinv_1 from {netlist} behind the schematics of edpal_gdif1_1 "
                        "and edpal_inv_1, written by make margin (edpal.study.margin)")
    assert lines[1] == "netlist: extracted"


def test_command_line_writes_the_schematic_netlist(monkeypatch, tmp_path):
    folders = []

    def fake(text, folder):
        assert "XMK A K VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=1.015" in text
        folders.append(Path(folder))
        return GOOD

    monkeypatch.setattr(margin, "session", fake)
    out = tmp_path / "margins.yaml"
    assert margin.main(["--build", str(tmp_path), "--out", str(out)]) == 0
    assert sorted(folders) == sorted(tmp_path / "margin" / corner.name for corner in margin.CORNERS)
    lines = out.read_text().splitlines()
    assert lines[0] == "# receiver margins of edpal_rinv_1 behind edpal_gdif1_1, written by make margin (edpal.study.margin)"
    assert lines[1] == "netlist: schematic"


def test_command_line_fails_without_the_netlist(monkeypatch, tmp_path, capsys):
    _fake_sessions(monkeypatch)
    out = tmp_path / "extracted.yaml"
    assert margin.main(["--build", str(tmp_path), "--netlist", str(tmp_path / "absent.spice"), "--out", str(out)]) == 1
    assert "absent.spice: no such netlist (make extract)" in capsys.readouterr().err
    assert not out.exists()


def test_command_line_fails_on_an_extracted_netlist_without_a_keeper(monkeypatch, tmp_path, capsys):
    folders = []
    monkeypatch.setattr(margin, "session", lambda text, folder: folders.append(folder) or GOOD)
    netlist = tmp_path / "edpal_rinv_1.spice"
    netlist.write_text(EXTRACTED.replace("X2 A__label0xt0 Y__label1xt2", "X2 A__label0xt0 A__label0xt3"))
    out = tmp_path / "extracted.yaml"
    assert margin.main(["--build", str(tmp_path), "--netlist", str(netlist), "--out", str(out)]) == 1
    assert "0 nfets with the gate on Y between A and VGND" in capsys.readouterr().err
    assert folders == [] and not out.exists()


def test_command_line_refuses_a_schematic_as_the_netlist(monkeypatch, tmp_path, capsys):
    folders = []
    monkeypatch.setattr(margin, "session", lambda text, folder: folders.append(folder) or GOOD)
    out = tmp_path / "extracted.yaml"
    netlist = margin.cell_netlist(margin.RECEIVER)
    assert margin.main(["--build", str(tmp_path), "--netlist", str(netlist), "--out", str(out)]) == 1
    assert "0 nfets with the gate on Y between A and VGND" in capsys.readouterr().err
    assert folders == [] and not out.exists()


def test_command_line_fails_without_models(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    assert margin.main(["--build", str(tmp_path)]) == 1
    assert "no such model library" in capsys.readouterr().err


# simulation

def _probe_deck():
    body = TT.vdd
    source = body - PROBE_VSB
    lines = [
        f"* {PFET} threshold against source-to-body voltage",
        f'.lib "{os.environ.get("PDK_ROOT", "")}/{margin.MODELS}" {TT.process}',
        f".temp {TT.temp}",
        f"Vbody body 0 {body}",
    ]
    for name, level in (("flat", body), ("biased", source)):
        lines += [
            f"Vs_{name} s_{name} 0 {level}",
            f"Vd_{name} d_{name} 0 {level - PROBE_VDS}",
            f"Vg_{name} g_{name} 0 {level - 1.0}",
            f"Xp_{name} d_{name} g_{name} s_{name} body {PFET} W=0.94 L=0.15",
        ]
    lines += [".control", "set num_threads=1", "op"]
    for name in ("flat", "biased"):
        lines += [f"let vth_{name} = abs(@m.xp_{name}.m{PFET}[vth])", f'echo "RESULT vth_{name} = $&vth_{name}"']
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


@pytest.fixture(scope="module")
def sessions(tmp_path_factory):
    """Five corner decks, two sessions at a time, then the pfet probe"""
    folder = tmp_path_factory.mktemp("margin")
    print(f"\nmargin: running {len(margin.CORNERS)} corners and the {PFET} probe in {folder}", flush=True)
    results, errors = margin.measure_all(folder)
    probe_output = margin.session(_probe_deck(), folder / "probe")
    return {result.corner: result for result in results}, errors, probe_output


def test_five_corners(sessions):
    results, errors, _ = sessions
    assert errors == []
    assert sorted(results) == sorted(corner.name for corner in margin.CORNERS)
    ordered = [results[corner.name] for corner in margin.CORNERS]
    print("\n" + margin.table(ordered), flush=True)
    for name in margin.REQUIRED:
        result = results[name]
        print(f"margin: {name} low margin {result.low:.3f} V, high margin {result.high:.3f} V, "
              f"weak low {result.weak_low:.3f} V against the stated {result.stated_low:.3f} V", flush=True)
        assert margin.meets(result.low), f"{name}: low margin {result.low:.3f} V is under {margin.LIMIT} V"
        assert margin.meets(result.high), f"{name}: high margin {result.high:.3f} V is under {margin.LIMIT} V"
        assert result.holds, f"{name}: the weak low {result.weak_low:.3f} V misses the stated {result.stated_low} V"


def test_misses_stand_in_pending(sessions):
    results, errors, _ = sessions
    assert errors == []
    missed = {name: margin.verdict(result) for name, result in results.items() if margin.verdict(result) != "pass"}
    rows = {key: reason for key, reason in listed("margin:").items() if "/" not in key}
    print(f"\nmargin: misses {missed} against signoff/pending rows {sorted(rows)}", flush=True)
    assert sorted(missed) == sorted(rows), f"margin misses {sorted(missed)} against signoff/pending rows {sorted(rows)}"
    for name, word in missed.items():
        assert rows[name].startswith(word + ":"), f"signoff/pending gives another verdict for {name}: {rows[name]!r}"


@pytest.mark.build
def test_extracted_receiver_misses_stand_in_pending(tmp_path):
    assert margin.EXTRACTED.is_file(), f"{margin.EXTRACTED} is missing; run make extract"
    print(f"\nmargin: {margin.EXTRACTED.name} at {len(margin.CORNERS)} corners in {tmp_path}", flush=True)
    results, errors = margin.measure_all(tmp_path, receiver=margin.EXTRACTED, run="extracted")
    assert errors == []
    results = {result.corner: result for result in results}
    assert sorted(results) == sorted(corner.name for corner in margin.CORNERS)
    print("\n" + margin.table([results[corner.name] for corner in margin.CORNERS]), flush=True)

    # every miss of the extracted receiver must be listed with its verdict
    missed = {name: margin.verdict(result) for name, result in results.items() if margin.verdict(result) != "pass"}
    rows = listed("margin:extracted/")
    print(f"margin: extracted misses {missed} against signoff/pending rows {sorted(rows)}", flush=True)
    assert sorted(missed) == sorted(rows), f"margin misses {sorted(missed)} against signoff/pending rows {sorted(rows)}"
    for name, word in missed.items():
        assert rows[name].startswith(word + ":"), f"signoff/pending gives another verdict for {name}: {rows[name]!r}"


@dataclass(frozen=True)
class BodyEffect:
    vt0: float
    gamma: float

    def shift(self, vsb):
        """Rise of |Vt| at a source-to-body voltage vsb"""
        return self.gamma * (math.sqrt(TWO_PHI_F + vsb) - math.sqrt(TWO_PHI_F))


def _body_effect(output):
    """|Vt0| and gamma of the pfet from the threshold probe's output"""
    thresholds = margin.parse(output, names=("vth_flat", "vth_biased"))
    vt0 = thresholds["vth_flat"]
    gamma = (thresholds["vth_biased"] - vt0) / (math.sqrt(TWO_PHI_F + PROBE_VSB) - math.sqrt(TWO_PHI_F))
    if vt0 <= 0 or gamma < 0:
        raise margin.MarginError(f"|Vt0| {vt0!r} V and gamma {gamma!r} V^0.5 are not those of a working pfet")
    return BodyEffect(vt0, gamma)


# weak low against a second simulation

# schematic nodes of the devices that set the weak low
WEAK_SOURCE = {"MN": ["Y", "A", "VGND", "VNB"], "MP": ["Y", "A", "B", "VPB"]}
WEAK_RECEIVER = {"MN": ["Y", "A", "VGND", "VNB"], "MP": ["Y", "A", "VPWR", "VPB"],
                 margin.KEEPER: ["A", "Y", "VGND", "VNB"]}

# bench nets of the cell nets, A of gdif1_1 held at VGND
SOURCE_NETS = {"A": "VGND", "B": "b", "Y": "y", "VGND": "VGND", "VNB": "VGND", "VPB": "VPWR", "VPWR": "VPWR"}
RECEIVER_NETS = {"A": "y", "Y": "out", "VGND": "VGND", "VNB": "VGND", "VPB": "VPWR", "VPWR": "VPWR"}
WEAK_VECTORS = ["v(b)", "v(y)"]
RUN_PAST_READ_NS = 0.5

# The two runs share devices, models, method and the 2 ps step, and agree below the microvolt the deck prints.
# 10 uV leaves room for time points that the deck's other benches add, since a step half as long moves the level 14 uV.
WEAK_TOLERANCE = 10e-6

# Take the wrong edge as a read timed from the end of B's ramp, because the stated swing is worded from the end of
# the input edge, and as a ramp that rises.
WEAK_FAULTS = {
    "read early": ("meas tran weak_low find v(weak_y) at=2.16667n", "meas tran weak_low find v(weak_y) at=1.66667n"),
    "ramp rising": ("Vweak weak_b 0 PWL(0 1.8 0.1n 1.8 0.233333n 0)", "Vweak weak_b 0 PWL(0 0 0.1n 0 0.233333n 1.8)"),
    "read after the ramp ends": ("meas tran weak_low find v(weak_y) at=2.16667n",
                                 "meas tran weak_low find v(weak_y) at=2.23333n"),
    "rise_y read": ("meas tran weak_low find v(weak_y)", "meas tran weak_low find v(rise_y)"),
    "keeper free": ("Xweak_receiver weak_y weak_out VGND VGND VPWR VPWR VGND",
                    "Xweak_receiver weak_y weak_out VGND VGND VPWR VPWR weak_out"),
}


def _cell_devices(path, name, expected):
    """Device records of one cell by name, refusing a missing, added or rewired device"""
    cell = margin._only(margin.read_cdl(path), name)
    devices = {}
    for line in cell.lines:
        if isinstance(line, margin.Device):
            if line.name.upper() in devices:
                raise margin.MarginError(f"{name}: two devices {line.name}")
            devices[line.name.upper()] = line
    if sorted(devices) != sorted(expected):
        raise margin.MarginError(f"{name}: devices {sorted(devices)}, expected {sorted(expected)}")
    for device, nodes in expected.items():
        if devices[device].nodes != nodes:
            raise margin.MarginError(f"{name}: {device} joins {devices[device].nodes}, expected {nodes}")
    return [devices[device] for device in expected]


def _weak_bench_lines(source_path=None, receiver_path=None):
    source = _cell_devices(source_path or margin.cell_netlist(margin.SOURCE), margin.SOURCE, WEAK_SOURCE)
    receiver = _cell_devices(receiver_path or margin.cell_netlist(margin.RECEIVER), margin.RECEIVER, WEAK_RECEIVER)
    lines = [_placed(device, SOURCE_NETS, f"source_{device.name.lower()}") for device in source]

    # hold the keeper's gate at VGND, as the deck holds it
    for device in receiver:
        nets = {**RECEIVER_NETS, "Y": "VGND"} if device.name.upper() == margin.KEEPER else RECEIVER_NETS
        lines.append(_placed(device, nets, f"receiver_{device.name.lower()}"))
    return lines


def _weak_bench_deck():
    stop = margin.edge_ns() + margin.SETTLE_NS + RUN_PAST_READ_NS
    lines = _fight_header(f"{margin.SOURCE} weak low into the devices of {margin.RECEIVER}, keeper held off")
    lines += [
        ".option method=gear",
        margin.ramp("Vb", "b", TT.vdd, rising=False),
        *_weak_bench_lines(),
        ".control",
        "set num_threads=1",
        f"tran 1p {margin._fmt(stop)}n 0 2p",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata weak.txt {' '.join(WEAK_VECTORS)}",
        *margin.END,
    ]
    return "\n".join(lines)


def _interpolated(times, values, at):
    """Value at a time, linear between the two points around it"""
    if not times[0] <= at <= times[-1]:
        raise ReadError(f"{at:.6g} s lies outside the run, {times[0]:.6g} to {times[-1]:.6g} s")
    index = next(index for index, time in enumerate(times) if time >= at)
    if index == 0:
        return values[0]
    t0, t1, v0, v1 = times[index - 1], times[index], values[index - 1], values[index]
    return v0 + (at - t0) / (t1 - t0) * (v1 - v0)


def _weak_reading(path, vdd=TT.vdd, settle_ns=margin.SETTLE_NS):
    """Time of B's falling 50% point and the level of Y the settle time after it"""
    table = read_table(path, WEAK_VECTORS)
    edge = crossing(table["time"], table["v(b)"], vdd / 2, rising=False)
    return edge, _interpolated(table["time"], table["v(y)"], edge + settle_ns * 1e-9)


@pytest.fixture(scope="module")
def weak_bench(tmp_path_factory):
    """B's falling 50% point and the weak low of the second simulation"""
    folder = tmp_path_factory.mktemp("weak_bench")
    print(f"\nmargin: weak low of the {margin.SOURCE} and {margin.RECEIVER} devices alone in {folder}", flush=True)
    margin.session(_weak_bench_deck(), folder)
    return _weak_reading(folder / "weak.txt")


def test_weak_low_against_second_simulation(sessions, weak_bench):
    results, _, _ = sessions
    assert TT.name in results, f"the margin deck gave no result at {TT.name}"
    edge, level = weak_bench
    deck = results[TT.name].weak_low
    print(f"\nmargin: weak low at {TT.name} {margin.SETTLE_NS:g} ns after B falls through 50% at {edge * 1e9:.4f} ns: "
          f"second simulation {level:.6f} V, deck {deck:.6f} V, difference {(deck - level) * 1e6:+.2f} uV "
          f"against {WEAK_TOLERANCE * 1e6:.0f} uV", flush=True)
    detail = f"weak low {level:.6f} V on the second simulation against the deck's {deck:.6f} V at {TT.name}"
    _judge("weak", _within_volts(deck, level, WEAK_TOLERANCE), detail)


@pytest.mark.parametrize("fault", WEAK_FAULTS)
def test_faulty_weak_low_is_refused(weak_bench, tmp_path, fault):
    old, new = WEAK_FAULTS[fault]
    text = margin.deck(TT)
    assert text.count(old) == 1, f"the deck no longer holds {old!r}"
    print(f"\nmargin: deck with {fault} ({new!r}) in {tmp_path}", flush=True)
    deck = margin.parse(margin.session(text.replace(old, new), tmp_path))["weak_low"]
    _, level = weak_bench
    print(f"margin: {fault}: weak low {deck:.6f} V against the second simulation's {level:.6f} V, difference "
          f"{(deck - level) * 1000:+.3f} mV", flush=True)
    assert not _within_volts(deck, level, WEAK_TOLERANCE), f"{fault}: the deck's weak low stays within tolerance"


def test_weak_bench_takes_the_schematic_devices():
    assert _weak_bench_lines() == [
        "Xsource_mn y VGND VGND VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.15",
        "Xsource_mp y VGND b VPWR sky130_fd_pr__pfet_01v8 W=0.94 L=0.15",
        "Xreceiver_mn out y VGND VGND sky130_fd_pr__special_nfet_01v8 W=0.36 L=0.16",
        "Xreceiver_mp out y VPWR VPWR sky130_fd_pr__pfet_01v8 W=0.94 L=0.15",
        "Xreceiver_mk y VGND VGND VGND sky130_fd_pr__nfet_01v8 W=0.42 L=1.015",
    ]
    text = _weak_bench_deck()
    assert f'/{margin.MODELS}" {TT.process}' in text and f".temp {TT.temp}" in text
    assert ".option method=gear" in text and "set num_threads=1" in text
    assert margin.ramp("Vb", "b", TT.vdd, rising=False) in text.splitlines()


@pytest.mark.parametrize("cell, old, new, message", [
    ("source", "MN Y A VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15\n", "",
     r"edpal_gdif1_1: devices \['MP'\], expected \['MN', 'MP'\]"),
    ("source", "MP Y A B VPB", "MP Y A VPWR VPB", "edpal_gdif1_1: MP joins"),
    ("source", ".ENDS", "MN Y A VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15\n.ENDS",
     "edpal_gdif1_1: two devices MN"),
    ("receiver", "MK A Y VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=1.015\n", "",
     r"edpal_rinv_1: devices \['MN', 'MP'\], expected \['MK', 'MN', 'MP'\]"),
    ("receiver", "MK A Y VGND VNB", "MK A A VGND VNB", "edpal_rinv_1: MK joins"),
    ("receiver", "MP Y A VPWR VPB", "MP Y A VPWR VNB", "edpal_rinv_1: MP joins"),
    ("receiver", ".ENDS", "MP2 Y A VPWR VPB sky130_fd_pr__pfet_01v8 W=0.94 L=0.15\n.ENDS",
     r"expected \['MK', 'MN', 'MP'\]"),
], ids=["source MN missing", "source MP on VPWR", "source MN twice", "keeper missing", "keeper gate on A",
        "receiver MP on VNB", "receiver pfet added"])
def test_weak_bench_refuses_a_changed_schematic(tmp_path, cell, old, new, message):
    name = {"source": margin.SOURCE, "receiver": margin.RECEIVER}[cell]
    text = margin.cell_netlist(name).read_text()
    assert text.count(old) == 1, f"{name} no longer holds {old!r}"
    path = tmp_path / f"{name}.cdl"
    path.write_text(text.replace(old, new))
    with pytest.raises(margin.MarginError, match=message):
        _weak_bench_lines(**{f"{cell}_path": path})


TIMES = [0.0, 1e-10, 2e-10, 2e-9, 3e-9]
FALLING_B = [1.8, 1.8, 0.0, 0.0, 0.0]
CREEPING_Y = [1.8, 1.8, 1.0, 0.7, 0.6]


def _weak_file(tmp_path, times=TIMES, b=FALLING_B, y=CREEPING_Y):
    rows = [" time            v(b)            v(y)"]
    rows += [f" {time:.8e}  {vb:.8e}  {vy:.8e}" for time, vb, vy in zip(times, b, y)]
    path = tmp_path / "weak.txt"
    path.write_text("\n".join(rows) + "\n")
    return path


def test_weak_reading_at_the_settle_time_after_the_crossing(tmp_path):
    edge, level = _weak_reading(_weak_file(tmp_path), vdd=1.8, settle_ns=2.0)
    assert edge == pytest.approx(1.5e-10, abs=1e-18)
    assert level == pytest.approx(0.7 - 0.1 * 0.15, abs=1e-12)


@pytest.mark.parametrize("at, level", [
    (2e-9, 0.7), (2e-9 - 1e-12, 0.7 + 0.3 * 1e-12 / 1.8e-9), (2e-9 + 1e-12, 0.7 - 0.1 * 1e-12 / 1e-9),
    (0.0, 1.8), (3e-9, 0.6),
], ids=["on a point", "before it", "after it", "first point", "last point"])
def test_interpolation_on_each_side_of_a_point(at, level):
    assert _interpolated(TIMES, CREEPING_Y, at) == pytest.approx(level, abs=1e-12)


@pytest.mark.parametrize("at", [-1e-15, 3e-9 + 1e-15], ids=["before the run", "after the run"])
def test_interpolation_outside_the_run_fails(at):
    with pytest.raises(ReadError, match="lies outside the run"):
        _interpolated(TIMES, CREEPING_Y, at)


def test_reading_past_the_run_fails(tmp_path):
    with pytest.raises(ReadError, match="lies outside the run"):
        _weak_reading(_weak_file(tmp_path), vdd=1.8, settle_ns=3.0)


@pytest.mark.parametrize("b, message", [
    ([1.8] * 5, "0 falling crossings"),
    ([0.0, 0.0, 1.8, 1.8, 1.8], "0 falling crossings"),
    ([1.8, 0.0, 0.0, 1.8, 0.0], "2 falling crossings"),
], ids=["B stays high", "B rises", "B falls twice"])
def test_reading_needs_one_falling_edge(tmp_path, b, message):
    with pytest.raises(ReadError, match=message):
        _weak_reading(_weak_file(tmp_path, b=b), vdd=1.8, settle_ns=2.0)


@pytest.mark.parametrize("change, message", [
    (lambda text: None, "no such file"),
    (lambda text: "", "empty"),
    (lambda text: text.replace("v(y)", "v(weak_y)"), "columns"),
    (lambda text: text.replace("7.00000000e-01", "7.0000000xe-01"), "not a number"),
    (lambda text: text.replace("  7.00000000e-01", ""), "2 values for 3 columns"),
    (lambda text: text.replace("2.00000000e-09", "1.00000000e-10"), "does not rise"),
], ids=["missing", "empty", "other node", "garbled value", "short line", "time stands"])
def test_garbled_or_missing_waveform_fails(tmp_path, change, message):
    path = _weak_file(tmp_path)
    text = change(path.read_text())
    if text is None:
        path.unlink()
    else:
        path.write_text(text)
    with pytest.raises(ReadError, match=message):
        _weak_reading(path, vdd=1.8, settle_ns=2.0)


@pytest.mark.parametrize("scale, inside", [(1 - 1e-3, True), (1 + 1e-3, False)])
def test_weak_tolerance_on_each_side(scale, inside):
    assert _within_volts(0.7 + WEAK_TOLERANCE * scale, 0.7, WEAK_TOLERANCE) is inside
    assert _within_volts(0.7 - WEAK_TOLERANCE * scale, 0.7, WEAK_TOLERANCE) is inside


# receiver inverter alone

SWITCH_TOLERANCE = 0.005
SWEEP_COLUMNS = ["v-sweep", "v(a)", "v(y)"]


class SweepError(Exception):
    pass


def _inverter_devices(path):
    """MN and MP of the receiver schematic as kit subcircuit calls, the keeper left out"""
    path = Path(path)
    if not path.is_file():
        raise SweepError(f"{path}: no such file")
    nodes = {"A", "Y", "VGND", "VNB", "VPB", "VPWR"}
    devices = {}
    for line in path.read_text().splitlines():
        words = line.split()
        if not words or words[0].upper() not in ("MN", "MP"):
            continue
        name = words[0].upper()
        if name in devices:
            raise SweepError(f"{path}: two devices {name}")
        if len(words) != 8 or not words[6].upper().startswith("W=") or not words[7].upper().startswith("L="):
            raise SweepError(f"{path}: {name} is not four nodes, a model, W= and L=")
        if not set(words[1:5]) <= nodes:
            raise SweepError(f"{path}: {name} reaches nodes {sorted(set(words[1:5]) - nodes)}")
        devices[name] = "X" + " ".join(words)
    if sorted(devices) != ["MN", "MP"]:
        raise SweepError(f"{path}: devices {sorted(devices)}, expected MN and MP")
    return [devices["MN"], devices["MP"]]


def _inverter_deck():
    pdk = os.environ.get("PDK_ROOT")
    assert pdk, "PDK_ROOT is not set"
    assert (Path(pdk) / margin.MODELS).is_file(), f"{Path(pdk) / margin.MODELS} is missing"
    lines = [
        f"* {margin.RECEIVER} inverter without its keeper, switching point at {TT.name}",
        f'.lib "{pdk}/{margin.MODELS}" {TT.process}',
        f".temp {TT.temp}",
        f"Vvpwr VPWR 0 {TT.vdd}",
        f"Vvpb VPB 0 {TT.vdd}",
        "Vvgnd VGND 0 0",
        "Vvnb VNB 0 0",
        "Vin A 0 0",
        *_inverter_devices(margin.cell_netlist(margin.RECEIVER)),
        ".control",
        "set num_threads=1",
        f"dc Vin 0 {TT.vdd} 0.001",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata sweep.txt v(a) v(y)",
        "quit",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def _read_sweep(path):
    """Input and output levels of the wrdata file of the sweep"""
    table = read_table(path, SWEEP_COLUMNS[1:], scale=SWEEP_COLUMNS[0])
    return table["v(a)"], table["v(y)"]


def test_switching_point_of_inverter_alone(sessions, tmp_path_factory):
    results, _, _ = sessions
    assert TT.name in results, f"the margin deck gave no result at {TT.name}"
    folder = tmp_path_factory.mktemp("receiver_inverter")
    print(f"\nmargin: sweeping the {margin.RECEIVER} inverter alone in {folder}", flush=True)
    margin.session(_inverter_deck(), folder)
    alone = switching_point(*_read_sweep(folder / "sweep.txt"))
    listed = results[TT.name].switching_point
    print(f"margin: switching point at {TT.name} {alone:.4f} V for the inverter alone, {listed:.4f} V "
          f"in the margin deck, difference {(alone - listed) * 1000:+.2f} mV", flush=True)
    assert abs(alone - listed) <= SWITCH_TOLERANCE, "the switching points differ by more than 5 mV"


def test_inverter_devices_of_the_receiver():
    devices = _inverter_devices(margin.cell_netlist(margin.RECEIVER))
    assert devices == ["XMN Y A VGND VNB sky130_fd_pr__special_nfet_01v8 W=0.36 L=0.16",
                       "XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8 W=0.94 L=0.15"]


RECEIVER_CDL = """\
.SUBCKT edpal_rinv_1 A Y VGND VNB VPB VPWR
MN Y A VGND VNB sky130_fd_pr__special_nfet_01v8 W=0.37 L=0.15
MP Y A VPWR VPB sky130_fd_pr__pfet_01v8 W=0.94 L=0.15
.ENDS
"""


@pytest.mark.parametrize("text, message", [
    (RECEIVER_CDL.replace("MP Y A VPWR VPB sky130_fd_pr__pfet_01v8 W=0.94 L=0.15\n", ""), "expected MN and MP"),
    (RECEIVER_CDL.replace(" L=0.15\nMP", "\nMP"), "MN is not four nodes"),
    (RECEIVER_CDL.replace("MP Y A VPWR", "MP Y A VDD"), "MP reaches nodes"),
    (RECEIVER_CDL + "MN Y A VGND VNB sky130_fd_pr__special_nfet_01v8 W=0.37 L=0.15\n", "two devices MN"),
])
def test_garbled_receiver_netlist_is_refused(tmp_path, text, message):
    path = tmp_path / "edpal_rinv_1.cdl"
    path.write_text(text)
    with pytest.raises(SweepError, match=message):
        _inverter_devices(path)


SWEEP = """\
 v-sweep         v(a)            v(y)
 8.00000000e-01  8.00000000e-01  1.00000000e+00
 9.00000000e-01  9.00000000e-01  6.00000000e-01
"""


def test_sweep_reads_the_switching_point(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text(SWEEP)
    assert switching_point(*_read_sweep(path)) == pytest.approx(0.84)


def test_sweep_with_other_columns_is_refused(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text(SWEEP.replace("v(y)", "v(out)"))
    with pytest.raises(ReadError, match="columns"):
        _read_sweep(path)


@pytest.mark.parametrize("outputs, message", [
    ([1.8, 1.7, 1.6], "0 times"),
    ([1.8, 0.0, 1.8, 0.0], "2 times"),
])
def test_switching_point_must_be_single(outputs, message):
    with pytest.raises(ReadError, match=message):
        switching_point([0.0, 0.5, 1.0, 1.5][:len(outputs)], outputs)


# keeper against the driver's pfet and the source's MP

LINEAR_VDS = 0.05
BALANCE_STEP = 0.001
# Scan B in coarser steps, because its solve runs again for every node level tried. The bisection that follows
# still ends far below a microvolt.
B_STEP = 0.01
BISECTIONS = 60
# Square-law currents run 2.9 to 5.5% above the kit's at the solved biases, at most 6.1% in level if they add.
FIGHT_FACTOR = 1.061
# The bench leaves out the off nfets of the driver and of gdif1_1, which leak under 2 pA at tt, and the receiver's
# gates, which draw none. Across the node's 70 uA/V that is far under a microvolt, so the tolerance is ngspice's own
# convergence tolerance at a node below VDD, at the default reltol and vntol that neither deck changes.
RELTOL = 1e-3
VNTOL = 1e-6
BENCH_TOLERANCE = RELTOL * TT.vdd + VNTOL
PROBE_NAMES = ("keeper_saturated", "keeper_linear", "pfet_saturated", "pfet_linear",
               "driver_saturated", "driver_linear")
BENCH_NAMES = ("bench_level", "bench_b")

# Cell nets of each device other than its drain. The probe holds MP's source B at VPWR, on its body.
KEEPER_RAILS = {"Y": "VPWR", "VGND": "VGND", "VNB": "VGND"}
PFET_RAILS = {"A": "VGND", "B": "VPWR", "VPB": "VPWR"}
DRIVER_RAILS = {"A": "VGND", "VPWR": "VPWR", "VPB": "VPWR"}


@dataclass(frozen=True)
class SquareLaw:
    beta: float
    overdrive: float


def _fight_devices(source_path=None, receiver_path=None, driver_path=None):
    """The driver's MP (gate A, source VPWR, drain Y onto B), the source's MP (gate A, source B, drain Y)
    and the receiver's keeper (gate Y, source VGND, drain A)"""
    driver = margin._only(margin.read_cdl(driver_path or margin.cell_netlist(margin.DRIVER)), margin.DRIVER)
    source = margin._only(margin.read_cdl(source_path or margin.cell_netlist(margin.SOURCE)), margin.SOURCE)
    receiver = margin._only(margin.read_cdl(receiver_path or margin.cell_netlist(margin.RECEIVER)), margin.RECEIVER)
    found = []
    for cell, name, nodes in ((driver, "MP", ["Y", "A", "VPWR", "VPB"]),
                              (source, "MP", ["Y", "A", "B", "VPB"]),
                              (receiver, margin.KEEPER, ["A", "Y", "VGND", "VNB"])):
        devices = [line for line in cell.lines if isinstance(line, margin.Device) and line.name.upper() == name]
        if len(devices) != 1:
            raise margin.MarginError(f"{cell.name}: {len(devices)} devices {name}, expected one")
        if devices[0].nodes != nodes:
            raise margin.MarginError(f"{cell.name}: {name} joins {devices[0].nodes}, expected {nodes}")
        found.append(devices[0])
    return found


def _placed(device, nets, name):
    return f"X{name} {' '.join(nets[node] for node in device.nodes)} {device.model} {' '.join(device.parameters)}"


def _keeper_call(keeper, name, drain):
    return _placed(keeper, {**KEEPER_RAILS, "A": drain}, name)


def _pfet_call(pfet, name, drain, source="VPWR"):
    return _placed(pfet, {**PFET_RAILS, "B": source, "Y": drain}, name)


def _driver_call(driver, name, drain):
    return _placed(driver, {**DRIVER_RAILS, "Y": drain}, name)


def _fight_header(title):
    return [f"* {title}", f'.lib "{margin.model_kit()}/{margin.MODELS}" {TT.process}', f".temp {TT.temp}",
            f"Vvpwr VPWR 0 {TT.vdd}", "Vvgnd VGND 0 0"]


def _fight_probe_deck():
    driver, pfet, keeper = _fight_devices()
    lines = _fight_header(f"{margin.DRIVER} MP, {margin.SOURCE} MP and {margin.RECEIVER} {margin.KEEPER} apart, "
                          "gates fully on")
    drains = {"keeper_saturated": (keeper, _keeper_call, TT.vdd),
              "keeper_linear": (keeper, _keeper_call, LINEAR_VDS),
              "pfet_saturated": (pfet, _pfet_call, 0.0),
              "pfet_linear": (pfet, _pfet_call, TT.vdd - LINEAR_VDS),
              "driver_saturated": (driver, _driver_call, 0.0),
              "driver_linear": (driver, _driver_call, TT.vdd - LINEAR_VDS)}
    for name, (device, place, level) in drains.items():
        lines += [f"Vd_{name} d_{name} 0 {margin._fmt(level)}", place(device, name, f"d_{name}")]
    lines += [".control", "set num_threads=1", "op"]

    # Take each current in the direction the device conducts, so that a reversed one is refused.
    for name in drains:
        sign = "-" if name.startswith("keeper") else ""
        lines += [f"let {name} = {sign}i(vd_{name})", f'echo "RESULT {name} = $&{name}"']
    return "\n".join(lines + ["quit", ".endc", ".end", ""])


def _fight_bench_deck():
    driver, pfet, keeper = _fight_devices()
    lines = _fight_header(f"{margin.DRIVER} MP onto B, {margin.SOURCE} MP from B against "
                          f"{margin.RECEIVER} {margin.KEEPER}")
    lines += [_driver_call(driver, "driver", "b"), _pfet_call(pfet, "pfet", "held", source="b"),
              _keeper_call(keeper, "keeper", "held"), ".control", "set num_threads=1", "op",
              "let bench_level = v(held)", 'echo "RESULT bench_level = $&bench_level"',
              "let bench_b = v(b)", 'echo "RESULT bench_b = $&bench_b"', "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def _current(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise margin.MarginError(f"{name} current is {value!r}")
    if value <= 0:
        raise margin.MarginError(f"{name} current is {value!r}, so the device does not conduct")
    return float(value)


def _square_law(saturated, linear, vds=LINEAR_VDS, vdd=TT.vdd):
    """Beta and overdrive through the current at |Vds| = vdd and the current at a small |Vds|"""
    saturated = _current("saturation", saturated)
    linear = _current("linear", linear)

    # solve Ilin / Isat = (2 Vov Vds - Vds^2) / Vov^2 for the root above Vds
    ratio = linear / saturated
    if ratio >= 1:
        raise margin.MarginError(f"linear current {linear!r} A is not below the saturation current {saturated!r} A")
    overdrive = vds * (1 + math.sqrt(1 - ratio)) / ratio
    if overdrive > vdd:
        raise margin.MarginError(f"overdrive {overdrive:.3f} V lies above the {vdd} V drain, so that is not saturated")
    return SquareLaw(2 * saturated / overdrive**2, overdrive)


def _laws(currents):
    """Square laws of the driver's pfet, MP and the keeper from the probe currents"""
    return tuple(_square_law(currents[f"{name}_saturated"], currents[f"{name}_linear"])
                 for name in ("driver", "pfet", "keeper"))


def _region(law, vds, overdrive=None):
    overdrive = law.overdrive if overdrive is None else overdrive
    if overdrive <= 0:
        return "off"
    return "linear" if vds < overdrive else "saturated"


def _law_current(law, vds, overdrive=None):
    overdrive = law.overdrive if overdrive is None else overdrive
    region = _region(law, vds, overdrive)
    if region == "off":
        return 0.0
    if region == "linear":
        return law.beta * (overdrive * vds - vds**2 / 2)
    return law.beta * overdrive**2 / 2


def _balance(net, low, high, step=BALANCE_STEP):
    """The one level between low and high where net changes sign"""
    count = max(1, round((high - low) / step))
    levels = [low + (high - low) * index / count for index in range(count + 1)]
    signs = [net(level) > 0 for level in levels]
    brackets = [index for index in range(count) if signs[index] != signs[index + 1]]
    if len(brackets) != 1:
        raise margin.MarginError(f"net current changes sign {len(brackets)} times from {low} to {high} V, not once")

    # bisect the one step that holds the change
    below, above = levels[brackets[0]], levels[brackets[0] + 1]
    for _ in range(BISECTIONS):
        middle = (below + above) / 2
        if (net(middle) > 0) == signs[brackets[0]]:
            below = middle
        else:
            above = middle
    return (below + above) / 2


def _source_overdrive(pfet, body, b, vdd=TT.vdd):
    """MP's overdrive with its source at b, under its n-well at vdd"""
    return pfet.overdrive - (vdd - b) - body.shift(vdd - b)


def _source_b(driver, pfet, body, level, vdd=TT.vdd):
    """Level of B at which the driver's pfet sources what MP passes on to the node at level"""
    def net(b):
        return _law_current(driver, vdd - b) - _law_current(pfet, b - level, _source_overdrive(pfet, body, b, vdd))

    return _balance(net, level, vdd, B_STEP)


def _hand_point(driver, pfet, keeper, body, vdd=TT.vdd):
    """Levels of B and of the node at which the keeper sinks what the two pfets in series source"""
    def net(level):
        if level >= vdd:
            return -_law_current(keeper, level)
        return _law_current(driver, vdd - _source_b(driver, pfet, body, level, vdd)) - _law_current(keeper, level)

    level = _balance(net, 0.0, vdd)
    return _source_b(driver, pfet, body, level, vdd), level


def _hand_level(driver, pfet, keeper, body, vdd=TT.vdd):
    return _hand_point(driver, pfet, keeper, body, vdd)[1]


def _within_factor(level, reference, factor):
    level = margin._level("level", level)
    reference = margin._level("reference level", reference)
    return reference / factor <= level <= reference * factor


def _within_volts(level, reference, tolerance):
    return abs(margin._level("level", level) - margin._level("reference level", reference)) <= tolerance


def _listed_miss(check, agrees, detail, path=PENDING):
    """Reason of a miss at tt listed in signoff/pending, refusing an unlisted miss and a row nothing misses"""
    prefix = f"margin:{margin.RECEIVER}/{check}/"
    rows = listed(prefix, path)
    if sorted(rows) != ([] if agrees else [TT.name]):
        found = ", ".join(prefix + corner for corner in sorted(rows)) or "no row"
        raise margin.MarginError(f"{'agrees' if agrees else 'miss'}: {detail}; signoff/pending lists {found}")
    return rows.get(TT.name)


def _judge(check, agrees, detail):
    reason = _listed_miss(check, agrees, detail)
    print(f"margin: {f'MISS {detail}, listed: {reason}' if reason else f'pass {detail}'}", flush=True)


@pytest.fixture(scope="module")
def fight(sessions, tmp_path_factory):
    """Square laws of the three devices, MP's body effect and the three-device bench, one session at a time"""
    _, _, probe_output = sessions
    body = _body_effect(probe_output)
    folder = tmp_path_factory.mktemp("keeper_fight")
    print(f"\nmargin: probing {margin.DRIVER} MP, {margin.SOURCE} MP and {margin.RECEIVER} {margin.KEEPER} "
          f"in {folder}", flush=True)
    probe = margin.parse(margin.session(_fight_probe_deck(), folder / "probe"), names=PROBE_NAMES)
    bench = margin.parse(margin.session(_fight_bench_deck(), folder / "bench"), names=BENCH_NAMES)
    return _laws(probe), body, bench


def test_rising_level_against_hand_calculation(sessions, fight):
    results, _, _ = sessions
    assert TT.name in results, f"the margin deck gave no result at {TT.name}"
    (driver, pfet, keeper), body, _ = fight
    b, hand = _hand_point(driver, pfet, keeper, body)
    deck = results[TT.name].rising_level
    overdrive = _source_overdrive(pfet, body, b)
    print(f"\nmargin: {margin.DRIVER} MP beta {driver.beta * 1e6:.2f} uA/V^2, overdrive {driver.overdrive:.3f} V, "
          f"{_region(driver, TT.vdd - b)}", flush=True)
    print(f"margin: {margin.SOURCE} MP beta {pfet.beta * 1e6:.2f} uA/V^2, overdrive {overdrive:.3f} V with its "
          f"|Vt| up {body.shift(TT.vdd - b) * 1000:.1f} mV at Vsb {TT.vdd - b:.3f} V, "
          f"{_region(pfet, b - hand, overdrive)}", flush=True)
    print(f"margin: {margin.KEEPER} beta {keeper.beta * 1e6:.2f} uA/V^2, overdrive {keeper.overdrive:.3f} V, "
          f"{_region(keeper, hand)}", flush=True)
    print(f"margin: rising level at {TT.name} from the three currents {hand:.4f} V with B at {b:.4f} V, deck "
          f"{deck:.4f} V, ratio {hand / deck:.4f} against a factor of {FIGHT_FACTOR}", flush=True)

    # Halve and double each beta. A deck level moved that far must fail the comparison.
    laws = {"driver": driver, "pfet": pfet, "keeper": keeper}
    for name in laws:
        for scale in (0.5, 2.0):
            varied = {**laws, name: replace(laws[name], beta=laws[name].beta * scale)}
            level = _hand_level(varied["driver"], varied["pfet"], varied["keeper"], body)
            print(f"margin: {name} beta times {scale:g} gives {level:.4f} V, ratio {level / hand:.4f}", flush=True)
            assert not _within_factor(level, hand, FIGHT_FACTOR), f"{name} beta times {scale:g} stays in the band"

    detail = f"hand rising level {hand:.4f} V against the deck's {deck:.4f} V at {TT.name}, ratio {hand / deck:.4f}"
    _judge("hand", _within_factor(hand, deck, FIGHT_FACTOR), detail)


def test_held_level_against_three_device_bench(sessions, fight):
    results, _, _ = sessions
    assert TT.name in results, f"the margin deck gave no result at {TT.name}"
    (driver, pfet, keeper), body, bench = fight
    b, hand = _hand_point(driver, pfet, keeper, body)
    level = bench["bench_level"]
    deck = results[TT.name].held_level
    print(f"\nmargin: held level at {TT.name} on the three-device bench {level:.6f} V with B at "
          f"{bench['bench_b']:.4f} V, deck {deck:.6f} V, difference {(deck - level) * 1e6:+.1f} uV against "
          f"{BENCH_TOLERANCE * 1e6:.0f} uV; hand level {hand:.4f} V with B at {b:.4f} V, ratio to the bench "
          f"{hand / level:.4f}", flush=True)

    # check the hand figure on the same three devices
    assert _within_factor(hand, level, FIGHT_FACTOR), f"hand level {hand:.4f} V against the bench's {level:.4f} V"

    detail = f"held level {level:.6f} V on the bench against the deck's {deck:.6f} V at {TT.name}"
    _judge("bench", _within_volts(deck, level, BENCH_TOLERANCE), detail)


def test_wide_keeper_is_refused(fight, tmp_path):
    old = "XMK A K VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=1.015"
    text = margin.deck(TT)
    assert text.count(old) == 1, f"the deck no longer holds {old!r}"
    print(f"\nmargin: deck with the keeper twice as wide in {tmp_path}", flush=True)
    values = margin.parse(margin.session(text.replace(old, old.replace("W=0.42", "W=0.84")), tmp_path))
    (driver, pfet, keeper), body, bench = fight
    hand = _hand_level(driver, pfet, keeper, body)
    rising, held = values["rising_level"], values["held_level"]
    print(f"margin: wide keeper: rising level {rising:.4f} V against the hand {hand:.4f} V, ratio {hand / rising:.4f} "
          f"against a factor of {FIGHT_FACTOR}; held level {held:.6f} V against the bench's "
          f"{bench['bench_level']:.6f} V, difference {(held - bench['bench_level']) * 1000:+.1f} mV", flush=True)
    assert not _within_factor(rising, hand, FIGHT_FACTOR), "the wide keeper's rising level stays in the hand band"
    assert not _within_volts(held, bench["bench_level"], BENCH_TOLERANCE), \
        "the wide keeper's held level stays within the bench tolerance"


def test_fight_decks_take_the_schematic_devices():
    driver, pfet, keeper = _fight_devices()
    probe, bench = _fight_probe_deck(), _fight_bench_deck()
    sizes = {name: f"{device.model} {' '.join(device.parameters)}"
             for name, device in (("driver", driver), ("pfet", pfet), ("keeper", keeper))}
    calls = [line for line in probe.splitlines() if line.startswith("X")]
    assert calls == [f"Xkeeper_saturated d_keeper_saturated VPWR VGND VGND {sizes['keeper']}",
                     f"Xkeeper_linear d_keeper_linear VPWR VGND VGND {sizes['keeper']}",
                     f"Xpfet_saturated d_pfet_saturated VGND VPWR VPWR {sizes['pfet']}",
                     f"Xpfet_linear d_pfet_linear VGND VPWR VPWR {sizes['pfet']}",
                     f"Xdriver_saturated d_driver_saturated VGND VPWR VPWR {sizes['driver']}",
                     f"Xdriver_linear d_driver_linear VGND VPWR VPWR {sizes['driver']}"]
    assert [line for line in bench.splitlines() if line.startswith("X")] == [
        f"Xdriver b VGND VPWR VPWR {sizes['driver']}", f"Xpfet held VGND b VPWR {sizes['pfet']}",
        f"Xkeeper held VPWR VGND VGND {sizes['keeper']}"]
    for text in (probe, bench):
        assert f'/{margin.MODELS}" {TT.process}' in text and f".temp {TT.temp}" in text
        assert "set num_threads=1" in text


def test_fight_devices_of_a_changed_schematic_are_refused(tmp_path):
    with pytest.raises(margin.MarginError, match="MK joins"):
        _fight_devices(receiver_path=CASES / "keeper_tied.cdl")
    source = tmp_path / "edpal_gdif1_1.cdl"
    text = margin.cell_netlist(margin.SOURCE).read_text()
    source.write_text(text.replace("MP Y A B VPB", "MP Y A VPWR VPB"))
    with pytest.raises(margin.MarginError, match="MP joins"):
        _fight_devices(source_path=source)
    source.write_text(text.replace(".ENDS", "MP Y A B VPB sky130_fd_pr__pfet_01v8 W=0.94 L=0.15\n.ENDS"))
    with pytest.raises(margin.MarginError, match="2 devices MP"):
        _fight_devices(source_path=source)

    # change the driver
    driver = tmp_path / "edpal_inv_1.cdl"
    text = margin.cell_netlist(margin.DRIVER).read_text()
    driver.write_text(text.replace("MP Y A VPWR VPB", "MP Y VGND VPWR VPB"))
    with pytest.raises(margin.MarginError, match="edpal_inv_1: MP joins"):
        _fight_devices(driver_path=driver)
    driver.write_text(text.replace("MP Y A VPWR VPB", "MPD Y A VPWR VPB"))
    with pytest.raises(margin.MarginError, match="edpal_inv_1: 0 devices MP"):
        _fight_devices(driver_path=driver)


# square law, body effect and balance

def _currents(beta, overdrive, vds=LINEAR_VDS):
    return beta * overdrive**2 / 2, beta * (overdrive * vds - vds**2 / 2)


@pytest.mark.parametrize("beta, overdrive", [(8e-5, 1.17), (1.9e-4, 1.34), (3e-4, 0.3)])
def test_square_law_gives_back_its_beta_and_overdrive(beta, overdrive):
    law = _square_law(*_currents(beta, overdrive))
    assert law.beta == pytest.approx(beta, rel=1e-9)
    assert law.overdrive == pytest.approx(overdrive, rel=1e-9)


@pytest.mark.parametrize("saturated, linear, message", [
    (None, 1e-5, "saturation current is None"),
    (float("nan"), 1e-5, "saturation current is nan"),
    (1e-4, None, "linear current is None"),
    (1e-4, float("nan"), "linear current is nan"),
    (1e-4, float("inf"), "linear current is inf"),
    (1e-4, "1e-5", "linear current is '1e-5'"),
    (-1e-4, 1e-5, "does not conduct"),
    (1e-4, 0.0, "does not conduct"),
    (1e-4, 1e-4, "not below the saturation current"),
    (1e-4, 1e-6, "lies above"),
])
def test_garbled_currents_are_refused(saturated, linear, message):
    with pytest.raises(margin.MarginError, match=message):
        _square_law(saturated, linear)


def test_region_on_either_side_of_the_overdrive():
    law = SquareLaw(2e-4, 1.0)
    assert _region(law, 0.999) == "linear"
    assert _law_current(law, 0.999) == pytest.approx(2e-4 * (0.999 - 0.999**2 / 2), rel=1e-12)
    assert _region(law, 1.0) == "saturated"
    assert _region(law, 1.001) == "saturated"
    assert _law_current(law, 1.001) == 2e-4 / 2


def test_region_at_a_lowered_overdrive():
    law = SquareLaw(2e-4, 1.0)
    assert _region(law, 0.5, 0.501) == "linear"
    assert _region(law, 0.5, 0.499) == "saturated"
    assert _law_current(law, 0.5, 0.499) == pytest.approx(2e-4 * 0.499**2 / 2, rel=1e-12)
    assert _region(law, 0.5, 1e-9) == "saturated"
    assert _region(law, 0.5, 0.0) == "off"
    assert _law_current(law, 0.5, -0.1) == 0.0


def test_threshold_shift_against_source_to_body_voltage():
    body = BodyEffect(0.73, 0.4)
    assert body.shift(0.0) == 0.0
    assert body.shift(0.24) == pytest.approx(0.4 * (math.sqrt(TWO_PHI_F + 0.24) - math.sqrt(TWO_PHI_F)), rel=1e-12)
    overdrive = _source_overdrive(SquareLaw(2e-4, 1.34), body, TT.vdd - 0.24)
    assert overdrive == pytest.approx(1.34 - 0.24 - body.shift(0.24), rel=1e-12)


THRESHOLDS = """\
RESULT vth_flat = 0.733749
RESULT vth_biased = 0.880215
"""


def test_threshold_probe_gives_vt0_and_gamma():
    body = _body_effect(THRESHOLDS)
    assert body.vt0 == 0.733749
    assert body.gamma == pytest.approx(0.146466 / (math.sqrt(TWO_PHI_F + PROBE_VSB) - math.sqrt(TWO_PHI_F)))


@pytest.mark.parametrize("text, message", [
    (THRESHOLDS.replace("RESULT vth_biased = 0.880215\n", ""), "no result for vth_biased"),
    (THRESHOLDS.replace("0.880215", "nan"), "vth_biased is nan"),
    (THRESHOLDS.replace("0.880215", "0.733748"), "not those of a working pfet"),
    (THRESHOLDS.replace("0.733749", "0"), "not those of a working pfet"),
    ("", "no result for"),
], ids=["missing", "nan", "falling threshold", "no threshold", "empty"])
def test_garbled_threshold_probe_is_refused(text, message):
    with pytest.raises(margin.MarginError, match=message):
        _body_effect(text)


def test_threshold_probe_at_an_equal_threshold():
    assert _body_effect(THRESHOLDS.replace("0.880215", "0.733749")).gamma == 0.0


@pytest.mark.parametrize("net", [lambda level: 0.9 - level, lambda level: level - 0.9], ids=["falling", "rising"])
def test_balance_finds_one_crossing(net):
    assert _balance(net, 0.0, 1.8) == pytest.approx(0.9, abs=1e-9)


@pytest.mark.parametrize("net, times", [
    (lambda level: 1.0, "0 times"),
    (lambda level: -1.0, "0 times"),
    (lambda level: (level - 0.5) * (level - 1.2), "2 times"),
    (lambda level: (1.2 - level) * (level - 0.5), "2 times"),
], ids=["above", "below", "up then down", "down then up"])
def test_balance_refuses_no_crossing_or_two(net, times):
    with pytest.raises(margin.MarginError, match=times):
        _balance(net, 0.0, 1.8)


def test_hand_point_of_a_saturated_keeper_against_two_linear_pfets():
    driver, pfet, keeper = SquareLaw(2e-4, 1.3), SquareLaw(1.5e-4, 1.25), SquareLaw(8e-5, 1.1)
    body = BodyEffect(0.7, 0.4)

    # Solve the driver's drop x from its linear current, then MP's drop at its overdrive less x and the shift.
    current = keeper.beta * keeper.overdrive**2 / 2
    drop = driver.overdrive - math.sqrt(driver.overdrive**2 - 2 * current / driver.beta)
    overdrive = pfet.overdrive - drop - body.shift(drop)
    level = TT.vdd - drop - (overdrive - math.sqrt(overdrive**2 - 2 * current / pfet.beta))

    b, found = _hand_point(driver, pfet, keeper, body)
    assert b == pytest.approx(TT.vdd - drop, abs=1e-9)
    assert found == pytest.approx(level, abs=1e-9)
    assert _source_overdrive(pfet, body, b) == pytest.approx(overdrive, abs=1e-9)
    assert (_region(driver, drop), _region(pfet, b - found, overdrive), _region(keeper, found)) == \
        ("linear", "linear", "saturated")


def test_hand_point_of_a_saturated_source_pfet_against_a_linear_keeper():
    driver, pfet, keeper = SquareLaw(2e-4, 1.3), SquareLaw(1e-4, 1.2), SquareLaw(1e-3, 1.2)
    body = BodyEffect(0.7, 0.0)

    # Set MP's saturated current, beta_p (Vov_p - x)^2 / 2, equal to the driver's linear one and take the lower root.
    square = (pfet.beta + driver.beta) / 2
    slope = -(pfet.beta * pfet.overdrive + driver.beta * driver.overdrive)
    constant = pfet.beta * pfet.overdrive**2 / 2
    drop = (-slope - math.sqrt(slope**2 - 4 * square * constant)) / (2 * square)
    current = driver.beta * (driver.overdrive * drop - drop**2 / 2)
    level = keeper.overdrive - math.sqrt(keeper.overdrive**2 - 2 * current / keeper.beta)

    b, found = _hand_point(driver, pfet, keeper, body)
    assert b == pytest.approx(TT.vdd - drop, abs=1e-9)
    assert found == pytest.approx(level, abs=1e-9)
    assert (_region(driver, drop), _region(pfet, b - found, pfet.overdrive - drop), _region(keeper, found)) == \
        ("linear", "saturated", "linear")


@pytest.mark.parametrize("level, inside", [
    (1.2 * 1.01 * (1 - 1e-6), True), (1.2 * 1.01 * (1 + 1e-6), False),
    (1.2 / 1.01 * (1 + 1e-6), True), (1.2 / 1.01 * (1 - 1e-6), False),
])
def test_factor_band_on_each_side(level, inside):
    assert _within_factor(level, 1.2, 1.01) is inside


@pytest.mark.parametrize("level, inside", [(1.2049, True), (1.2051, False), (1.1951, True), (1.1949, False)])
def test_tolerance_on_each_side(level, inside):
    assert _within_volts(level, 1.2, 0.005) is inside


@pytest.mark.parametrize("scale, inside", [(1 - 1e-3, True), (1 + 1e-3, False)])
def test_bench_tolerance_on_each_side(scale, inside):
    assert _within_volts(1.2 + BENCH_TOLERANCE * scale, 1.2, BENCH_TOLERANCE) is inside
    assert _within_volts(1.2 - BENCH_TOLERANCE * scale, 1.2, BENCH_TOLERANCE) is inside


@pytest.mark.parametrize("level, reference", [(None, 1.2), (1.2, float("nan")), ("1.2", 1.2)])
def test_garbled_level_against_the_band_is_refused(level, reference):
    with pytest.raises(margin.MarginError):
        _within_factor(level, reference, 1.01)
    with pytest.raises(margin.MarginError):
        _within_volts(level, reference, 0.005)


PROBE = """\
RESULT keeper_saturated = 5.58963e-05
RESULT keeper_linear = 4.68412e-06
RESULT pfet_saturated = 0.000173359
RESULT pfet_linear = 1.26694e-05
RESULT driver_saturated = 0.000173359
RESULT driver_linear = 1.26694e-05
"""


def test_probe_output_gives_three_square_laws():
    driver, pfet, keeper = _laws(margin.parse(PROBE, names=PROBE_NAMES))
    assert keeper.overdrive == pytest.approx(1.1678, abs=1e-4)
    assert pfet.overdrive == pytest.approx(1.3429, abs=1e-4)
    assert driver == pfet


def test_laws_keep_each_device_apart():
    currents = margin.parse(PROBE.replace("driver_linear = 1.26694e-05", "driver_linear = 1.3e-05"), names=PROBE_NAMES)
    driver, pfet, _ = _laws(currents)
    assert driver.overdrive < pfet.overdrive


@pytest.mark.parametrize("text, message", [
    (PROBE.replace("RESULT pfet_linear = 1.26694e-05\n", ""), "no result for pfet_linear"),
    (PROBE.replace("RESULT driver_saturated = 0.000173359\n", ""), "no result for driver_saturated"),
    (PROBE.replace("pfet_linear = 1.26694e-05", "pfet_linear = "), "no value for pfet_linear"),
    (PROBE.replace("driver_linear = 1.26694e-05", "driver_linear = nan"), "driver_linear is nan"),
    (PROBE.replace("pfet_linear = 1.26694e-05", "pfet_linear = 1.2e-5x"), "is not a number"),
    ("", "no result for"),
])
def test_garbled_probe_output_is_refused(text, message):
    with pytest.raises(margin.MarginError, match=message):
        margin.parse(text, names=PROBE_NAMES)


def test_reversed_probe_current_is_refused():
    currents = margin.parse(PROBE.replace("driver_saturated = 0.000173359", "driver_saturated = -0.000173359"),
                            names=PROBE_NAMES)
    with pytest.raises(margin.MarginError, match="does not conduct"):
        _laws(currents)


BENCH = """\
RESULT bench_level = 1.23
RESULT bench_b = 1.56
"""


@pytest.mark.parametrize("text, message", [
    (BENCH.replace("RESULT bench_b = 1.56\n", ""), "no result for bench_b"),
    (BENCH.replace("1.23", "nan"), "bench_level is nan"),
    (BENCH + "RESULT bench_level = 1.23\n", "repeated result bench_level"),
])
def test_garbled_bench_output_is_refused(text, message):
    with pytest.raises(margin.MarginError, match=message):
        margin.parse(text, names=BENCH_NAMES)


@pytest.mark.parametrize("rows, agrees, reason", [
    ("", True, None),
    ("margin:edpal_rinv_1/bench/tt_025C_1v80  the driver's pfet\n", False, "the driver's pfet"),
])
def test_listed_miss_is_read(tmp_path, rows, agrees, reason):
    path = tmp_path / "pending"
    path.write_text("# open items\n" + rows)
    assert _listed_miss("bench", agrees, "levels", path) == reason


@pytest.mark.parametrize("rows, agrees, message", [
    ("", False, "miss: levels; signoff/pending lists no row"),
    ("margin:edpal_rinv_1/bench/tt_025C_1v80  stale\n", True, "agrees: levels"),
    ("margin:edpal_rinv_1/bench/ss_100C_1v60  other corner\n", False, "lists margin:edpal_rinv_1/bench/ss_100C_1v60"),
    ("margin:edpal_rinv_1/hand/tt_025C_1v80  other check\n", False, "lists no row"),
], ids=["unlisted miss", "stale row", "other corner", "other check"])
def test_unlisted_miss_or_stale_row_fails(tmp_path, rows, agrees, message):
    path = tmp_path / "pending"
    path.write_text("# open items\n" + rows)
    with pytest.raises(margin.MarginError, match=message):
        _listed_miss("bench", agrees, "levels", path)


def test_missing_pending_list_fails(tmp_path):
    with pytest.raises(PendingError, match="no pending list"):
        _listed_miss("bench", True, "levels", tmp_path / "pending")
