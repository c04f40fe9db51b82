"""Characterised figures against independent decks and a hand calculation"""

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest
import yaml

from edpal.char import parse
from edpal.views.verilog import parse_liberty, table_value

pytestmark = pytest.mark.build

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "build" / "extracted" / "edpal_inv_1.spice"
LIBERTY = ROOT / "lib" / "edpal__tt_025C_1v80.lib"
DRIVER = ROOT / "tech" / "driver_waveform.yaml"
VDD = 1.8
CHAIN = 5
PROBE = 4
SLEW_PS = 80.0
LOAD_FF = 4.0
KEY = ("check", 0, 0)
FIELDS = ["chain_rise", "chain_fall", "cell_rise", "cell_fall"]
_session = {}


def _stated():
    return yaml.safe_load(DRIVER.read_text())


def _share_time(points, share):
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if v0 <= share <= v1 and v1 > v0:
            return t0 + (share - v0) / (v1 - v0) * (t1 - t0)
    raise AssertionError(f"{DRIVER} never reaches share {share}")


def _edge(points, start_ps, rising):
    """PWL pairs of the stated edge with a 20%-80% time of SLEW_PS"""
    scale = SLEW_PS / (_share_time(points, 0.8) - _share_time(points, 0.2))
    return [f"{start_ps + time * scale:.4f}p {(share if rising else 1 - share) * VDD:.6g}" for time, share in points]


def _deck(netlist, pdk):
    ports = re.search(r"^\.subckt\s+edpal_inv_1\s+(.*)$", netlist.read_text(), re.I | re.M)
    assert ports, f"{netlist}: no .subckt edpal_inv_1"
    order = ports.group(1).split()
    assert sorted(order) == sorted(["A", "Y", "VGND", "VNB", "VPB", "VPWR"]), f"{netlist}: ports {order}"

    def instance(name, a, y):
        nodes = {"A": a, "Y": y, "VGND": "VGND", "VNB": "VGND", "VPB": "VPWR", "VPWR": "VPWR"}
        return f"{name} {' '.join(nodes[port] for port in order)} edpal_inv_1"

    points = [(float(time), float(share)) for time, share in _stated()["points"]]
    lines = [
        "* edpal_inv_1 chain edge and delay at tt_025C_1v80",
        f'.lib "{pdk}/sky130A/libs.tech/combined/sky130.lib.spice" tt',
        f'.include "{netlist}"',
        ".temp 25",
        f"Vvpwr VPWR 0 {VDD}",
        "Vvgnd VGND 0 0",
        f"Vchain n0 0 PWL(0 0 100p 0 200p {VDD} 1100p {VDD} 1200p 0 2100p 0 2200p {VDD} 3100p {VDD} 3200p 0)",
    ]
    lines += [instance(f"Xchain{stage}", f"n{stage - 1}", f"n{stage}") for stage in range(1, CHAIN + 1)]
    lines += [
        "Va a 0 PWL(0 0 " + " ".join(_edge(points, 100, True) + _edge(points, 1100, False)) + ")",
        instance("Xdut", "a", "y"),
        f"Cload y 0 {LOAD_FF:g}f",
        ".control",
        "set num_threads=1",
        "tran 0.5p 4n 0 1p",
        f"meas tran chain_rise trig v(n{PROBE}) val={0.2 * VDD:g} rise=2 targ v(n{PROBE}) val={0.8 * VDD:g} rise=2",
        f"meas tran chain_fall trig v(n{PROBE}) val={0.8 * VDD:g} fall=2 targ v(n{PROBE}) val={0.2 * VDD:g} fall=2",
        f"meas tran cell_fall trig v(a) val={0.5 * VDD:g} rise=1 targ v(y) val={0.5 * VDD:g} fall=1",
        f"meas tran cell_rise trig v(a) val={0.5 * VDD:g} fall=1 targ v(y) val={0.5 * VDD:g} rise=1",
        'echo "RESULT check 0 0 ' + " ".join(f"$&{name}" for name in FIELDS) + '"',
        "quit",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def _simulated(tmp_path_factory):
    """Both decks share one session, so the models load once"""
    if "values" in _session:
        return _session["values"]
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
    _session["values"] = parse.parse(output, {KEY: FIELDS})[KEY]
    return _session["values"]


def _inverter():
    assert LIBERTY.is_file(), f"{LIBERTY} is missing; run make lib first"
    library = parse_liberty(LIBERTY.read_text())
    cells = {group.args[0]: group for group in library.find("cell")}
    assert "edpal_inv_1" in cells, f"{LIBERTY}: no cell edpal_inv_1"
    return cells["edpal_inv_1"]


def _pin(cell, name):
    pins = [pin for pin in cell.find("pin") if pin.args[0] == name]
    assert pins, f"{LIBERTY}: edpal_inv_1 has no pin {name}"
    return pins[0]


def test_driver_edge_in_own_chain(tmp_path_factory):
    values = _simulated(tmp_path_factory)
    stated = _stated()
    measured = {"rise": values["chain_rise"] * 1e12, "fall": values["chain_fall"] * 1e12}
    listed = {"rise": float(stated["rise_20_80_ps"]), "fall": float(stated["fall_20_80_ps"])}
    for edge in ("rise", "fall"):
        print(f"{edge} 20%-80%: {measured[edge]:.2f} ps here, {listed[edge]:.2f} ps in {DRIVER.name}")
    for edge in ("rise", "fall"):
        assert measured[edge] == pytest.approx(listed[edge], rel=0.06), f"{edge} time differs by more than 6%"


def test_delay_at_grid_point(tmp_path_factory):
    timing = _pin(_inverter(), "Y").find("timing")
    assert timing, f"{LIBERTY}: edpal_inv_1 pin Y has no timing group"
    tables = {group.kind: group for group in timing[0].groups}
    for name in ("cell_rise", "cell_fall"):
        slews = [float(v) for v in tables[name].attributes["index_1"][0][0].split(",")]
        loads = [float(v) for v in tables[name].attributes["index_2"][0][0].split(",")]
        assert (slews[2], loads[2]) == (SLEW_PS / 1000, LOAD_FF / 1000), f"{name} grid point (2, 2) moved"

    values = _simulated(tmp_path_factory)
    failures = []
    for name in ("cell_rise", "cell_fall"):
        listed = table_value(tables[name], 2, 2) * 1e3
        measured = values[name] * 1e12
        print(f"{name}: {measured:.2f} ps here, {listed:.2f} ps in {LIBERTY.name}")
        if abs(measured - listed) > max(0.03 * listed, 2.0):
            failures.append(f"{name} {measured:.2f} ps against {listed:.2f} ps")
    assert not failures, "; ".join(failures)


def test_pin_capacitance_by_hand():
    # thin-oxide Cox from tox 4.1 nm, 8.42 fF/um2
    cox = 3.9 * 8.854e-12 / 4.1e-9 * 1e-12 * 1e15
    widths = {"nfet": 0.42, "pfet": 0.94}
    gate = sum(cox * width * 0.15 for width in widths.values())

    # overlap estimate of 0.2 fF per um of width at the source and at the drain edge
    overlap = sum(2 * 0.2 * width for width in widths.values())
    hand = gate + overlap

    pin = _pin(_inverter(), "A")
    failures = []
    print(f"hand: {gate:.3f} fF gate + {overlap:.3f} fF overlap = {hand:.3f} fF")
    for name in ("rise_capacitance", "fall_capacitance"):
        listed = float(pin.attributes[name]) * 1e3
        print(f"{name}: {listed:.3f} fF, {listed / hand:.2f} of the hand figure")
        if not hand / 1.5 <= listed <= hand * 1.5:
            failures.append(f"{name} {listed:.3f} fF")
    assert not failures, f"not within a factor 1.5 of {hand:.3f} fF: " + ", ".join(failures)
