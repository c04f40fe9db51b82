"""Routed sample block of every cell"""

import importlib.util
import os
import shutil
from pathlib import Path

import pytest

pytestmark = pytest.mark.build

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "route_sample.py"
RUN = ROOT / "build" / "route_sample" / "pytest"
LEF = "cells/*/*.lef"
TLEF = "sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef"


def _load_script():
    spec = importlib.util.spec_from_file_location("route_sample", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture(scope="module")
def script():
    return _load_script()


@pytest.fixture(scope="module")
def run(script):
    # check the tools before the run
    assert shutil.which("openroad"), "missing tool: openroad"
    assert "PDK_ROOT" in os.environ, "PDK_ROOT is not set"
    assert (Path(os.environ["PDK_ROOT"]) / TLEF).is_file(), f"missing {TLEF} under PDK_ROOT"

    print(f"\nrouting {LEF} in {RUN}", flush=True)
    out, code, seconds = script.route(LEF, RUN)
    log = (out / "route.log").read_text()
    print(f"openroad exit {code} after {seconds:.1f} s", flush=True)
    return {"out": out, "code": code, "log": log}


def test_openroad_exit(run):
    tail = "\n".join(run["log"].splitlines()[-20:])
    assert run["code"] == 0, f"openroad exit {run['code']}, log ends:\n{tail}"


def test_every_pin_accessed(run):
    lines = [line for line in run["log"].splitlines() if "DRT-0073" in line]
    print(f"DRT-0073 lines: {len(lines)}")
    assert not lines, "no access point:\n" + "\n".join(lines)


def test_no_violation_left(script, run):
    _, violations, finished = script.parse_log(run["log"])
    print(f"final detailed-route violations: {violations}")
    assert finished, "detailed routing did not complete (no DRT-0198 in the log)"
    assert violations is not None, "no DRT-0199 violation count in the log"

    # read the router's own report as a second count
    report = run["out"] / "drc.rpt"
    assert report.is_file(), f"missing {report}"
    listed = report.read_text().count("violation type")
    assert violations == 0 and listed == 0, f"{violations} violations in the log, {listed} in {report}"


def test_every_cell_placed(script, run):
    placed = run["out"] / f"{script.TOP}.placed.def"
    assert placed.is_file(), f"missing {placed}"
    masters = script.placed_masters(placed)
    print(f"masters in the block: {sorted(masters)}")
    missing = [cell for cell in script.CELLS if cell not in masters]
    assert not missing, f"not in the block: {missing}"


def test_met1_of_y_under_obs_has_no_access(script, tmp_path):
    # swap in the rinv_1 abstract with Y's met1 under OBS
    lefs = tmp_path / "lef"
    lefs.mkdir()
    for path in sorted(ROOT.glob(LEF)):
        shutil.copyfile(path, lefs / path.name)
    shutil.copyfile(ROOT / "tests" / "cases" / "route" / "edpal_rinv_1_y_obs.lef", lefs / "edpal_rinv_1.lef")

    print(f"\nrouting the OBS case in {tmp_path / 'run'}", flush=True)
    out, code, _ = script.route(str(lefs / "*.lef"), tmp_path / "run")
    no_access, _, _ = script.parse_log((out / "route.log").read_text())
    print(f"openroad exit {code}, DRT-0073 lines: {len(no_access)}")
    assert code != 0
    assert no_access and all("edpal_rinv_1" in line and "/Y " in line for line in no_access)
