"""CDL device-name rule"""

from pathlib import Path

import pytest

from edpal.check import cdl

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "cdl"
CELL_NETLISTS = sorted(ROOT.glob("cells/*/*.cdl"))


@pytest.mark.parametrize("path", CELL_NETLISTS, ids=lambda path: path.name)
def test_cell_netlist_passes(path):
    assert cdl.check_file(path) == []


@pytest.mark.parametrize("case", ["narrow_special", "wide_nfet", "minimum_special"])
def test_good_name_passes(case):
    assert cdl.check_file(CASES / f"{case}.cdl") == []


@pytest.mark.parametrize(
    "case, message",
    [
        ("narrow_nfet", "must be sky130_fd_pr__special_nfet_01v8"),
        ("wide_special", "must be sky130_fd_pr__nfet_01v8"),
        ("nokit_model", "model nokit_nfet is not"),
        ("hvt_pfet", "model sky130_fd_pr__pfet_01v8_hvt is not"),
    ],
)
def test_wrong_name_refused(case, message):
    problems = cdl.check_file(CASES / f"{case}.cdl")
    assert len(problems) == 1
    assert message in problems[0]


@pytest.mark.parametrize(
    "case, message",
    [
        ("garbled_width", "W=abc is not a size"),
        ("no_width", "no W="),
        ("no_subckt", "no .SUBCKT"),
        ("absent", "no such file"),
    ],
)
def test_unreadable_netlist_fails(case, message):
    with pytest.raises(cdl.CdlError, match=message):
        cdl.check_file(CASES / f"{case}.cdl")


@pytest.mark.parametrize(
    "text, nm",
    [("0.42", 420), ("0.42u", 420), ("420n", 420), ("420N", 420), (".4204", 420), ("0.4195", 420), ("0.4194", 419)],
)
def test_sizes_round_to_whole_nm(text, nm):
    assert cdl.to_nm(text) == nm


def test_command_line_exit_codes(capsys):
    assert cdl.main([str(path) for path in CELL_NETLISTS]) == 0
    assert cdl.main([str(CASES / "narrow_nfet.cdl"), str(CASES / "absent.cdl")]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == len(CELL_NETLISTS) + 3
