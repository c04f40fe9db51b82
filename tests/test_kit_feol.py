"""The kit's front-end deck on drawn cases and on the built cells"""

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

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "kit_feol.py"
CASES = ROOT / "tests" / "cases" / "kit_feol"
FEOL_LINE = "FEOL    = false # front-end-of-line checks"
THREADS_LINE = "threads(4)"
PER_CELL = re.compile(r"^kit-feol: (\S+): (PASS|FAIL|ERROR)(?: in \d+\.\d s)?: (.*)$")
SUMMARY = re.compile(r"^kit-feol: \d+ files?, \d+ fail, \d+ error: KIT FEOL (PASS|FAIL)$")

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
    assert result.stdout.strip().splitlines()[-1] == "kit-feol: 2 files, 0 fail, 0 error: KIT FEOL PASS"
    assert result.returncode == 0
    deck = (tmp_path / "out" / kit_feol.DECK_NAME).read_text()
    assert "FEOL    = true # front-end-of-line checks" in deck and "threads(1)" in deck


def test_tap_report_on_a_logic_cell_fails(tmp_path):
    result = run_fake(tmp_path, ["tap"])
    assert per_cell(result.stdout)["tap"][0] == "FAIL"
    assert result.stdout.strip().splitlines()[-1] == "kit-feol: 1 file, 1 fail, 0 error: KIT FEOL FAIL"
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


# built library

@pytest.mark.build
def test_built_cells_pass_the_kit_deck():
    cells = sorted(path.name for path in (ROOT / "cells").iterdir() if (path / "cell.yaml").is_file())
    taps = [name for name in cells if yaml.safe_load((ROOT / "cells" / name / "cell.yaml").read_text()).get("class") == "welltap"]
    assert cells and taps, "no cells or no tap cell found under cells/"
    options = [argument for name in taps for argument in ("--tap", name)]
    result = run_script("--out", ROOT / "build" / "kit_feol", *options,
                        *(ROOT / "build" / "gds" / f"{name}.gds" for name in cells))
    rows = per_cell(result.stdout)
    assert sorted(rows) == cells, "the kit's deck did not check every cell"
    assert result.returncode == 0, result.stdout
    assert verdict(result.stdout) == "PASS"
