"""Stated driver edge against an own chain"""

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest
import yaml

from edpal.char import parse

pytestmark = pytest.mark.build

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "build" / "extracted" / "edpal_inv_1.spice"
DRIVER = ROOT / "tech" / "driver_waveform.yaml"
VDD = 1.8
CHAIN = 5
PROBE = 4
KEY = ("check", 0, 0)
FIELDS = ["chain_rise", "chain_fall"]


def _stated():
    return yaml.safe_load(DRIVER.read_text())


def _deck(netlist, pdk):
    ports = re.search(r"^\.subckt\s+edpal_inv_1\s+(.*)$", netlist.read_text(), re.I | re.M)
    assert ports, f"{netlist}: no .subckt edpal_inv_1"
    order = ports.group(1).split()
    assert sorted(order) == sorted(["A", "Y", "VGND", "VNB", "VPB", "VPWR"]), f"{netlist}: ports {order}"

    def instance(name, a, y):
        nodes = {"A": a, "Y": y, "VGND": "VGND", "VNB": "VGND", "VPB": "VPWR", "VPWR": "VPWR"}
        return f"{name} {' '.join(nodes[port] for port in order)} edpal_inv_1"

    lines = [
        "* edpal_inv_1 chain edge at tt_025C_1v80",
        f'.lib "{pdk}/sky130A/libs.tech/combined/sky130.lib.spice" tt',
        f'.include "{netlist}"',
        ".temp 25",
        f"Vvpwr VPWR 0 {VDD}",
        "Vvgnd VGND 0 0",
        f"Vchain n0 0 PWL(0 0 100p 0 200p {VDD} 1100p {VDD} 1200p 0 2100p 0 2200p {VDD} 3100p {VDD} 3200p 0)",
    ]
    lines += [instance(f"Xchain{stage}", f"n{stage - 1}", f"n{stage}") for stage in range(1, CHAIN + 1)]
    lines += [
        ".control",
        "set num_threads=1",
        "tran 0.5p 4n 0 1p",
        f"meas tran chain_rise trig v(n{PROBE}) val={0.2 * VDD:g} rise=2 targ v(n{PROBE}) val={0.8 * VDD:g} rise=2",
        f"meas tran chain_fall trig v(n{PROBE}) val={0.8 * VDD:g} fall=2 targ v(n{PROBE}) val={0.2 * VDD:g} fall=2",
        'echo "RESULT check 0 0 ' + " ".join(f"$&{name}" for name in FIELDS) + '"',
        "quit",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def _simulated(tmp_path_factory):
    assert NETLIST.is_file(), f"{NETLIST} is missing; run make to extract edpal_inv_1 first"
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    pdk = os.environ.get("PDK_ROOT")
    assert pdk, "PDK_ROOT is not set"
    folder = tmp_path_factory.mktemp("compare")
    (folder / "deck.sp").write_text(_deck(NETLIST, pdk))
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    print(f"ngspice in {folder}")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment,
                          capture_output=True, text=True, timeout=300)
    output = done.stdout + done.stderr
    (folder / "run.log").write_text(output)
    assert done.returncode == 0, f"ngspice exited {done.returncode}; see {folder / 'run.log'}"
    return parse.parse(output, {KEY: FIELDS})[KEY]


def test_driver_edge_in_own_chain(tmp_path_factory):
    values = _simulated(tmp_path_factory)
    stated = _stated()
    measured = {"rise": values["chain_rise"] * 1e12, "fall": values["chain_fall"] * 1e12}
    listed = {"rise": float(stated["rise_20_80_ps"]), "fall": float(stated["fall_20_80_ps"])}
    for edge in ("rise", "fall"):
        print(f"{edge} 20%-80%: {measured[edge]:.2f} ps here, {listed[edge]:.2f} ps in {DRIVER.name}")
    for edge in ("rise", "fall"):
        assert measured[edge] == pytest.approx(listed[edge], rel=0.06), f"{edge} time differs by more than 6%"
