"""Ratio deck of edpal_npmux2_1"""

import math
import os
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest
import yaml

from edpal.study import margin, ratio
from edpal.study.margin import MarginError
from edpal.pending import listed
from wrdata import crossing, read_table, switching_point

CASES = Path(__file__).resolve().parent / "cases" / "ratio"
TT = margin.CORNERS[0]
NFET = "sky130_fd_pr__nfet_01v8"

# Read the pass nfet's threshold at two source-to-body biases. The drain sits 0.75 V above the
# source, near the pass device's own bias at the end of the edge, so that DIBL is counted.
PROBE_VSB = 1.0
PROBE_VDS = 0.75
TWO_PHI_F = 0.8
SWITCH_TOLERANCE = 0.005
LOW_TOLERANCE = 0.01
# The pass nfet of each path, and how closely its own simulation must give the deck's inner high (relative).
# The two agree within 0.2%: the pass bench leaves out the other path's pass nfet, held off, whose junction on N
# lowers the level by about 2 mV, and the SB inverter that holds MN0's gate. N still climbs some 20 mV a ns at
# the settle time, so the band also refuses a reading more than about 0.8 ns early.
PASS_NFETS = {"A0": "MN0", "A1": "MN1"}
PASS_TOLERANCE = 0.02


LOOSE = ratio.Stated(0.0, 0.05, 1.75)


def _result(name="tt_025C_1v80", switching_point=0.7, highs=(1.0, 1.0), lows=(0.2, 0.2), y=(0.0, 1.8), stated=LOOSE):
    return ratio.Ratio(name, switching_point, dict(zip(ratio.PATHS, highs)), dict(zip(ratio.PATHS, lows)),
                       y[0], y[1], stated, 0.01)


def _all(**changes):
    return [_result(corner.name, **changes.get(corner.name, {})) for corner in ratio.CORNERS]


# judge

@pytest.mark.parametrize("high, word", [(0.7999, "miss high"), (0.8, "pass"), (0.8001, "pass")])
def test_high_margin_at_the_limit(high, word):
    assert ratio.verdict(_result(highs=(high, 1.0))) == word


@pytest.mark.parametrize("low, word", [(0.6001, "miss low"), (0.6, "pass"), (0.5999, "pass")])
def test_low_margin_at_the_limit(low, word):
    assert ratio.verdict(_result(lows=(0.2, low))) == word


@pytest.mark.parametrize("highs, lows, word", [
    ((0.75, 0.75), (0.2, 0.2), "miss high"),
    ((1.2, 1.2), (0.65, 0.65), "miss low"),
])
def test_unequal_margins_name_the_short_side(highs, lows, word):
    result = _result(highs=highs, lows=lows)
    assert (result.high < result.low) == (word == "miss high")
    assert ratio.verdict(result) == word


@pytest.mark.parametrize("highs", [(0.9, 1.1), (1.1, 0.9)])
def test_least_high_of_the_two_paths(highs):
    assert _result(highs=highs).inner_high == 0.9


@pytest.mark.parametrize("lows", [(0.1, 0.3), (0.3, 0.1)])
def test_greatest_low_of_the_two_paths(lows):
    assert _result(lows=lows).pulled_low == 0.3


@pytest.mark.parametrize("levels, message", [
    ({"A0": 1.0}, "expected a level for each of A0, A1"),
    ({"A0": 1.0, "A1": None}, "through A1 is None"),
    ({"A0": float("nan"), "A1": 1.0}, "through A0 is nan"),
    ([1.0, 1.0], "expected a level"),
])
def test_missing_or_garbled_level_fails(levels, message):
    result = _result()
    result.highs = levels
    with pytest.raises(MarginError, match=message):
        ratio.verdict(result)


def test_every_corner_is_checked():
    verdicts = ratio.check(_all(ss_100C_1v60={"lows": (0.2, 0.61)}))
    assert sorted(verdicts) == sorted(corner.name for corner in ratio.CORNERS)
    assert [name for name, word in verdicts.items() if word != "pass"] == ["ss_100C_1v60"]


def test_missing_corner_fails():
    results = [result for result in _all() if result.corner != "fs_025C_1v80"]
    with pytest.raises(MarginError, match="no ratio result for fs_025C_1v80"):
        ratio.check(results)


@pytest.mark.parametrize("extra", ["tt_025C_1v80", "nokit_corner"])
def test_repeated_or_unknown_corner_fails(extra):
    with pytest.raises(MarginError, match=f"unexpected or repeated ratio result for {extra}"):
        ratio.check(_all() + [_result(extra)])


@pytest.mark.parametrize("inner, y_low, y_high, word", [
    (0.9999, 0.0, 1.8, f"miss stated {ratio.INNER} high"),
    (1.0, 0.05, 1.75, "pass"),
    (1.0, 0.0501, 1.8, f"miss stated {ratio.OUTPUT} low"),
    (1.0, 0.0, 1.7499, f"miss stated {ratio.OUTPUT} high"),
])
def test_stated_levels_at_the_limit(inner, y_low, y_high, word):
    stated = ratio.Stated(1.0, 0.05, 1.75)
    assert ratio.verdict(_result(highs=(inner, 1.2), y=(y_low, y_high), stated=stated)) == word


@pytest.mark.parametrize("key, value, word", [
    ("inner", 1.0000004, "pass"), ("inner", 1.0000006, "pass"),
    ("inner", 0.9999996, "pass"), ("inner", 0.9999994, f"miss stated {ratio.INNER} high"),
    ("y_low", 0.0500004, "pass"), ("y_low", 0.0500006, f"miss stated {ratio.OUTPUT} low"),
    ("y_low", 0.0499996, "pass"), ("y_low", 0.0499994, "pass"),
    ("y_high", 1.7500004, "pass"), ("y_high", 1.7500006, "pass"),
    ("y_high", 1.7499996, "pass"), ("y_high", 1.7499994, f"miss stated {ratio.OUTPUT} high"),
], ids=[f"{name} {sign} {step} uV" for name in ("N high", "Y low", "Y high")
        for sign, step in (("+", 0.4), ("+", 0.6), ("-", 0.4), ("-", 0.6))])
def test_stated_levels_within_a_microvolt(key, value, word):
    stated = ratio.Stated(1.0, 0.05, 1.75)
    bar = {"inner": stated.inner_high, "y_low": stated.y_low, "y_high": stated.y_high}[key]
    assert abs(abs(value - bar) - 0.5e-6) > 0.05e-6
    print(f"ratio: {key} {value!r} V against {bar} V, {value - bar!r} V apart")
    levels = {"inner": 1.2, "y_low": 0.0, "y_high": 1.8, key: value}
    assert ratio.judge(0.5, 0.5, levels["inner"], levels["y_low"], levels["y_high"], stated) == word


def test_result_without_stated_levels_fails():
    with pytest.raises(MarginError, match="no stated levels to judge"):
        ratio.verdict(_result(stated=None))


def test_stated_levels_come_from_the_configuration():
    settle, stated = ratio.stated_levels(1.8)
    assert settle > 0
    assert stated.y_low < stated.inner_high < stated.y_high <= 1.8


# summary for the report

def test_summary_carries_the_stated_levels_of_each_corner(tmp_path):
    results = [_result(corner.name, stated=ratio.stated_levels(corner.vdd)[1]) for corner in ratio.CORNERS]
    path = tmp_path / "ratio.yaml"
    ratio.write_summary(results, path)
    rows = yaml.safe_load(path.read_text())["corners"]
    for corner in ratio.CORNERS:
        stated = ratio.stated_levels(corner.vdd)[1]
        row = rows[corner.name]
        print(f"ratio: {corner.name} stated {row['stated_inner_high_V']}, {row['stated_y_low_V']} and "
              f"{row['stated_y_high_V']} V, verdict {row['verdict']}")
        assert row["stated_inner_high_V"] == pytest.approx(stated.inner_high, abs=1e-6)
        assert row["stated_y_low_V"] == pytest.approx(stated.y_low, abs=1e-6)
        assert row["stated_y_high_V"] == pytest.approx(stated.y_high, abs=1e-6)
    assert rows["ff_n40C_1v95"]["verdict"] == "miss stated N high and stated Y high"
    assert "stated_y_high_V: 1.900000\n" in path.read_text()


def test_summary_without_stated_levels_is_refused(tmp_path):
    with pytest.raises(MarginError, match="tt_025C_1v80: no stated levels to judge"):
        ratio.write_summary([_result(stated=None)], tmp_path / "ratio.yaml")
    assert not (tmp_path / "ratio.yaml").exists()


@pytest.mark.parametrize("high, margin_V, word", [(0.799999, 0.099999, "miss high"), (0.8, 0.1, "pass"),
                                                   (0.800001, 0.100001, "pass")],
                         ids=["limit - 1 uV", "limit", "limit + 1 uV"])
def test_summary_in_microvolts(tmp_path, high, margin_V, word):
    path = tmp_path / "ratio.yaml"
    ratio.write_summary([_result(highs=(high, 1.0))], path)
    row = yaml.safe_load(path.read_text())["corners"]["tt_025C_1v80"]
    assert row["high_margin_V"] == margin_V and row["verdict"] == word


# Y's load from the Liberty files

LIBERTY = """\
library (cut) {
  cell (edpal_inv_1) {
    pin (Y) {
      max_capacitance : 0.5;
    }
  }
  cell (edpal_npmux2_1) {
    pin (A0) {
      capacitance : 0.002;
    }
    pin (Y) {
      direction : output;
      max_capacitance : 0.025;
      timing () {
        related_pin : A0;
      }
    }
  }
}
"""


def test_max_capacitance_of_the_cell_own_pin():
    assert ratio.max_capacitance(LIBERTY) == 0.025


@pytest.mark.parametrize("text, message", [
    (LIBERTY.replace("edpal_npmux2_1", "nokit_cell"), "no cell edpal_npmux2_1"),
    (LIBERTY.replace("pin (Y) {\n      direction", "pin (X) {\n      direction"), "has no pin Y"),
    (LIBERTY.replace("      max_capacitance : 0.025;\n", ""), "0 max_capacitance lines"),
    (LIBERTY.replace("max_capacitance : 0.025;", "max_capacitance : 0.025;\n      max_capacitance : 0.03;"),
     "2 max_capacitance lines"),
    (LIBERTY.replace("0.025", "0,025"), "is not a number"),
    (LIBERTY.replace("0.025", "0"), "is not positive"),
])
def test_garbled_max_capacitance_fails(text, message):
    with pytest.raises(MarginError, match=message):
        ratio.max_capacitance(text)


def _config(tmp_path, limits):
    """A signoff configuration whose corners name Liberty files with the given Y limits"""
    lines = []
    for corner, limit in zip(ratio.CORNERS, limits):
        lib = tmp_path / f"{corner.name}.lib"
        if limit is not None:
            lib.write_text(LIBERTY.replace("0.025", str(limit)))
        lines += ["[[corner]]", f'name = "{corner.name}"', f'process = "{corner.process}"', f"vdd = {corner.vdd}",
                  f"temp = {corner.temp}", f'lib = ["{lib}"]', ""]
    path = tmp_path / "edpal.toml"
    path.write_text("\n".join(lines))
    return path


@pytest.mark.parametrize("limits", [(0.15, 0.01), (0.01, 0.15)])
def test_corners_without_a_liberty_take_the_greatest_limit(tmp_path, limits):
    loads = ratio.output_loads(path=_config(tmp_path, limits))
    assert [loads[corner.name] for corner in ratio.CORNERS] == [limits[0], limits[1], 0.15, 0.15, 0.15]


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(MarginError, match="no such Liberty file"):
        ratio.output_loads(path=_config(tmp_path, (0.15, None)))


def test_committed_liberty_limits_are_read():
    loads = ratio.output_loads()
    assert sorted(loads) == sorted(corner.name for corner in ratio.CORNERS)
    assert all(load > 0 for load in loads.values())


# keeper of an extracted netlist

EXTRACTED = """\
* extracted
.subckt edpal_npmux2_1 A0 A1 S Y VGND VNB VPB VPWR
X0 Y__label2xt1 n__a_110_47t4 VGND VNB sky130_fd_pr__nfet_01v8 w=0.44 l=0.15
X4 n__a_110_47t2 Y__label2xt3 VPWR__label6xt2 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.3
X7 Y__label2xt0 n VPWR__label6xt0 VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.4
Rw19 Y Y__label2xt3 439.416
.ends
"""


def test_extracted_keeper_gate_is_brought_out(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text(EXTRACTED)
    opened = ratio.open_keeper(margin._only(margin.read_cdl(path), ratio.CELL))
    assert opened.ports[-1] == margin.KEEPER_GATE
    assert "X4 n__a_110_47t2 K VPWR__label6xt2 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.3" in opened.lines
    assert "Rw19 Y Y__label2xt3 439.416" in opened.lines


@pytest.mark.parametrize("change, count", [
    (lambda text: text.replace("X4 n__a_110_47t2 Y__label2xt3", "X4 n__a_110_47t2 S"), 0),
    (lambda text: text.replace("Rw19", "X9 n__b Y__c VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.3\nRw19"), 2),
])
def test_extracted_netlist_needs_one_keeper(tmp_path, change, count):
    path = tmp_path / "cell.spice"
    path.write_text(change(EXTRACTED))
    with pytest.raises(MarginError, match=f"{count} pfets from N"):
        ratio.open_keeper(margin._only(margin.read_cdl(path), ratio.CELL))


# deck output

GOOD = """\
RESULT low_A0 = 0.183
RESULT low_A1 = 0.184
switching_point     =  7.21e-01
RESULT switching_point = 0.721
RESULT high_A0 = 1.089
RESULT high_A1 = 1.090
RESULT y_low = 0.0001
RESULT y_high = 1.7999
"""


def test_parse_reads_every_value():
    values = margin.parse(GOOD, ratio.NAMES)
    assert values["high_A1"] == 1.09 and values["switching_point"] == 0.721


@pytest.mark.parametrize("text, message", [
    (GOOD.replace("RESULT high_A1 = 1.090", "RESULT high_A1 ="), "no value for high_A1"),
    (GOOD.replace("RESULT high_A1 = 1.090", "RESULT high_A1 = 1.o90"), "high_A1"),
    (GOOD.replace("RESULT y_low = 0.0001", "RESULT y_low 0.0001"), "unreadable result"),
    (GOOD.replace("RESULT y_high = 1.7999\n", ""), "no result for y_high"),
    (GOOD + "RESULT low_A0 = 0.2\n", "repeated result low_A0"),
])
def test_garbled_result_fails(text, message):
    with pytest.raises(MarginError, match=message):
        margin.parse(text, ratio.NAMES)


def test_keeper_gate_is_brought_out():
    cell = margin._only(margin.read_cdl(margin.cell_netlist(ratio.CELL)), ratio.CELL)
    opened = margin.open_keeper(cell, ratio.OPEN_CELL, ratio.KEEPER, ratio.OUTPUT)
    keeper = [line for line in opened.lines if isinstance(line, margin.Device) and line.name == ratio.KEEPER]
    assert opened.ports[-1] == margin.KEEPER_GATE
    assert keeper[0].nodes[:3] == [ratio.INNER, margin.KEEPER_GATE, "VPWR"]


def test_cell_without_its_keeper_is_refused():
    cell = margin._only(margin.read_cdl(margin.cell_netlist(ratio.CELL)), ratio.CELL)
    with pytest.raises(MarginError, match="no keeper MPK with its gate on S"):
        margin.open_keeper(cell, ratio.OPEN_CELL, ratio.KEEPER, "S")


def test_deck_holds_the_keepers():
    text = ratio.deck(TT, 0.025)
    assert "Xhigh_a0 high_a0_in high_a0_other VGND high_a0_y VGND VGND VPWR VPWR VPWR edpal_npmux2_1_keeper" in text
    assert "Xlow_a1 low_a1_other low_a1_in VPWR low_a1_y VGND VGND VPWR VPWR VGND edpal_npmux2_1_keeper" in text
    assert "Xfall fall_a0 fall_a1 VGND fall_y VGND VGND VPWR VPWR edpal_npmux2_1\nCfall fall_y 0 0.025p" in text
    assert "Crise rise_y 0 0.025p" in text


def _check_path_reads(text):
    """Each inner high is read on the bench that drives that path's input through its select, keeper off, the
    settle time after that input's edge: A0 and A1 give nearly the same level, so no simulation tells them apart"""
    settle, _ = ratio.stated_levels(TT.vdd)
    ports = ratio.open_keeper(margin._only(margin.read_cdl(margin.cell_netlist(ratio.CELL)), ratio.CELL)).ports
    benches = set()
    for path, select in ratio.PATHS.items():
        read = re.findall(rf"^meas tran high_{path} find v\((\w+)\.{ratio.INNER}\) at=\$&(\w+)$", text, re.M | re.I)
        assert len(read) == 1, f"high_{path} is read {len(read)} times"
        instance, at = read[0]
        delay = re.findall(rf"^let {at} = (\w+) \+ (\S+)$", text, re.M)
        assert len(delay) == 1 and math.isclose(float(delay[0][1]), settle * 1e-9), f"high_{path} is read at {delay}"
        edge = re.findall(rf"^meas tran {delay[0][0]} when v\((\w+)\)=(\S+) cross=1$", text, re.M)
        assert len(edge) == 1 and math.isclose(float(edge[0][1]), TT.vdd / 2), f"high_{path}'s edge is {edge}"
        bench = re.findall(rf"^{instance} (.*) {ratio.OPEN_CELL}$", text, re.M | re.I)
        assert len(bench) == 1, f"high_{path} reads {instance}, which is not one instance of {ratio.OPEN_CELL}"
        nodes = dict(zip(ports, bench[0].split()))
        assert nodes[path] == edge[0][0], f"high_{path}: {instance} takes its rising input on {nodes}"
        assert nodes["S"] == select and nodes[margin.KEEPER_GATE] == "VPWR", f"high_{path}: {instance} holds {nodes}"
        benches.add(instance.lower())
    assert len(benches) == len(ratio.PATHS), f"the paths share benches {benches}"


def test_each_path_is_read_on_its_own_bench():
    _check_path_reads(ratio.deck(TT, 0.025))


@pytest.mark.parametrize("old, new, message", [
    ("let at_a1 = edge_a1 + 2e-9", "let at_a1 = edge_a1 + 5e-10", "high_A1 is read at"),
    ("find v(xhigh_a1.n) at=$&at_a1", "find v(xhigh_a0.n) at=$&at_a0", "high_A1: xhigh_a0 takes its rising input"),
    ("Xhigh_a1 high_a1_other high_a1_in VPWR", "Xhigh_a1 high_a1_in high_a1_other VPWR",
     "high_A1: xhigh_a1 takes its rising input"),
    ("Xhigh_a0 high_a0_in high_a0_other VGND high_a0_y VGND VGND VPWR VPWR VPWR",
     "Xhigh_a0 high_a0_in high_a0_other VGND high_a0_y VGND VGND VPWR VPWR VGND", "high_A0: xhigh_a0 holds"),
])
def test_misread_path_is_refused(old, new, message):
    text = ratio.deck(TT, 0.025)
    assert text.count(old) == 1, f"the deck no longer holds {old!r}"
    with pytest.raises(AssertionError, match=re.escape(message)):
        _check_path_reads(text.replace(old, new))


def _fake_sessions(monkeypatch, text):
    monkeypatch.setattr(margin, "session", lambda deck_text, folder: text)


def test_command_line_exits_zero_with_a_miss(monkeypatch, tmp_path, capsys):
    _fake_sessions(monkeypatch, GOOD.replace("RESULT high_A0 = 1.089", "RESULT high_A0 = 0.8"))
    assert ratio.main(["--build", str(tmp_path), "--out", str(tmp_path / "ratio.yaml")]) == 0
    output = capsys.readouterr().out
    assert "miss high" in output and "ratio: misses at tt_025C_1v80" in output
    assert "verdict: miss high" in (tmp_path / "ratio.yaml").read_text()


def test_command_line_fails_on_a_missing_result(monkeypatch, tmp_path, capsys):
    _fake_sessions(monkeypatch, GOOD.replace("RESULT y_low = 0.0001\n", ""))
    assert ratio.main(["--build", str(tmp_path)]) == 1
    assert "no result for y_low" in capsys.readouterr().err


def test_command_line_fails_without_models(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    assert ratio.main(["--build", str(tmp_path)]) == 1
    assert "no such model library" in capsys.readouterr().err


# simulation

def _cdl_devices(name, wanted):
    """Device lines of a cell schematic, by device name"""
    cell = margin._only(margin.read_cdl(margin.cell_netlist(name)), name)
    devices = {line.name: line for line in cell.lines if isinstance(line, margin.Device)}
    missing = [device for device in wanted if device not in devices]
    assert not missing, f"{name} has no {', '.join(missing)}"
    return [devices[device] for device in wanted]


def _call(device, nodes, suffix=""):
    return f"X{device.name}{suffix} {' '.join(nodes)} {device.model} {' '.join(device.parameters)}"


def _fingers():
    """Names of the restoring inverter's nfet fingers"""
    cell = margin._only(margin.read_cdl(margin.cell_netlist(ratio.CELL)), ratio.CELL)
    fingers = sorted(line.name for line in cell.lines if isinstance(line, margin.Device) and line.name.startswith("MNR"))
    assert len(fingers) >= 2, f"{ratio.CELL} has restoring fingers {fingers}"
    return fingers


def _header(title):
    pdk = os.environ.get("PDK_ROOT")
    assert pdk, "PDK_ROOT is not set"
    assert (Path(pdk) / margin.MODELS).is_file(), f"{Path(pdk) / margin.MODELS} is missing"
    return [f"* {title}", f'.lib "{pdk}/{margin.MODELS}" {TT.process}', f".temp {TT.temp}",
            f"Vvpwr VPWR 0 {TT.vdd}", "Vvgnd VGND 0 0"]


def _probe_deck():
    (pass_nfet,) = _cdl_devices(ratio.CELL, ["MN0"])
    lines = _header(f"{NFET} threshold against source-to-body voltage")
    for name, source in (("flat", 0.0), ("biased", PROBE_VSB)):
        lines += [
            f"Vs_{name} s_{name} 0 {source}",
            f"Vd_{name} d_{name} 0 {source + PROBE_VDS}",
            f"Vg_{name} g_{name} 0 {source + 1.0}",
            _call(pass_nfet, [f"d_{name}", f"g_{name}", f"s_{name}", "VGND"]).replace("XMN0", f"Xn_{name}"),
        ]
    lines += [".control", "set num_threads=1", "op"]
    for name in ("flat", "biased"):
        lines += [f"let vth_{name} = @m.xn_{name}.m{pass_nfet.model}[vth]", f'echo "RESULT vth_{name} = $&vth_{name}"']
    return "\n".join(lines + ["quit", ".endc", ".end", ""])


def _inverter_deck():
    """Restoring inverter alone, N swept"""
    fingers = _fingers()
    devices = _cdl_devices(ratio.CELL, fingers + ["MPR"])
    assert [device.nodes[:3] for device in devices] == [["Y", "N", "VGND"]] * len(fingers) + [["Y", "N", "VPWR"]]
    lines = _header(f"{ratio.CELL} restoring inverter alone")
    lines += ["Vin n 0 0"] + [_call(device, ["y", "n", rail, rail])
                              for device, rail in zip(devices, ("VGND",) * len(fingers) + ("VPWR",))]
    lines += [".control", "set num_threads=1", f"dc Vin 0 {TT.vdd} 0.001", "set wr_singlescale", "set wr_vecnames",
              "wrdata sweep.txt v(n) v(y)", "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def _fight_deck():
    """Keeper on against the pass nfet and the driver's nfet, each alone, over the same node voltage"""
    (keeper,) = _cdl_devices(ratio.CELL, [ratio.KEEPER])
    (pass_nfet,) = _cdl_devices(ratio.CELL, ["MN0"])
    (driver_n,) = _cdl_devices(ratio.DRIVER, ["MN"])
    lines = _header("keeper against the pull-down path, apart")
    lines += [
        "Vnode node 0 0",
        _call(keeper, ["node", "VGND", "VPWR", "VPWR"]),
        "Ecopy copy 0 node 0 1",
        "Vsense copy down 0",
        _call(pass_nfet, ["mid", "VPWR", "down", "VGND"]),
        _call(driver_n, ["mid", "VPWR", "VGND", "VGND"]),
        ".control", "set num_threads=1", f"dc Vnode 0 {TT.vdd} 0.001", "set wr_singlescale", "set wr_vecnames",
        "wrdata fight.txt i(vnode) i(vsense)", "quit", ".endc", ".end", "",
    ]
    return "\n".join(lines)


def _select(level):
    """The other rail: SB's level for a select level S"""
    return {"VGND": "VPWR", "VPWR": "VGND"}[level]


def _pass_bench(path):
    """One path of the ratio deck's inner high, built from device lines: the driver's two fets drive the
    path's pass nfet, held on as the deck's select holds it, into N loaded by the restoring devices (with
    their own Y) and by the keeper's drain, its gate held at VPWR"""
    tag = path.lower()
    pass_nfet, *load = _cdl_devices(ratio.CELL, [PASS_NFETS[path]] + _fingers() + ["MPR", ratio.KEEPER])
    inner = ratio.INNER
    # cell nets on this bench: the path's input rises, the select holds the path open, the other input is not here
    nets = {path: f"pass_{tag}_in", "S": ratio.PATHS[path], "SB": _select(ratio.PATHS[path]), inner: f"pass_{tag}_n",
            ratio.OUTPUT: f"pass_{tag}_y", "VGND": "VGND", "VNB": "VGND", "VPB": "VPWR", "VPWR": "VPWR"}
    ends = [pass_nfet.nodes[0], pass_nfet.nodes[2]]
    assert sorted(ends) == sorted([path, inner]), f"{pass_nfet.name} joins {ends}, not {path} and {inner}"
    assert nets.get(pass_nfet.nodes[1]) == "VPWR", f"{pass_nfet.name}'s gate {pass_nfet.nodes[1]} is not held on"
    keeper = load[-1]
    assert keeper.nodes[:3] == [inner, ratio.OUTPUT, "VPWR"], f"{ratio.KEEPER} joins {keeper.nodes}"
    driver = _cdl_devices(ratio.DRIVER, ["MN", "MP"])
    driven = {"A": f"pass_{tag}_drive", "Y": nets[path], "VGND": "VGND", "VNB": "VGND", "VPB": "VPWR", "VPWR": "VPWR"}
    lines = [f"* {path} rises behind {ratio.DRIVER} through {pass_nfet.name} alone into {inner}'s load, keeper off",
             margin.ramp(f"Vpass_{tag}", driven["A"], TT.vdd, rising=False)]
    lines += [_call(device, [driven[node] for node in device.nodes], f"_{tag}") for device in driver]
    for device in [pass_nfet] + load:
        nodes = [nets[node] for node in device.nodes]
        if device is keeper:
            nodes[1] = "VPWR"
        lines.append(_call(device, nodes, f"_{tag}"))
    return lines


def _pass_deck():
    """The inner high of each path from its pass nfet alone, run as long as the ratio deck runs"""
    settle, _ = ratio.stated_levels(TT.vdd)
    stop = margin.edge_ns() + settle + ratio.STOP_AFTER_NS
    lines = _header(f"{ratio.CELL} inner high from the pass nfet alone") + [".option method=gear"]
    vectors = []
    for path in ratio.PATHS:
        lines += ["", *_pass_bench(path)]
        vectors += [f"v(pass_{path.lower()}_in)", f"v(pass_{path.lower()}_n)"]
    lines += [".control", "set num_threads=1", f"tran 1p {margin._fmt(stop)}n 0 2p", "set wr_singlescale",
              "set wr_vecnames", f"wrdata pass.txt {' '.join(vectors)}", "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def _pass_highs(folder):
    """N of each path of the pass deck, the settle time after its input's rising 50% point"""
    settle, _ = ratio.stated_levels(TT.vdd)
    names = [f"v(pass_{path.lower()}_{node})" for path in ratio.PATHS for node in ("in", "n")]
    table = read_table(folder / "pass" / "pass.txt", names)
    times, highs = table["time"], {}
    for path in ratio.PATHS:
        tag = path.lower()
        at = crossing(times, table[f"v(pass_{tag}_in)"], TT.vdd / 2, rising=True) + settle * 1e-9
        assert times[0] < at <= times[-1], f"{path}: {at} s lies outside the run"
        index = next(index for index, time in enumerate(times) if time >= at)
        t0, t1 = times[index - 1], times[index]
        v0, v1 = table[f"v(pass_{tag}_n)"][index - 1], table[f"v(pass_{tag}_n)"][index]
        highs[path] = v0 + (at - t0) / (t1 - t0) * (v1 - v0)
    return highs


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """Five corner decks, then the probes at tt, two at a time"""
    folder = tmp_path_factory.mktemp("ratio")
    print(f"\nratio: running {len(ratio.CORNERS)} corners and four probes in {folder}", flush=True)
    results, errors = ratio.measure_all(folder)
    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = {name: pool.submit(margin.session, text, folder / name)
                for name, text in (("probe", _probe_deck()), ("inverter", _inverter_deck()), ("fight", _fight_deck()),
                                   ("pass", _pass_deck()))}
        outputs = {name: job.result() for name, job in jobs.items()}
    return {result.corner: result for result in results}, errors, outputs, folder


def _against_pending(results, netlist):
    """Misses of the five corners, each of which must stand in signoff/pending with its verdict"""
    verdicts = ratio.check(results)
    print("\n" + ratio.table(sorted(results, key=lambda result: result.corner)), flush=True)
    missed = {name: word for name, word in verdicts.items() if word != "pass"}
    rows = listed(f"ratio:{ratio.CELL}/{netlist}/")
    assert sorted(missed) == sorted(rows), f"ratio misses {missed} against signoff/pending rows {sorted(rows)}"
    for name, word in missed.items():
        assert rows[name].startswith(word + ":"), f"signoff/pending gives another verdict for {name}"


def test_five_corners(runs):
    results, errors, _, _ = runs
    assert errors == []
    _against_pending(list(results.values()), "schematic")


@pytest.mark.build
def test_extracted_netlist_at_five_corners(tmp_path):
    assert ratio.EXTRACTED.is_file(), f"{ratio.EXTRACTED} is missing; run make extract"
    print(f"\nratio: {ratio.EXTRACTED.name} at {len(ratio.CORNERS)} corners in {tmp_path}", flush=True)
    results, errors = ratio.measure_all(tmp_path, netlist=ratio.EXTRACTED)
    assert errors == []
    _against_pending(results, "extracted")


def test_stated_levels_are_judged_at_every_corner(runs):
    results = runs[0]
    assert sorted(results) == sorted(["tt_025C_1v80", "ss_100C_1v60", "ff_n40C_1v95", "sf_025C_1v80", "fs_025C_1v80"])
    assert all(isinstance(result.stated, ratio.Stated) for result in results.values())
    assert all(result.load_pf > 0 for result in results.values())


def test_switching_point_of_the_inverter_alone(runs):
    results, _, _, folder = runs
    sweep = read_table(folder / "inverter" / "sweep.txt", ["v(n)", "v(y)"], scale="v-sweep")
    alone = switching_point(sweep["v(n)"], sweep["v(y)"])
    listed = results[TT.name].switching_point
    print(f"\nratio: switching point at {TT.name} {alone:.4f} V for the restoring inverter alone, "
          f"{listed:.4f} V through the pass nfet in the deck", flush=True)
    assert abs(alone - listed) <= SWITCH_TOLERANCE


def test_pulled_low_level_from_the_two_currents(runs):
    results, _, _, folder = runs
    table = read_table(folder / "fight" / "fight.txt", ["i(vnode)", "i(vsense)"], scale="v-sweep")
    # Vnode sinks the keeper's current and Vsense feeds the pull-down path, so they balance at the level
    net = [keeper - down for keeper, down in zip(table["i(vnode)"], table["i(vsense)"])]
    crossings = [v0 + n0 / (n0 - n1) * (v1 - v0)
                 for v0, n0, v1, n1 in zip(table["v-sweep"], net, table["v-sweep"][1:], net[1:]) if n0 * n1 < 0]
    assert len(crossings) == 1, f"{len(crossings)} balance points"
    listed = results[TT.name].lows["A0"]
    print(f"\nratio: pulled-low level at {TT.name} {crossings[0]:.4f} V where the two currents meet, "
          f"{listed:.4f} V in the deck", flush=True)
    assert abs(crossings[0] - listed) <= LOW_TOLERANCE


def test_inner_high_against_hand_calculation(runs):
    results, _, outputs, _ = runs
    thresholds = margin.parse(outputs["probe"], names=("vth_flat", "vth_biased"))
    vt0 = thresholds["vth_flat"]
    gamma = (thresholds["vth_biased"] - vt0) / (math.sqrt(TWO_PHI_F + PROBE_VSB) - math.sqrt(TWO_PHI_F))
    level = TT.vdd - vt0
    for _ in range(50):
        level = TT.vdd - vt0 - gamma * (math.sqrt(TWO_PHI_F + level) - math.sqrt(TWO_PHI_F))
    simulated = results[TT.name].highs
    through = ", ".join(f"{simulated[path]:.3f} V through {path}" for path in ratio.PATHS)
    print(f"\nratio: Vt0 {vt0:.3f} V, gamma {gamma:.3f} V^0.5; inner high at {TT.name} from the body-effect "
          f"formula {level:.3f} V, simulated {through}", flush=True)
    # A floor only: the pass nfet keeps charging N below threshold, so the simulated level lies above the
    # hand figure by an amount the formula cannot give; test_inner_high_of_the_pass_nfet_alone bounds it.
    for path in ratio.PATHS:
        assert simulated[path] >= level, \
            f"inner high through {path} {simulated[path]:.4f} V below the hand figure {level:.4f} V"


def test_inner_high_of_the_pass_nfet_alone(runs):
    results, _, _, folder = runs
    alone = _pass_highs(folder)
    deck = results[TT.name].highs
    settle, _ = ratio.stated_levels(TT.vdd)
    print(f"\nratio: inner high at {TT.name}, {settle:g} ns after the edge, for the pass nfet alone against the deck: "
          + ", ".join(f"{path} {alone[path]:.4f} V against {deck[path]:.4f} V" for path in ratio.PATHS), flush=True)
    for path in ratio.PATHS:
        assert abs(deck[path] - alone[path]) <= PASS_TOLERANCE * alone[path], \
            f"inner high through {path}: deck {deck[path]:.4f} V, pass nfet alone {alone[path]:.4f} V"


def test_minimum_devices_miss_at_ss_and_fs(tmp_path):
    chosen = [corner for corner in ratio.CORNERS if corner.process in ("ss", "fs")]
    print(f"\nratio: minimum devices at {', '.join(corner.name for corner in chosen)} in {tmp_path}", flush=True)
    results, errors = ratio.measure_all(tmp_path, chosen, netlist=CASES / "minimum.cdl")
    assert errors == []
    print(ratio.table(results), flush=True)
    verdicts = {result.corner: ratio.verdict(result) for result in results}
    assert verdicts["ss_100C_1v60"].startswith("miss high")
    assert verdicts["fs_025C_1v80"].startswith("miss high and low")
