"""Characterisation report"""

import copy
import re
import shutil
from pathlib import Path

import pytest
import yaml

from edpal import config
from edpal.char import chains
from edpal.study import margin, ratio, receiver, sizing
from edpal.views import report

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "report"
CORNERS = ("tt_025C_1v80", "ss_100C_1v60")
CAP = {"rise_threshold_fF": 1.6, "rise_full_fF": 2.1, "rise_written_fF": 2.1,
       "fall_threshold_fF": 1.5, "fall_full_fF": 2.2, "fall_written_fF": 2.2}
STATED_LOW = 0.77


@pytest.fixture(autouse=True)
def stated_low(monkeypatch):
    """Judge the fixtures against their own stated highest low, whatever the configuration states now"""
    monkeypatch.setattr(margin, "STATED_LOW", STATED_LOW)


def margin_row(weak_low, switching_point, rising_level, verdict):
    return {"weak_low_V": weak_low, "switching_point_V": switching_point,
            "low_margin_V": round(switching_point - STATED_LOW, 3), "rising_level_V": rising_level,
            "high_margin_V": round(rising_level - switching_point, 3), "verdict": verdict}


MARGINS = {
    "netlist": "schematic",
    "settle_ns": 2,
    "stated_highest_low_V": STATED_LOW,
    "limit_V": 0.1,
    "corners": {"tt_025C_1v80": margin_row(0.689, 0.873, 1.225, "pass"),
                "ss_100C_1v60": margin_row(0.587, 0.881, 1.253, "pass"),
                "ff_n40C_1v95": margin_row(0.751, 0.855, 0.853, "miss low and high"),
                "sf_025C_1v80": margin_row(0.775, 0.721, 0.934, "miss low and stated low"),
                "fs_025C_1v80": margin_row(0.588, 1.025, 1.360, "pass")},
}
MARGINS_EXTRACTED = dict(MARGINS, netlist="extracted", corners={
    "tt_025C_1v80": margin_row(0.708, 0.888, 1.258, "pass"),
    "ss_100C_1v60": margin_row(0.613, 0.884, 1.269, "pass"),
    "ff_n40C_1v95": margin_row(0.762, 0.882, 0.952, "miss high"),
    "sf_025C_1v80": margin_row(0.794, 0.750, 1.004, "miss low and stated low"),
    "fs_025C_1v80": margin_row(0.605, 1.028, 1.381, "pass")})

# supply of each corner, and N's lowest high and Y's highest low and lowest high there
SUPPLIES = {"tt_025C_1v80": 1.8, "ss_100C_1v60": 1.6, "ff_n40C_1v95": 1.95, "sf_025C_1v80": 1.8, "fs_025C_1v80": 1.8}
STATED = {name: (vdd - 0.8, 0.05, vdd - 0.05) for name, vdd in SUPPLIES.items()}


def ratio_row(corner, inner_high, switching_point, pulled_low, verdict):
    inner, low, high = STATED[corner]
    return {"inner_high_V": inner_high, "switching_point_V": switching_point,
            "high_margin_V": round(inner_high - switching_point, 3), "pulled_low_V": pulled_low,
            "low_margin_V": round(switching_point - pulled_low, 3), "y_low_V": 0.0, "y_high_V": SUPPLIES[corner],
            "y_load_fF": 25, "stated_inner_high_V": round(inner, 3), "stated_y_low_V": low,
            "stated_y_high_V": round(high, 3), "verdict": verdict}


RATIO_CORNERS = tuple(SUPPLIES)
RATIO = {
    "netlist": "schematic",
    "settle_ns": 2,
    "limit_V": 0.1,
    "corners": {"tt_025C_1v80": ratio_row("tt_025C_1v80", 1.089, 0.721, 0.183, "pass"),
                "ss_100C_1v60": ratio_row("ss_100C_1v60", 0.877, 0.692, 0.219, "pass"),
                "ff_n40C_1v95": ratio_row("ff_n40C_1v95", 1.246, 0.740, 0.160, "pass"),
                "sf_025C_1v80": ratio_row("sf_025C_1v80", 1.195, 0.625, 0.128, "pass"),
                "fs_025C_1v80": ratio_row("fs_025C_1v80", 0.969, 0.823, 0.259, "miss stated N high")},
}
RATIO_EXTRACTED = dict(RATIO, netlist="extracted", corners=dict(
    RATIO["corners"], fs_025C_1v80=ratio_row("fs_025C_1v80", 0.917, 0.818, 0.270, "miss high and stated N high")))


def sizing_corner(corner, high=0.15, low=0.4, short=False):
    """Ratio row of a sizing point, its inner high 50 mV over the stated one, or under it when short"""
    inner = round(STATED[corner][0] + (-0.05 if short else 0.05), 6)
    switching_point = round(inner - high, 6)
    row = ratio_row(corner, inner, switching_point, round(switching_point - low, 6), None)
    stated = ratio.Stated(row["stated_inner_high_V"], row["stated_y_low_V"], row["stated_y_high_V"])
    row["verdict"] = ratio.judge(row["high_margin_V"], row["low_margin_V"], inner, row["y_low_V"], row["y_high_V"],
                                 stated)
    return row


def sizing_point(label, ratio_value, highs=None, lows=None, short=(), sites=9):
    """Figures of a sweep point, A0 to a falling Y at tt ratio_value times the kit's and the other delays 1.5 times"""
    corners = {corner: sizing_corner(corner, (highs or {}).get(corner, 0.15), (lows or {}).get(corner, 0.4),
                                     corner in short) for corner in RATIO_CORNERS}
    delays = {f"{corner} {edge}_ps": 150.0 for corner in CORNERS for edge in ("fall", "rise")}
    delays["tt_025C_1v80 fall_ps"] = round(100.0 * ratio_value, 1)
    least_high = min(row["high_margin_V"] for row in corners.values())
    least_low = min(row["low_margin_V"] for row in corners.values())
    missed = [f"stated N high at {corner}" for corner in short]
    return {"label": label, "sites": sites, **delays, "over_kit_limit": int(ratio_value > 2),
            "worst_ratio": max(ratio_value, 1.5), "least_high_V": least_high, "least_low_V": least_low,
            "holds": least_high >= 0.1 and least_low >= 0.1 and sites <= 9, "stated_missed": missed, "corners": corners}


SIZING = {
    "kit": "sky130_fd_sc_hd__mux2i_1",
    "kit_limit": 2,
    "kit_ps": {f"{corner} {edge}": 100.0 for corner in CORNERS for edge in ("fall", "rise")},
    "chosen": "b",
    "points": {"a": sizing_point("slow point", 6.5), "b": sizing_point("chosen point", 5.5),
               "c": sizing_point("thin point", 5.0, highs={"ss_100C_1v60": 0.05}, short=["fs_025C_1v80"])},
}


def receiver_corner(switching_point=0.9, rising_level=1.2, weak_low=0.7):
    low, high = round(switching_point - STATED_LOW, 6), round(rising_level - switching_point, 6)
    result = margin.Margins("", weak_low, switching_point, rising_level, None, low, high, STATED_LOW)
    return {"weak_low_V": weak_low, "switching_point_V": switching_point, "low_margin_V": low,
            "rising_level_V": rising_level, "high_margin_V": high, "verdict": margin.verdict(result)}


def receiver_point(point, corners=None, **levels):
    """Figures of a sweep point, every corner at levels unless corners gives its own"""
    rows = {name: receiver_corner(**{**levels, **(corners or {}).get(name, {})}) for name in RATIO_CORNERS}
    margins = [row[key] for row in rows.values() for key in ("low_margin_V", "high_margin_V")]
    return {"label": point.label, "sites": point.sites, "least_margin_V": min(margins),
            "eligible": point.sites <= receiver.SITES,
            "holds_required": all(rows[name]["verdict"] == "pass" for name in CORNERS),
            "missed": [name for name, row in rows.items() if row["verdict"] != "pass"], "corners": rows}


DRAWN_RX, CHOSEN_RX, WIDE_RX = receiver.POINTS[0], receiver.POINTS[1], receiver.POINTS[12]


def receiver_figures(**points):
    """Sweep figures: the second point leads, the first misses ff's low margin, and the points over 5 sites
    have the greatest margins; points maps a folder to figures of its own"""
    figures = {}
    for point in receiver.POINTS:
        if point.sites > receiver.SITES:
            figures[point.folder] = receiver_point(point, switching_point=1.0, rising_level=1.4)
        elif point == CHOSEN_RX:
            figures[point.folder] = receiver_point(point, switching_point=0.95)
        elif point == DRAWN_RX:
            figures[point.folder] = receiver_point(point, {"ff_n40C_1v95": {"switching_point": 0.85}})
        else:
            figures[point.folder] = receiver_point(point)
    figures.update(points)
    return {"sites_limit": 5, "limit_V": 0.1, "stated_highest_low_V": STATED_LOW, "required": list(CORNERS),
            "chosen": CHOSEN_RX.folder, "points": figures}


RECEIVER = receiver_figures()
SPEED = {
    "slew_ps": 50,
    "load_fF": 10,
    "rows": [{"cell": "edpal_npmux2_1", "arc": "A0 to Y (A1=0, S=0)", "corner": "tt_025C_1v80", "edge": "Y fall",
              "cell_ps": 250.0, "kit_ps": 121.0, "ratio": 2.07, "within": "no"}],
}


def bench(output, errors=(3.0, -5.0), limit=2.0):
    """Bench figures at loads 1, 2 and 4 fF, with the given errors at 2 fF"""
    paths = [{"arc": f"B rise to {output}", "load_fF": 1.0, "error_pct": 1.0}]
    paths += [{"arc": f"B {edge} to {output}", "load_fF": 2.0, "error_pct": error}
              for edge, error in zip(("rise", "fall"), errors)]
    paths += [{"arc": f"B rise to {output}", "load_fF": 4.0, "error_pct": -12.0}]
    return {
        "max_capacitance_fF": {output: limit},
        "pass_slews": [{"edge": "rise", "load_fF": 0.5, "driver_slew_ps": 20.0, "pass_slew_ps": 39.0},
                       {"edge": "fall", "load_fF": 0.5, "driver_slew_ps": 20.0, "pass_slew_ps": 31.0}],
        "driven_against_ideal": [{"arc": f"B rise to {output}", "pass_slew_ps": 85.4, "driven_ps": 79.1,
                                  "ideal_ps": 76.8, "difference_pct": 2.9}],
        "paths": paths,
    }


def swing(highest_low=0.77, limit=10.0):
    return {"Y": {"highest_low_V": highest_low, "lowest_high_V": 1.75, "settle_ns": 2.0,
                  "low_at_settle_V": {0.5: 0.661, 10.0: 0.761}, "high_at_settle_V": {0.5: 1.79, 10.0: 1.752},
                  "load_limit_fF": limit}}


def load_limit(output, chain, written, swing=None):
    """load_limit of a pass output read by a pin of 2.2 fF, so its floor is 3.2 fF"""
    return {output: {"chain_fF": chain, "floor_fF": 3.2, "swing_fF": swing, "written_fF": written}}


def cells():
    return {
        "edpal_gdif1_1": {"seconds": 21.0, "pins": {"A": CAP, "B": CAP}, "swing": swing(), "bench": bench("Y"),
                          "load_limit": load_limit("Y", 8.2, 8.2, 10.0)},
        "edpal_inv_1": {"seconds": 5.0, "pins": {"A": CAP}},
        "edpal_rinv_1": {"seconds": 6.0, "pins": {"A": CAP}},
        "edpal_tapvpwrvgnd_1": {"seconds": 1.0, "pins": {}},
        "edpal_tgmux2_1": {"seconds": 30.0, "pins": {"A0": CAP}, "bench": bench("X"),
                           "load_limit": load_limit("X", 3.2, 3.2)},
        "edpal_npmux2_1": {"seconds": 25.0, "pins": {"A0": CAP, "A1": CAP, "S": CAP}, "bench": bench("Y"),
                           "swing": swing(0.05, None), "load_limit": load_limit("Y", 5.2, 0.5)},
    }


# chain bench errors (%) at 0, 1, 3 and 6 fF on every net, None where the ring stalls
CHAIN_ERRORS = {
    "inv_1": (-5.3, -3.2, -1.7, -0.1),
    "tgmux2_1": (2.0, 6.0, 12.0, 15.0),
    "gdif1_1_a": (-4.0, -3.0, -2.0, -1.0),
    "gdif1_1_a_held": (11.0, 12.0, 13.0, 14.0),
    "npmux2_1": (1.0, -4.0, -11.0, None),
    "rinv_1": (1.0, 2.0, 3.0, 4.0),
}
# every reader pin of the fixtures is 2.2 fF, and each corner has loops of its own length (ns)
READER_FF = 2.2
LOOPS_NS = {"tt_025C_1v80": 0.5, "ss_100C_1v60": 0.8}
PASS_CELLS = ("edpal_gdif1_1", "edpal_npmux2_1", "edpal_tgmux2_1")


def chain_case(ring, corner, load, error):
    loop = LOOPS_NS[corner]
    if error is None:
        return chains.Case(ring, corner, load, chains.CYCLES - 2, None, loop, loop)
    return chains.Case(ring, corner, load, chains.CYCLES, 2 * loop * (1 + error / 100), loop, loop)


def chain_summary(errors=None):
    """The chain bench's summary as chains.summary() writes it, its limits derived as the bench derives them"""
    errors = dict(CHAIN_ERRORS, **(errors or {}))
    cases, loads, points = [], {}, {corner: [] for corner in CORNERS}
    for corner in CORNERS:
        for entry in chains.RINGS:
            for load, error in zip(chains.LOADS_FF, errors[entry.name]):
                case = chain_case(entry.name, corner, load, error)
                key = (entry.name, corner, load)
                loads[key] = [(f"{stage.cell}/{stage.output}", (READER_FF + load) * 1e-3) for stage in entry.stages
                              if stage.cell in PASS_CELLS]
                cases.append(case)
                if not entry.listed:
                    points[corner] += [(output, value, case) for output, value in loads[key]]
    derived = {(corner, output): found for corner in CORNERS
               for output, found in chains.derive_limits(points[corner]).items()}
    return chains.summary(cases, loads, derived, 1234.5)


CHAINS = chain_summary()
# each step shifts every error of the written one by its own offset (%)
STEP_OFFSETS = {"full": 0.0, "threshold": 12.0, "pass_133": -13.0, "ramp": 15.0, "tied_arcs": -25.0}


def steps_figures(offsets=STEP_OFFSETS):
    steps = []
    for name, offset in offsets.items():
        cases = [{"ring": row["ring"], "corner": row["corner"], "load_fF": row["load_fF"],
                  "error_pct": None if row["error_pct"] is None else round(row["error_pct"] + offset, 2)}
                 for row in CHAINS["cases"]]
        steps.append({"step": name, "description": f"Liberty files of step {name}", "cases": cases})
    return {"seconds": 456.7, "steps": steps}


STEPS = steps_figures()


def write_build(build, per_corner=None, margins=MARGINS, ratio=RATIO, extracted=RATIO_EXTRACTED, sizing=SIZING,
                confirmed=SIZING, speed=SPEED, receiver=RECEIVER, extracted_margins=MARGINS_EXTRACTED, chain=CHAINS,
                steps=STEPS):
    """Summaries of both corners and the deck figures under a build folder; None leaves a file out"""
    (build / "lib").mkdir(parents=True)
    for corner in CORNERS:
        figures = (per_corner or {}).get(corner, cells())
        summary = build / "lib" / f"edpal__{corner}.char.yaml"
        summary.write_text(yaml.safe_dump({"corner": corner, "cells": figures}, sort_keys=False))
    files = {"margin/margins.yaml": margins, "margin/extracted.yaml": extracted_margins, "ratio/ratio.yaml": ratio,
             "ratio/extracted.yaml": extracted, "sizing/sizing.yaml": sizing, "sizing/extracted.yaml": confirmed,
             "speed/speed.yaml": speed, "receiver/receiver.yaml": receiver, "chains/chains.yaml": chain,
             "chains/steps.yaml": steps}
    for name, figures in files.items():
        if figures is not None:
            (build / name).parent.mkdir(exist_ok=True)
            (build / name).write_text(yaml.safe_dump(figures, sort_keys=False))
    return build


def without(corner, cell, section):
    figures = cells()
    del figures[cell][section]
    return {corner: figures}


# full report

def test_render_every_section(tmp_path):
    text = report.render(write_build(tmp_path))
    headings = ("## Pin capacitance", "## Through-arcs", "## Chain bench", "## Modelling steps", "## Stated swing",
                "## Receiver margin",
                "## Pass multiplexer ratio", "## Pass multiplexer sizing", "## Delay against the kit", "## Run time")
    places = [text.index(heading) for heading in headings]
    assert places == sorted(places)
    for corner in CORNERS:
        assert (f"| `edpal_gdif1_1` | Y | {corner} | 0.77 | 1.75 | 2.0 | 0.5 fF: 0.661 V, 10.0 fF: 0.761 V | "
                "0.5 fF: 1.79 V, 10.0 fF: 1.752 V | 10.0 |") in text
        assert f"| `edpal_npmux2_1` | Y | {corner} | 0.05 | 1.75 | 2.0 |" in text
    assert "| tt_025C_1v80 | 0.689 | 0.873 | 0.103 | 1.225 | 0.352 | pass |" in text
    assert "| `edpal_tgmux2_1` | 30.0 s | 30.0 s |" in text


def test_render_without_swing_or_pass_cells(tmp_path, monkeypatch):
    # a library of gate-input cells states no swing and has no bench or rings, so needs no margins or chains either
    names = ("edpal_inv_1", "edpal_tapvpwrvgnd_1")
    monkeypatch.setattr(config, "library_cells", lambda: list(names))
    figures = {name: data for name, data in cells().items() if name in names}
    text = report.render(write_build(tmp_path, {corner: figures for corner in CORNERS}, margins=None, ratio=None,
                                     extracted=None, sizing=None, confirmed=None, chain=None, steps=None))
    assert "## Stated swing" not in text and "## Through-arcs" not in text
    assert "## Chain bench" not in text and "## Modelling steps" not in text
    assert "## Pass multiplexer ratio" not in text and "## Pass multiplexer sizing" not in text
    assert "| `edpal_inv_1` | 5.0 s | 5.0 s |" in text


# sections that the cell description calls for

@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("cell, section", [("edpal_gdif1_1", "swing"), ("edpal_gdif1_1", "bench"),
                                           ("edpal_tgmux2_1", "bench"), ("edpal_npmux2_1", "swing")])
def test_missing_section(tmp_path, corner, cell, section):
    write_build(tmp_path, without(corner, cell, section))
    message = f"edpal__{corner}.char.yaml: {cell} at {corner} has no {section} section"
    with pytest.raises(report.ReportError, match=message):
        report.render(tmp_path)


def test_every_output_with_levels_is_limited(tmp_path):
    text = report.render(write_build(tmp_path))
    assert ("every output that states levels (Y of `edpal_npmux2_1` within 2.0 ns and Y of `edpal_gdif1_1` within "
            "2.0 ns) is limited to the loads at which it reaches them within its settle time") in text
    assert "needs no load limit" not in text


def test_restored_output_with_levels_needs_its_swing(tmp_path):
    # npmux2_1's Y is restored, yet its stated levels call for a swing section as gdif1_1's weak Y does
    figures = cells()
    del figures["edpal_npmux2_1"]["swing"]
    write_build(tmp_path, {"tt_025C_1v80": figures})
    with pytest.raises(report.ReportError, match="edpal_npmux2_1 at tt_025C_1v80 has no swing section for Y"):
        report.render(tmp_path)


@pytest.mark.parametrize("stated", [True, False], ids=["stated", "not stated"])
def test_swing_follows_the_stated_levels(tmp_path, monkeypatch, stated):
    # drop the stated levels of npmux2_1's Y, so its swing section is no longer due
    described = config.cell
    levels = {vdd: ratio.stated_levels(vdd) for vdd in set(SUPPLIES.values())}

    def npmux(name, *args):
        cell = described(name, *args)
        if name == "edpal_npmux2_1" and not stated:
            cell.levels = {}
        return cell

    monkeypatch.setattr(config, "cell", npmux)
    # keep the levels against which the ratio summaries were judged
    monkeypatch.setattr(ratio, "stated_levels", lambda vdd: levels[vdd])
    figures = cells()
    del figures["edpal_npmux2_1"]["swing"]
    write_build(tmp_path, {corner: figures for corner in CORNERS})
    if stated:
        with pytest.raises(report.ReportError, match="edpal_npmux2_1 at tt_025C_1v80 has no swing section for Y"):
            report.render(tmp_path)
    else:
        text = report.render(tmp_path)
        assert "every output that states levels (Y of `edpal_gdif1_1` within 2.0 ns) is limited" in text


@pytest.mark.parametrize("outputs", [{}, {"X": swing()["Y"]}], ids=["empty", "other output"])
def test_swing_without_the_stated_output(tmp_path, outputs):
    figures = cells()
    figures["edpal_gdif1_1"]["swing"] = outputs
    write_build(tmp_path, {"ss_100C_1v60": figures})
    with pytest.raises(report.ReportError, match="edpal_gdif1_1 at ss_100C_1v60 has no swing section for Y"):
        report.render(tmp_path)


@pytest.mark.parametrize("key", report.BENCH_KEYS)
def test_bench_without_a_figure(tmp_path, key):
    figures = cells()
    del figures["edpal_tgmux2_1"]["bench"][key]
    write_build(tmp_path, {"tt_025C_1v80": figures})
    with pytest.raises(report.ReportError, match=f"bench section of edpal_tgmux2_1 at tt_025C_1v80 has no {key}"):
        report.render(tmp_path)


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("cell", ["edpal_inv_1", "edpal_tgmux2_1"])
def test_library_cell_absent(tmp_path, corner, cell):
    figures = cells()
    del figures[cell]
    write_build(tmp_path, {corner: figures})
    with pytest.raises(report.ReportError, match=f"no figures of {cell} at {corner}; run make lib for every cell"):
        report.render(tmp_path)


def test_pass_slew_point_absent(tmp_path):
    figures = cells()
    figures["edpal_tgmux2_1"]["bench"]["pass_slews"].append({"edge": "rise", "load_fF": 4.0, "driver_slew_ps": 80.0,
                                                             "pass_slew_ps": 95.0})
    write_build(tmp_path, {"tt_025C_1v80": figures})
    with pytest.raises(report.ReportError, match="edpal_tgmux2_1 at tt_025C_1v80: no pass-input slew of the rise edge "
                                                 "at 20.0 ps and 4.0 fF"):
        report.render(tmp_path)


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_pass_slew_edge_absent(tmp_path, edge):
    figures = cells()
    rows = figures["edpal_tgmux2_1"]["bench"]["pass_slews"]
    rows[:] = [row for row in rows if row["edge"] != edge]
    write_build(tmp_path, {"tt_025C_1v80": figures})
    with pytest.raises(report.ReportError, match=f"no pass-input slew of the {edge} edge at 20.0 ps and 0.5 fF"):
        report.render(tmp_path)


@pytest.mark.parametrize("edge, message", [
    (None, "pass-input slew row without a rise or fall edge"),
    ("up", "pass-input slew row without a rise or fall edge"),
    ("rise", "two pass-input slews of the rise edge at 20.0 ps and 0.5 fF"),
])
def test_pass_slew_edge_garbled_or_repeated(tmp_path, edge, message):
    figures = cells()
    row = {"load_fF": 0.5, "driver_slew_ps": 20.0, "pass_slew_ps": 40.0}
    if edge is not None:
        row["edge"] = edge
    figures["edpal_tgmux2_1"]["bench"]["pass_slews"].append(row)
    write_build(tmp_path, {"tt_025C_1v80": figures})
    with pytest.raises(report.ReportError, match=message):
        report.render(tmp_path)


@pytest.mark.parametrize("key", ["rise_full_fF", "load_limit_fF", "lowest_high_V", "low_at_settle_V",
                                 "high_at_settle_V", "error_pct"])
def test_row_without_a_key(tmp_path, capsys, key):
    figures = cells()
    if key == "rise_full_fF":
        figures["edpal_inv_1"]["pins"]["A"] = {name: value for name, value in CAP.items() if name != key}
    elif key in swing()["Y"]:
        del figures["edpal_gdif1_1"]["swing"]["Y"][key]
    else:
        del figures["edpal_tgmux2_1"]["bench"]["paths"][-1][key]
    write_build(tmp_path, {"tt_025C_1v80": figures})
    out = tmp_path / "characterisation.md"
    assert report.main(["--build", str(tmp_path), "--out", str(out)]) == 1
    error = capsys.readouterr().err
    assert f"row has no {key}" in error and "make ratio" in error
    assert not out.exists()


def test_cell_without_figures(tmp_path):
    figures = cells()
    figures["edpal_inv_1"] = None
    write_build(tmp_path, {"tt_025C_1v80": figures})
    with pytest.raises(report.ReportError, match="edpal_inv_1 at tt_025C_1v80 has no figures"):
        report.render(tmp_path)


def test_cell_without_description(tmp_path):
    figures = cells()
    figures["edpal_absent_1"] = {"seconds": 1.0, "pins": {}}
    write_build(tmp_path, {"tt_025C_1v80": figures})
    with pytest.raises(config.ConfigError, match="edpal_absent_1/cell.yaml: no cell description"):
        report.render(tmp_path)


# bench limits and worst errors

@pytest.mark.parametrize("errors", [(3.0, -5.0), (-5.0, 3.0), (5.0, -3.0)], ids=["-5 last", "-5 first", "+5 first"])
def test_worst_error_by_magnitude(tmp_path, errors):
    figures = cells()
    figures["edpal_tgmux2_1"]["bench"] = bench("X", errors=errors)
    write_build(tmp_path, {"tt_025C_1v80": figures})
    worst = max(errors, key=abs)
    assert f"| `edpal_tgmux2_1` | tt_025C_1v80 | X | 2.0 | {worst}% | -12.0% at 4.0 fF |" in report.render(tmp_path)


@pytest.mark.parametrize("limit, row", [
    (None, "| none | no load passes | 1.0% at 1.0 fF |"),
    (1.0, "| 1.0 | 1.0% | -5.0% at 2.0 fF |"),
    (4.0, "| 4.0 | -12.0% | none beyond |"),
], ids=["no load passes", "smallest load", "largest load"])
def test_bench_limit_against_the_next_load(tmp_path, limit, row):
    figures = cells()
    figures["edpal_tgmux2_1"]["bench"] = bench("X", limit=limit)
    write_build(tmp_path, {"tt_025C_1v80": figures})
    assert f"| `edpal_tgmux2_1` | tt_025C_1v80 | X {row}" in report.render(tmp_path)


# missing or garbled files

def test_missing_summary(tmp_path):
    write_build(tmp_path)
    (tmp_path / "lib" / "edpal__ss_100C_1v60.char.yaml").unlink()
    with pytest.raises(report.ReportError, match="edpal__ss_100C_1v60.char.yaml: no characterisation summary"):
        report.render(tmp_path)


@pytest.mark.parametrize("text, message", [
    ("corner: tt_025C_1v80\ncells: {edpal_inv_1: [\n", "unreadable YAML"),
    ("- corner\n- cells\n", "not a summary of tt_025C_1v80"),
    ("", "not a summary of tt_025C_1v80"),
    ("corner: ss_100C_1v60\ncells: {}\n", "not a summary of tt_025C_1v80"),
    ("corner: tt_025C_1v80\ncells: []\n", "not a summary of tt_025C_1v80"),
], ids=["garbled", "list", "empty", "other corner", "cells not a mapping"])
def test_garbled_summary(tmp_path, text, message):
    write_build(tmp_path)
    (tmp_path / "lib" / "edpal__tt_025C_1v80.char.yaml").write_text(text)
    with pytest.raises(report.ReportError, match=f"edpal__tt_025C_1v80.char.yaml: {message}"):
        report.render(tmp_path)


def test_missing_margins(tmp_path):
    write_build(tmp_path, margins=None)
    with pytest.raises(report.ReportError, match="margins.yaml: no receiver margins; run make margin"):
        report.render(tmp_path)


@pytest.mark.parametrize("text, message", [
    ("corners: {tt_025C_1v80: [\n", "unreadable YAML"),
    ("- corners\n", "not a margin summary"),
    ("netlist: schematic\nsettle_ns: 2\nlimit_V: 0.1\nstated_highest_low_V: 0.77\n", "no corners"),
    ("corners: {}\n", "no settle_ns, limit_V, stated_highest_low_V"),
    ("netlist: schematic\nsettle_ns: 2\nlimit_V: 0.1\nstated_highest_low_V: 0.77\ncorners: {}\n",
     "corners holds no corner rows"),
    ("netlist: schematic\nsettle_ns: 2\nlimit_V: 0.1\nstated_highest_low_V: 0.77\ncorners: {tt_025C_1v80: 0.5}\n",
     "corner tt_025C_1v80 has no figures"),
], ids=["garbled", "list", "no corners", "no figures", "no rows", "row not a mapping"])
def test_garbled_margins(tmp_path, text, message):
    write_build(tmp_path)
    (tmp_path / "margin" / "margins.yaml").write_text(text)
    with pytest.raises(report.ReportError, match=f"margins.yaml: {message}"):
        report.render(tmp_path)


# receiver margin on the extracted netlist

EXTRACTED_START = "The deck runs again with `edpal_rinv_1` read from the netlist"


def test_extracted_margin_rows(tmp_path):
    text = section(report.render(write_build(tmp_path)), "## Receiver margin", "## Receiver sizing")
    schematic, extracted = text[:text.index(EXTRACTED_START)], text[text.index(EXTRACTED_START):]
    print(extracted)
    assert "| tt_025C_1v80 | 0.689 | 0.873 | 0.103 | 1.225 | 0.352 | pass |" in schematic
    assert "| tt_025C_1v80 | 0.708 | 0.888 | 0.118 | 1.258 | 0.370 | pass |" in extracted
    assert "| ff_n40C_1v95 | 0.762 | 0.882 | 0.112 | 0.952 | 0.070 | miss high |" in extracted
    assert "| sf_025C_1v80 | 0.794 | 0.750 | -0.020 | 1.004 | 0.254 | miss low and stated low |" in extracted
    assert extracted.count("\n| ") == 1 + len(RATIO_CORNERS)
    assert "`edpal_gdif1_1` and `edpal_inv_1` stay on their schematics in that run." in extracted


def test_missing_extracted_margins(tmp_path):
    write_build(tmp_path, extracted_margins=None)
    with pytest.raises(report.ReportError, match="margin/extracted.yaml: no receiver margins; run make margin"):
        report.render(tmp_path)


@pytest.mark.parametrize("text, message", [
    ("corners: {tt_025C_1v80: [\n", "unreadable YAML"),
    ("- corners\n", "not a margin summary"),
    ("", "not a margin summary"),
    ("netlist: extracted\nsettle_ns: 2\nlimit_V: 0.1\nstated_highest_low_V: 0.77\n", "no corners"),
    ("settle_ns: 2\nlimit_V: 0.1\nstated_highest_low_V: 0.77\ncorners: {}\n", "no netlist"),
    ("netlist: extracted\nsettle_ns: 2\nlimit_V: 0.1\nstated_highest_low_V: 0.77\ncorners: {}\n",
     "corners holds no corner rows"),
    ("netlist: extracted\nsettle_ns: 2\nlimit_V: 0.1\nstated_highest_low_V: 0.77\ncorners: {tt_025C_1v80: 0.5}\n",
     "corner tt_025C_1v80 has no figures"),
], ids=["garbled", "list", "empty", "no corners", "no netlist", "no rows", "row not a mapping"])
def test_garbled_extracted_margins(tmp_path, text, message):
    write_build(tmp_path)
    (tmp_path / "margin" / "extracted.yaml").write_text(text)
    with pytest.raises(report.ReportError, match=f"extracted.yaml: {message}"):
        report.render(tmp_path)


@pytest.mark.parametrize("changes, message", [
    ({"extracted_margins": MARGINS}, "extracted.yaml: figures of the schematic receiver, expected the extracted"),
    ({"margins": MARGINS_EXTRACTED}, "margins.yaml: figures of the extracted receiver, expected the schematic"),
], ids=["schematic as extracted", "extracted as schematic"])
def test_margins_of_the_other_netlist_are_refused(tmp_path, changes, message):
    write_build(tmp_path, **changes)
    with pytest.raises(report.ReportError, match=message):
        report.render(tmp_path)


@pytest.mark.parametrize("corner, changes, recomputed", [
    ("tt_025C_1v80", {"low_margin_V": -0.05}, "miss low"),
    ("tt_025C_1v80", {"high_margin_V": -0.05}, "miss high"),
    ("fs_025C_1v80", {"weak_low_V": 0.78}, "miss stated low"),
    ("ss_100C_1v60", {"verdict": "miss high"}, "pass"),
    ("ff_n40C_1v95", {"verdict": "pass"}, "miss high"),
    ("ff_n40C_1v95", {"high_margin_V": 0.158}, "pass"),
    ("sf_025C_1v80", {"verdict": "miss low"}, "miss low and stated low"),
], ids=["pass beside a low margin of -0.05", "pass beside a high margin of -0.05", "pass above the stated low",
        "miss high beside passing margins", "pass beside a high margin of 0.07", "a miss of a passing high margin",
        "stated low left out"])
def test_extracted_margin_verdict_against_its_figures(tmp_path, corner, changes, recomputed):
    figures = margins_with(corner, MARGINS_EXTRACTED, **changes)
    written = figures["corners"][corner]["verdict"]
    print(f"extracted margins: {corner} with {changes} reads {written!r}, expected refused as {recomputed!r}")
    write_build(tmp_path, extracted_margins=figures)
    with pytest.raises(report.ReportError, match="extracted.yaml: " + refused_verdict(corner, written, recomputed)):
        report.render(tmp_path)


@pytest.mark.parametrize("side", ["low", "high"])
@pytest.mark.parametrize("value, word", [(0.099, "miss {side}"), (0.1, "pass"), (0.101, "pass")],
                         ids=["limit - 0.001", "limit", "limit + 0.001"])
def test_extracted_margin_just_past_the_limit(tmp_path, side, value, word):
    right = word.format(side=side)
    wrong = f"miss {side}" if right == "pass" else "pass"
    print(f"extracted margins: tt {side} margin {value} V against 0.1 V reads {right!r}, and {wrong!r} must be refused")
    figures = margins_with("tt_025C_1v80", MARGINS_EXTRACTED, **{f"{side}_margin_V": value, "verdict": right})
    write_build(tmp_path, extracted_margins=figures)
    text = section(report.render(tmp_path), EXTRACTED_START, "## Receiver sizing")
    assert re.search(rf"\| tt_025C_1v80 \|.* {re.escape(f'{value:.3f}')} \|(.*\|)? {right} \|$", text, re.MULTILINE)
    (tmp_path / "margin" / "extracted.yaml").write_text(yaml.safe_dump(
        margins_with("tt_025C_1v80", MARGINS_EXTRACTED, **{f"{side}_margin_V": value, "verdict": wrong})))
    with pytest.raises(report.ReportError, match=refused_verdict("tt_025C_1v80", wrong, right)):
        report.render(tmp_path)


@pytest.mark.parametrize("weak_low, word", [(0.769, "pass"), (0.77, "pass"), (0.771, "miss stated low")],
                         ids=["stated - 0.001", "stated", "stated + 0.001"])
def test_extracted_margin_just_past_the_stated_low(tmp_path, weak_low, word):
    write_build(tmp_path, extracted_margins=margins_with("tt_025C_1v80", MARGINS_EXTRACTED, weak_low_V=weak_low,
                                                         verdict=word))
    text = section(report.render(tmp_path), EXTRACTED_START, "## Receiver sizing")
    assert re.search(rf"^\| tt_025C_1v80 \| {weak_low:.3f} \|.*\| {word} \|$", text, re.MULTILINE)


@pytest.mark.parametrize("level", [0.769, 0.771], ids=["low under", "low over"])
def test_extracted_stated_low_other_than_the_configuration(tmp_path, level):
    write_build(tmp_path, extracted_margins=dict(MARGINS_EXTRACTED, stated_highest_low_V=level))
    message = (f"extracted.yaml: stated_highest_low_V is {level:g} V, but the configuration states 0.77 V; "
               "run make margin again")
    with pytest.raises(report.ReportError, match=re.escape(message)):
        report.render(tmp_path)


@pytest.mark.parametrize("key, value, schematic", [
    ("settle_ns", 1.999, 2), ("settle_ns", 2.001, 2), ("limit_V", 0.099, 0.1), ("limit_V", 0.101, 0.1),
], ids=["settle under", "settle over", "limit under", "limit over"])
def test_extracted_margins_run_otherwise_are_refused(tmp_path, key, value, schematic):
    # verdicts at another limit are written as that limit gives them, so only the mismatch can refuse the file
    figures = copy.deepcopy(MARGINS_EXTRACTED)
    figures[key] = value
    for name, row in figures["corners"].items():
        result = margin.Margins(name, row["weak_low_V"], row["switching_point_V"], row["rising_level_V"], None,
                                row["low_margin_V"], row["high_margin_V"], STATED_LOW)
        row["verdict"] = margin.verdict(result, figures["limit_V"])
    write_build(tmp_path, extracted_margins=figures)
    message = (f"extracted.yaml: {key} is {value:g}, but the schematic figures give {schematic:g}; "
               "run make margin again")
    with pytest.raises(report.ReportError, match=re.escape(message)):
        report.render(tmp_path)


@pytest.mark.parametrize("offset, refused", [(0.000001, False), (0.000002, True), (-0.000002, True)],
                         ids=["1 uV", "2 uV", "-2 uV"])
@pytest.mark.parametrize("key", ["low_margin_V", "high_margin_V"])
def test_extracted_margin_whose_margin_is_not_its_levels(tmp_path, key, offset, refused):
    figures = margins_with("tt_025C_1v80", MARGINS_EXTRACTED)
    row = figures["corners"]["tt_025C_1v80"]
    row[key] = round(row[key] + offset, 6)
    write_build(tmp_path, extracted_margins=figures)
    if not refused:
        report.render(tmp_path)
        return
    with pytest.raises(report.ReportError, match=f"extracted.yaml: corner tt_025C_1v80 gives {key}"):
        report.render(tmp_path)


@pytest.mark.parametrize("absent", RATIO_CORNERS)
def test_extracted_margins_without_a_corner(tmp_path, absent):
    kept = [name for name in RATIO_CORNERS if name != absent]
    write_build(tmp_path, extracted_margins=corners_of(MARGINS_EXTRACTED, kept))
    message = (f"margin/extracted.yaml: corners {', '.join(kept)}, but the deck runs {', '.join(RATIO_CORNERS)}; "
               "run make margin again")
    with pytest.raises(report.ReportError, match=re.escape(message)):
        report.render(tmp_path)


def test_extracted_margins_with_an_unknown_or_repeated_corner(tmp_path):
    write_build(tmp_path, extracted_margins=corners_of(MARGINS_EXTRACTED, RATIO_CORNERS, "nokit_corner"))
    with pytest.raises(report.ReportError, match="extracted.yaml: corners .*nokit_corner, but the deck runs"):
        report.render(tmp_path)
    text = (CASES / "margins_repeated_corner.yaml").read_text().replace("netlist: schematic", "netlist: extracted")
    (tmp_path / "margin" / "extracted.yaml").write_text(text)
    with pytest.raises(report.ReportError, match=r"extracted.yaml: unreadable YAML \(repeated key tt_025C_1v80 on line 42\)"):
        report.render(tmp_path)


@pytest.mark.parametrize("key, value", [("weak_low_V", "0.7x"), ("switching_point_V", None),
                                        ("high_margin_V", float("nan")), ("verdict", 0)])
def test_garbled_extracted_figure(tmp_path, key, value):
    figures = copy.deepcopy(MARGINS_EXTRACTED)
    figures["corners"]["ss_100C_1v60"][key] = value
    write_build(tmp_path, extracted_margins=figures)
    with pytest.raises(report.ReportError, match=r"extracted.yaml: .*(of )?corner ss_100C_1v60 is .*, not a (number|word)"):
        report.render(tmp_path)


def test_extracted_summary_from_the_writer(tmp_path):
    # margins either side of the limit by a few tenths of a millivolt, as the writer gives them for the extracted cell
    results = [_margins("tt_025C_1v80", 0.8696, 1.225), _margins("ss_100C_1v60", 0.8704, 1.225),
               _margins("ff_n40C_1v95", 0.88, 0.9804), _margins("sf_025C_1v80", 0.88, 0.9796),
               _margins("fs_025C_1v80", 1.0, 1.3, weak_low=0.7704)]
    write_build(tmp_path, extracted_margins=None)
    path = tmp_path / "margin" / "extracted.yaml"
    margin.write_summary(results, path, netlist=ROOT / "build" / "extracted" / "edpal_rinv_1.spice")
    print(path.read_text())
    assert path.read_text().splitlines()[1] == "netlist: extracted"
    text = section(report.render(tmp_path), EXTRACTED_START, "## Receiver sizing")
    assert "| tt_025C_1v80 | 0.700 | 0.870 | 0.100 | 1.225 | 0.355 | miss low |" in text
    assert "| ss_100C_1v60 | 0.700 | 0.870 | 0.100 | 1.225 | 0.355 | pass |" in text
    assert "| sf_025C_1v80 | 0.700 | 0.880 | 0.110 | 0.980 | 0.100 | miss high |" in text
    assert "| fs_025C_1v80 | 0.770 | 1.000 | 0.230 | 1.300 | 0.300 | miss stated low |" in text


def test_main_fails_on_garbled_extracted_margins(tmp_path, capsys):
    build = write_build(tmp_path / "build", extracted_margins=margins_with("tt_025C_1v80", MARGINS_EXTRACTED,
                                                                           high_margin_V=-0.05))
    out = tmp_path / "characterisation.md"
    assert report.main(["--build", str(build), "--out", str(out)]) == 1
    assert "extracted.yaml: corner tt_025C_1v80 reads 'pass', but its figures give 'miss high'" in capsys.readouterr().err
    assert not out.exists()


# pass multiplexer ratio

def test_ratio_rows(tmp_path):
    text = report.render(write_build(tmp_path))
    section = text[text.index("## Pass multiplexer ratio"):text.index("## Pass multiplexer sizing")]
    schematic = section[section.index("On the schematic:"):section.index("On the extracted netlist:")]
    extracted = section[section.index("On the extracted netlist:"):]
    assert "| tt_025C_1v80 | 1.089 | 0.721 | 0.368 | 0.183 | 0.538 | 25 | 0.000 | 1.800 | pass |" in schematic
    assert "| ff_n40C_1v95 | 1.246 | 0.740 | 0.506 | 0.160 | 0.580 | 25 | 0.000 | 1.950 | pass |" in schematic
    assert "| fs_025C_1v80 | 0.969 | 0.823 | 0.146 | 0.259 | 0.564 | 25 | 0.000 | 1.800 | miss stated N high |" in schematic
    assert ("| fs_025C_1v80 | 0.917 | 0.818 | 0.099 | 0.270 | 0.548 | 25 | 0.000 | 1.800 | "
            "miss high and stated N high |") in extracted
    assert "2 ns after the pass input's edge" in section and "at least 0.1 V at every corner" in section
    assert "are judged at every corner." in section


def test_ratio_corners_in_any_order(tmp_path):
    figures = dict(RATIO, corners=dict(reversed(RATIO["corners"].items())))
    text = report.render(write_build(tmp_path, ratio=figures))
    section = text[text.index("## Pass multiplexer ratio"):text.index("On the extracted netlist:")]
    assert section.index("\n| fs_025C_1v80 |") < section.index("\n| ss_100C_1v60 |") < section.index("\n| tt_025C_1v80 |")


def test_pass_inputs_from_the_configuration(tmp_path):
    text = report.render(write_build(tmp_path))
    assert ("A pass input (A0 and A1 of `edpal_tgmux2_1`, A0 and A1 of `edpal_npmux2_1`, and B of `edpal_gdif1_1`) "
            "drives diffusion") in text


@pytest.mark.parametrize("name", ["ratio", "extracted"])
def test_missing_ratio(tmp_path, name):
    write_build(tmp_path, **{name: None})
    with pytest.raises(report.ReportError, match=f"{name}.yaml: no ratio figures of edpal_npmux2_1; run make ratio"):
        report.render(tmp_path)


def test_ratio_of_the_other_netlist_is_refused(tmp_path):
    write_build(tmp_path, extracted=RATIO)
    with pytest.raises(report.ReportError, match="extracted.yaml: figures of the schematic netlist, expected the extracted"):
        report.render(tmp_path)


def without_row_key(key):
    figures = yaml.safe_load(yaml.safe_dump(RATIO))
    del figures["corners"]["ss_100C_1v60"][key]
    return yaml.safe_dump(figures)


@pytest.mark.parametrize("text, message", [
    ("corners: {tt_025C_1v80: [\n", "unreadable YAML"),
    ("- corners\n", "not a ratio summary"),
    ("", "not a ratio summary"),
    ("netlist: schematic\nsettle_ns: 2\nlimit_V: 0.1\n", "no corners"),
    ("corners: {}\n", "no netlist, settle_ns, limit_V"),
    ("netlist: schematic\nsettle_ns: 2\nlimit_V: 0.1\ncorners: {}\n", "corners holds no corner rows"),
    ("netlist: schematic\nsettle_ns: 2\nlimit_V: 0.1\ncorners: [tt_025C_1v80]\n", "corners holds no corner rows"),
    ("netlist: schematic\nsettle_ns: 2\nlimit_V: 0.1\ncorners: {tt_025C_1v80: 0.5}\n",
     "corner tt_025C_1v80 has no figures"),
    (without_row_key("low_margin_V"), "corner ss_100C_1v60 has no low_margin_V"),
    (without_row_key("y_load_fF"), "corner ss_100C_1v60 has no y_load_fF"),
    (without_row_key("stated_inner_high_V"), "corner ss_100C_1v60 has no stated_inner_high_V"),
], ids=["garbled", "list", "empty", "no corners", "no figures", "no rows", "rows in a list", "row not a mapping",
        "no low margin", "no load", "no stated N high"])
def test_garbled_ratio(tmp_path, text, message):
    write_build(tmp_path)
    (tmp_path / "ratio" / "ratio.yaml").write_text(text)
    with pytest.raises(report.ReportError, match=f"ratio.yaml: {message}"):
        report.render(tmp_path)


def test_main_fails_on_a_garbled_ratio(tmp_path, capsys):
    build = write_build(tmp_path / "build")
    (build / "ratio" / "ratio.yaml").write_text(without_row_key("low_margin_V"))
    out = tmp_path / "characterisation.md"
    assert report.main(["--build", str(build), "--out", str(out)]) == 1
    assert "corner ss_100C_1v60 has no low_margin_V" in capsys.readouterr().err
    assert not out.exists()


# verdicts judged again from the written figures

def margins_with(corner, base=MARGINS, **changes):
    """Margin figures with one corner changed, a changed margin moving the level that sets it"""
    figures = copy.deepcopy(base)
    row = figures["corners"][corner]
    row.update(changes)
    if "low_margin_V" in changes:
        row["switching_point_V"] = round(STATED_LOW + row["low_margin_V"], 6)
    row["rising_level_V"] = round(row["switching_point_V"] + row["high_margin_V"], 6)
    return figures


def ratio_with(corner, netlist="schematic", **changes):
    """Ratio figures with one corner changed, a changed margin moving the switching point or the pulled low"""
    figures = copy.deepcopy(RATIO if netlist == "schematic" else RATIO_EXTRACTED)
    row = figures["corners"][corner]
    row.update(changes)
    if "high_margin_V" in changes:
        row["switching_point_V"] = round(row["inner_high_V"] - row["high_margin_V"], 6)
    else:
        row["high_margin_V"] = round(row["inner_high_V"] - row["switching_point_V"], 6)
    row["pulled_low_V"] = round(row["switching_point_V"] - row["low_margin_V"], 6)
    return figures


def refused_verdict(corner, written, recomputed):
    return re.escape(f"corner {corner} reads {written!r}, but its figures give {recomputed!r}")


def section(text, start, end):
    return text[text.index(start):text.index(end)]


def test_margin_verdicts_of_every_corner(tmp_path):
    text = section(report.render(write_build(tmp_path)), "## Receiver margin", "## Pass multiplexer ratio")
    assert "| tt_025C_1v80 | 0.689 | 0.873 | 0.103 | 1.225 | 0.352 | pass |" in text
    assert "| ff_n40C_1v95 | 0.751 | 0.855 | 0.085 | 0.853 | -0.002 | miss low and high |" in text
    assert "| sf_025C_1v80 | 0.775 | 0.721 | -0.049 | 0.934 | 0.213 | miss low and stated low |" in text


@pytest.mark.parametrize("corner, changes, recomputed", [
    ("tt_025C_1v80", {"low_margin_V": -0.05}, "miss low"),
    ("tt_025C_1v80", {"high_margin_V": -0.05}, "miss high"),
    ("fs_025C_1v80", {"weak_low_V": 0.78}, "miss stated low"),
    ("ss_100C_1v60", {"verdict": "miss high"}, "pass"),
    ("ss_100C_1v60", {"verdict": "miss low"}, "pass"),
    ("ff_n40C_1v95", {"verdict": "miss high"}, "miss low and high"),
    ("ff_n40C_1v95", {"high_margin_V": 0.158}, "miss low"),
    ("sf_025C_1v80", {"verdict": "miss low"}, "miss low and stated low"),
], ids=["pass beside a low margin of -0.05", "pass beside a high margin of -0.05", "pass above the stated low",
        "miss high beside passing margins", "miss low beside passing margins", "one miss of two",
        "a miss of a passing high margin", "stated low left out"])
def test_margin_verdict_against_its_figures(tmp_path, corner, changes, recomputed):
    figures = margins_with(corner, **changes)
    written = figures["corners"][corner]["verdict"]
    print(f"margins: {corner} with {changes} reads {written!r}, expected refused as {recomputed!r}")
    write_build(tmp_path, margins=figures)
    with pytest.raises(report.ReportError, match="margins.yaml: " + refused_verdict(corner, written, recomputed)):
        report.render(tmp_path)


@pytest.mark.parametrize("netlist", ["schematic", "extracted"])
@pytest.mark.parametrize("corner, changes, recomputed", [
    ("tt_025C_1v80", {"high_margin_V": -0.05}, "miss high"),
    ("tt_025C_1v80", {"low_margin_V": -0.05}, "miss low"),
    ("ss_100C_1v60", {"verdict": "miss high"}, "pass"),
    ("ss_100C_1v60", {"verdict": "miss low"}, "pass"),
    ("sf_025C_1v80", {"inner_high_V": 0.999}, "miss stated N high"),
    ("sf_025C_1v80", {"y_low_V": 0.051}, "miss stated Y low"),
    ("ff_n40C_1v95", {"y_high_V": 1.899}, "miss stated Y high"),
    ("fs_025C_1v80", {"inner_high_V": 1.0, "high_margin_V": 0.182, "verdict": "miss stated N high"}, "pass"),
], ids=["pass beside a high margin of -0.05", "pass beside a low margin of -0.05", "miss high beside passing margins",
        "miss low beside passing margins", "pass below the stated N high", "pass above the stated Y low",
        "pass below the stated Y high", "miss of a stated N high that is reached"])
def test_ratio_verdict_against_its_figures(tmp_path, netlist, corner, changes, recomputed):
    figures = ratio_with(corner, netlist, **changes)
    written = figures["corners"][corner]["verdict"]
    print(f"ratio: {netlist} {corner} with {changes} reads {written!r}, expected refused as {recomputed!r}")
    write_build(tmp_path, **{"ratio" if netlist == "schematic" else "extracted": figures})
    name = "ratio.yaml" if netlist == "schematic" else "extracted.yaml"
    with pytest.raises(report.ReportError, match=f"{name}: " + refused_verdict(corner, written, recomputed)):
        report.render(tmp_path)


def test_reviewed_fs_row_is_refused(tmp_path):
    # an fs row once read miss high beside a high margin of 0.158 V
    row = ratio_row("fs_025C_1v80", 0.976, 0.818, 0.267, "miss high")
    write_build(tmp_path, extracted=dict(RATIO_EXTRACTED, corners=dict(RATIO_EXTRACTED["corners"], fs_025C_1v80=row)))
    with pytest.raises(report.ReportError,
                       match=refused_verdict("fs_025C_1v80", "miss high", "miss stated N high")):
        report.render(tmp_path)


@pytest.mark.parametrize("side", ["low", "high"])
@pytest.mark.parametrize("value, word", [(0.099, "miss {side}"), (0.1, "pass"), (0.101, "pass")],
                         ids=["limit - 0.001", "limit", "limit + 0.001"])
def test_margin_deck_just_past_the_limit(tmp_path, side, value, word):
    right = word.format(side=side)
    wrong = f"miss {side}" if right == "pass" else "pass"
    print(f"margins: tt {side} margin {value} V against 0.1 V reads {right!r}, and {wrong!r} must be refused")
    write_build(tmp_path, margins=margins_with("tt_025C_1v80", **{f"{side}_margin_V": value, "verdict": right}))
    text = section(report.render(tmp_path), "## Receiver margin", "## Pass multiplexer ratio")
    assert re.search(rf"\| tt_025C_1v80 \|.* {re.escape(f'{value:.3f}')} \|(.*\|)? {right} \|$", text, re.MULTILINE)
    (tmp_path / "margin" / "margins.yaml").write_text(
        yaml.safe_dump(margins_with("tt_025C_1v80", **{f"{side}_margin_V": value, "verdict": wrong})))
    with pytest.raises(report.ReportError, match=refused_verdict("tt_025C_1v80", wrong, right)):
        report.render(tmp_path)


@pytest.mark.parametrize("side", ["low", "high"])
@pytest.mark.parametrize("value, word", [(0.099, "miss {side}"), (0.1, "pass"), (0.101, "pass")],
                         ids=["limit - 0.001", "limit", "limit + 0.001"])
def test_ratio_deck_just_past_the_limit(tmp_path, side, value, word):
    right = word.format(side=side)
    wrong = f"miss {side}" if right == "pass" else "pass"
    print(f"ratio: tt {side} margin {value} V against 0.1 V reads {right!r}, and {wrong!r} must be refused")
    write_build(tmp_path, ratio=ratio_with("tt_025C_1v80", **{f"{side}_margin_V": value, "verdict": right}))
    text = section(report.render(tmp_path), "On the schematic:", "On the extracted netlist:")
    assert re.search(rf"\| tt_025C_1v80 \|.* {re.escape(f'{value:.3f}')} \|(.*\|)? {right} \|$", text, re.MULTILINE)
    (tmp_path / "ratio" / "ratio.yaml").write_text(
        yaml.safe_dump(ratio_with("tt_025C_1v80", **{f"{side}_margin_V": value, "verdict": wrong})))
    with pytest.raises(report.ReportError, match=refused_verdict("tt_025C_1v80", wrong, right)):
        report.render(tmp_path)


@pytest.mark.parametrize("level, word", [(0.999, "miss stated N high"), (1.0, "pass"), (1.001, "pass")],
                         ids=["stated - 0.001", "stated", "stated + 0.001"])
def test_ratio_deck_just_past_the_stated_high(tmp_path, level, word):
    write_build(tmp_path, ratio=ratio_with("tt_025C_1v80", inner_high_V=level, verdict=word))
    assert f"| tt_025C_1v80 | {level:.3f} |" in report.render(tmp_path)


@pytest.mark.parametrize("weak_low, word", [(0.769, "pass"), (0.77, "pass"), (0.771, "miss stated low")],
                         ids=["stated - 0.001", "stated", "stated + 0.001"])
def test_margin_deck_just_past_the_stated_low(tmp_path, weak_low, word):
    write_build(tmp_path, margins=margins_with("tt_025C_1v80", weak_low_V=weak_low, verdict=word))
    assert f"| tt_025C_1v80 | {weak_low:.3f} |" in report.render(tmp_path)


@pytest.mark.parametrize("changes, bar, word", [
    ({"weak_low_V": 0.7700004}, 0.77, "pass"),
    ({"weak_low_V": 0.7700006}, 0.77, "miss stated low"),
    ({"weak_low_V": 0.7699996}, 0.77, "pass"),
    ({"weak_low_V": 0.7699994}, 0.77, "pass"),
    ({"low_margin_V": 0.1000004}, 0.1, "pass"),
    ({"low_margin_V": 0.1000006}, 0.1, "pass"),
    ({"low_margin_V": 0.0999996}, 0.1, "pass"),
    ({"low_margin_V": 0.0999994}, 0.1, "miss low"),
    ({"high_margin_V": 0.1000004}, 0.1, "pass"),
    ({"high_margin_V": 0.1000006}, 0.1, "pass"),
    ({"high_margin_V": 0.0999996}, 0.1, "pass"),
    ({"high_margin_V": 0.0999994}, 0.1, "miss high"),
], ids=[f"{name} {sign} {step} uV" for name in ("weak low", "low margin", "high margin")
        for sign, step in (("+", 0.4), ("+", 0.6), ("-", 0.4), ("-", 0.6))])
def test_margin_summary_within_a_microvolt(tmp_path, changes, bar, word):
    (value,) = changes.values()
    assert abs(abs(value - bar) - 0.5e-6) > 0.05e-6
    wrong = "pass" if word != "pass" else "miss " + {"weak_low_V": "stated low", "low_margin_V": "low",
                                                     "high_margin_V": "high"}[next(iter(changes))]
    print(f"margins: tt with {changes} against {bar} V reads {word!r}, and {wrong!r} must be refused")
    write_build(tmp_path, margins=margins_with("tt_025C_1v80", **changes, verdict=word))
    text = section(report.render(tmp_path), "## Receiver margin", "The kit's sf section")
    assert re.search(rf"^\| tt_025C_1v80 \|.*\| {word} \|$", text, re.MULTILINE)
    (tmp_path / "margin" / "margins.yaml").write_text(
        yaml.safe_dump(margins_with("tt_025C_1v80", **changes, verdict=wrong)))
    with pytest.raises(report.ReportError, match="margins.yaml: " + refused_verdict("tt_025C_1v80", wrong, word)):
        report.render(tmp_path)


@pytest.mark.parametrize("key, value, word", [
    ("inner_high_V", 1.0000004, "pass"), ("inner_high_V", 1.0000006, "pass"),
    ("inner_high_V", 0.9999996, "pass"), ("inner_high_V", 0.9999994, "miss stated N high"),
    ("y_low_V", 0.0500004, "pass"), ("y_low_V", 0.0500006, "miss stated Y low"),
    ("y_low_V", 0.0499996, "pass"), ("y_low_V", 0.0499994, "pass"),
    ("y_high_V", 1.7500004, "pass"), ("y_high_V", 1.7500006, "pass"),
    ("y_high_V", 1.7499996, "pass"), ("y_high_V", 1.7499994, "miss stated Y high"),
], ids=[f"{name} {sign} {step} uV" for name in ("N high", "Y low", "Y high")
        for sign, step in (("+", 0.4), ("+", 0.6), ("-", 0.4), ("-", 0.6))])
def test_ratio_summary_within_a_microvolt_of_a_stated_level(tmp_path, key, value, word):
    bar = {"inner_high_V": 1.0, "y_low_V": 0.05, "y_high_V": 1.75}[key]
    assert abs(abs(value - bar) - 0.5e-6) > 0.05e-6
    wrong = "pass" if word != "pass" else "miss stated " + {"inner_high_V": "N high", "y_low_V": "Y low",
                                                            "y_high_V": "Y high"}[key]
    print(f"ratio: tt {key} {value!r} V against {bar} V reads {word!r}, and {wrong!r} must be refused")
    write_build(tmp_path, ratio=ratio_with("tt_025C_1v80", **{key: value, "verdict": word}))
    text = section(report.render(tmp_path), "On the schematic:", "On the extracted netlist:")
    assert re.search(rf"^\| tt_025C_1v80 \|.*\| {word} \|$", text, re.MULTILINE)
    (tmp_path / "ratio" / "ratio.yaml").write_text(
        yaml.safe_dump(ratio_with("tt_025C_1v80", **{key: value, "verdict": wrong})))
    with pytest.raises(report.ReportError, match="ratio.yaml: " + refused_verdict("tt_025C_1v80", wrong, word)):
        report.render(tmp_path)


def test_verdicts_follow_the_limit_of_the_file(tmp_path):
    # at 0.08 V the low margin of ff passes, so its written miss low no longer holds
    write_build(tmp_path, margins=dict(MARGINS, limit_V=0.08))
    with pytest.raises(report.ReportError, match=refused_verdict("ff_n40C_1v95", "miss low and high", "miss high")):
        report.render(tmp_path)


@pytest.mark.parametrize("deck, key, level, configured", [
    ("margin", "stated_highest_low_V", 0.769, 0.77),
    ("margin", "stated_highest_low_V", 0.771, 0.77),
    ("ratio", "stated_inner_high_V", 0.999, 1.0),
    ("ratio", "stated_inner_high_V", 1.001, 1.0),
    ("ratio", "stated_y_low_V", 0.049, 0.05),
    ("ratio", "stated_y_high_V", 1.751, 1.75),
], ids=["low under", "low over", "N high under", "N high over", "Y low under", "Y high over"])
def test_stated_levels_other_than_the_configuration(tmp_path, deck, key, level, configured):
    if deck == "margin":
        write_build(tmp_path, margins=dict(MARGINS, **{key: level}))
        where = f"margins.yaml: {key}"
    else:
        write_build(tmp_path, ratio=ratio_with("tt_025C_1v80", **{key: level}))
        where = f"ratio.yaml: {key} of corner tt_025C_1v80"
    message = f"{where} is {level:g} V, but the configuration states {configured:g} V; run make {deck} again"
    with pytest.raises(report.ReportError, match=re.escape(message)):
        report.render(tmp_path)


# corners of the margin and ratio summaries

def corners_of(figures, names, extra=None):
    rows = {name: copy.deepcopy(figures["corners"][name]) for name in names}
    if extra:
        rows[extra] = copy.deepcopy(figures["corners"]["tt_025C_1v80"])
    return dict(figures, corners=rows)


@pytest.mark.parametrize("deck", ["margins", "ratio", "extracted"])
@pytest.mark.parametrize("absent", RATIO_CORNERS)
def test_missing_corner(tmp_path, deck, absent):
    figures = {"margins": MARGINS, "ratio": RATIO, "extracted": RATIO_EXTRACTED}[deck]
    kept = [name for name in RATIO_CORNERS if name != absent]
    write_build(tmp_path, **{deck: corners_of(figures, kept)})
    rerun = "margin" if deck == "margins" else "ratio"
    message = (f"{deck}.yaml: corners {', '.join(kept)}, but the deck runs {', '.join(RATIO_CORNERS)}; "
               f"run make {rerun} again")
    with pytest.raises(report.ReportError, match=re.escape(message)):
        report.render(tmp_path)


@pytest.mark.parametrize("deck", ["margins", "ratio"])
def test_unknown_corner(tmp_path, deck):
    figures = {"margins": MARGINS, "ratio": RATIO}[deck]
    write_build(tmp_path, **{deck: corners_of(figures, RATIO_CORNERS, "nokit_corner")})
    with pytest.raises(report.ReportError, match=f"{deck}.yaml: corners .*nokit_corner, but the deck runs"):
        report.render(tmp_path)


@pytest.mark.parametrize("case, folder, name, corner, line", [
    ("margins_repeated_corner.yaml", "margin", "margins.yaml", "tt_025C_1v80", 42),
    ("ratio_repeated_corner.yaml", "ratio", "ratio.yaml", "fs_025C_1v80", 71),
    ("ratio_repeated_corner.yaml", "ratio", "extracted.yaml", "fs_025C_1v80", 71),
])
def test_repeated_corner(tmp_path, case, folder, name, corner, line):
    write_build(tmp_path)
    text = (CASES / case).read_text()
    if name == "extracted.yaml":
        text = text.replace("netlist: schematic", "netlist: extracted")
    (tmp_path / folder / name).write_text(text)
    with pytest.raises(report.ReportError,
                       match=f"{name}: unreadable YAML \\(repeated key {corner} on line {line}\\)"):
        report.render(tmp_path)


# missing or garbled figures of a corner

@pytest.mark.parametrize("deck, key", [("margins", key) for key in MARGINS["corners"]["tt_025C_1v80"]]
                         + [("ratio", key) for key in RATIO["corners"]["tt_025C_1v80"]])
def test_row_without_a_figure(tmp_path, deck, key):
    figures = copy.deepcopy({"margins": MARGINS, "ratio": RATIO}[deck])
    del figures["corners"]["ss_100C_1v60"][key]
    write_build(tmp_path, **{deck: figures})
    with pytest.raises(report.ReportError, match=f"{deck}.yaml: corner ss_100C_1v60 has no {key}$"):
        report.render(tmp_path)


@pytest.mark.parametrize("value", ["0.1x", None, float("nan"), float("inf"), True, [0.1]],
                         ids=["text", "empty", "nan", "inf", "true", "list"])
@pytest.mark.parametrize("deck, key", [
    ("margins", "weak_low_V"), ("margins", "switching_point_V"), ("margins", "high_margin_V"),
    ("ratio", "low_margin_V"), ("ratio", "pulled_low_V"), ("ratio", "y_load_fF"), ("ratio", "stated_y_high_V"),
])
def test_garbled_figure(tmp_path, deck, key, value):
    figures = copy.deepcopy({"margins": MARGINS, "ratio": RATIO}[deck])
    figures["corners"]["ss_100C_1v60"][key] = value
    write_build(tmp_path, **{deck: figures})
    with pytest.raises(report.ReportError, match=f"{deck}.yaml: {key} of corner ss_100C_1v60 is .*, not a number"):
        report.render(tmp_path)


@pytest.mark.parametrize("deck", ["margins", "ratio"])
@pytest.mark.parametrize("value", [None, 0, True], ids=["empty", "number", "true"])
def test_garbled_verdict(tmp_path, deck, value):
    figures = copy.deepcopy({"margins": MARGINS, "ratio": RATIO}[deck])
    figures["corners"]["ss_100C_1v60"]["verdict"] = value
    write_build(tmp_path, **{deck: figures})
    with pytest.raises(report.ReportError, match=f"{deck}.yaml: the verdict of corner ss_100C_1v60 is .*, not a word"):
        report.render(tmp_path)


@pytest.mark.parametrize("deck, key, value", [
    ("margins", "limit_V", "0.1 V"), ("margins", "stated_highest_low_V", "vdd - 0.1"), ("margins", "settle_ns", None),
    ("ratio", "limit_V", None), ("ratio", "settle_ns", "2 ns"),
])
def test_garbled_top_figure(tmp_path, deck, key, value):
    figures = dict({"margins": MARGINS, "ratio": RATIO}[deck], **{key: value})
    write_build(tmp_path, **{deck: figures})
    with pytest.raises(report.ReportError, match=f"{deck}.yaml: {key} is .*, not a number"):
        report.render(tmp_path)


def test_main_fails_on_a_contradicting_verdict(tmp_path, capsys):
    build = write_build(tmp_path / "build", margins=margins_with("tt_025C_1v80", high_margin_V=-0.05))
    out = tmp_path / "characterisation.md"
    assert report.main(["--build", str(build), "--out", str(out)]) == 1
    assert "corner tt_025C_1v80 reads 'pass', but its figures give 'miss high'" in capsys.readouterr().err
    assert not out.exists()


# summaries as the decks write them

@pytest.mark.parametrize("case, folder, start, end, rows", [
    ("margins.yaml", "margin", "## Receiver margin", "## Pass multiplexer ratio", [
        "| ss_100C_1v60 | 0.587 | 0.870 | 0.100 | 1.253 | 0.383 | miss low |",
        "| sf_025C_1v80 | 0.775 | 0.721 | -0.049 | 0.934 | 0.214 | miss low and stated low |"]),
    ("ratio.yaml", "ratio", "On the schematic:", "On the extracted netlist:", [
        "| ff_n40C_1v95 | 1.246 | 0.740 | 0.506 | 0.160 | 0.580 | 10 | 0.000 | 1.950 | pass |",
        "| fs_025C_1v80 | 0.969 | 0.823 | 0.146 | 0.259 | 0.564 | 10 | 0.000 | 1.800 | miss stated N high |"]),
])
def test_file_of_the_deck(tmp_path, case, folder, start, end, rows):
    # the decks write microvolts, and a low margin of 0.099612 V misses though it shows as 0.100
    write_build(tmp_path)
    shutil.copy(CASES / case, tmp_path / folder)
    text = section(report.render(tmp_path), start, end)
    for row in rows:
        assert row in text


def _margins(name, switching_point, rising_level, weak_low=0.7):
    low = margin.margin_low(margin.STATED_LOW, switching_point)
    return margin.Margins(name, weak_low, switching_point, rising_level, 1.5, low,
                          margin.margin_high(rising_level, switching_point), margin.STATED_LOW)


def _ratio(corner, inner_high, switching_point, pulled_low=0.2, y_high=None):
    _, stated = ratio.stated_levels(corner.vdd)
    return ratio.Ratio(corner.name, switching_point, {"A0": inner_high + 0.01, "A1": inner_high},
                       {"A0": pulled_low, "A1": pulled_low - 0.01}, 0.00012, y_high or corner.vdd - 0.0002, stated,
                       0.01)


def test_summaries_from_the_writers(tmp_path):
    # margins a few tenths of a millivolt either side of the limit, which three decimals would round to 0.100
    results = [_margins("tt_025C_1v80", 0.8696, 1.225), _margins("ss_100C_1v60", 0.8704, 1.225),
               _margins("ff_n40C_1v95", 0.88, 0.9804), _margins("sf_025C_1v80", 0.88, 0.9796),
               _margins("fs_025C_1v80", 1.0, 1.3, weak_low=0.7704)]
    write_build(tmp_path, margins=None, ratio=None)
    margin.write_summary(results, tmp_path / "margin" / "margins.yaml")
    corners = {corner.name: corner for corner in margin.CORNERS}
    outcomes = [_ratio(corners["tt_025C_1v80"], 1.0996, 1.0), _ratio(corners["ss_100C_1v60"], 0.9004, 0.8),
                _ratio(corners["ff_n40C_1v95"], 1.2, 0.7, pulled_low=0.6004),
                _ratio(corners["sf_025C_1v80"], 0.9996, 0.7), _ratio(corners["fs_025C_1v80"], 1.1, 0.7, y_high=1.7496)]
    ratio.write_summary(outcomes, tmp_path / "ratio" / "ratio.yaml")
    print((tmp_path / "ratio" / "ratio.yaml").read_text())

    text = report.render(tmp_path)
    margins = section(text, "## Receiver margin", "## Pass multiplexer ratio")
    for result in results:
        print(f"margins: {result.corner} written as {margin.verdict(result)!r}")
        assert f"| {result.corner} |" in margins and f"| {margin.verdict(result)} |" in margins
    assert "| tt_025C_1v80 | 0.700 | 0.870 | 0.100 | 1.225 | 0.355 | miss low |" in margins
    assert "| ss_100C_1v60 | 0.700 | 0.870 | 0.100 | 1.225 | 0.355 | pass |" in margins
    schematic = section(text, "On the schematic:", "On the extracted netlist:")
    words = {result.corner: ratio.verdict(result) for result in outcomes}
    print(f"ratio: written as {words}")
    assert words == {"tt_025C_1v80": "miss high", "ss_100C_1v60": "pass", "ff_n40C_1v95": "miss low",
                     "sf_025C_1v80": "miss stated N high", "fs_025C_1v80": "miss stated Y high"}
    for name, word in words.items():
        assert re.search(rf"\| {name} \|.*\| {word} \|", schematic)


# pass multiplexer sizing and the kit

def test_sizing_rows_and_chosen_point(tmp_path):
    text = report.render(write_build(tmp_path))
    section = text[text.index("## Pass multiplexer sizing"):text.index("## Delay against the kit")]
    assert "The chosen point is chosen point, which is the drawn cell." in section
    assert "| chosen point | 9 | 550.0 | 150.0 | 150.0 | 150.0 | 1 | 5.5 | 0.15 | 0.4 | yes | none |" in section
    assert "| thin point | 9 | 500.0 | 150.0 | 150.0 | 150.0 | 1 | 5.0 | 0.05 | 0.4 | no | stated N high at fs_025C_1v80 |" in section
    # holding points first, the least ratio leading, and the extracted points in the file's order
    schematic, extracted = section.split("On the extracted netlist, the chosen point")
    assert schematic.index("| chosen point |") < schematic.index("| slow point |") < schematic.index("| thin point |")
    assert extracted.index("| slow point |") < extracted.index("| chosen point |") < extracted.index("| thin point |")
    assert "100.0 ps and 100.0 ps at tt" in section
    assert "A0's Liberty capacitance is 2.2 fF at tt_025C_1v80 (before, 6.5927 fF) and 2.2 fF at ss_100C_1v60" in section


def test_speed_rows(tmp_path):
    text = report.render(write_build(tmp_path))
    section = text[text.index("## Delay against the kit"):text.index("## Run time")]
    assert "| `edpal_npmux2_1` | A0 to Y (A1=0, S=0) | tt_025C_1v80 | Y fall | 250.0 | 121.0 | 2.07 |" in section


def _sizing_without(key):
    figures = yaml.safe_load(yaml.safe_dump(SIZING))
    del figures["points"]["a"][key]
    return figures


@pytest.mark.parametrize("changes, message", [
    ({"sizing": None}, "sizing.yaml: no sizing sweep of edpal_npmux2_1; run make sizing"),
    ({"confirmed": None}, "extracted.yaml: no extracted sizing points"),
    ({"sizing": dict(SIZING, chosen="z")}, "the chosen point z is not among the points"),
    ({"sizing": dict(SIZING, points={})}, "points holds no points"),
    ({"sizing": _sizing_without("worst_ratio")}, "point a has no worst_ratio"),
    ({"sizing": _sizing_without("ss_100C_1v60 rise_ps")}, "point a has no ss_100C_1v60 rise_ps"),
    ({"sizing": dict(SIZING, kit_ps={"tt_025C_1v80 fall": 1.0})}, "kit_ps must hold"),
    ({"speed": None}, "speed.yaml: no delays against the kit; run make speed"),
    ({"speed": dict(SPEED, rows=[])}, "rows holds no rows"),
    ({"speed": dict(SPEED, rows=[{"cell": "edpal_npmux2_1"}])}, "row 1 has no arc"),
], ids=["no sweep", "no extracted points", "chosen absent", "no points", "no ratio", "no delay", "kit short",
        "no speed", "no speed rows", "speed row short"])
def test_garbled_sizing_or_speed(tmp_path, changes, message):
    write_build(tmp_path, **changes)
    with pytest.raises(report.ReportError, match=message):
        report.render(tmp_path)


def test_sizing_without_the_a0_capacitance(tmp_path):
    figures = cells()
    del figures["edpal_npmux2_1"]["pins"]["A0"]
    write_build(tmp_path, {"ss_100C_1v60": figures})
    with pytest.raises(report.ReportError, match="A0 capacitance of edpal_npmux2_1"):
        report.render(tmp_path)


# sizing points judged again from their corners and delays

def sizing_with(name, point=None, corner=None, **changes):
    """Sizing figures with one point replaced by point, then one key of it, or of one of its corners, changed"""
    figures = copy.deepcopy(SIZING)
    if point is not None:
        figures["points"][name] = copy.deepcopy(point)
    row = figures["points"][name]
    if corner:
        row = row["corners"][corner]
    for key, value in changes.items():
        if value is KeyError:
            del row[key]
        else:
            row[key] = value
    return figures


def _sizing_text(tmp_path, figures):
    write_build(tmp_path, sizing=figures)
    return section(report.render(tmp_path), "## Pass multiplexer sizing", "On the extracted netlist, the chosen")


def _sizing_refused(tmp_path, figures, message, deck="sizing"):
    write_build(tmp_path, **{deck: figures})
    name = "sizing.yaml" if deck == "sizing" else "extracted.yaml"
    with pytest.raises(report.ReportError, match=f"{name}: " + re.escape(message)):
        report.render(tmp_path)


@pytest.mark.parametrize("deck", ["sizing", "confirmed"])
@pytest.mark.parametrize("figures, message", [
    (sizing_with("b", sizing_point("chosen point", 5.5, highs={"ss_100C_1v60": 0.05}), "ss_100C_1v60",
                 verdict="pass"),
     "point b: corner ss_100C_1v60 reads 'pass', but its figures give 'miss high'"),
    (sizing_with("b", corner="ss_100C_1v60", verdict="miss low"),
     "point b: corner ss_100C_1v60 reads 'miss low', but its figures give 'pass'"),
    (sizing_with("b", sizing_point("chosen point", 5.5, highs={"ss_100C_1v60": 0.05}), holds=True),
     "point b reads holds yes, but least margins of 0.050000 V high and 0.400000 V low in 9 sites give no"),
    (sizing_with("b", holds=False),
     "point b reads holds no, but least margins of 0.150000 V high and 0.400000 V low in 9 sites give yes"),
    (sizing_with("b", sizing_point("chosen point", 5.5, sites=10), holds=True),
     "point b reads holds yes, but least margins of 0.150000 V high and 0.400000 V low in 10 sites give no"),
    (sizing_with("b", stated_missed=["stated N high at fs_025C_1v80"]),
     "point b lists stated_missed ['stated N high at fs_025C_1v80'], but its corners miss no stated level"),
    (sizing_with("c", stated_missed=[]), "point c lists stated_missed [], but its corners miss stated N high at "
                                         "fs_025C_1v80"),
    (sizing_with("b", over_kit_limit=0), "point b reads over_kit_limit 0, but its delays put 1 of them over 2 "
                                         "times the kit's"),
    (sizing_with("b", over_kit_limit=2), "point b reads over_kit_limit 2, but its delays put 1 of them over 2 "
                                         "times the kit's"),
    (sizing_with("b", worst_ratio=5.51), "point b reads worst_ratio 5.51, but its delays give 5.4968 to 5.5033"),
    (sizing_with("b", worst_ratio=5.49), "point b reads worst_ratio 5.49, but its delays give 5.4968 to 5.5033"),
], ids=["pass of a missed corner", "miss of a passing corner", "holds under the limit", "not holding, all met",
        "holds over the sites", "stated miss not given", "stated miss left out", "over counted short",
        "over counted long", "worst ratio high", "worst ratio low"])
def test_sizing_point_against_its_figures(tmp_path, deck, figures, message):
    print(f"sizing: {message}")
    _sizing_refused(tmp_path, figures, message, deck)


@pytest.mark.parametrize("absent", ["ss_100C_1v60", "fs_025C_1v80"])
def test_sizing_point_without_a_corner(tmp_path, absent):
    figures = sizing_with("b")
    del figures["points"]["b"]["corners"][absent]
    kept = [name for name in RATIO_CORNERS if name != absent]
    _sizing_refused(tmp_path, figures, f"point b: corners {', '.join(kept)}, but the deck runs "
                                       f"{', '.join(RATIO_CORNERS)}; run make sizing again")


@pytest.mark.parametrize("changes, corner, message", [
    ({"corners": KeyError}, None, "point b has no corners"),
    ({"least_low_V": KeyError}, None, "point b has no least_low_V"),
    ({"stated_missed": KeyError}, None, "point b has no stated_missed"),
    ({"y_high_V": KeyError}, "ss_100C_1v60", "point b: corner ss_100C_1v60 has no y_high_V"),
    ({"verdict": KeyError}, "ss_100C_1v60", "point b: corner ss_100C_1v60 has no verdict"),
    ({"corners": {}}, None, "point b: corners holds no corner rows"),
], ids=["corners", "least low", "stated misses", "Y high of a corner", "verdict of a corner", "no corner rows"])
def test_sizing_point_without_a_key(tmp_path, changes, corner, message):
    _sizing_refused(tmp_path, sizing_with("b", corner=corner, **changes), message)


@pytest.mark.parametrize("changes, corner, message", [
    ({"high_margin_V": "0.1x"}, "ss_100C_1v60", "point b: high_margin_V of corner ss_100C_1v60 is '0.1x', not a number"),
    ({"inner_high_V": None}, "fs_025C_1v80", "point b: inner_high_V of corner fs_025C_1v80 is None, not a number"),
    ({"verdict": 0}, "tt_025C_1v80", "point b: the verdict of corner tt_025C_1v80 is 0, not a word"),
    ({"least_high_V": "0.15 V"}, None, "point b: least_high_V is '0.15 V', not a number"),
    ({"least_low_V": float("nan")}, None, "point b: least_low_V is nan, not a number"),
    ({"ss_100C_1v60 rise_ps": None}, None, "point b: delay ss_100C_1v60 rise is None, not a number"),
    ({"worst_ratio": "5.5x"}, None, "point b: worst_ratio is '5.5x', not a number"),
    ({"over_kit_limit": True}, None, "point b reads over_kit_limit True, but its delays put 1 of them over"),
    ({"sites": "9"}, None, "point b: sites is '9', not a count"),
    ({"holds": "maybe"}, None, "point b: holds is 'maybe', not yes or no"),
    ({"stated_missed": "none"}, None, "point b lists stated_missed 'none', but its corners miss no stated level"),
], ids=["corner margin", "corner level", "corner verdict", "least high", "least low", "delay", "worst ratio",
        "over", "sites", "holds", "stated misses"])
def test_garbled_sizing_point(tmp_path, changes, corner, message):
    _sizing_refused(tmp_path, sizing_with("b", corner=corner, **changes), message)


def test_garbled_kit_delay_or_limit(tmp_path):
    figures = copy.deepcopy(SIZING)
    figures["kit_ps"]["ss_100C_1v60 fall"] = "100 ps"
    _sizing_refused(tmp_path, figures, "kit_ps ss_100C_1v60 fall is '100 ps', not a number")
    _sizing_refused(tmp_path / "limit", dict(SIZING, kit_limit=3),
                    "kit_limit is 3, but the sweep counts delays over 2 times the kit's; run make sizing again")


@pytest.mark.parametrize("offset, refused", [(0.000001, False), (0.000002, True), (-0.000002, True)],
                         ids=["1 uV", "2 uV", "-2 uV"])
@pytest.mark.parametrize("key, corner_key, least", [("least_high_V", "high_margin_V", 0.15),
                                                    ("least_low_V", "low_margin_V", 0.4)])
def test_sizing_least_margin_against_its_corners(tmp_path, key, corner_key, least, offset, refused):
    written = round(least + offset, 6)
    figures = sizing_with("b", **{key: written})
    if not refused:
        assert f"| chosen point | 9 | 550.0 |" in _sizing_text(tmp_path, figures)
        return
    _sizing_refused(tmp_path, figures, f"point b gives {key} {written:.6f} V, but the least {corner_key} of its "
                                       f"corners is {least:.6f} V")


@pytest.mark.parametrize("first, second", [(0.12, 0.14), (0.14, 0.12)], ids=["ss least", "fs least"])
@pytest.mark.parametrize("side", ["high", "low"])
def test_sizing_least_margin_of_the_corners_in_either_order(tmp_path, side, first, second):
    margins = {"ss_100C_1v60": first, "fs_025C_1v80": second}
    point = sizing_point("chosen point", 5.5, **{f"{side}s": margins})
    assert point[f"least_{side}_V"] == 0.12
    shown = "0.12 | 0.4" if side == "high" else "0.15 | 0.12"
    assert f"| chosen point | 9 | 550.0 | 150.0 | 150.0 | 150.0 | 1 | 5.5 | {shown} | yes | none |" in \
        _sizing_text(tmp_path, sizing_with("b", point))
    _sizing_refused(tmp_path / "greater", sizing_with("b", point, **{f"least_{side}_V": 0.14}),
                    f"point b gives least_{side}_V 0.140000 V, but the least {side}_margin_V of its corners is "
                    "0.120000 V")


@pytest.mark.parametrize("tt_fall, ss_rise", [(550.0, 600.0), (600.0, 550.0)], ids=["ss worst", "tt worst"])
def test_sizing_worst_ratio_of_the_delays_in_either_order(tmp_path, tt_fall, ss_rise):
    point = sizing_point("chosen point", 5.5)
    point.update({"tt_025C_1v80 fall_ps": tt_fall, "ss_100C_1v60 rise_ps": ss_rise, "over_kit_limit": 2,
                  "worst_ratio": 6.0})
    assert "| chosen point | 9 |" in _sizing_text(tmp_path, sizing_with("b", point))
    _sizing_refused(tmp_path / "lesser", sizing_with("b", point, worst_ratio=5.5),
                    "point b reads worst_ratio 5.5, but its delays give 5.9965 to 6.0035 times the kit's")
    _sizing_refused(tmp_path / "one over", sizing_with("b", point, over_kit_limit=1),
                    "point b reads over_kit_limit 1, but its delays put 2 of them over 2 times the kit's")


def test_sizing_summary_from_the_writer(tmp_path):
    # least margins a few tenths of a microvolt either side of the limit, and delays exactly at the kit bar
    corners = {corner.name: corner for corner in margin.CORNERS}
    kit = {("tt_025C_1v80", "fall"): 121.0, ("tt_025C_1v80", "rise"): 244.4, ("ss_100C_1v60", "fall"): 178.7,
           ("ss_100C_1v60", "rise"): 339.2}

    def outcome(point, high, short=False, slower=1.0):
        results = []
        for name, corner in corners.items():
            _, stated = ratio.stated_levels(corner.vdd)
            inner = stated.inner_high + (-0.02 if short and name == "fs_025C_1v80" else 0.05)
            results.append(_ratio(corner, inner, inner - (high if name == "ss_100C_1v60" else 0.2)))
        delays = {key: round(value * 2 * slower, 1) for key, value in kit.items()}
        return sizing.Outcome(point, delays, results, dict(kit))

    outcomes = [outcome(sizing.POINTS[0], 0.0999996, short=True), outcome(sizing.POINTS[1], 0.1000004),
                outcome(sizing.POINTS[2], 0.0999994, slower=1.1), outcome(sizing.POINTS[20], 0.15)]
    holds = [item.holds for item in outcomes]
    print(f"sizing: holds {holds}, least high {[item.least_high for item in outcomes]}")
    assert holds == [True, True, False, False]
    write_build(tmp_path, sizing=None, confirmed=None)
    for name in ("sizing.yaml", "extracted.yaml"):
        sizing.write_summary(outcomes, tmp_path / "sizing" / name, "test sweep", outcomes[1])
    print("\n".join((tmp_path / "sizing" / "sizing.yaml").read_text().splitlines()[:24]))

    text = section(report.render(tmp_path), "## Pass multiplexer sizing", "## Delay against the kit")
    rows = [f"| {sizing.POINTS[1].label} | 9 | 242.0 | 488.8 | 357.4 | 678.4 | 0 | 2.0 | 0.1 | 0.55 | yes | none |",
            f"| {sizing.POINTS[0].label} | 9 | 242.0 | 488.8 | 357.4 | 678.4 | 0 | 2.0 | 0.1 | 0.55 | yes | "
            "stated N high at fs_025C_1v80 |",
            f"| {sizing.POINTS[2].label} | 9 | 266.2 | 537.7 | 393.1 | 746.2 | 4 | 2.2 | 0.1 | 0.55 | no | none |",
            f"| {sizing.POINTS[20].label} | 10 | 242.0 | 488.8 | 357.4 | 678.4 | 0 | 2.0 | 0.15 | 0.5 | no | none |"]
    for row in rows:
        assert text.count(row) == 2


# chain bench and modelling steps

def chain_with(change):
    figures = copy.deepcopy(CHAINS)
    change(figures)
    return figures


def steps_with(change):
    figures = copy.deepcopy(STEPS)
    change(figures)
    return figures


def case_of(figures, ring, load, corner="tt_025C_1v80"):
    return next(row for row in figures["cases"] if (row["ring"], row["corner"], row["load_fF"]) == (ring, corner, load))


def limit_of(figures, output, corner="tt_025C_1v80"):
    return next(row for row in figures["limits"] if (row["output"], row["corner"]) == (output, corner))


def refused(tmp_path, message, per_corner=None, **changes):
    write_build(tmp_path, per_corner, **changes)
    with pytest.raises(report.ReportError, match=re.escape(message)):
        report.render(tmp_path)


def test_chain_section_rows(tmp_path):
    text = section(report.render(write_build(tmp_path)), "## Chain bench", "## Modelling steps")
    print(text[:600])
    inv, rinv = chains.ring("inv_1"), chains.ring("rinv_1")
    assert f"| inv_1 | {len(inv.stages)} | the enabling `edpal_tgmux2_1`, then 9 `edpal_inv_1` | no |" in text
    assert (f"| rinv_1 | {len(rinv.stages)} | the enabling `edpal_tgmux2_1`, then 8 `edpal_rinv_1` and 1 `edpal_inv_1` "
            "| no |") in text
    held = chains.ring("gdif1_1_a_held")
    assert f"| gdif1_1_a_held | {len(held.stages)} | {held.note} | yes |" in text
    assert "in turn 0, 1, 3, and 6 fF" in text and "A case passes within 10% either way" in text

    # each corner's cases under its own heading
    tt, ss = text.split("At ss_100C_1v60:")
    assert "| tgmux2_1 | 3 | 5 | 1.1200 | 0.5000 + 0.5000 = 1.0000 | +12.00% | short | no |" in tt
    assert "| npmux2_1 | 6 | 3 | none | 0.5000 + 0.5000 = 1.0000 | none | stalled | no |" in tt
    assert "| inv_1 | 1 | 5 | 1.5488 | 0.8000 + 0.8000 = 1.6000 | -3.20% | pass | yes |" in ss


def test_chain_limits_in_femtofarads(tmp_path):
    # chains.summary() writes each limit in pF under limit_fF
    assert limit_of(CHAINS, "edpal_tgmux2_1/X")["limit_fF"] == pytest.approx(0.0032)
    text = section(report.render(write_build(tmp_path)), "## Chain bench", "## Modelling steps")
    rows = ["| `edpal_tgmux2_1` X | tt_025C_1v80 | 3.2000 | tgmux2_1 3 fF +12.0% | 3.2000 | none | 3.2000 |",
            "| `edpal_npmux2_1` Y | ss_100C_1v60 | 5.2000 | npmux2_1 6 fF stalled | 3.2000 | none | 0.5000 |",
            "| `edpal_gdif1_1` Y | tt_025C_1v80 | 8.2000 | nothing | 3.2000 | 10.0000 | 8.2000 |"]
    for row in rows:
        assert row in text
    assert "`edpal_rinv_1` A reads Y of `edpal_gdif1_1`." in text
    assert "The chain bench ran for 1234.5 s." in text


def test_chain_limit_written_in_femtofarads_is_refused(tmp_path):
    def femtofarads(figures):
        for row in figures["limits"]:
            row["limit_fF"] = round(row["limit_fF"] * 1e3, 4)

    refused(tmp_path, "edpal_tgmux2_1 X at tt_025C_1v80: chain_fF is 3.2000 fF, but the chain bench derives "
            "3200.0000 fF", chain=chain_with(femtofarads))


def test_chain_limit_other_than_the_summary(tmp_path):
    figures = cells()
    figures["edpal_gdif1_1"]["load_limit"]["Y"]["chain_fF"] = 7.2
    refused(tmp_path, "edpal_gdif1_1 Y at ss_100C_1v60: chain_fF is 7.2000 fF, but the chain bench derives 8.2000 fF; "
            "run make chains-sta WRITE=1, then make lib", {"ss_100C_1v60": figures})


@pytest.mark.parametrize("rise, fall", [(2.2, 2.1), (2.1, 2.2)], ids=["rise larger", "fall larger"])
def test_floor_against_its_reader(tmp_path, rise, fall):
    # the floor follows the larger edge of the reader's pin
    figures = cells()
    figures["edpal_inv_1"]["pins"]["A"] = dict(CAP, rise_full_fF=rise, rise_written_fF=rise, fall_full_fF=fall,
                                               fall_written_fF=fall)
    write_build(tmp_path, {"tt_025C_1v80": figures})
    assert "| `edpal_tgmux2_1` X | tt_025C_1v80 | 3.2000 |" in report.render(tmp_path)
    figures["edpal_tgmux2_1"]["load_limit"]["X"]["floor_fF"] = 3.0
    refused(tmp_path / "short", "edpal_tgmux2_1 X at tt_025C_1v80: floor_fF is 3 fF, but edpal_inv_1 A and 1 fF of "
            "wire give 3.2000 fF", {"tt_025C_1v80": figures})


@pytest.mark.parametrize("swing, message", [(10.0, "above 8.2000 fF"), (5.0, "above 5.0000 fF")],
                         ids=["over the chain limit", "over the stated-level limit"])
def test_written_limit_over_its_limits(tmp_path, swing, message):
    figures = cells()
    figures["edpal_gdif1_1"]["load_limit"]["Y"].update(swing_fF=swing, written_fF=9.0 if swing == 10.0 else 6.0)
    refused(tmp_path, f"edpal_gdif1_1 Y at tt_025C_1v80: written_fF is {9 if swing == 10.0 else 6} fF, {message}",
            {"tt_025C_1v80": figures})


def test_written_capacitance_other_than_the_full_swing(tmp_path):
    figures = cells()
    figures["edpal_inv_1"]["pins"]["A"] = dict(CAP, fall_written_fF=1.65)
    refused(tmp_path, "edpal_inv_1 A writes 1.65 fF on the fall, but its full-swing charge is 2.2 fF; run make lib",
            {"ss_100C_1v60": figures})


@pytest.mark.parametrize("name, message", [
    ("chain", "chains/chains.yaml: no chain bench figures; run make chains-sta"),
    ("steps", "chains/steps.yaml: no modelling steps; run make chains-steps"),
])
def test_missing_chain_or_steps(tmp_path, name, message):
    refused(tmp_path, message, **{name: None})


@pytest.mark.parametrize("text, message", [
    ("cases: [\n", "unreadable YAML"),
    ("- cases\n", "not a chain bench summary"),
    ("", "not a chain bench summary"),
    ("cases: []\nloads_fF: []\ncases: []\n", "unreadable YAML"),
], ids=["garbled", "list", "empty", "repeated key"])
def test_garbled_chain_figures(tmp_path, text, message):
    write_build(tmp_path)
    (tmp_path / "chains" / "chains.yaml").write_text(text)
    with pytest.raises(report.ReportError, match=f"chains.yaml: {message}"):
        report.render(tmp_path)


def _without(container, key):
    del container[key]


@pytest.mark.parametrize("where, key", [("top", key) for key in report.CHAIN_KEYS]
                         + [("case", key) for key in report.CHAIN_CASE_KEYS]
                         + [("limit", key) for key in report.CHAIN_LIMIT_KEYS])
def test_chain_figures_without_a_key(tmp_path, where, key):
    places = {"top": lambda figures: figures, "case": lambda figures: figures["cases"][0],
              "limit": lambda figures: figures["limits"][0]}
    figures = chain_with(lambda figures: _without(places[where](figures), key))
    messages = {"top": f"chains.yaml: no {key}", "case": f"chains.yaml: case 1 has no {key}",
                "limit": f"chains.yaml: limit 1 has no {key}"}
    refused(tmp_path, messages[where], chain=figures)


@pytest.mark.parametrize("key", report.LOAD_LIMIT_KEYS)
def test_load_limit_without_a_key(tmp_path, key):
    figures = cells()
    del figures["edpal_tgmux2_1"]["load_limit"]["X"][key]
    refused(tmp_path, f"edpal_tgmux2_1 X at tt_025C_1v80 has no load_limit {key}; run make lib",
            {"tt_025C_1v80": figures})


def test_pass_cell_without_a_load_limit(tmp_path):
    figures = cells()
    del figures["edpal_npmux2_1"]["load_limit"]
    refused(tmp_path, "edpal_npmux2_1 Y at ss_100C_1v60 has no load_limit chain_fF, floor_fF, swing_fF, written_fF",
            {"ss_100C_1v60": figures})


@pytest.mark.parametrize("ring, load, changes, message", [
    ("tgmux2_1", 3.0, {"verdict": "pass"}, "tgmux2_1 at tt_025C_1v80, 3 fF reads pass, but an error of +12.00% "
                                           "against the 10% bar is short"),
    ("inv_1", 0.0, {"verdict": "long"}, "inv_1 at tt_025C_1v80, 0 fF reads long, but an error of -5.30% against the "
                                        "10% bar is pass"),
    ("npmux2_1", 3.0, {"verdict": "short"}, "npmux2_1 at tt_025C_1v80, 3 fF reads short, but an error of -11.00% "
                                            "against the 10% bar is long"),
    ("npmux2_1", 6.0, {"verdict": "pass"}, "npmux2_1 at tt_025C_1v80, 6 fF reads pass, goal no, but without a period "
                                           "it is stalled"),
    ("npmux2_1", 6.0, {"error_pct": 3.0}, "npmux2_1 at tt_025C_1v80, 6 fF: period_ns is None and error_pct 3.0"),
    ("inv_1", 1.0, {"goal": False}, "inv_1 at tt_025C_1v80, 1 fF reads goal no, but its error is -3.20% against the "
                                    "5% goal"),
    ("inv_1", 0.0, {"error_pct": 2.5}, "inv_1 at tt_025C_1v80, 0 fF: error_pct is 2.5, but the period over the loop "
                                       "sum gives -5.30%"),
    ("inv_1", 0.0, {"verdict": "fast"}, "inv_1 at tt_025C_1v80, 0 fF: the verdict is 'fast', not one of pass, short, "
                                        "long, stalled"),
    ("inv_1", 0.0, {"sta_ns": 1.1}, "inv_1 at tt_025C_1v80, 0 fF: sta_ns is 1.1 ns, but the rise and fall loops add "
                                    "up to 1.00000 ns"),
    ("inv_1", 0.0, {"cycles": 4}, "inv_1 at tt_025C_1v80, 0 fF: a period over 4 cycles, but the bench averages 5"),
    ("inv_1", 0.0, {"period_ns": "fast"}, "period_ns of inv_1 at tt_025C_1v80, 0 fF is 'fast', not a number"),
    ("inv_1", 0.0, {"load_fF": 2.0}, "inv_1 at tt_025C_1v80, 2 fF: the load is not one of loads_fF"),
    ("inv_1", 0.0, {"ring": "inv_2"}, "case 1 is of ring 'inv_2', which the chain bench does not run"),
], ids=["short as pass", "pass as long", "long as short", "stalled as pass", "stalled with an error", "goal",
        "error against the period", "unknown verdict", "loop sum", "cycles", "garbled period", "unknown load",
        "unknown ring"])
def test_chain_case_against_its_figures(tmp_path, ring, load, changes, message):
    figures = chain_with(lambda figures: case_of(figures, ring, load).update(changes))
    refused(tmp_path, message, chain=figures)


@pytest.mark.parametrize("error, verdict", [(10.0004, "short"), (9.9996, "pass"), (-10.0004, "long")],
                         ids=["just short", "just within", "just long"])
def test_chain_verdict_at_the_bar(tmp_path, error, verdict):
    # the bench judges the error before rounding it to 0.01%, so 10.00% can be written either way
    figures = chain_summary({"rinv_1": (1.0, 2.0, 3.0, error)})
    row = case_of(figures, "rinv_1", 6.0)
    print(f"chains: error {error}% written as {row['error_pct']}% {row['verdict']}")
    assert row["verdict"] == verdict and abs(row["error_pct"]) == 10.0
    text = report.render(write_build(tmp_path, chain=figures))
    assert (f"| rinv_1 | 6 | 5 | {row['period_ns']:.4f} | 0.5000 + 0.5000 = 1.0000 | {row['error_pct']:+.2f}% | "
            f"{verdict} |") in text


def test_repeated_chain_case(tmp_path):
    figures = chain_with(lambda figures: figures["cases"].append(copy.deepcopy(figures["cases"][0])))
    refused(tmp_path, f"inv_1 at tt_025C_1v80, 0 fF is both case 1 and case {len(CHAINS['cases']) + 1}", chain=figures)


def test_chain_case_absent(tmp_path):
    figures = chain_with(lambda figures: figures["cases"].remove(case_of(figures, "rinv_1", 6.0, "ss_100C_1v60")))
    refused(tmp_path, "no case of rinv_1 at 6 fF at ss_100C_1v60; run make chains-sta again", chain=figures)


@pytest.mark.parametrize("output, cut_by, message", [
    ("edpal_tgmux2_1/X", None, "nothing cuts the limit of edpal_tgmux2_1/X at tt_025C_1v80, but tgmux2_1 3 fF"),
    ("edpal_tgmux2_1/X", "inv_1 0 fF -5.3%", "the limit of edpal_tgmux2_1/X at tt_025C_1v80 is cut by "
                                             "'inv_1 0 fF -5.3%', but that case does not read short or stall"),
    ("edpal_gdif1_1/Y", "gdif1_1_a_held 0 fF +11.0%", "the limit of edpal_gdif1_1/Y at tt_025C_1v80 is cut by "
                                                      "'gdif1_1_a_held 0 fF +11.0%', but that case does not read "
                                                      "short or stall"),
], ids=["short case left out", "passing case", "listed ring"])
def test_chain_limit_cut_against_the_cases(tmp_path, output, cut_by, message):
    figures = chain_with(lambda figures: limit_of(figures, output).update(cut_by=cut_by))
    refused(tmp_path, message, chain=figures)


def test_repeated_chain_limit(tmp_path):
    figures = chain_with(lambda figures: figures["limits"].append(copy.deepcopy(figures["limits"][0])))
    refused(tmp_path, "two limits of edpal_gdif1_1/Y at ss_100C_1v60", chain=figures)


@pytest.mark.parametrize("key, value, message", [
    ("limit_pct", 5.0, "limit_pct 5 and goal_pct 5, but the bench judges against 10% and 5%"),
    ("listed_rings", [], "listed_rings is [], but the bench lists gdif1_1_a_held"),
    ("loads_fF", [0.0, 1.0, 1.0, 6.0], "loads_fF repeats a load"),
    ("cases", [], "cases holds no cases"),
    ("seconds", None, "seconds is None, not a number"),
])
def test_garbled_chain_top_figure(tmp_path, key, value, message):
    refused(tmp_path, message, chain=chain_with(lambda figures: figures.update({key: value})))


def test_steps_section_rows(tmp_path):
    text = section(report.render(write_build(tmp_path)), "## Modelling steps", "## Stated swing")
    print(text[:600])
    assert "| ring | corner | load (fF) | full | threshold | pass_133 | ramp | tied_arcs |" in text
    assert "| inv_1 | tt_025C_1v80 | 0 | -5.30 | +6.70 | -18.30 | +9.70 | -30.30 |" in text
    assert "| npmux2_1 | ss_100C_1v60 | 6 | stalled | stalled | stalled | stalled | stalled |" in text
    assert "| pass_133 | Liberty files of step pass_133 |" in text
    for paragraph in (report.STEP_FINDINGS, report.RANGE_PROBE, report.RECEIVER_PROBE):
        assert paragraph in text
    assert "The modelling steps ran for 456.7 s" in text


def test_further_step_as_a_column(tmp_path):
    def keeper(figures):
        step = copy.deepcopy(figures["steps"][2])
        step.update(step="keeper_133", description="Liberty files of step keeper_133")
        figures["steps"].insert(3, step)

    text = section(report.render(write_build(tmp_path, steps=steps_with(keeper))), "## Modelling steps",
                   "## Stated swing")
    assert "| ring | corner | load (fF) | full | threshold | pass_133 | keeper_133 | ramp | tied_arcs |" in text
    assert "| inv_1 | tt_025C_1v80 | 0 | -5.30 | +6.70 | -18.30 | -18.30 | +9.70 | -30.30 |" in text
    assert "| keeper_133 | Liberty files of step keeper_133 |" in text


@pytest.mark.parametrize("where, key", [("top", key) for key in report.STEPS_KEYS]
                         + [("step", key) for key in report.STEP_KEYS]
                         + [("case", key) for key in report.STEP_CASE_KEYS])
def test_steps_without_a_key(tmp_path, where, key):
    places = {"top": lambda figures: figures, "step": lambda figures: figures["steps"][0],
              "case": lambda figures: figures["steps"][0]["cases"][0]}
    messages = {"top": f"steps.yaml: no {key}", "step": f"steps.yaml: step 1 has no {key}",
                "case": f"steps.yaml: case 1 of step full has no {key}"}
    refused(tmp_path, messages[where], steps=steps_with(lambda figures: _without(places[where](figures), key)))


def _drop_ramp_case(figures):
    del figures["steps"][3]["cases"][5]


@pytest.mark.parametrize("change, message", [
    (lambda figures: figures["steps"][1]["cases"].append(dict(figures["steps"][1]["cases"][0])),
     "step threshold gives inv_1 at tt_025C_1v80, 0 fF twice"),
    (lambda figures: figures["steps"].append(copy.deepcopy(figures["steps"][2])), "step pass_133 is given twice"),
    (lambda figures: figures["steps"].pop(), "no step tied_arcs; run make chains-steps again"),
    (lambda figures: figures["steps"][0].update(step=None), "step 1 is named None, not a word"),
    (_drop_ramp_case, "step full gives tgmux2_1 at tt_025C_1v80, 1 fF, but step ramp does not"),
    (lambda figures: figures["steps"][2]["cases"][0].update(error_pct="high"),
     "error_pct of case 1 of step pass_133 is 'high', not a number"),
    (lambda figures: figures["steps"][0]["cases"][0].update(corner="tt_100C_1v80"),
     "case 1 of step full is at 'tt_100C_1v80', not a corner of the configuration"),
    (lambda figures: figures["steps"][0].update(description=""), "step full has no description"),
    (lambda figures: figures.update(steps=[]), "steps holds no steps"),
], ids=["repeated case", "repeated step", "absent step", "unnamed step", "case absent from a step", "garbled error",
        "unknown corner", "no description", "no steps"])
def test_garbled_steps(tmp_path, change, message):
    refused(tmp_path, message, steps=steps_with(change))


def set_error(step, ring, load, error, corner="ss_100C_1v60"):
    def change(figures):
        entry = next(entry for entry in figures["steps"] if entry["step"] == step)
        next(row for row in entry["cases"] if (row["ring"], row["corner"], row["load_fF"]) == (ring, corner, load)
             )["error_pct"] = error
    return change


@pytest.mark.parametrize("change, message", [
    (set_error("threshold", "gdif1_1_a_held", 3.0, -13.0), "gdif1_1_a_held at ss_100C_1v60, 3 fF reads +13.00% in "
     "step full and -13.00% in step threshold, but the text states that the full-swing charge gives the smaller error"),
    (set_error("ramp", "rinv_1", 1.0, 1.5), "rinv_1 at ss_100C_1v60, 1 fF reads +2.00% in step full and +1.50% in "
     "step ramp, but the text states that the ramp moves every error towards short"),
    (set_error("ramp", "inv_1", 0.0, 5.0), "inv_1 at ss_100C_1v60, 0 fF reads -5.30% in step full and +5.00% in step "
     "ramp, but the text states that the ramp gives the larger error on every ring but npmux2_1"),
    (set_error("pass_133", "tgmux2_1", 0.0, -9.0), "tgmux2_1 at ss_100C_1v60, 0 fF reads +2.00% in step full and "
     "-9.00% in step pass_133, but the text states that pass inputs at 1.33 times their charge make the tgmux2_1 "
     "ring read long at light load"),
    (set_error("tied_arcs", "gdif1_1_a", 3.0, -10.0), "gdif1_1_a at ss_100C_1v60, 3 fF reads "),
], ids=["threshold", "ramp towards long", "ramp smaller", "pass inputs within the bar", "tied arcs at the bar"])
def test_steps_against_the_text(tmp_path, change, message):
    refused(tmp_path, message, steps=steps_with(change))


def test_steps_exception_and_rings_left_out_of_the_text(tmp_path):
    # npmux2_1 may read closer with the ramp, and rinv_1 is no ring of the threshold claim
    changes = [set_error("ramp", "npmux2_1", 3.0, -5.0), set_error("threshold", "rinv_1", 0.0, 0.5),
               set_error("pass_133", "tgmux2_1", 1.0, 0.0)]
    text = report.render(write_build(tmp_path, steps=steps_with(lambda figures: [change(figures)
                                                                                 for change in changes])))
    assert "| npmux2_1 | ss_100C_1v60 | 3 | -11.00 | +1.00 | -24.00 | -5.00 |" in text
    assert "| rinv_1 | ss_100C_1v60 | 0 | +1.00 | +0.50 | -12.00 | +16.00 |" in text


def test_main_fails_on_a_contradicting_chain_verdict(tmp_path, capsys):
    figures = chain_with(lambda figures: case_of(figures, "tgmux2_1", 6.0, "ss_100C_1v60").update(verdict="pass"))
    build = write_build(tmp_path / "build", chain=figures)
    out = tmp_path / "characterisation.md"
    assert report.main(["--build", str(build), "--out", str(out)]) == 1
    assert "tgmux2_1 at ss_100C_1v60, 6 fF reads pass" in capsys.readouterr().err
    assert not out.exists()


# command line

def test_main_writes_the_report(tmp_path, capsys):
    build = write_build(tmp_path / "build")
    out = tmp_path / "characterisation.md"
    assert report.main(["--build", str(build), "--out", str(out)]) == 0
    assert out.read_text() == report.render(build)
    assert f"report: wrote {out}" in capsys.readouterr().out


def test_main_fails_on_a_missing_section(tmp_path, capsys):
    build = write_build(tmp_path / "build", without("ss_100C_1v60", "edpal_gdif1_1", "swing"))
    out = tmp_path / "characterisation.md"
    assert report.main(["--build", str(build), "--out", str(out)]) == 1
    assert "edpal_gdif1_1 at ss_100C_1v60 has no swing section" in capsys.readouterr().err
    assert not out.exists()


# summaries of the built library

@pytest.fixture
def built_copy(tmp_path):
    build = ROOT / "build"
    for corner in CORNERS:
        name = f"edpal__{corner}.char.yaml"
        assert (build / "lib" / name).is_file(), f"no {name} under build/lib; run make lib"
    (tmp_path / "lib").mkdir()
    for corner in CORNERS:
        shutil.copy(build / "lib" / f"edpal__{corner}.char.yaml", tmp_path / "lib")

    # make test runs the chain bench before the build tests, whose limits the summaries must hold
    assert (build / "chains" / "chains.yaml").is_file(), "no chains.yaml under build/chains; run make chains-sta"
    (tmp_path / "chains").mkdir()
    shutil.copy(build / "chains" / "chains.yaml", tmp_path / "chains")

    # make all runs none of the margin, ratio, sizing, speed and modelling decks, so their figures are written here
    files = {"margin/margins.yaml": MARGINS, "margin/extracted.yaml": MARGINS_EXTRACTED,
             "ratio/ratio.yaml": RATIO, "ratio/extracted.yaml": RATIO_EXTRACTED,
             "sizing/sizing.yaml": SIZING, "sizing/extracted.yaml": SIZING, "speed/speed.yaml": SPEED,
             "receiver/receiver.yaml": RECEIVER, "chains/steps.yaml": STEPS}
    for name, figures in files.items():
        (tmp_path / name).parent.mkdir(exist_ok=True)
        (tmp_path / name).write_text(yaml.safe_dump(figures))
    return tmp_path


@pytest.mark.build
def test_built_summaries_render(built_copy):
    text = report.render(built_copy)
    assert "## Stated swing" in text and "## Through-arcs" in text and "## Pass multiplexer ratio" in text


@pytest.mark.build
@pytest.mark.parametrize("cell, section", [("edpal_gdif1_1", "swing"), ("edpal_gdif1_1", "bench"),
                                           ("edpal_tgmux2_1", "bench"), ("edpal_npmux2_1", "swing")])
def test_built_summary_without_a_section(built_copy, cell, section):
    path = built_copy / "lib" / "edpal__ss_100C_1v60.char.yaml"
    data = yaml.safe_load(path.read_text())
    del data["cells"][cell][section]
    path.write_text(yaml.safe_dump(data, sort_keys=False))
    with pytest.raises(report.ReportError, match=f"{cell} at ss_100C_1v60 has no {section} section"):
        report.render(built_copy)


@pytest.mark.parametrize("names, said", [(None, True), (("edpal_inv_1", "edpal_tgmux2_1"), False)],
                         ids=["with npmux2_1", "without npmux2_1"])
def test_keeper_fight_named_only_with_its_cell(tmp_path, monkeypatch, names, said):
    figures = cells()
    if names:
        monkeypatch.setattr(config, "library_cells", lambda: list(names))
        figures = {name: data for name, data in figures.items() if name in names}
    text = report.render(write_build(tmp_path, {corner: figures for corner in CORNERS}, margins=None, ratio=None,
                                     extracted=None, sizing=None, confirmed=None)
                         if names else write_build(tmp_path))
    assert ("must also sink the keeper's current" in text) == said


@pytest.mark.parametrize("offset, refused", [(0.000001, False), (0.000002, True), (-0.000002, True)],
                         ids=["1 uV", "2 uV", "-2 uV"])
@pytest.mark.parametrize("key", ["low_margin_V", "high_margin_V"])
def test_margin_row_whose_margin_is_not_its_levels(tmp_path, key, offset, refused):
    figures = margins_with("tt_025C_1v80")
    row = figures["corners"]["tt_025C_1v80"]
    row[key] = round(row[key] + offset, 6)
    write_build(tmp_path, margins=figures)
    if not refused:
        report.render(tmp_path)
        return
    with pytest.raises(report.ReportError, match=f"corner tt_025C_1v80 gives {key}"):
        report.render(tmp_path)


@pytest.mark.parametrize("offset, refused", [(0.000001, False), (0.000002, True), (-0.000002, True)],
                         ids=["1 uV", "2 uV", "-2 uV"])
@pytest.mark.parametrize("key", ["low_margin_V", "high_margin_V"])
def test_ratio_row_whose_margin_is_not_its_levels(tmp_path, key, offset, refused):
    figures = ratio_with("tt_025C_1v80")
    row = figures["corners"]["tt_025C_1v80"]
    row[key] = round(row[key] + offset, 6)
    write_build(tmp_path, ratio=figures)
    if not refused:
        report.render(tmp_path)
        return
    with pytest.raises(report.ReportError, match=f"corner tt_025C_1v80 gives {key}"):
        report.render(tmp_path)


# receiver sizing

def _receiver_text(tmp_path, **changes):
    write_build(tmp_path, receiver=receiver_figures(**changes))
    return section(report.render(tmp_path), "## Receiver sizing", "## Pass multiplexer ratio")


def test_receiver_sizing_follows_the_margin_table(tmp_path):
    text = report.render(write_build(tmp_path))
    headings = ("## Receiver margin", "## Receiver sizing", "## Pass multiplexer ratio")
    places = [text.index(heading) for heading in headings]
    assert places == sorted(places)
    rows = section(text, "## Receiver sizing", "## Pass multiplexer ratio")
    print(rows)
    assert "| MN 0.37/0.15, MP 1x0.94, MK 0.42/1.025 | 5 | 0.180 | 0.250 | none | yes |" in rows
    assert "| MN 0.37/0.15, MP 1x0.94, MK 0.42/1 | 5 | 0.080 | 0.300 | ff_n40C_1v95 (low) | no |" in rows
    assert "| MN 0.42/0.5, MP 2x0.94, MK 0.42/1.64 | 7 | 0.230 | 0.400 | none | no |" in rows
    assert rows.count("\n| MN ") == len(receiver.POINTS)
    assert "meets both margins and the stated low at tt_025C_1v80 and ss_100C_1v60" in rows
    assert "Points wider than 5 sites are never chosen" in rows


@pytest.mark.parametrize("ff, sf, least_low", [(0.88, 0.89, "0.110"), (0.89, 0.88, "0.110"), (0.9, 0.9, "0.130")],
                         ids=["ff least", "sf least", "equal"])
def test_receiver_least_low_of_the_corners(tmp_path, ff, sf, least_low):
    point = receiver_point(DRAWN_RX, {"ff_n40C_1v95": {"switching_point": ff}, "sf_025C_1v80": {"switching_point": sf}})
    text = _receiver_text(tmp_path, **{DRAWN_RX.folder: point})
    assert f"| {DRAWN_RX.label} | 5 | {least_low} | 0.300 | none | no |" in text


@pytest.mark.parametrize("tt, fs, least_high", [(1.01, 1.02, "0.110"), (1.02, 1.01, "0.110")],
                         ids=["tt least", "fs least"])
def test_receiver_least_high_of_the_corners(tmp_path, tt, fs, least_high):
    point = receiver_point(DRAWN_RX, {"tt_025C_1v80": {"rising_level": tt}, "fs_025C_1v80": {"rising_level": fs}})
    text = _receiver_text(tmp_path, **{DRAWN_RX.folder: point})
    assert f"| {DRAWN_RX.label} | 5 | 0.130 | {least_high} | none | no |" in text


def test_missing_receiver_sweep(tmp_path):
    write_build(tmp_path, receiver=None)
    with pytest.raises(report.ReportError, match="receiver.yaml: no receiver sizing sweep; run make receiver"):
        report.render(tmp_path)


@pytest.mark.parametrize("text, message", [
    ("points: {a: [\n", "unreadable YAML"),
    ("- points\n", "not a receiver sizing summary"),
    ("", "not a receiver sizing summary"),
    ("points: {}\n", "no sites_limit, limit_V, stated_highest_low_V, required, chosen"),
    ("sites_limit: 5\nlimit_V: 0.1\nstated_highest_low_V: 0.77\nrequired: [tt_025C_1v80, ss_100C_1v60]\n"
     "chosen: a\npoints: {}\n", "points holds no points"),
], ids=["garbled", "list", "empty", "no figures", "no points"])
def test_garbled_receiver_sweep(tmp_path, text, message):
    write_build(tmp_path)
    (tmp_path / "receiver" / "receiver.yaml").write_text(text)
    with pytest.raises(report.ReportError, match=f"receiver.yaml: {message}"):
        report.render(tmp_path)


def test_repeated_receiver_point(tmp_path):
    write_build(tmp_path)
    path = tmp_path / "receiver" / "receiver.yaml"
    text = path.read_text()
    start = text.index(f"  {DRAWN_RX.folder}:\n")
    end = text.index(f"  {receiver.POINTS[1].folder}:\n")
    path.write_text(text + text[start:end])
    line = text.count("\n") + 1
    with pytest.raises(report.ReportError,
                       match=re.escape(f"unreadable YAML (repeated key {DRAWN_RX.folder} on line {line})")):
        report.render(tmp_path)


def test_missing_and_unknown_receiver_points(tmp_path):
    figures = receiver_figures()
    figures["points"]["mn0.5-0.15_mp1x0.94_mk1"] = figures["points"].pop(WIDE_RX.folder)
    write_build(tmp_path, receiver=figures)
    with pytest.raises(report.ReportError, match=re.escape(
            f"no point {WIDE_RX.folder}; unknown point mn0.5-0.15_mp1x0.94_mk1; run make receiver again")):
        report.render(tmp_path)
    del figures["points"]["mn0.5-0.15_mp1x0.94_mk1"]
    (tmp_path / "receiver" / "receiver.yaml").write_text(yaml.safe_dump(figures))
    with pytest.raises(report.ReportError, match=re.escape(f"no point {WIDE_RX.folder}; run make receiver again")):
        report.render(tmp_path)


def _receiver_with(key, value, corner=None, point=DRAWN_RX):
    figures = receiver_figures()
    row = figures["points"][point.folder]
    if corner:
        row = row["corners"][corner]
    if value is KeyError:
        del row[key]
    else:
        row[key] = value
    return figures


@pytest.mark.parametrize("value", ["0.1x", None, float("nan"), True, [0.1]],
                         ids=["text", "empty", "nan", "true", "list"])
@pytest.mark.parametrize("key", ["weak_low_V", "switching_point_V", "low_margin_V", "rising_level_V", "high_margin_V"])
def test_garbled_receiver_figure(tmp_path, key, value):
    write_build(tmp_path, receiver=_receiver_with(key, value, "ss_100C_1v60"))
    with pytest.raises(report.ReportError, match=re.escape(
            f"receiver.yaml: point {DRAWN_RX.folder}: {key} of corner ss_100C_1v60 is") + ".*, not a number"):
        report.render(tmp_path)


@pytest.mark.parametrize("key, value, message", [
    ("least_margin_V", "0.08 V", "least_margin_V is '0.08 V', not a number"),
    ("least_margin_V", None, "least_margin_V is None, not a number"),
    ("eligible", "maybe", "eligible is 'maybe', not yes or no"),
    ("holds_required", 1, "holds_required is 1, not yes or no"),
    ("missed", "ff_n40C_1v95", "lists missed 'ff_n40C_1v95'"),
    ("sites", "5 sites", "in '5 sites' sites, but the sweep runs"),
    ("label", "MN 0.37/0.15", "reads 'MN 0.37/0.15' in 5 sites, but the sweep runs"),
    ("least_margin_V", KeyError, "has no least_margin_V"),
    ("corners", KeyError, "has no corners"),
    ("corners", {}, "corners holds no corner rows"),
], ids=["least text", "least empty", "eligible", "holds", "missed", "sites", "label", "no least", "no corners",
        "empty corners"])
def test_garbled_receiver_point(tmp_path, key, value, message):
    write_build(tmp_path, receiver=_receiver_with(key, value))
    with pytest.raises(report.ReportError, match=re.escape(f"point {DRAWN_RX.folder}") + ".*" + re.escape(message)):
        report.render(tmp_path)


@pytest.mark.parametrize("absent", RATIO_CORNERS)
def test_receiver_point_without_a_corner(tmp_path, absent):
    figures = receiver_figures()
    del figures["points"][DRAWN_RX.folder]["corners"][absent]
    write_build(tmp_path, receiver=figures)
    with pytest.raises(report.ReportError, match=f"point {DRAWN_RX.folder}: corners .* run make receiver again"):
        report.render(tmp_path)


@pytest.mark.parametrize("offset, refused", [(0.000001, False), (0.000002, True), (-0.000002, True)],
                         ids=["1 uV", "2 uV", "-2 uV"])
def test_receiver_least_margin_not_the_least(tmp_path, offset, refused):
    least = RECEIVER["points"][DRAWN_RX.folder]["least_margin_V"]
    write_build(tmp_path, receiver=_receiver_with("least_margin_V", round(least + offset, 6)))
    if not refused:
        report.render(tmp_path)
        return
    with pytest.raises(report.ReportError, match="gives least_margin_V .* but the least of its margins is 0.080000 V"):
        report.render(tmp_path)


@pytest.mark.parametrize("key, value, message", [
    ("verdict", "pass", refused_verdict("ff_n40C_1v95", "pass", "miss low")),
    ("low_margin_V", 0.1, "corner ff_n40C_1v95 gives low_margin_V 0.100000 V, but switching_point_V less "
                          "stated_highest_low_V is 0.080000 V"),
    ("high_margin_V", 0.3, "corner ff_n40C_1v95 gives high_margin_V 0.300000 V, but rising_level_V less "
                           "switching_point_V is 0.350000 V"),
], ids=["verdict", "low margin", "high margin"])
def test_receiver_corner_against_its_levels(tmp_path, key, value, message):
    write_build(tmp_path, receiver=_receiver_with(key, value, "ff_n40C_1v95"))
    with pytest.raises(report.ReportError, match=re.escape(message) if key != "verdict" else message):
        report.render(tmp_path)


@pytest.mark.parametrize("key, value, message", [
    ("eligible", False, "reads eligible False, but it takes 5 sites"),
    ("holds_required", False, "reads holds_required False, but its verdicts at tt_025C_1v80 and ss_100C_1v60"),
    ("missed", [], "lists missed [], but its verdicts miss at ff_n40C_1v95"),
    ("missed", ["ff_n40C_1v95", "sf_025C_1v80"], "but its verdicts miss at ff_n40C_1v95"),
], ids=["eligible", "holds", "no miss", "extra miss"])
def test_receiver_judgements_against_the_figures(tmp_path, key, value, message):
    write_build(tmp_path, receiver=_receiver_with(key, value))
    with pytest.raises(report.ReportError, match=re.escape(message)):
        report.render(tmp_path)


def test_wide_point_written_as_eligible_is_refused(tmp_path):
    write_build(tmp_path, receiver=_receiver_with("eligible", True, point=WIDE_RX))
    with pytest.raises(report.ReportError, match="reads eligible True, but it takes 6 sites"):
        report.render(tmp_path)


@pytest.mark.parametrize("chosen, message", [
    ("z", "the chosen point z is not among the points"),
    (DRAWN_RX.folder, f"{DRAWN_RX.folder} is chosen, but the ranking of the written figures puts {CHOSEN_RX.folder} "
                      "first"),
    (WIDE_RX.folder, f"{WIDE_RX.folder} is chosen, but the ranking of the written figures puts {CHOSEN_RX.folder} "
                     "first"),
], ids=["absent", "lesser margin", "over the sites"])
def test_receiver_chosen_point_ranked_again(tmp_path, chosen, message):
    write_build(tmp_path, receiver=dict(receiver_figures(), chosen=chosen))
    with pytest.raises(report.ReportError, match=re.escape(message)):
        report.render(tmp_path)


def test_receiver_chosen_follows_the_greater_least_margin(tmp_path):
    # lift the drawn point past the leader, so the leader's choice no longer holds, and then choose it
    lifted = receiver_point(DRAWN_RX, switching_point=0.96)
    write_build(tmp_path, receiver=receiver_figures(**{DRAWN_RX.folder: lifted}))
    with pytest.raises(report.ReportError, match=re.escape(f"puts {DRAWN_RX.folder} first")):
        report.render(tmp_path)
    (tmp_path / "receiver" / "receiver.yaml").write_text(
        yaml.safe_dump(dict(receiver_figures(**{DRAWN_RX.folder: lifted}), chosen=DRAWN_RX.folder)))
    assert f"| {DRAWN_RX.label} | 5 | 0.190 | 0.240 | none | yes |" in report.render(tmp_path)


def test_receiver_choice_without_a_point_that_holds(tmp_path):
    missing = {point.folder: receiver_point(point, {"tt_025C_1v80": {"weak_low": 0.771}})
               for point in receiver.POINTS if point.sites <= receiver.SITES}
    write_build(tmp_path, receiver=receiver_figures(**missing))
    with pytest.raises(report.ReportError, match=f"no point of at most 5 sites .*, yet {CHOSEN_RX.folder} is chosen"):
        report.render(tmp_path)


@pytest.mark.parametrize("key, value, message", [
    ("stated_highest_low_V", 0.771, "stated_highest_low_V is 0.771 V, but the configuration states 0.77 V; "
                                    "run make receiver again"),
    ("limit_V", 0.08, "limit_V is 0.08 V, but the sweep ranks its points against 0.1 V"),
    ("limit_V", "0.1 V", "limit_V is '0.1 V', not a number"),
    ("sites_limit", 6, "sites_limit is 6, but the sweep allows 5"),
    ("required", ["tt_025C_1v80"], "required is ['tt_025C_1v80'], but the deck requires tt_025C_1v80, ss_100C_1v60"),
], ids=["stated low", "limit", "garbled limit", "sites", "required"])
def test_receiver_top_figures(tmp_path, key, value, message):
    write_build(tmp_path, receiver=dict(receiver_figures(), **{key: value}))
    with pytest.raises(report.ReportError, match=re.escape(message)):
        report.render(tmp_path)


def test_receiver_summary_from_the_writer(tmp_path):
    # margins a few tenths of a microvolt apart, which the writer rounds to the same figure
    def outcome(point, switching_point, rising_level=1.2):
        results = [margin.Margins(corner.name, 0.7, switching_point, rising_level, rising_level,
                                  margin.margin_low(STATED_LOW, switching_point),
                                  margin.margin_high(rising_level, switching_point)) for corner in margin.CORNERS]
        return receiver.Outcome(point, results)

    outcomes = [outcome(point, 0.9) for point in receiver.POINTS]
    outcomes[1] = outcome(CHOSEN_RX, 0.9200004)
    outcomes[2] = outcome(receiver.POINTS[2], 0.9200001)
    chosen = receiver.best(outcomes)
    print(f"receiver: chosen {chosen.point.label}")
    write_build(tmp_path, receiver=None)
    receiver.write_summary(outcomes, tmp_path / "receiver" / "receiver.yaml", chosen)
    text = section(report.render(tmp_path), "## Receiver sizing", "## Pass multiplexer ratio")
    assert chosen.point == CHOSEN_RX
    assert f"| {CHOSEN_RX.label} | 5 | 0.150 | 0.280 | none | yes |" in text
    assert f"| {receiver.POINTS[2].label} | 5 | 0.150 | 0.280 | none | no |" in text
