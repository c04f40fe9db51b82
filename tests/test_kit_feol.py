"""The kit's front-end deck on drawn cases and on the built cells and rows"""

import importlib.util
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest
import yaml

from edpal.pending import listed as pending_listed
from edpal.rows import plan

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "kit_feol.py"
CASES = ROOT / "tests" / "cases" / "kit_feol"
PENDING = ROOT / "signoff" / "pending"
FEOL_LINE = "FEOL    = false # front-end-of-line checks"
THREADS_LINE = "threads(4)"
PER_CELL = re.compile(r"^kit-feol: (\S+): (PASS|FAIL|ERROR)(?: in \d+\.\d s)?: (.*)$")
SUMMARY = re.compile(r"^kit-feol: \d+ files?, (?:\d+ rows?, )?\d+ fail, \d+ listed, \d+ stale, \d+ error: KIT FEOL (PASS|OPEN|FAIL)$")

spec = importlib.util.spec_from_file_location("kit_feol", SCRIPT)
kit_feol = importlib.util.module_from_spec(spec)
sys.modules["kit_feol"] = kit_feol
spec.loader.exec_module(kit_feol)

# A stand-in for klayout that copies the case report named after the input GDS, or writes none
FAKE_KLAYOUT = """\
import shutil, sys
from pathlib import Path
values = dict(argument.split("=", 1) for argument in sys.argv[1:] if "=" in argument)
case = Path({cases!r}) / (Path(values["input"]).stem + ".lyrdb")
if case.is_file():
    shutil.copy(case, values["report"])
sys.exit({code})
"""


def kit_listed():
    """Rows named by the kit: rows of the committed pending list"""
    return {key.rpartition("/")[2] for key in pending_listed("kit:")}


def run_script(*arguments, environ=None):
    command = [sys.executable, str(SCRIPT), *map(str, arguments)]
    print(f"run: {' '.join(command)}", flush=True)
    result = subprocess.run(command, capture_output=True, text=True, env=environ)
    print(result.stdout, result.stderr)
    return result


def per_cell(stdout):
    rows = {}
    for line in stdout.splitlines():
        match = PER_CELL.match(line)
        if match:
            rows[match.group(1)] = (match.group(2), match.group(3))
    return rows


def verdict(stdout):
    lines = stdout.strip().splitlines()
    match = SUMMARY.match(lines[-1]) if lines else None
    assert match, f"no summary line last in:\n{stdout}"
    return match.group(1)


def write_deck(path, lines):
    path.write_text("".join(f"{line}\n" for line in lines))
    return path


def fake_kit(tmp_path):
    """A PDK_ROOT holding a small deck with both switched lines"""
    deck = tmp_path / "kit" / kit_feol.KIT_DECK
    deck.parent.mkdir(parents=True)
    write_deck(deck, ["# deck", FEOL_LINE, "BEOL    = true # back-end-of-line checks", THREADS_LINE, "deep"])
    return tmp_path / "kit"


def run_fake(tmp_path, cells, *options, code=0):
    """Run the script with the stand-in klayout on empty GDS files named after the case reports"""
    program = tmp_path / "klayout"
    program.write_text(f"#!{sys.executable}\n" + FAKE_KLAYOUT.format(cases=str(CASES), code=code))
    program.chmod(0o755)
    files = []
    for name in cells:
        path = tmp_path / f"{name}.gds"
        path.write_bytes(b"")
        files.append(path)
    environ = dict(os.environ, PDK_ROOT=str(fake_kit(tmp_path)))
    return run_script("--klayout", program, "--out", tmp_path / "out", *options, *files, environ=environ)


# deck copy

def test_copy_switches_exactly_two_lines(tmp_path):
    source = write_deck(tmp_path / "source.lydrc", ["# deck", FEOL_LINE, "BEOL    = true", THREADS_LINE, "deep"])
    copy = kit_feol.copy_deck(source, tmp_path / "build" / "copy.lydrc")
    assert copy.read_text().splitlines() == [
        "# deck", "FEOL    = true # front-end-of-line checks", "BEOL    = true", "threads(1)", "deep"]


@pytest.mark.parametrize("dropped", [FEOL_LINE, THREADS_LINE])
def test_copy_without_a_line_fails(tmp_path, dropped):
    lines = [line for line in ["# deck", FEOL_LINE, THREADS_LINE] if line != dropped]
    source = write_deck(tmp_path / "source.lydrc", lines)
    with pytest.raises(kit_feol.CheckError, match=re.escape(f"the line '{dropped}' is found 0 times, expected once")):
        kit_feol.copy_deck(source, tmp_path / "copy.lydrc")
    assert not (tmp_path / "copy.lydrc").exists()


@pytest.mark.parametrize("repeated", [FEOL_LINE, THREADS_LINE])
def test_copy_with_a_line_twice_fails(tmp_path, repeated):
    source = write_deck(tmp_path / "source.lydrc", ["# deck", FEOL_LINE, THREADS_LINE, repeated])
    with pytest.raises(kit_feol.CheckError, match=re.escape(f"the line '{repeated}' is found 2 times, expected once")):
        kit_feol.copy_deck(source, tmp_path / "copy.lydrc")


def test_copy_of_the_kit_deck(tmp_path):
    source = kit_feol.kit_deck()
    copy = kit_feol.copy_deck(source, tmp_path / "copy.lydrc")
    before = source.read_text().splitlines()
    after = copy.read_text().splitlines()
    changed = [(old, new) for old, new in zip(before, after) if old != new]
    assert len(before) == len(after)
    assert changed == [(FEOL_LINE, "FEOL    = true # front-end-of-line checks"), (THREADS_LINE, "threads(1)")]


@pytest.mark.parametrize("root, refusal", [
    (None, "PDK_ROOT is not set"),
    ("nokit", "sky130A.lydrc: no such file"),
])
def test_kit_deck_not_found_fails(tmp_path, root, refusal):
    environ = {} if root is None else {"PDK_ROOT": str(tmp_path / root)}
    with pytest.raises(kit_feol.CheckError, match=re.escape(refusal)):
        kit_feol.kit_deck(environ)


def test_run_without_the_kit_deck_fails(tmp_path):
    environ = dict(os.environ, PDK_ROOT=str(tmp_path / "nokit"))
    result = run_script("--out", tmp_path / "out", tmp_path / "cell.gds", environ=environ)
    assert result.returncode == 2
    assert "no such file (the kit's KLayout deck under PDK_ROOT)" in result.stdout
    assert verdict(result.stdout) == "FAIL"


# report reader

def test_items_counted_by_category():
    report = kit_feol.read_report(CASES / "counted.lyrdb")
    assert report.top == "counted"
    assert report.categories == {"npc.4", "n/psdm.10a", "n/psdm.10b", "pwbm", "pwbm.sub.x"}
    assert [item.category for item in report.items] == ["npc.4", "n/psdm.10a", "npc.4", "pwbm", "pwbm.sub.x"]
    assert report.items[0].cell == "counted"
    assert report.items[0].value == "edge-pair: (1.061,0.695;0.749,0.695)/(0.83,0.655;0.98,0.655)"


def test_clean_report_has_no_items():
    report = kit_feol.read_report(CASES / "clean.lyrdb")
    assert report.top == "clean" and report.items == []


@pytest.mark.parametrize("case, refusal", [
    ("absent.lyrdb", "absent.lyrdb: no report"),
    ("garbled.lyrdb", "not a readable report"),
    ("no_items.lyrdb", "no <items> section"),
    ("undeclared.lyrdb", "item category licon.13 is not among the 5 declared ones"),
    ("unreadable_category.lyrdb", "item category \"'npc.4\" cannot be read"),
])
def test_bad_report_fails(case, refusal):
    with pytest.raises(kit_feol.CheckError, match=re.escape(refusal)):
        kit_feol.read_report(CASES / case)


def test_report_without_categories_fails(tmp_path):
    path = tmp_path / "bare.lyrdb"
    path.write_text("<?xml version='1.0'?>\n<report-database>\n <top-cell>bare</top-cell>\n <items>\n </items>\n</report-database>\n")
    with pytest.raises(kit_feol.CheckError, match="no <categories> section"):
        kit_feol.read_report(path)


# judge

def items(*categories, cell="cell"):
    return [kit_feol.Item(category, cell, f"box: ({index},0;{index + 1},1)") for index, category in enumerate(categories)]


def test_clean_cell_passes():
    assert kit_feol.judge("logic", [], set()) == ("pass", "no items")


@pytest.mark.parametrize("found", [["n/psdm.10a"], ["n/psdm.10b"], ["n/psdm.10a", "n/psdm.10b", "n/psdm.10a"]])
def test_tap_implant_area_allowed_on_the_tap(found):
    status, message = kit_feol.judge("tap", items(*found, cell="tap"), {"tap"})
    assert status == "pass" and message.endswith("allowed on the tap cell alone")


@pytest.mark.parametrize("category", ["n/psdm.10a", "n/psdm.10b"])
def test_tap_implant_area_fails_on_a_logic_cell(category):
    status, message = kit_feol.judge("logic", items(category, cell="logic"), {"tap"})
    assert status == "fail"
    assert message == f"1 item ({category} 1), first {category} in logic at box: (0,0;1,1)"


@pytest.mark.parametrize("found", [["npc.4"], ["n/psdm.10a", "npc.4"], ["npc.4", "n/psdm.10b"]])
def test_another_category_fails_on_the_tap(found):
    status, message = kit_feol.judge("tap", items(*found, cell="tap"), {"tap"})
    assert status == "fail"
    assert "first npc.4 in tap" in message


def test_counts_by_category_and_first_failing_item():
    status, message = kit_feol.judge("logic", items("npc.4", "n/psdm.10a", "npc.4", cell="logic"), set())
    assert status == "fail"
    assert message == "3 items (n/psdm.10a 1, npc.4 2), first npc.4 in logic at box: (0,0;1,1)"


# whole run, with a stand-in klayout

def test_clean_and_tap_pass(tmp_path):
    result = run_fake(tmp_path, ["clean", "tap"], "--tap", "tap")
    rows = per_cell(result.stdout)
    assert rows["clean"] == ("PASS", "no items")
    assert rows["tap"] == ("PASS", "n/psdm.10a 1, n/psdm.10b 1, allowed on the tap cell alone")
    assert result.stdout.strip().splitlines()[-1] == "kit-feol: 2 files, 0 fail, 0 listed, 0 stale, 0 error: KIT FEOL PASS"
    assert result.returncode == 0
    deck = (tmp_path / "out" / kit_feol.DECK_NAME).read_text()
    assert "FEOL    = true # front-end-of-line checks" in deck and "threads(1)" in deck


def test_tap_report_on_a_logic_cell_fails(tmp_path):
    result = run_fake(tmp_path, ["tap"])
    assert per_cell(result.stdout)["tap"][0] == "FAIL"
    assert result.stdout.strip().splitlines()[-1] == "kit-feol: 1 file, 1 fail, 0 listed, 0 stale, 0 error: KIT FEOL FAIL"
    assert result.returncode == 1


def test_unknown_tap_name_fails(tmp_path):
    result = run_fake(tmp_path, ["clean"], "--tap", "nocell")
    assert per_cell(result.stdout)["clean"][0] == "PASS"
    assert "--tap nocell names no checked cell" in result.stdout
    assert verdict(result.stdout) == "FAIL" and result.returncode == 2


@pytest.mark.parametrize("cell, code, refusal", [
    ("clean", 1, "exited with 1"),
    ("absent", 0, "absent.lyrdb: no report"),
    ("garbled", 0, "not a readable report"),
    ("no_items", 0, "no <items> section"),
    ("undeclared", 0, "is not among the 5 declared ones"),
])
def test_failed_run_fails(tmp_path, cell, code, refusal):
    result = run_fake(tmp_path, [cell], code=code)
    status, message = per_cell(result.stdout)[cell]
    assert status == "ERROR" and refusal in message
    assert verdict(result.stdout) == "FAIL" and result.returncode == 2


def test_old_report_is_not_read_again(tmp_path):
    (tmp_path / "out").mkdir()
    old = (CASES / "clean.lyrdb").read_text().replace("<top-cell>clean</top-cell>", "<top-cell>absent</top-cell>")
    (tmp_path / "out" / "absent.lyrdb").write_text(old)
    result = run_fake(tmp_path, ["absent"])
    status, message = per_cell(result.stdout)["absent"]
    assert status == "ERROR" and message.endswith("absent.lyrdb: no report")
    assert verdict(result.stdout) == "FAIL" and result.returncode == 2


def test_report_of_another_cell_fails(tmp_path):
    result = run_fake(tmp_path, ["other_top"])
    status, message = per_cell(result.stdout)["other_top"]
    assert status == "ERROR" and message.endswith("top cell clean, expected other_top")
    assert verdict(result.stdout) == "FAIL" and result.returncode == 2


def test_missing_klayout_fails(tmp_path):
    (tmp_path / "cell.gds").write_bytes(b"")
    environ = dict(os.environ, PDK_ROOT=str(fake_kit(tmp_path)))
    result = run_script("--klayout", tmp_path / "absent", "--out", tmp_path / "out", tmp_path / "cell.gds", environ=environ)
    assert "absent: no such program" in per_cell(result.stdout)["cell"][1]
    assert verdict(result.stdout) == "FAIL" and result.returncode == 2


def test_missing_gds_fails(tmp_path):
    environ = dict(os.environ, PDK_ROOT=str(fake_kit(tmp_path)))
    result = run_script("--out", tmp_path / "out", tmp_path / "absent.gds", environ=environ)
    assert "absent.gds: no such file" in per_cell(result.stdout)["absent"][1]
    assert verdict(result.stdout) == "FAIL" and result.returncode == 2


# the kit's deck on drawn cells

def implant_cell(path, name):
    """An nsdm and a psdm rectangle, each 0.4 x 0.6 um (0.24 um2, under the 0.265 um2 least area) and 1 um apart"""
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell(name)
    cell.add(gdstk.rectangle((0.0, 0.0), (0.4, 0.6), layer=93, datatype=44))
    cell.add(gdstk.rectangle((1.4, 0.0), (1.8, 0.6), layer=94, datatype=20))
    library.write_gds(str(path))
    return path


def test_kit_deck_on_small_implants(tmp_path):
    assert shutil.which("klayout"), "missing tool: klayout"
    tap = implant_cell(tmp_path / "tap.gds", "tap")
    logic = implant_cell(tmp_path / "logic.gds", "logic")
    result = run_script("--out", tmp_path / "out", "--tap", "tap", tap, logic)
    rows = per_cell(result.stdout)
    assert rows["tap"] == ("PASS", "n/psdm.10a 1, n/psdm.10b 1, allowed on the tap cell alone")
    assert rows["logic"][0] == "FAIL"
    assert rows["logic"][1].startswith("2 items (n/psdm.10a 1, n/psdm.10b 1), first n/psdm.10a in logic at polygon: ")
    assert verdict(result.stdout) == "FAIL" and result.returncode == 1


# rows: placing items

ROW_LINE = re.compile(r"^kit-feol: row (\S+): (PASS|FAIL|MISS): (.*)$")
ITEM = """  <item>
   <tags/>
   <category>'{category}'</category>
   <cell>{cell}</cell>
   <visited>false</visited>
   <multiplicity>1</multiplicity>
   <values>
{values}
   </values>
  </item>
"""


def per_row(stdout):
    rows = {}
    for line in stdout.splitlines():
        match = ROW_LINE.match(line)
        if match:
            rows[match.group(1)] = (match.group(2), match.group(3))
    return rows


def write_report(path, top, found=()):
    """A report of the clean case for another top cell, holding the given (category, values, cell) items"""
    text = (CASES / "clean.lyrdb").read_text().replace("<top-cell>clean</top-cell>", f"<top-cell>{top}</top-cell>")
    items = "".join(ITEM.format(category=category, cell=cell or top,
                                values="\n".join(f"    <value>{value}</value>" for value in values))
                    for category, values, cell in found)
    path.write_text(text.replace(" <items>\n </items>", f" <items>\n{items} </items>"))
    return path


def implant_layout(path, name, width, height=2.0, boundary=True):
    """A cell of nsdm under psdm across its width, with its prBoundary unless told"""
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell(name)
    cell.add(gdstk.rectangle((0.0, 0.0), (width, 0.6), layer=93, datatype=44))
    cell.add(gdstk.rectangle((0.0, 0.6), (width, height), layer=94, datatype=20))
    if boundary:
        cell.add(gdstk.rectangle((0.0, 0.0), (width, height), layer=235, datatype=4))
    library.write_gds(str(path))
    return path


WIDTHS = {"a": 1.0, "b": 2.0, "tap": 0.5}


def row_base(name, cells=("a", "b"), taps=()):
    """Bottom of a row in the row layout, rows 2 um tall one above the other in the order of the plan"""
    names = [row.name for row in plan(list(cells), list(taps))]
    return names.index(name) * (2.0 + kit_feol.ROW_CLEARANCE_NM / 1000)


def in_row(name, x0, y0, x1, y1, **placing):
    base = row_base(name, **placing)
    return f"box: ({x0},{y0 + base:.3f};{x1},{y1 + base:.3f})"


def run_rows(tmp_path, found=(), *options, cells=("a", "b"), rows_top=kit_feol.ROWS_TOP, rows_report=True, damaged=None):
    """Run the script with --rows and the stand-in klayout on drawn cells, each alone clean"""
    cases = tmp_path / "cases"
    cases.mkdir(exist_ok=True)
    files = []
    for name in cells:
        path = tmp_path / f"{name}.gds"
        if name == damaged:
            path.write_bytes(b"\x00\x06\x00\x02\x02\x58this is not a stream file")
        else:
            implant_layout(path, name, WIDTHS.get(name, 1.0), boundary=name != "open")
        files.append(path)
        write_report(cases / f"{name}.lyrdb", name)
    if rows_report:
        write_report(cases / f"{kit_feol.ROWS_TOP}.lyrdb", rows_top, found)
    program = tmp_path / "klayout"
    program.write_text(f"#!{sys.executable}\n" + FAKE_KLAYOUT.format(cases=str(cases), code=0))
    program.chmod(0o755)
    environ = dict(os.environ, PDK_ROOT=str(fake_kit(tmp_path)))
    return run_script("--klayout", program, "--out", tmp_path / "out", "--rows", *options, *files, environ=environ)


@pytest.mark.parametrize("value, expected", [
    ("box: (0.1,60.2;0.3,60.4)", (0.1, 60.2, 0.3, 60.4)),
    ("polygon: (0,-0.19;0,0.19;0.46,0.19;0.46,-0.19)", (0.0, -0.19, 0.46, 0.19)),
    ("polygon: (0,0;0,2;2,2;2,0/0.5,0.5;1,0.5;1,1;0.5,1)", (0.0, 0.0, 2.0, 2.0)),
    ("edge-pair: (1.061,0.695;0.749,0.695)/(0.83,0.655;0.98,0.655)", (0.749, 0.655, 1.061, 0.695)),
    ("edge-pair: (1,2;3,2)|(1,1;3,1)", (1.0, 1.0, 3.0, 2.0)),
    ("edge: (-1e-3,5;2,5)", (-0.001, 5.0, 2.0, 5.0)),
])
def test_item_box(value, expected):
    box = kit_feol.item_box(kit_feol.Item("npc.4", "top", value, (value,)))
    assert box == pytest.approx(expected)


@pytest.mark.parametrize("value", ["float: 0.25", "text: 'VPWR'", "", "polygon: ()"])
def test_item_without_a_place_is_refused(value):
    with pytest.raises(kit_feol.CheckError, match="gives no place"):
        kit_feol.item_box(kit_feol.Item("npc.4", "top", value, (value,)))


def test_items_go_to_their_rows():
    windows = {"a+a": kit_feol.Window(-1.0, -1.0, 3.0, 3.0), "a+b": kit_feol.Window(-1.0, 11.0, 4.0, 15.0)}
    items = [kit_feol.Item("npc.4", "top", value, (value,)) for value in (
        "box: (0,0;1,1)", "box: (2,12;3,13)", "box: (0,5;1,6)", "box: (0,2;1,13)", "box: (3.5,0;3.6,1)")]
    found, errors = kit_feol.assign_items(items, windows, "top")
    assert [item.value for item, _ in found["a+a"]] == ["box: (0,0;1,1)"]
    assert [item.value for item, _ in found["a+b"]] == ["box: (2,12;3,13)"]
    assert errors == [
        "item npc.4 at (0.000, 5.000)-(1.000, 6.000) um lies outside every row",
        "item npc.4 at (0.000, 2.000)-(1.000, 13.000) um lies outside every row",
        "item npc.4 at (3.500, 0.000)-(3.600, 1.000) um lies outside every row",
    ]


def test_item_of_another_cell_is_refused():
    windows = {"a+a": kit_feol.Window(-1.0, -1.0, 3.0, 3.0)}
    found, errors = kit_feol.assign_items([kit_feol.Item("npc.4", "a", "box: (0,0;1,1)", ("box: (0,0;1,1)",))], windows, "top")
    assert found == {"a+a": []}
    assert errors == ["item npc.4 is in cell a, not in top, so its row is not known"]


# rows: whole run, with a stand-in klayout

def test_clean_rows_pass(tmp_path):
    result = run_rows(tmp_path)
    rows = per_row(result.stdout)
    assert sorted(rows) == sorted(row.name for row in plan(["a", "b"], []))
    assert set(rows.values()) == {("PASS", "no items")}
    assert result.stdout.strip().splitlines()[-1] == "kit-feol: 2 files, 16 rows, 0 fail, 0 listed, 0 stale, 0 error: KIT FEOL PASS"
    assert result.returncode == 0
    library = gdstk.read_gds(str(tmp_path / "out" / f"{kit_feol.ROWS_TOP}.gds"))
    assert [cell.name for cell in library.top_level()] == [kit_feol.ROWS_TOP] and len(library.cells) == 1


@pytest.mark.parametrize("value", [
    "box: ({x0},{y0};{x1},{y1})",
    "polygon: ({x0},{y0};{x0},{y1};{x1},{y1};{x1},{y0})",
    "edge-pair: ({x0},{y0};{x1},{y0})/({x0},{y1};{x1},{y1})",
])
def test_row_item_fails_its_row(tmp_path, value):
    base = row_base("a+b:MY")
    text = value.format(x0=0.1, x1=0.3, y0=round(base + 0.2, 3), y1=round(base + 0.4, 3))
    result = run_rows(tmp_path, [("n/psdm.10a", [text], None)])
    rows = per_row(result.stdout)
    assert rows["a+b:MY"] == ("FAIL", "1 item (n/psdm.10a 1), first n/psdm.10a at (0.100, 0.200)-(0.300, 0.400) um in the row")
    assert [name for name, (status, _) in rows.items() if status != "PASS"] == ["a+b:MY"]
    assert verdict(result.stdout) == "FAIL" and result.returncode == 1


@pytest.mark.parametrize("value", ["box: (0.1,5;0.3,6)", "box: (0.1,1;0.3,13)", "box: (5.2,1;5.5,1.5)"])
def test_item_outside_every_row_fails(tmp_path, value):
    result = run_rows(tmp_path, [("n/psdm.10a", [value], None)])
    assert "lies outside every row" in result.stdout
    assert set(status for status, _ in per_row(result.stdout).values()) == {"PASS"}
    assert verdict(result.stdout) == "FAIL" and result.returncode == 2


def test_row_item_in_another_cell_fails(tmp_path):
    result = run_rows(tmp_path, [("npc.4", [in_row("a+a", 0.1, 0.1, 0.2, 0.2)], "a")])
    assert "item npc.4 is in cell a, not in edpal_rows, so its row is not known" in result.stdout
    assert verdict(result.stdout) == "FAIL" and result.returncode == 2


def test_row_item_without_place_fails(tmp_path):
    result = run_rows(tmp_path, [("npc.4", ["float: 0.25"], None)])
    assert "has a value that gives no place: float: 0.25" in result.stdout
    assert verdict(result.stdout) == "FAIL" and result.returncode == 2


def test_tap_items_are_not_allowed_in_rows(tmp_path):
    (tmp_path / "cases").mkdir()
    placing = {"cells": ("a", "tap"), "taps": ("tap",)}
    found = [("n/psdm.10a", [in_row("a+tap:MY+a", 1.0, -0.19, 1.5, 0.19, **placing)], None)]
    result = run_rows(tmp_path, found, "--tap", "tap", cells=("a", "tap"))
    rows = per_row(result.stdout)
    assert len(rows) == 16 + 8
    assert rows["a+tap:MY+a"][0] == "FAIL"
    assert rows["a+tap:MY+a"][1].endswith("first n/psdm.10a at (1.000, -0.190)-(1.500, 0.190) um in the row")
    assert verdict(result.stdout) == "FAIL" and result.returncode == 1


def test_listed_row_item_is_open(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("kit:n/psdm.10a/a+b:MY  0.2000 um2 against 0.265 um2, drawn case\n")
    result = run_rows(tmp_path, [("n/psdm.10a", [in_row("a+b:MY", 0.1, 0.2, 0.3, 0.4)], None)], "--pending", pending)
    assert per_row(result.stdout)["a+b:MY"] == ("MISS", "n/psdm.10a 1, listed as kit:n/psdm.10a/a+b:MY")
    assert result.stdout.strip().splitlines()[-1] == "kit-feol: 2 files, 16 rows, 0 fail, 1 listed, 0 stale, 0 error: KIT FEOL OPEN"
    assert result.returncode == 0


def test_row_with_an_unlisted_category_fails(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("kit:n/psdm.10a/a+b:MY  drawn case\n")
    found = [("n/psdm.10a", [in_row("a+b:MY", 0.1, 0.2, 0.3, 0.4)], None), ("npc.4", [in_row("a+b:MY", 1, 1, 1.2, 1.2)], None)]
    result = run_rows(tmp_path, found, "--pending", pending)
    status, message = per_row(result.stdout)["a+b:MY"]
    assert status == "FAIL" and "first npc.4 at (1.000, 1.000)-(1.200, 1.200) um in the row" in message
    assert verdict(result.stdout) == "FAIL" and result.returncode == 1


@pytest.mark.parametrize("row, reason", [
    ("kit:n/psdm.10a/a+a", "the deck reports no n/psdm.10a on a+a now"),
    ("kit:npc.4/a+b:MY", "the deck reports no npc.4 on a+b:MY now"),
    ("kit:n/psdm.10a/a+c", "names no checked row"),
])
def test_stale_kit_row_fails(tmp_path, row, reason):
    pending = tmp_path / "pending"
    pending.write_text(f"kit:n/psdm.10a/a+b:MY  drawn case\n{row}  fixed since\n")
    result = run_rows(tmp_path, [("n/psdm.10a", [in_row("a+b:MY", 0.1, 0.2, 0.3, 0.4)], None)], "--pending", pending)
    assert per_row(result.stdout)["a+b:MY"][0] == "MISS"
    assert f"stale pending row {row}: {reason}" in result.stdout
    assert verdict(result.stdout) == "FAIL" and result.returncode == 1


def test_kit_rows_not_judged_without_rows(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("kit:n/psdm.10a/a+b  drawn case\n")
    result = run_fake(tmp_path, ["clean"], "--pending", pending)
    assert "pending row kit:n/psdm.10a/a+b not judged, the rows were not run" in result.stdout
    assert verdict(result.stdout) == "PASS" and result.returncode == 0


@pytest.mark.parametrize("text, refusal", [
    ("kit:npc.4  no row\n", "kit:npc.4 is not kit:CATEGORY/ROW"),
    ("kit:npc.4/a  a cell\n", "a row holds two cells or more"),
    ("kit:npc.4/a+b:R0  turned\n", "b:R0 is not CELL or CELL:MY"),
    ("kit:npc.4/a+b\n", "kit:npc.4/a+b has no reason"),
])
def test_garbled_kit_row_fails(tmp_path, text, refusal):
    pending = tmp_path / "pending"
    pending.write_text("# open items\n" + text)
    result = run_rows(tmp_path, [], "--pending", pending)
    assert refusal in result.stdout
    assert verdict(result.stdout) == "FAIL" and result.returncode == 2


@pytest.mark.parametrize("case, refusal", [
    ({"rows_report": False}, "edpal_rows.lyrdb: no report"),
    ({"rows_top": "other"}, "top cell other, expected edpal_rows"),
    ({"cells": ("a", "open")}, "cell open has 0 prBoundary shapes, expected one rectangle"),
    ({"damaged": "b"}, "b.gds: not a readable GDS"),
])
def test_bad_rows_run_fails(tmp_path, case, refusal):
    result = run_rows(tmp_path, [], **case)
    assert refusal in result.stdout
    assert verdict(result.stdout) == "FAIL" and result.returncode == 2


def test_missing_gds_fails_the_rows(tmp_path):
    environ = dict(os.environ, PDK_ROOT=str(fake_kit(tmp_path)))
    result = run_script("--out", tmp_path / "out", "--rows", tmp_path / "absent.gds", environ=environ)
    assert "kit-feol: error: " in result.stdout and "absent.gds: no such file" in result.stdout
    assert verdict(result.stdout) == "FAIL" and result.returncode == 2


# rows: the kit's deck on drawn cells

@pytest.mark.parametrize("width, height, status", [(0.23, 0.575, "FAIL"), (0.25, 0.53, "PASS")])
def test_kit_deck_on_rows_at_the_area_limit(tmp_path, width, height, status):
    # Two copies merge their nsdm into 0.2645 or 0.2650 um2. The deck flags area under 0.265, not at it
    assert shutil.which("klayout"), "missing tool: klayout"
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell("half")
    cell.add(gdstk.rectangle((0.0, 0.0), (width, height), layer=93, datatype=44))
    cell.add(gdstk.rectangle((0.0, height), (width, height + 2.0), layer=94, datatype=20))
    cell.add(gdstk.rectangle((0.0, 0.0), (width, height + 2.0), layer=235, datatype=4))
    library.write_gds(str(tmp_path / "half.gds"))
    result = run_script("--out", tmp_path / "out", "--rows", tmp_path / "half.gds")
    rows = per_row(result.stdout)
    assert sorted(rows) == ["half+half", "half+half:MY", "half:MY+half", "half:MY+half:MY"]
    for name, (found, message) in rows.items():
        assert found == status, f"{name}: {message}"
        if status == "FAIL":
            assert message.startswith("1 item (n/psdm.10a 1), first n/psdm.10a at (0.000, 0.000)-(0.460, 0.575) um")
    # The cell alone is under the least width and area, so it fails either way
    assert per_cell(result.stdout)["half"][0] == "FAIL"
    assert verdict(result.stdout) == "FAIL" and result.returncode == 1


# built library

@pytest.mark.build
def test_built_cells_and_rows_pass_the_kit_deck():
    cells = sorted(path.name for path in (ROOT / "cells").iterdir() if (path / "cell.yaml").is_file())
    taps = [name for name in cells if yaml.safe_load((ROOT / "cells" / name / "cell.yaml").read_text()).get("class") == "welltap"]
    assert cells and taps, "no cells or no tap cell found under cells/"
    listed = kit_listed()
    options = [argument for name in taps for argument in ("--tap", name)]
    result = run_script("--out", ROOT / "build" / "kit_feol", "--rows", "--pending", PENDING, *options,
                        *(ROOT / "build" / "gds" / f"{name}.gds" for name in cells))
    rows = per_cell(result.stdout)
    assert sorted(rows) == cells, "the kit's deck did not check every cell"
    assert all(status == "PASS" for status, _ in rows.values()), result.stdout
    rows = per_row(result.stdout)
    assert sorted(rows) == sorted(row.name for row in plan(cells, taps)), "the kit's deck did not check every row"
    for name, (status, message) in rows.items():
        assert status == ("MISS" if name in listed else "PASS"), f"{name}: {message}"
    assert result.returncode == 0, result.stdout
    assert verdict(result.stdout) == ("OPEN" if listed else "PASS")
