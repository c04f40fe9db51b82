"""Fine-step bench"""

import dataclasses
from pathlib import Path

import pytest
import yaml

from edpal import config
from edpal.char import finestep
from edpal.char.finestep import Case, FineStepError, Figure, Record
from edpal.views.verilog import parse_liberty

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "fine_step"
GOOD = {"id": "mux_slowest", "cell": "edpal_tgmux2_1", "pin": "S", "output": "X", "when": "!A0&A1",
        "slew_ns": 1.5, "load_pf": 0.0005, "corners": ["tt_025C_1v80"]}
MUX = Case("mux_slowest", "edpal_tgmux2_1", "S", "X", "!A0&A1", 1.5, 0.0005, ("tt_025C_1v80",))


def _cases(tmp_path, entries):
    path = tmp_path / "cases.yaml"
    path.write_text(yaml.safe_dump(entries))
    return path


def _library(replace=None):
    text = (CASES / "arc.lib").read_text()
    if replace:
        assert replace[0] in text
        text = text.replace(*replace)
    return parse_liberty(text)


def _record(table_ps, simulated_ps, ident="mux_slowest"):
    case = Case(ident, "edpal_tgmux2_1", "S", "X", "!A0&A1", 1.5, 0.0005, ("tt_025C_1v80",))
    return Record(case, "tt_025C_1v80", [Figure("slew_rise", table_ps, simulated_ps)])


def _pending(tmp_path, *keys):
    path = tmp_path / "pending"
    path.write_text("".join(f"fine_step:{key}  test reason\n" for key in keys))
    return path


# the bar: 5% of the simulated figure, or 2 ps where that is more

@pytest.mark.parametrize("table, simulated, holds", [
    (105.0, 100.0, True), (105.01, 100.0, False), (95.0, 100.0, True), (94.99, 100.0, False),
    (32.0, 30.0, True), (32.01, 30.0, False), (28.0, 30.0, True), (27.99, 30.0, False),
])
def test_bar(table, simulated, holds):
    figure = Figure("slew_rise", table, simulated)
    print(f"fine-step: table {table} ps against {simulated} ps, bar {figure.bar_ps:.2f} ps")
    assert figure.holds == holds


def test_record_misses_when_one_figure_misses():
    record = _record(100.0, 100.0)
    record.figures.append(Figure("slew_fall", 70.0, 60.0))
    assert not record.holds
    assert _record(100.0, 100.0).holds


# case list

def test_project_cases_read():
    cases = finestep.read_cases()
    assert cases and all(case.corners for case in cases)
    for case in cases:
        finestep.check_case(config.cell(case.cell), case)


def test_good_case_reads(tmp_path):
    assert finestep.read_cases(_cases(tmp_path, [GOOD])) == [MUX]


@pytest.mark.parametrize("change", [
    {"slew_ns": 0}, {"slew_ns": -1.5}, {"load_pf": True}, {"load_pf": "0.5f"}, {"slew_ns": float("nan")},
    {"cell": ""}, {"when": None}, {"corners": []}, {"corners": "tt_025C_1v80"},
    {"corners": ["tt_025C_1v80", "tt_025C_1v80"]}, {"extra": 1},
])
def test_bad_case_fails(tmp_path, change):
    entry = dict(GOOD, **change)
    with pytest.raises(FineStepError):
        finestep.read_cases(_cases(tmp_path, [entry]))


def test_missing_key_fails(tmp_path):
    entry = dict(GOOD)
    del entry["load_pf"]
    with pytest.raises(FineStepError, match="load_pf"):
        finestep.read_cases(_cases(tmp_path, [entry]))


def test_repeated_id_fails(tmp_path):
    with pytest.raises(FineStepError, match="twice"):
        finestep.read_cases(_cases(tmp_path, [GOOD, GOOD]))


def test_missing_or_garbled_list_fails(tmp_path):
    with pytest.raises(FineStepError, match="no case list"):
        finestep.read_cases(tmp_path / "none.yaml")
    path = tmp_path / "garbled.yaml"
    path.write_text("- id: [unclosed\n")
    with pytest.raises(FineStepError):
        finestep.read_cases(path)
    path.write_text("{}\n")
    with pytest.raises(FineStepError, match="list"):
        finestep.read_cases(path)


# side levels and arcs the bench can drive

def test_side_levels():
    cell = config.cell("edpal_tgmux2_1")
    assert finestep.side_levels(cell, MUX) == {"A0": 0, "A1": 1}


@pytest.mark.parametrize("when", ["!A0", "A0|A1", "!A0&A1&S", "!A0&A0", "!A0&B"])
def test_bad_side_levels_fail(when):
    cell = config.cell("edpal_tgmux2_1")
    with pytest.raises(FineStepError):
        finestep.side_levels(cell, Case("bad", cell.name, "S", "X", when, 1.5, 0.0005, ("tt_025C_1v80",)))


@pytest.mark.parametrize("cell, pin, output", [
    ("edpal_tgmux2_1", "A1", "X"), ("edpal_gdif1_1", "B", "Y"), ("edpal_tgmux2_1", "S", "Y"),
])
def test_arcs_the_bench_does_not_describe_fail(cell, pin, output):
    with pytest.raises(FineStepError):
        finestep.check_case(config.cell(cell), Case("bad", cell, pin, output, "", 1.5, 0.0005, ("tt_025C_1v80",)))


def test_weak_low_is_refused_only_where_it_is_reached():
    gdif = config.cell("edpal_gdif1_1")
    weak = Case("weak", gdif.name, "B", "Y", "!A", 1.5, 0.0005, ("tt_025C_1v80",))
    with pytest.raises(FineStepError, match="weak low"):
        finestep.check_case(dataclasses.replace(gdif, through=[]), weak)
    finestep.check_case(gdif, Case("full", gdif.name, "A", "Y", "B", 1.5, 0.0005, ("tt_025C_1v80",)))
    npmux = config.cell("edpal_npmux2_1")
    finestep.check_case(npmux, Case("stated", npmux.name, "S", "Y", "A0&!A1", 0.01, 0.15, ("tt_025C_1v80",)))


# table entries

def test_table_entry_of_each_when():
    library = _library()
    positive = finestep.timing_group(library, MUX)
    assert finestep.senses(positive, MUX)
    assert finestep.table_ps(positive, MUX) == pytest.approx(
        {"delay_rise": 102.0, "slew_rise": 112.0, "delay_fall": 122.0, "slew_fall": 132.0})

    # the same condition written in another order names the same group
    reordered = Case("mux", "edpal_tgmux2_1", "S", "X", "A1 & !A0", 0.8, 0.0015, ("tt_025C_1v80",))
    assert finestep.table_ps(finestep.timing_group(library, reordered), reordered)["delay_rise"] == pytest.approx(101.0)

    negative_case = Case("mux", "edpal_tgmux2_1", "S", "X", "A0&!A1", 1.5, 0.0005, ("tt_025C_1v80",))
    negative = finestep.timing_group(library, negative_case)
    assert not finestep.senses(negative, negative_case)
    assert finestep.table_ps(negative, negative_case)["delay_rise"] == pytest.approx(202.0)


@pytest.mark.parametrize("case", [
    Case("off_grid", "edpal_tgmux2_1", "S", "X", "!A0&A1", 1.2, 0.0005, ("tt_025C_1v80",)),
    Case("no_load", "edpal_tgmux2_1", "S", "X", "!A0&A1", 1.5, 0.004, ("tt_025C_1v80",)),
])
def test_point_off_the_grid_fails(case):
    with pytest.raises(FineStepError, match="not a point"):
        finestep.table_ps(finestep.timing_group(_library(), case), case)


@pytest.mark.parametrize("replace, match", [
    (('"0.1320, 0.1330"', '"0.1320, 0.13x0"'), "not a number"),
    (('"0.1300, 0.1310", \\\n            "0.1320, 0.1330"', '"0.1300, 0.1310"'), "no point"),
    (("fall_transition (delay_2x2)", "fall_transitions (delay_2x2)"), "0 tables"),
    (('index_1 ("0.8, 1.5");\n          index_2 ("0.0005, 0.0015");\n          values ("0.1300',
      'index_1 ("0.8, 1.5x");\n          index_2 ("0.0005, 0.0015");\n          values ("0.1300'), "not a number"),
])
def test_garbled_table_fails(replace, match):
    library = _library(replace)
    with pytest.raises(FineStepError, match=match):
        finestep.table_ps(finestep.timing_group(library, MUX), MUX)


@pytest.mark.parametrize("replace", [
    ('when : "!A0&A1";', 'when : "A0&A1";'),
    ('when : "A0&!A1";', 'when : "!A0&A1";'),
    ("related_pin : S;\n        when : \"!A0&A1\"", "related_pin : A1;\n        when : \"!A0&A1\""),
])
def test_timing_group_missing_or_twice_fails(replace):
    with pytest.raises(FineStepError, match="timing groups"):
        finestep.timing_group(_library(replace), MUX)


def test_sense_neither_unate_fails():
    library = _library(("timing_sense : positive_unate;", "timing_sense : non_unate;"))
    with pytest.raises(FineStepError, match="timing_sense"):
        finestep.senses(finestep.timing_group(library, MUX), MUX)


# figures from the crossings

VALUES = {"in50_r": 1.0e-9, "out50_r": 1.1e-9, "outa_r": 1.08e-9, "outb_r": 1.15e-9,
          "in50_f": 5.0e-9, "out50_f": 5.3e-9, "outa_f": 5.28e-9, "outb_f": 5.34e-9}
TABLE = {"delay_rise": 100.0, "delay_fall": 300.0, "slew_rise": 70.0, "slew_fall": 60.0}


@pytest.mark.parametrize("positive", [True, False])
def test_figures_follow_the_sense(positive):
    found = {figure.field: figure.simulated_ps for figure in finestep.figures(VALUES, positive, TABLE)}
    first, second = ("rise", "fall") if positive else ("fall", "rise")
    assert found[f"delay_{first}"] == pytest.approx(100.0)
    assert found[f"slew_{first}"] == pytest.approx(70.0)
    assert found[f"delay_{second}"] == pytest.approx(300.0)
    assert found[f"slew_{second}"] == pytest.approx(60.0)


def test_output_before_its_input_fails():
    with pytest.raises(FineStepError, match="did not follow"):
        finestep.figures(dict(VALUES, out50_r=0.9e-9), True, TABLE)


# deck

def test_deck_drives_the_case(tmp_path):
    netlist = tmp_path / "mux.spice"
    netlist.write_text(".subckt edpal_tgmux2_1 A0 A1 S X VGND VNB VPB VPWR\n.ends\n")
    cell = config.cell("edpal_tgmux2_1")
    corner = config.corner("tt_025C_1v80")
    pairs = [(0.0, 0.0), (0.5, 0.2), (1.5, 0.8), (2.0, 1.0)]
    text, names = finestep.deck(cell, MUX, corner, netlist, pairs, True, "/pdk")
    print(text)
    assert "Vside_A0 A0 0 0" in text and "Vside_A1 A1 0 1.8" in text
    assert "Cload X 0 0.0005p" in text
    assert "Xdut A0 A1 S X VGND VGND VPWR VPWR edpal_tgmux2_1" in text
    assert f" 0 {finestep.STEP_PS:g}p" in text
    # the input's 20% to 80% time is the case's slew
    assert "0.85n 0.36 2.35n 1.44" in text
    assert len(names) == 8


def test_deck_refuses_a_netlist_that_does_not_fit(tmp_path):
    cell = config.cell("edpal_tgmux2_1")
    corner = config.corner("tt_025C_1v80")
    pairs = [(0.0, 0.0), (1.0, 0.5), (2.0, 1.0)]
    netlist = tmp_path / "other.spice"
    netlist.write_text(".subckt edpal_inv_1 A Y VGND VNB VPB VPWR\n.ends\n")
    with pytest.raises(FineStepError, match="no .subckt"):
        finestep.deck(cell, MUX, corner, netlist, pairs, True, "/pdk")
    netlist.write_text(".subckt edpal_tgmux2_1 A0 A1 S X Z VGND VNB VPB VPWR\n.ends\n")
    with pytest.raises(FineStepError, match="Z"):
        finestep.deck(cell, MUX, corner, netlist, pairs, True, "/pdk")


# judgement against the pending list

def test_listed_miss_passes(tmp_path):
    misses = finestep.judge([_record(75.0, 69.0)], _pending(tmp_path, "mux_slowest/tt_025C_1v80"))
    assert [record.key for record, _ in misses] == ["mux_slowest/tt_025C_1v80"]


def test_unlisted_miss_fails(tmp_path):
    with pytest.raises(FineStepError, match="not listed"):
        finestep.judge([_record(75.0, 69.0)], _pending(tmp_path))


def test_listed_case_that_holds_fails(tmp_path):
    with pytest.raises(FineStepError, match="holds but is listed"):
        finestep.judge([_record(70.0, 69.0)], _pending(tmp_path, "mux_slowest/tt_025C_1v80"))


def test_listing_of_no_case_fails(tmp_path):
    with pytest.raises(FineStepError, match="names no case"):
        finestep.judge([_record(70.0, 69.0)], _pending(tmp_path, "other/tt_025C_1v80"))


def test_case_judged_twice_fails(tmp_path):
    with pytest.raises(FineStepError, match="twice"):
        finestep.judge([_record(70.0, 69.0), _record(70.0, 69.0)], _pending(tmp_path))


def test_missing_pending_list_fails(tmp_path):
    with pytest.raises(FineStepError):
        finestep.judge([_record(70.0, 69.0)], tmp_path / "none")
