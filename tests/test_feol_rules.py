"""licon.9, npc.4 and n/psd.7 on drawn cases and on the built cells"""

import os
import re
import subprocess
from pathlib import Path

import gdstk
import pytest
import yaml

from edpal.pending import listed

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

# A rule: row of signoff/pending opens with the miss's least spacing
LISTED_SPACING = re.compile(r"(\d+\.\d{3} um) against ")


def built_misses():
    """Rule, cell and least spacing of every rule: row of the committed pending list"""
    misses = {}
    for key, reason in listed("rule:").items():
        rule, _, cell = key.rpartition("/")
        match = LISTED_SPACING.match(reason)
        assert match, f"signoff/pending row rule:{key} does not open with its least spacing: {reason}"
        misses[rule, cell] = match.group(1)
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


# built library

@pytest.mark.build
def test_built_cells_against_the_pending_list():
    cells = sorted(path.name for path in (ROOT / "cells").iterdir() if (path / "cell.yaml").is_file())
    taps = [name for name in cells if yaml.safe_load((ROOT / "cells" / name / "cell.yaml").read_text()).get("class") == "welltap"]
    assert cells and taps, "no cells or no tap cell found under cells/"
    misses = built_misses()
    options = [argument for name in taps for argument in ("--no-poly", name)]
    result = run_check("--pending", PENDING, *options, *(ROOT / "build" / "gds" / f"{name}.gds" for name in cells))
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
