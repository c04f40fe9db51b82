"""Reading the sample block's router log and DEF"""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("route_sample", ROOT / "scripts" / "route_sample.py")
route_sample = importlib.util.module_from_spec(spec)
spec.loader.exec_module(route_sample)

FINISHED = "[INFO DRT-0198] Complete detail routing.\n"


def test_last_violation_count_wins():
    log = ("[INFO DRT-0199]   Number of violations = 2.\n"
           "[INFO DRT-0199]   Number of violations = 0.\n" + FINISHED)
    assert route_sample.parse_log(log) == ([], 0, True)
    log = ("[INFO DRT-0199]   Number of violations = 0.\n"
           "[INFO DRT-0199]   Number of violations = 1.\n" + FINISHED)
    assert route_sample.parse_log(log) == ([], 1, True)


def test_no_access_lines_are_found():
    line = "[ERROR DRT-0073] No access point for rx_0/Y (edpal_rinv_1)."
    no_access, violations, finished = route_sample.parse_log(line + "\nError: route_sample.tcl, 80 DRT-0073\n")
    assert no_access == [line]
    assert violations is None and not finished


@pytest.mark.parametrize("log", ["", "[INFO DRT-0199]   Number of violations = many.\n" + FINISHED, FINISHED],
                         ids=["empty", "garbled count", "no count"])
def test_log_without_a_count_gives_none(log):
    assert route_sample.parse_log(log)[1] is None


def test_masters_of_a_def(tmp_path):
    path = tmp_path / "block.def"
    path.write_text("COMPONENTS 2 ;\n    - a_0 edpal_inv_1 + PLACED ( 0 0 ) N ;\n"
                    "    - rx_0 edpal_rinv_1 + PLACED ( 920 0 ) N ;\nEND COMPONENTS\n")
    assert route_sample.placed_masters(path) == {"edpal_inv_1", "edpal_rinv_1"}


def test_def_without_components_gives_no_masters(tmp_path):
    path = tmp_path / "block.def"
    path.write_text("DESIGN edpal_route_sample ;\nEND DESIGN\n")
    assert route_sample.placed_masters(path) == set()
