"""licon.9, npc.4 and n/psd.7 on cells, and the implant areas on rows, on drawn cases and on the built cells"""

import os
import re
import subprocess
from pathlib import Path

import gdstk
import pytest
import yaml

from edpal.pending import listed
from edpal.rows import RowError, parse, plan

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "feol_rules.py"
PENDING = ROOT / "signoff" / "pending"
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
MET1 = (68, 20)
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)
BOUNDARY = (235, 4)
PER_CELL = re.compile(r"^feol: (\S+) (\S+): (PASS|FAIL|N/A|MISS): (.*)$")
LEAST = re.compile(r"least (overlap|\d+\.\d{3} um)")
LEAST_AREA = re.compile(r"least (\d+\.\d{4} um2)")
ROW_RULES = ("n/psd.10a", "n/psd.10b", "n/psd.11")

# A rule: row of signoff/pending opens with the miss's least spacing, or its least area for a row rule
LISTED_SPACING = re.compile(r"(\d+\.\d{3} um) against ")
LISTED_AREA = re.compile(r"(\d+\.\d{4} um2) against ")


def built_misses():
    """Rule, cell or row and least figure of every rule: row of the committed pending list"""
    misses = {}
    for key, reason in listed("rule:").items():
        rule, _, name = key.rpartition("/")
        match = (LISTED_AREA if rule in ROW_RULES else LISTED_SPACING).match(reason)
        assert match, f"signoff/pending row rule:{key} does not open with its least figure: {reason}"
        misses[rule, name] = match.group(1)
    return misses


def klayout_python():
    python = os.environ.get("KLAYOUT_PYTHON") or os.environ.get("PYTHON_EXE")
    assert python, "set PYTHON_EXE (or KLAYOUT_PYTHON) to a Python with the klayout module"
    return python


def run_check(*arguments):
    command = [klayout_python(), str(SCRIPT), *map(str, arguments)]
    print(f"run: {' '.join(command)}")
    result = subprocess.run(command, capture_output=True, text=True)
    print(result.stdout, result.stderr)
    return result


def per_cell(stdout, rule="licon.9"):
    rows = {}
    for line in stdout.splitlines():
        match = PER_CELL.match(line)
        if match and match.group(1) == rule:
            rows[match.group(2)] = (match.group(3), match.group(4))
    return rows


def summary(stdout, rule):
    lines = [line for line in stdout.splitlines() if re.match(rf"feol: {re.escape(rule)}: \d+ cells?, ", line)]
    assert len(lines) == 1, f"no summary line for {rule}"
    return lines[0]


def least(message):
    match = LEAST.search(message)
    assert match, f"no least spacing in: {message}"
    return match.group(1)


def least_area(message):
    match = LEAST_AREA.search(message)
    assert match, f"no least area in: {message}"
    return match.group(1)


def write_gds(path, name, shapes, boundary="around"):
    """One flat cell; shapes are (layer, (x0, y0, x1, y1)) in um, with a prBoundary 1 um clear of them unless given"""
    if boundary == "around":
        boundary = (min(box[0] for _, box in shapes) - 1.0, min(box[1] for _, box in shapes) - 1.0,
                    max(box[2] for _, box in shapes) + 1.0, max(box[3] for _, box in shapes) + 1.0)
    if boundary is not None:
        shapes = shapes + [(BOUNDARY, boundary)]
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell(name)
    for (layer, datatype), (x0, y0, x1, y1) in shapes:
        cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer, datatype=datatype))
    library.write_gds(str(path))
    return path


def gate_contact(x0=0.0, y0=0.0):
    """A poly pad with its 0.17 um licon at (x0, y0)"""
    return [(POLY, (x0 - 0.08, y0 - 0.05, x0 + 0.25, y0 + 0.22)), (LICON, (x0, y0, x0 + 0.17, y0 + 0.17))]


def psdm_above(gap, x0=0.0, y0=0.0):
    """A psdm block whose bottom edge lies gap um above the top of the licon at (x0, y0)"""
    bottom = round(y0 + 0.17 + gap, 3)
    return [(PSDM, (x0 - 0.5, bottom, x0 + 0.7, bottom + 0.5))]


def gate(x0=0.0):
    """Poly 0.15 um wide across diffusion, leaving a gate from (x0, 0.2) to (x0 + 0.15, 0.8)"""
    return [(POLY, (x0, 0.0, x0 + 0.15, 1.0)), (DIFF, (x0 - 0.3, 0.2, x0 + 0.45, 0.8))]


def npc_above(gap, x0=0.0):
    """An npc block whose bottom edge lies gap um above the gate at x0"""
    bottom = round(0.8 + gap, 3)
    return [(NPC, (x0 - 0.5, bottom, x0 + 0.65, bottom + 0.4))]


def diffusion(layer, implant, x0=0.0):
    """A 0.5 um square of diff or tap at (x0, 0), enclosed by its implant by 0.125 um"""
    return [(layer, (x0, 0.0, x0 + 0.5, 0.5)), (implant, (x0 - 0.125, -0.125, x0 + 0.625, 0.625))]


def implant_above(implant, gap, x0=0.0):
    """An implant block whose bottom edge lies gap um above the diffusion at x0"""
    bottom = round(0.5 + gap, 3)
    return [(implant, (x0 - 0.5, bottom, x0 + 1.0, bottom + 0.5))]


def check_one(tmp_path, name, shapes, *options, boundary="around"):
    path = write_gds(tmp_path / f"{name}.gds", name, shapes, boundary)
    return run_check(*options, path)


# licon.9 limit, both sides

def test_edge_1nm_inside_fails(tmp_path):
    result = check_one(tmp_path, "inside", gate_contact() + psdm_above(0.109), "--rule", "licon.9")
    status, message = per_cell(result.stdout)["inside"]
    assert result.returncode == 1 and status == "FAIL"
    assert least(message) == "0.109 um"
    assert "FEOL FAIL" in result.stdout


def test_edge_1nm_outside_passes(tmp_path):
    result = check_one(tmp_path, "outside", gate_contact() + psdm_above(0.111), "--rule", "licon.9")
    status, message = per_cell(result.stdout)["outside"]
    assert result.returncode == 0 and status == "PASS"
    assert least(message) == "0.111 um"
    assert "FEOL PASS" in result.stdout


def test_edge_at_limit_passes(tmp_path):
    result = check_one(tmp_path, "at_limit", gate_contact() + psdm_above(0.110), "--rule", "licon.9")
    status, message = per_cell(result.stdout)["at_limit"]
    assert result.returncode == 0 and status == "PASS"
    assert least(message) == "0.110 um"


@pytest.mark.parametrize("offset, expected, status", [(0.077, "0.109 um", "FAIL"), (0.078, "0.110 um", "PASS")])
def test_corner_is_measured_euclidean(tmp_path, offset, expected, status):
    # 77 nm in x and y is 108.9 nm corner to corner, 78 nm is 110.3 nm
    corner = 0.17 + offset
    shapes = gate_contact() + [(PSDM, (corner, corner, corner + 0.5, corner + 0.5))]
    result = check_one(tmp_path, "corner", shapes, "--rule", "licon.9")
    found, message = per_cell(result.stdout)["corner"]
    assert found == status and least(message) == expected
    assert result.returncode == (0 if status == "PASS" else 1)


def test_touching_psdm_fails(tmp_path):
    result = check_one(tmp_path, "touching", gate_contact() + psdm_above(0.0), "--rule", "licon.9")
    status, message = per_cell(result.stdout)["touching"]
    assert result.returncode == 1 and status == "FAIL"
    assert least(message) == "0.000 um"


def test_overlapping_psdm_fails(tmp_path):
    result = check_one(tmp_path, "overlap", gate_contact() + psdm_above(-0.05), "--rule", "licon.9")
    status, message = per_cell(result.stdout)["overlap"]
    assert result.returncode == 1 and status == "FAIL"
    assert least(message) == "overlap"


def test_licon_inside_psdm_fails(tmp_path):
    shapes = gate_contact() + [(PSDM, (-0.5, -0.5, 0.7, 0.7))]
    result = check_one(tmp_path, "inside_psdm", shapes, "--rule", "licon.9")
    status, message = per_cell(result.stdout)["inside_psdm"]
    assert result.returncode == 1 and status == "FAIL" and least(message) == "overlap"


# licon.9, least of several, both orders

@pytest.mark.parametrize("order", [(0.05, 0.09), (0.09, 0.05)])
def test_least_of_two_violations(tmp_path, order):
    shapes = []
    for index, gap in enumerate(order):
        x0 = index * 3.0
        shapes += gate_contact(x0) + psdm_above(gap, x0)
    result = check_one(tmp_path, "two", shapes, "--rule", "licon.9")
    status, message = per_cell(result.stdout)["two"]
    assert result.returncode == 1 and status == "FAIL"
    assert least(message) == "0.050 um"
    assert "2 poly licons" in message and "2 under 0.110 um" in message
    assert "0.050 um to psdm at" in message and "0.090 um to psdm at" in message


@pytest.mark.parametrize("order", [("near", "far"), ("far", "near")])
def test_least_over_cells(tmp_path, order):
    gaps = {"near": 0.09, "far": 0.2}
    paths = [write_gds(tmp_path / f"{name}.gds", name, gate_contact() + psdm_above(gaps[name])) for name in order]
    result = run_check("--rule", "licon.9", *paths)
    assert result.returncode == 1
    assert "least 0.090 um (near)" in summary(result.stdout, "licon.9")


# licons that licon.9 does not cover

def test_diffusion_licon_near_psdm_passes(tmp_path):
    # A diffusion licon 0.05 um from psdm and one inside it, with a poly licon 0.2 um away
    diffusion_licons = [
        (DIFF, (2.0, 0.0, 2.5, 0.5)), (LICON, (2.1, 0.1, 2.27, 0.27)),
        (DIFF, (2.0, 1.0, 2.5, 1.5)), (LICON, (2.1, 1.2, 2.27, 1.37)),
        (PSDM, (1.9, 0.32, 2.6, 1.6)),
    ]
    result = check_one(tmp_path, "diffusion", gate_contact() + psdm_above(0.2) + diffusion_licons, "--rule", "licon.9")
    status, message = per_cell(result.stdout)["diffusion"]
    assert result.returncode == 0 and status == "PASS"
    assert least(message) == "0.200 um" and "1 poly licon," in message


# tap cell

TAP_CELL = [(TAP, (0.1, 0.1, 0.36, 0.5)), (LICON, (0.145, 0.215, 0.315, 0.385)), (PSDM, (-0.1, -0.1, 0.56, 0.7)),
            (NSDM, (-0.1, 0.9, 0.56, 1.5))]


def test_tap_without_poly_is_not_applicable(tmp_path):
    path = write_gds(tmp_path / "tap.gds", "tap", TAP_CELL)
    logic = write_gds(tmp_path / "logic.gds", "logic", gate_contact() + psdm_above(0.12))
    result = run_check("--rule", "licon.9", "--no-poly", "tap", path, logic)
    status, message = per_cell(result.stdout)["tap"]
    assert result.returncode == 0 and status == "N/A"
    assert "no poly" in message and "does not apply" in message
    assert "1 pass, 1 not applicable" in summary(result.stdout, "licon.9")


def test_tap_cell_gets_npsd7_only(tmp_path):
    path = write_gds(tmp_path / "tap.gds", "tap", TAP_CELL)
    logic = write_gds(tmp_path / "logic.gds", "logic", gate() + npc_above(0.2))
    result = run_check("--rule", "npc.4", "--rule", "n/psd.7", "--no-poly", "tap", path, logic)
    assert per_cell(result.stdout, "npc.4")["tap"][0] == "N/A"
    status, message = per_cell(result.stdout, "n/psd.7")["tap"]
    assert status == "PASS" and least(message) == "0.400 um"


def test_tap_alone_measures_nothing(tmp_path):
    path = write_gds(tmp_path / "tap.gds", "tap", TAP_CELL)
    result = run_check("--no-poly", "tap", path)
    assert result.returncode != 0
    assert summary(result.stdout, "licon.9").endswith("nothing measured")
    assert summary(result.stdout, "npc.4").endswith("nothing measured")
    assert "FEOL FAIL" in result.stdout


def test_tap_not_stated_fails(tmp_path):
    result = check_one(tmp_path, "tap", TAP_CELL)
    assert result.returncode == 2
    assert "licon.9: cell tap has no shapes on poly 66/20" in result.stdout
    assert "npc.4: cell tap has no shapes on poly 66/20, diff 65/20, npc 95/20" in result.stdout


@pytest.mark.parametrize("rule", ["licon.9", "npc.4"])
def test_stated_cell_with_poly_fails(tmp_path, rule):
    shapes = gate_contact() + psdm_above(0.2) + gate(3.0) + npc_above(0.2, 3.0)
    result = check_one(tmp_path, "logic", shapes, "--rule", rule, "--no-poly", "logic")
    status, message = per_cell(result.stdout, rule)["logic"]
    assert result.returncode == 1 and status == "FAIL"
    assert "stated to have no poly (--no-poly), but has poly" in message


def test_stated_cell_not_checked_fails(tmp_path):
    result = check_one(tmp_path, "logic", gate_contact() + psdm_above(0.2), "--rule", "licon.9", "--no-poly", "nocell")
    assert result.returncode == 2
    assert "--no-poly nocell names no checked cell" in result.stdout


def test_poly_without_licon_fails(tmp_path):
    shapes = [(POLY, (0.0, 0.0, 0.15, 1.0)), (LICON, (1.0, 0.0, 1.17, 0.17)), (PSDM, (2.0, 0.0, 2.5, 0.5))]
    result = check_one(tmp_path, "bare", shapes, "--rule", "licon.9")
    assert result.returncode == 2
    assert "no licon over poly" in result.stdout


# npc.4 limit, both sides

@pytest.mark.parametrize("gap, status", [(0.089, "FAIL"), (0.090, "PASS"), (0.091, "PASS")])
def test_npc_near_gate(tmp_path, gap, status):
    result = check_one(tmp_path, "npc", gate() + npc_above(gap), "--rule", "npc.4")
    found, message = per_cell(result.stdout, "npc.4")["npc"]
    assert found == status and least(message) == f"{gap:.3f} um"
    assert "to npc at the gate at (0.000, 0.200)-(0.150, 0.800)" in message
    assert result.returncode == (0 if status == "PASS" else 1)


@pytest.mark.parametrize("bottom", [0.8, 0.5])
def test_npc_touching_or_over_gate_fails(tmp_path, bottom):
    shapes = gate() + [(NPC, (-0.5, bottom, 0.65, 1.2))]
    result = check_one(tmp_path, "npc", shapes, "--rule", "npc.4")
    status, message = per_cell(result.stdout, "npc.4")["npc"]
    assert result.returncode == 1 and status == "FAIL"
    assert least(message) == ("0.000 um" if bottom == 0.8 else "overlap")


def test_npc_near_poly_or_diff_off_the_gate_passes(tmp_path):
    # npc 0.02 um from field poly and from bare diffusion, 0.2 um from the gate
    shapes = gate() + npc_above(0.2) + [
        (POLY, (2.0, 0.0, 2.15, 1.0)), (NPC, (2.17, 0.0, 2.6, 1.0)),
        (DIFF, (3.0, 0.0, 3.5, 0.5)), (NPC, (3.0, 0.52, 3.5, 1.0)),
    ]
    result = check_one(tmp_path, "field", shapes, "--rule", "npc.4")
    status, message = per_cell(result.stdout, "npc.4")["field"]
    assert result.returncode == 0 and status == "PASS"
    assert least(message) == "0.200 um" and "1 gate," in message


@pytest.mark.parametrize("order", [(0.02, 0.06), (0.06, 0.02)])
def test_npc_least_of_two_gates(tmp_path, order):
    shapes = []
    for index, gap in enumerate(order):
        shapes += gate(index * 2.0) + npc_above(gap, index * 2.0)
    result = check_one(tmp_path, "two", shapes, "--rule", "npc.4")
    status, message = per_cell(result.stdout, "npc.4")["two"]
    assert result.returncode == 1 and status == "FAIL"
    assert least(message) == "0.020 um" and "2 under 0.090 um" in message
    assert "0.020 um to npc at" in message and "0.060 um to npc at" in message


def test_npc_with_no_gate_fails(tmp_path):
    shapes = [(POLY, (0.0, 0.0, 0.15, 1.0)), (DIFF, (1.0, 0.0, 1.5, 0.5)), (NPC, (0.0, 1.2, 1.5, 1.6))]
    result = check_one(tmp_path, "nogate", shapes, "--rule", "npc.4")
    assert result.returncode == 2
    assert "no poly over diff, so nothing was measured" in result.stdout


@pytest.mark.parametrize("dropped", ["poly 66/20", "diff 65/20", "npc 95/20"])
def test_npc_missing_layer_fails(tmp_path, dropped):
    layer = {"poly 66/20": POLY, "diff 65/20": DIFF, "npc 95/20": NPC}[dropped]
    shapes = [shape for shape in gate() + npc_above(0.2) if shape[0] != layer]
    result = check_one(tmp_path, "short", shapes, "--rule", "npc.4")
    assert result.returncode == 2
    assert f"npc.4: cell short has no shapes on {dropped}" in result.stdout


# n/psd.7 limit, both sides, each type

KINDS = {
    "p diff": (DIFF, PSDM, NSDM),
    "n diff": (DIFF, NSDM, PSDM),
    "p tap": (TAP, PSDM, NSDM),
    "n tap": (TAP, NSDM, PSDM),
}


@pytest.mark.parametrize("kind", list(KINDS))
@pytest.mark.parametrize("gap, status", [(0.129, "FAIL"), (0.130, "PASS"), (0.131, "PASS")])
def test_opposite_implant_near_diffusion(tmp_path, kind, gap, status):
    layer, own, other = KINDS[kind]
    result = check_one(tmp_path, "implant", diffusion(layer, own) + implant_above(other, gap), "--rule", "n/psd.7")
    found, message = per_cell(result.stdout, "n/psd.7")["implant"]
    other_name = "nsdm" if other == NSDM else "psdm"
    assert found == status and least(message) == f"{gap:.3f} um"
    assert f"to {other_name} at the {kind} at (0.000, 0.000)-(0.500, 0.500)" in message
    assert result.returncode == (0 if status == "PASS" else 1)


def test_same_type_implant_near_diffusion_passes(tmp_path):
    # a second psdm block 0.05 um from the p diffusion, nsdm 0.2 um away
    shapes = diffusion(DIFF, PSDM) + [(PSDM, (0.55, -0.5, 1.0, 1.0))] + implant_above(NSDM, 0.2)
    result = check_one(tmp_path, "same", shapes, "--rule", "n/psd.7")
    status, message = per_cell(result.stdout, "n/psd.7")["same"]
    assert result.returncode == 0 and status == "PASS"
    assert least(message) == "0.200 um"


@pytest.mark.parametrize("order", [(0.05, 0.1), (0.1, 0.05)])
def test_implant_least_of_two_diffusions(tmp_path, order):
    shapes = []
    for index, gap in enumerate(order):
        shapes += diffusion(DIFF, PSDM, index * 3.0) + implant_above(NSDM, gap, index * 3.0)
    result = check_one(tmp_path, "two", shapes, "--rule", "n/psd.7")
    status, message = per_cell(result.stdout, "n/psd.7")["two"]
    assert result.returncode == 1 and status == "FAIL"
    assert least(message) == "0.050 um" and "2 under 0.130 um" in message
    assert "0.050 um to nsdm at" in message and "0.100 um to nsdm at" in message


@pytest.mark.parametrize("shapes, refusal", [
    ([(DIFF, (0.0, 0.0, 0.5, 0.5)), (PSDM, (0.0, 0.0, 0.3, 0.5)), (NSDM, (0.0, 1.0, 0.5, 1.5))], "under neither implant"),
    ([(DIFF, (0.0, 0.0, 0.5, 0.5)), (PSDM, (-0.2, -0.2, 0.7, 0.7)), (NSDM, (0.0, 0.0, 0.5, 0.5))], "under both implants"),
    ([(DIFF, (0.0, 0.0, 0.5, 0.5)), (TAP, (0.5, 0.0, 0.8, 0.5)), (PSDM, (-0.2, -0.2, 0.5, 0.7)),
      (NSDM, (0.5, -0.2, 1.0, 0.7))], "butted junction"),
])
def test_untypable_diffusion_fails(tmp_path, shapes, refusal):
    result = check_one(tmp_path, "odd", shapes, "--rule", "n/psd.7")
    assert result.returncode == 2
    assert refusal in result.stdout


@pytest.mark.parametrize("dropped", ["nsdm 93/44", "psdm 94/20", "diff and tap"])
def test_implant_missing_layer_fails(tmp_path, dropped):
    shapes = diffusion(DIFF, PSDM) + implant_above(NSDM, 0.2)
    if dropped == "diff and tap":
        shapes = [shape for shape in shapes if shape[0] != DIFF]
        message = "has no shapes on diff 65/20 or tap 65/44"
    else:
        layer = NSDM if dropped.startswith("nsdm") else PSDM
        shapes = [shape for shape in shapes if shape[0] != layer]
        message = f"has no shapes on {dropped}"
    result = check_one(tmp_path, "short", shapes, "--rule", "n/psd.7")
    assert result.returncode == 2
    assert message in result.stdout


# cell sides

def side_boundary(side, gap, left, right):
    """A prBoundary whose left or right side lies gap um outside a shape spanning left to right"""
    if side == "left":
        return (round(left - gap, 3), -1.0, right + 2.0, 2.0)
    return (left - 2.0, -1.0, round(right + gap, 3), 2.0)


SIDE_CASES = {
    "licon.9": (gate_contact() + psdm_above(0.3), 0.0, 0.17, "poly licon", 0.110),
    "npc.4": ([(POLY, (0.0, 0.0, 0.15, 1.0)), (DIFF, (0.0, 0.2, 0.15, 0.8))] + npc_above(0.3), 0.0, 0.15, "gate", 0.090),
    "n/psd.7": (diffusion(DIFF, PSDM) + implant_above(NSDM, 0.3), 0.0, 0.5, "p diff", 0.130),
}


@pytest.mark.parametrize("rule", list(SIDE_CASES))
@pytest.mark.parametrize("side", ["left", "right"])
@pytest.mark.parametrize("offset, status", [(-0.001, "FAIL"), (0.0, "PASS"), (0.001, "PASS")])
def test_cell_side(tmp_path, rule, side, offset, status):
    shapes, left, right, noun, limit = SIDE_CASES[rule]
    gap = round(limit + offset, 3)
    boundary = side_boundary(side, gap, left, right)
    # keep the implants and npc inside the cell, as the template does
    shapes = [(layer, (max(box[0], boundary[0]), box[1], min(box[2], boundary[2]), box[3])) for layer, box in shapes]
    result = check_one(tmp_path, "side", shapes, "--rule", rule, boundary=boundary)
    found, message = per_cell(result.stdout, rule)["side"]
    assert found == status and least(message) == f"{gap:.3f} um"
    assert f"to the {side} side at the {noun}" in message
    assert f"nearest side {gap:.3f} um" in message
    assert result.returncode == (0 if status == "PASS" else 1)


def test_shape_across_side_overlaps(tmp_path):
    shapes = diffusion(DIFF, PSDM) + implant_above(NSDM, 0.3)
    result = check_one(tmp_path, "across", shapes, "--rule", "n/psd.7", boundary=(0.2, -1.0, 2.0, 2.0))
    status, message = per_cell(result.stdout, "n/psd.7")["across"]
    assert result.returncode == 1 and status == "FAIL"
    assert least(message) == "overlap" and "to the left side" in message


@pytest.mark.parametrize("order", ["side first", "implant first"])
def test_side_and_drawn_violations_least_reported(tmp_path, order):
    # p diffusion A 0.05 um from the left side and B 0.10 um from nsdm, or the other way round
    near, far = (0.05, 0.10) if order == "side first" else (0.10, 0.05)
    shapes = diffusion(DIFF, PSDM) + diffusion(DIFF, PSDM, 3.0) + implant_above(NSDM, far, 3.0)
    shapes = [(layer, (max(box[0], -near), box[1], box[2], box[3])) for layer, box in shapes]
    result = check_one(tmp_path, "both", shapes, "--rule", "n/psd.7", boundary=(-near, -1.0, 5.0, 2.0))
    status, message = per_cell(result.stdout, "n/psd.7")["both"]
    assert result.returncode == 1 and status == "FAIL"
    assert least(message) == "0.050 um" and "2 under 0.130 um" in message
    assert f"{near:.3f} um to the left side at" in message and f"{far:.3f} um to nsdm at" in message


@pytest.mark.parametrize("boundary, refusal", [
    (None, "has no prBoundary 235/4, so its sides are unknown"),
    ("two", "has 2 prBoundary shapes, expected one rectangle"),
    ("polygon", "has 1 prBoundary shape, expected one rectangle"),
])
def test_unknown_sides_fail(tmp_path, boundary, refusal):
    path = tmp_path / "sides.gds"
    if boundary is None:
        write_gds(path, "sides", gate_contact() + psdm_above(0.2), boundary=None)
    else:
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        cell = library.new_cell("sides")
        for (layer, datatype), (x0, y0, x1, y1) in gate_contact() + psdm_above(0.2):
            cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer, datatype=datatype))
        if boundary == "two":
            cell.add(gdstk.rectangle((-2, -2), (0.5, 2), layer=235, datatype=4))
            cell.add(gdstk.rectangle((1.5, -2), (3, 2), layer=235, datatype=4))
        else:
            cell.add(gdstk.Polygon([(-2, -2), (3, -2), (3, 2), (0, 2), (0, 3), (-2, 3)], layer=235, datatype=4))
        library.write_gds(str(path))
    result = run_check("--rule", "licon.9", path)
    assert result.returncode == 2
    assert refusal in result.stdout
    assert "FEOL FAIL" in result.stdout


# pending list

def npc_miss(tmp_path, name="miss"):
    return write_gds(tmp_path / f"{name}.gds", name, gate() + npc_above(0.04))


def pending_file(tmp_path, rows):
    """The project's pending list without its own rule: rows, which name the built cells, and the given rows"""
    kept = [line for line in PENDING.read_text().splitlines() if not line.startswith("rule:")]
    path = tmp_path / "pending"
    path.write_text("\n".join(kept) + "\n# front-end rules\n" + "".join(f"{row}\n" for row in rows))
    return path


def test_listed_miss_passes(tmp_path):
    pending = pending_file(tmp_path, ["rule:npc.4/miss  npc band 0.040 um above the gate"])
    result = run_check("--rule", "npc.4", "--pending", pending, npc_miss(tmp_path))
    status, message = per_cell(result.stdout, "npc.4")["miss"]
    assert result.returncode == 0 and status == "MISS"
    assert least(message) == "0.040 um" and "listed as rule:npc.4/miss" in message
    assert "FEOL OPEN" in result.stdout


def test_unlisted_miss_fails(tmp_path):
    pending = pending_file(tmp_path, ["rule:npc.4/other  another cell"])
    other = write_gds(tmp_path / "other.gds", "other", gate() + npc_above(0.02))
    result = run_check("--rule", "npc.4", "--pending", pending, npc_miss(tmp_path), other)
    assert per_cell(result.stdout, "npc.4")["miss"][0] == "FAIL"
    assert per_cell(result.stdout, "npc.4")["other"][0] == "MISS"
    assert result.returncode == 1 and "FEOL FAIL" in result.stdout


def test_row_of_another_rule_does_not_cover(tmp_path):
    # the gate's diffusion under nsdm, psdm far off, so n/psd.7 passes and its row is stale
    shapes = gate() + npc_above(0.04) + [(NSDM, (-0.425, 0.075, 0.575, 0.925)), (PSDM, (2.0, 2.0, 3.0, 3.0))]
    path = write_gds(tmp_path / "miss.gds", "miss", shapes)
    pending = pending_file(tmp_path, ["rule:n/psd.7/miss  implant"])
    result = run_check("--rule", "npc.4", "--rule", "n/psd.7", "--pending", pending, path)
    assert per_cell(result.stdout, "npc.4")["miss"][0] == "FAIL"
    assert per_cell(result.stdout, "n/psd.7")["miss"][0] == "PASS"
    assert "stale pending row rule:n/psd.7/miss: n/psd.7 on miss is PASS now" in result.stdout
    assert result.returncode == 1 and "FEOL FAIL" in result.stdout


@pytest.mark.parametrize("row, reason", [
    ("rule:npc.4/clean  fixed since", "npc.4 on clean is PASS now"),
    ("rule:npc.4/nocell  never drawn", "names no checked cell"),
])
def test_stale_row_fails(tmp_path, row, reason):
    pending = pending_file(tmp_path, [row])
    clean = write_gds(tmp_path / "clean.gds", "clean", gate() + npc_above(0.2))
    result = run_check("--rule", "npc.4", "--pending", pending, clean)
    assert per_cell(result.stdout, "npc.4")["clean"][0] == "PASS"
    assert f"stale pending row {row.split()[0]}: {reason}" in result.stdout
    assert result.returncode == 1 and "1 stale" in result.stdout and "FEOL FAIL" in result.stdout


def test_row_of_a_rule_not_run_is_not_judged(tmp_path):
    pending = pending_file(tmp_path, ["rule:n/psd.7/clean  implant"])
    clean = write_gds(tmp_path / "clean.gds", "clean", gate() + npc_above(0.2))
    result = run_check("--rule", "npc.4", "--pending", pending, clean)
    assert "pending row rule:n/psd.7/clean not judged, n/psd.7 was not run" in result.stdout
    assert result.returncode == 0 and "FEOL PASS" in result.stdout


@pytest.mark.parametrize("text, refusal", [
    ("rule:npc.4/miss\n", "rule:npc.4/miss has no reason"),
    ("rule:npc.4/miss  one\nrule:npc.4/miss  two\n", "rule:npc.4/miss is listed twice"),
    ("rule:npc.4  no cell\n", "rule:npc.4 is not rule:RULE/CELL"),
    ("rule:nokit.1/miss  unknown rule\n", "rule:nokit.1/miss is not rule:RULE/CELL"),
])
def test_garbled_pending_fails(tmp_path, text, refusal):
    pending = tmp_path / "pending"
    pending.write_text("# open items\n" + text)
    result = run_check("--pending", pending, npc_miss(tmp_path))
    assert result.returncode == 2
    assert refusal in result.stdout and "FEOL FAIL" in result.stdout


def test_missing_pending_fails(tmp_path):
    result = run_check("--pending", tmp_path / "absent", npc_miss(tmp_path))
    assert result.returncode == 2
    assert "absent: no pending list" in result.stdout and "FEOL FAIL" in result.stdout


# inputs the check refuses

@pytest.mark.parametrize("dropped", ["licon 66/44", "poly 66/20", "psdm 94/20"])
def test_missing_layer_fails(tmp_path, dropped):
    layer = {"licon 66/44": LICON, "poly 66/20": POLY, "psdm 94/20": PSDM}[dropped]
    shapes = [shape for shape in gate_contact() + psdm_above(0.2) if shape[0] != layer]
    result = check_one(tmp_path, "short", shapes, "--rule", "licon.9")
    assert result.returncode == 2
    assert f"has no shapes on {dropped}" in result.stdout
    assert "FEOL FAIL" in result.stdout


def test_no_rule_layers_fails(tmp_path):
    result = check_one(tmp_path, "metal", [(MET1, (0.0, 0.0, 1.0, 1.0))])
    assert result.returncode == 2
    assert "licon.9: cell metal has no shapes on licon 66/44, poly 66/20, psdm 94/20" in result.stdout
    assert "npc.4: cell metal has no shapes on poly 66/20, diff 65/20, npc 95/20" in result.stdout
    assert "n/psd.7: cell metal has no shapes on nsdm 93/44, psdm 94/20" in result.stdout


def test_missing_file_fails(tmp_path):
    result = run_check(tmp_path / "absent.gds")
    assert result.returncode == 2
    assert "absent.gds: no such file" in result.stdout


@pytest.mark.parametrize("damage", ["garbled", "truncated", "empty"])
def test_unreadable_gds_fails(tmp_path, damage):
    path = tmp_path / f"{damage}.gds"
    if damage == "garbled":
        path.write_bytes(b"\x00\x06\x00\x02\x02\x58this is not a stream file")
    elif damage == "truncated":
        whole = write_gds(tmp_path / "whole.gds", "whole", gate_contact() + psdm_above(0.2)).read_bytes()
        path.write_bytes(whole[: len(whole) // 2])
    else:
        path.write_bytes(b"")
    result = run_check(path)
    assert result.returncode == 2
    assert "not a readable GDS" in result.stdout


def test_gds_without_top_cell_fails(tmp_path):
    path = tmp_path / "empty.gds"
    gdstk.Library(unit=1e-6, precision=1e-9).write_gds(str(path))
    result = run_check(path)
    assert result.returncode == 2
    assert "no top cell" in result.stdout


def test_two_top_cells_fail(tmp_path):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    for name in ("first", "second"):
        cell = library.new_cell(name)
        for (layer, datatype), (x0, y0, x1, y1) in gate_contact() + psdm_above(0.2):
            cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer, datatype=datatype))
    path = tmp_path / "two_tops.gds"
    library.write_gds(str(path))
    result = run_check(path)
    assert result.returncode == 2
    assert "2 top cells (first, second), expected one" in result.stdout


def test_same_cell_twice_fails(tmp_path):
    first = write_gds(tmp_path / "first.gds", "logic", gate_contact() + psdm_above(0.2))
    second = write_gds(tmp_path / "second.gds", "logic", gate_contact() + psdm_above(0.05))
    result = run_check("--rule", "licon.9", first, second)
    assert result.returncode == 2
    assert "second.gds: cell logic was already checked from another file" in result.stdout


def test_one_bad_file_fails_the_run(tmp_path):
    good = write_gds(tmp_path / "good.gds", "good", gate_contact() + psdm_above(0.2))
    result = run_check("--rule", "licon.9", good, tmp_path / "absent.gds")
    assert result.returncode == 2
    assert per_cell(result.stdout)["good"][0] == "PASS"
    assert "FEOL FAIL" in result.stdout


# rows

def row_cell(tmp_path, name, shapes, width, height):
    """One test cell whose prBoundary runs from (0, 0) to (width, height)"""
    return write_gds(tmp_path / f"{name}.gds", name, shapes, boundary=(0.0, 0.0, width, height))


def run_rows(paths, *options, rules=ROW_RULES):
    arguments = [argument for rule in rules for argument in ("--rule", rule)]
    return run_check("--rows", *arguments, *options, *paths)


def strips(width, height, implant, other_height=2.0):
    """The implant under test across the full cell width, height um tall, with the other implant above it"""
    other = PSDM if implant == NSDM else NSDM
    return [(implant, (0.0, 0.0, width, height)), (other, (0.0, height, width, round(height + other_height, 3)))]


def test_plan_covers_pairs_flips_and_taps():
    rows = plan(["a", "b", "tap"], ["tap"])
    names = [row.name for row in rows]
    assert len(names) == len(set(names)) == 9 * 4 + 4 * 8
    assert {"a+a", "a+a:MY", "a:MY+a", "a:MY+a:MY", "tap+tap:MY", "b:MY+tap"} <= set(names)
    assert {"a+tap+b", "a:MY+tap:MY+b", "b+tap:MY+b:MY", "a:MY+tap:MY+a:MY"} <= set(names)
    assert not any("/" in name or " " in name for name in names)
    assert all(parse(name).name == name for name in names)


@pytest.mark.parametrize("name", ["edpal_inv_1", "a+b:R90", "a+:MY", "a+b c"])
def test_unreadable_row_name_is_refused(name):
    with pytest.raises(RowError):
        parse(name)


# implant areas on rows, both sides of the limit

AREA_CASES = [(0.23, 0.575, "FAIL", "0.2645"), (0.25, 0.53, "PASS", "0.2650"), (0.225, 0.59, "PASS", "0.2655")]


@pytest.mark.parametrize("rule, implant", [("n/psd.10a", NSDM), ("n/psd.10b", PSDM)])
@pytest.mark.parametrize("width, height, status, area", AREA_CASES)
def test_implant_area_on_a_row(tmp_path, rule, implant, width, height, status, area):
    # Two copies side by side merge their strips into one polygon twice the cell's
    path = row_cell(tmp_path, "half", strips(width, height, implant), width, height + 2.0)
    result = run_rows([path], rules=[rule])
    rows = per_cell(result.stdout, rule)
    assert sorted(rows) == ["half+half", "half+half:MY", "half:MY+half", "half:MY+half:MY"]
    layer = "nsdm" if implant == NSDM else "psdm"
    for name, (found, message) in rows.items():
        assert found == status and least_area(message) == f"{area} um2", f"{name}: {message}"
        assert f"at the {layer} polygon at (0.000, 0.000)-({2 * width:.3f}, {height:.3f}) um" in message
    if status == "FAIL":
        assert f"1 under 0.2650 um2: {area} um2 at the {layer} polygon" in rows["half+half"][1]
    assert result.returncode == (0 if status == "PASS" else 1)
    assert ("FEOL PASS" if status == "PASS" else "FEOL FAIL") in result.stdout


@pytest.mark.parametrize("implant", [NSDM, PSDM])
@pytest.mark.parametrize("width, height, status, area", AREA_CASES)
def test_hole_on_a_row(tmp_path, implant, width, height, status, area):
    # A notch at each side of the cell, closed by the neighbour's notch into one hole twice the notch
    full = round(2 * width + 0.5, 3)
    top = round(0.4 + height, 3)
    other = PSDM if implant == NSDM else NSDM
    shapes = [(implant, (0.0, 0.0, full, 0.4)), (implant, (0.0, top, full, top + 0.4)),
              (implant, (width, 0.4, round(full - width, 3), top)), (other, (0.0, top + 0.4, full, top + 1.4))]
    path = row_cell(tmp_path, "notched", shapes, full, top + 1.4)
    result = run_rows([path], rules=["n/psd.11"])
    rows = per_cell(result.stdout, "n/psd.11")
    assert len(rows) == 4
    layer = "nsdm" if implant == NSDM else "psdm"
    for name, (found, message) in rows.items():
        assert found == status and least_area(message) == f"{area} um2", f"{name}: {message}"
        assert (f"at the {layer} hole at ({full - width:.3f}, 0.400)-({full + width:.3f}, {top:.3f}) um, 1 hole"
                in message)
    assert result.returncode == (0 if status == "PASS" else 1)


def test_row_without_holes_passes(tmp_path):
    path = row_cell(tmp_path, "plain", strips(0.5, 0.6, NSDM), 0.5, 2.6)
    result = run_rows([path], rules=["n/psd.11"])
    assert per_cell(result.stdout, "n/psd.11")["plain+plain"] == ("PASS", "no hole in nsdm or psdm")
    assert "feol: n/psd.11: 4 rows, 4 pass, 0 fail, 0 listed, 0 error, no hole in any row" in result.stdout
    assert result.returncode == 0 and "FEOL PASS" in result.stdout


# rows against the cell alone, the mirrored cell and the tap

def test_cell_alone_is_not_judged_but_its_rows_are(tmp_path):
    # 0.25 x 0.53 of each implant is 0.1325 um2 alone, under the limit, and 0.265 um2 with the neighbour's
    path = row_cell(tmp_path, "narrow", [(NSDM, (0.0, 0.0, 0.25, 0.53)), (PSDM, (0.0, 0.53, 0.25, 1.06))], 0.25, 1.06)
    result = run_rows([path])
    for rule in ("n/psd.10a", "n/psd.10b"):
        rows = per_cell(result.stdout, rule)
        assert "narrow" not in rows
        assert rows["narrow+narrow"] == ("PASS", f"least 0.2650 um2 at the {'nsdm' if rule == 'n/psd.10a' else 'psdm'} "
                                         f"polygon at (0.000, {'0.000' if rule == 'n/psd.10a' else '0.530'})-"
                                         f"(0.500, {'0.530' if rule == 'n/psd.10a' else '1.060'}) um, 1 polygon")
    assert result.returncode == 0 and "FEOL PASS" in result.stdout


def split_cell(tmp_path):
    """nsdm with a full notch at the right side and a notch split by a bar at the left side"""
    shapes = [(NSDM, (0.0, 0.0, 1.0, 0.4)), (NSDM, (0.0, 1.4, 1.0, 1.8)), (NSDM, (0.25, 0.4, 0.75, 1.4)),
              (NSDM, (0.0, 0.7, 0.25, 1.1)), (PSDM, (0.0, 1.8, 1.0, 3.0))]
    return row_cell(tmp_path, "split", shapes, 1.0, 3.0)


def test_only_the_mirrored_row_fails(tmp_path):
    # Drawn: the full notch meets the split one (0.4 um2). Mirrored first: two split notches meet as two 0.15 um2 holes
    result = run_rows([split_cell(tmp_path)], rules=["n/psd.11"])
    rows = per_cell(result.stdout, "n/psd.11")
    assert {name: status for name, (status, _) in rows.items()} == {
        "split+split": "PASS", "split+split:MY": "PASS", "split:MY+split": "FAIL", "split:MY+split:MY": "PASS"}
    assert least_area(rows["split+split"][1]) == "0.4000 um2"
    assert least_area(rows["split+split:MY"][1]) == "0.5000 um2"
    message = rows["split:MY+split"][1]
    assert "2 under 0.2650 um2: 0.1500 um2 at the nsdm hole at (0.750, 0.400)-(1.250, 0.700); " in message
    assert "0.1500 um2 at the nsdm hole at (0.750, 1.100)-(1.250, 1.400)" in message
    assert result.returncode == 1 and "FEOL FAIL" in result.stdout


def tap_and_logic(tmp_path):
    """A tap whose psdm leaves a 0.46 x 0.5 gap that only logic cells on both sides close, and one logic cell"""
    tap = row_cell(tmp_path, "tap", [(NSDM, (0.0, 0.0, 0.46, 0.6)), (PSDM, (0.0, 0.6, 0.46, 1.0)),
                                     (PSDM, (0.0, 1.5, 0.46, 2.0))], 0.46, 2.0)
    logic = row_cell(tmp_path, "logic", [(NSDM, (0.0, 0.0, 1.0, 0.6)), (PSDM, (0.0, 0.6, 1.0, 2.0))], 1.0, 2.0)
    return [logic, tap]


def test_only_the_tap_between_two_cells_fails(tmp_path):
    result = run_rows(tap_and_logic(tmp_path), "--tap", "tap")
    assert "feol: rows: 24 rows of 2 cells (tap tap)" in result.stdout
    for rule in ROW_RULES:
        rows = per_cell(result.stdout, rule)
        assert len(rows) == 24
        for name, (status, message) in rows.items():
            between = name.count("+") == 2
            expected = "FAIL" if rule == "n/psd.11" and between else "PASS"
            assert status == expected, f"{rule} {name}: {message}"
            if expected == "FAIL":
                assert least_area(message) == "0.2300 um2" and "at the psdm hole at (1.000, 1.000)-(1.460, 1.500)" in message
    assert result.returncode == 1 and "FEOL FAIL" in result.stdout


def test_pairs_alone_pass_without_the_tap_rows(tmp_path):
    result = run_rows(tap_and_logic(tmp_path))
    assert "feol: rows: 16 rows of 2 cells (tap none)" in result.stdout
    assert result.returncode == 0 and "FEOL PASS" in result.stdout


# least area, both orders

@pytest.mark.parametrize("order", [(0.2, 0.4), (0.4, 0.2)])
def test_least_polygon_in_a_row(tmp_path, order):
    # Two nsdm islands clear of the sides, 0.5 um wide, each area as given
    shapes = []
    for index, area in enumerate(order):
        bottom = index * 1.5
        shapes.append((NSDM, (0.25, bottom, 0.75, round(bottom + area / 0.5, 3))))
    shapes.append((PSDM, (0.0, 3.0, 1.0, 4.0)))
    path = row_cell(tmp_path, "islands", shapes, 1.0, 4.0)
    result = run_rows([path], rules=["n/psd.10a"])
    status, message = per_cell(result.stdout, "n/psd.10a")["islands+islands"]
    low = 0.0 if order[0] == 0.2 else 1.5
    assert status == "FAIL" and least_area(message) == "0.2000 um2"
    assert f"at the nsdm polygon at (0.250, {low:.3f})-(0.750, {low + 0.4:.3f}) um, 4 polygons, 2 under 0.2650 um2" in message
    assert "0.4000 um2" not in message.split("under")[1]


@pytest.mark.parametrize("order", [("near", "far"), ("far", "near")])
def test_least_over_rows(tmp_path, order):
    heights = {"near": 0.6, "far": 0.8}
    widths = {"near": 0.25, "far": 0.5}
    paths = [row_cell(tmp_path, name, strips(widths[name], heights[name], NSDM, round(2.8 - heights[name], 3)), widths[name], 2.8)
             for name in order]
    result = run_rows(paths, rules=["n/psd.10a"])
    rows = per_cell(result.stdout, "n/psd.10a")
    assert least_area(rows["near+far"][1]) == "0.5500 um2" and least_area(rows["far+far"][1]) == "0.8000 um2"
    assert "feol: n/psd.10a: 16 rows, 16 pass, 0 fail, 0 listed, 0 error, least 0.3000 um2 (near+near)" in result.stdout


# row inputs the check refuses

def test_row_cell_without_implant_fails(tmp_path):
    good = row_cell(tmp_path, "good", strips(0.5, 0.6, NSDM), 0.5, 2.6)
    bare = row_cell(tmp_path, "bare", [(PSDM, (0.0, 0.0, 0.5, 2.6))], 0.5, 2.6)
    result = run_rows([good, bare])
    assert "feol: n/psd.10a good+bare: ERROR: row good+bare: cell bare has no shapes on nsdm 93/44" in result.stdout
    assert "feol: n/psd.11 bare+bare:MY: ERROR: row bare+bare:MY: cell bare has no shapes on nsdm 93/44" in result.stdout
    assert per_cell(result.stdout, "n/psd.10a")["good+good"][0] == "PASS"
    assert per_cell(result.stdout, "n/psd.10b")["good+bare"][0] == "PASS"
    assert result.returncode == 2 and "FEOL FAIL" in result.stdout


@pytest.mark.parametrize("damage, refusal", [
    ("absent", "absent.gds: no such file"),
    ("garbled", "not a readable GDS"),
    ("no boundary", "has no prBoundary 235/4, so its sides are unknown"),
])
def test_bad_row_input_fails(tmp_path, damage, refusal):
    good = row_cell(tmp_path, "good", strips(0.5, 0.6, NSDM), 0.5, 2.6)
    if damage == "absent":
        bad = tmp_path / "absent.gds"
    elif damage == "garbled":
        bad = tmp_path / "garbled.gds"
        bad.write_bytes(b"\x00\x06\x00\x02\x02\x58this is not a stream file")
    else:
        bad = write_gds(tmp_path / "open.gds", "open", strips(0.5, 0.6, NSDM), boundary=None)
    result = run_rows([good, bad])
    assert refusal in result.stdout
    assert result.returncode == 2 and "FEOL FAIL" in result.stdout


def test_unknown_tap_fails(tmp_path):
    result = run_rows([row_cell(tmp_path, "good", strips(0.5, 0.6, NSDM), 0.5, 2.6)], "--tap", "notap")
    assert "--tap notap names no checked cell" in result.stdout
    assert result.returncode == 2 and "FEOL FAIL" in result.stdout


def test_cells_of_different_heights_fail(tmp_path):
    low = row_cell(tmp_path, "low", strips(0.5, 0.6, NSDM), 0.5, 2.6)
    high = row_cell(tmp_path, "high", strips(0.5, 0.6, NSDM), 0.5, 3.0)
    result = run_rows([low, high], rules=["n/psd.10a"])
    assert "row low+high: the cells have 2 different prBoundary heights, so they cannot abut" in result.stdout
    assert per_cell(result.stdout, "n/psd.10a")["low+low"][0] == "PASS"
    assert result.returncode == 2 and "FEOL FAIL" in result.stdout


@pytest.mark.parametrize("options", [["--rule", "n/psd.10a"], ["--rows", "--rule", "npc.4"]])
def test_row_rule_and_rows_go_together(tmp_path, options):
    path = row_cell(tmp_path, "good", strips(0.5, 0.6, NSDM), 0.5, 2.6)
    result = run_check(*options, path)
    assert result.returncode == 2 and "--rows" in result.stderr


# pending rows of row rules

def test_listed_row_miss_passes(tmp_path):
    pending = pending_file(tmp_path, ["rule:n/psd.11/split:MY+split  0.1500 um2 against 0.2650 um2, two split notches meet"])
    result = run_rows([split_cell(tmp_path)], "--pending", pending, rules=["n/psd.11"])
    status, message = per_cell(result.stdout, "n/psd.11")["split:MY+split"]
    assert status == "MISS" and message.endswith("listed as rule:n/psd.11/split:MY+split")
    assert result.returncode == 0 and "FEOL OPEN" in result.stdout


@pytest.mark.parametrize("row, reason", [
    ("rule:n/psd.11/split+split", "n/psd.11 on split+split is PASS now"),
    ("rule:n/psd.11/split+other", "names no checked row"),
])
def test_stale_row_of_a_row_rule_fails(tmp_path, row, reason):
    pending = pending_file(tmp_path, ["rule:n/psd.11/split:MY+split  0.1500 um2 against 0.2650 um2", f"{row}  fixed since"])
    result = run_rows([split_cell(tmp_path)], "--pending", pending, rules=["n/psd.11"])
    assert per_cell(result.stdout, "n/psd.11")["split:MY+split"][0] == "MISS"
    assert f"stale pending row {row}: {reason}" in result.stdout
    assert result.returncode == 1 and "1 stale" in result.stdout and "FEOL FAIL" in result.stdout


@pytest.mark.parametrize("text, refusal", [
    ("rule:n/psd.10a/edpal_inv_1  a cell\n", "a row holds two cells or more"),
    ("rule:n/psd.10a/a+b:R90  a turned cell\n", "b:R90 is not CELL or CELL:MY"),
    ("rule:n/psd.12/a+b  unknown rule\n", "is not rule:RULE/CELL"),
])
def test_garbled_row_in_pending_fails(tmp_path, text, refusal):
    pending = tmp_path / "pending"
    pending.write_text("# open items\n" + text)
    result = run_rows([split_cell(tmp_path)], "--pending", pending)
    assert result.returncode == 2
    assert refusal in result.stdout and "FEOL FAIL" in result.stdout


# built library

@pytest.mark.build
def test_built_cells_against_the_pending_list():
    cells = sorted(path.name for path in (ROOT / "cells").iterdir() if (path / "cell.yaml").is_file())
    taps = [name for name in cells if yaml.safe_load((ROOT / "cells" / name / "cell.yaml").read_text()).get("class") == "welltap"]
    assert cells and taps, "no cells or no tap cell found under cells/"
    misses = built_misses()
    options = [argument for name in taps for argument in ("--no-poly", name, "--tap", name)]
    result = run_check("--pending", PENDING, "--rows", *options, *(ROOT / "build" / "gds" / f"{name}.gds" for name in cells))
    assert result.returncode == 0, result.stdout
    assert ("FEOL OPEN" if misses else "FEOL PASS") in result.stdout
    for rule in ("licon.9", "npc.4", "n/psd.7"):
        rows = per_cell(result.stdout, rule)
        assert sorted(rows) == cells, f"{rule} did not check every cell"
        for name, (status, message) in rows.items():
            if (rule, name) in misses:
                assert status == "MISS" and least(message) == misses[rule, name], f"{rule} {name}: {message}"
            elif name in taps and rule != "n/psd.7":
                assert status == "N/A", f"{rule} {name}: {message}"
            else:
                assert status == "PASS", f"{rule} {name}: {message}"

    # Every pair in four orientations and every tap between two logic cells in eight
    logic = len(cells) - len(taps)
    expected = sorted(row.name for row in plan(cells, taps))
    assert len(expected) == len(cells) ** 2 * 4 + len(taps) * logic ** 2 * 8
    for rule in ROW_RULES:
        rows = per_cell(result.stdout, rule)
        assert sorted(rows) == expected, f"{rule} did not judge every row"
        for name, (status, message) in rows.items():
            if (rule, name) in misses:
                assert status == "MISS" and least_area(message) == misses[rule, name], f"{rule} {name}: {message}"
            else:
                assert status == "PASS", f"{rule} {name}: {message}"
