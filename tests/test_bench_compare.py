"""Stated-driver bench against OpenSTA and own decks"""

import os
import re
from pathlib import Path

import pytest
import yaml

from edpal import config
from edpal.char import deck
from edpal.views.verilog import parse_liberty
from wrdata import ReadError, crossing, read_table, run_ngspice, run_sta

pytestmark = pytest.mark.build

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "bench_compare"
CORNER = "tt_025C_1v80"
LIBERTY = ROOT / "build" / "lib" / f"edpal__{CORNER}.lib"
SUMMARY = ROOT / "build" / "lib" / f"edpal__{CORNER}.char.yaml"
DRIVER_NETLIST = ROOT / "build" / "extracted" / "edpal_inv_1.spice"
MUX_NETLIST = ROOT / "build" / "extracted" / "edpal_tgmux2_1.spice"
WAVEFORM = ROOT / "tech" / "driver_waveform.yaml"
MODELS = "sky130A/libs.tech/combined/sky130.lib.spice"
MUX = "edpal_tgmux2_1"
VDD = 1.8
TEMP = 25
SLEW_PS = 80.0
RISE_AT_PS = 100.0
FALL_AT_PS = 1300.0
STOP_PS = 2600.0
PATH_LOADS_PF = (0.002, 0.0025)
PATH_TOLERANCE = 0.02
ERROR_POINTS = 1.5
SLEW_LOAD_FF = 10.0
SLEW_TOLERANCE = 0.05
# The summary keeps both edges of the bench's first pass input, A0 with A1 and S low.
SLEW_SIDE_A1 = 0


# stated edge

def _stated_points():
    assert WAVEFORM.is_file(), f"{WAVEFORM} is missing"
    points = yaml.safe_load(WAVEFORM.read_text()).get("points")
    assert points, f"{WAVEFORM}: no points"
    return [(float(time), float(share)) for time, share in points]


def _share_time(points, share):
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if v0 <= share <= v1 and v1 > v0:
            return t0 + (share - v0) / (v1 - v0) * (t1 - t0)
    raise ReadError(f"the stated edge never reaches share {share}")


def _input_source(points):
    """PWL of the driver input: a rising and a falling stated edge of SLEW_PS each"""
    scale = SLEW_PS / (_share_time(points, 0.8) - _share_time(points, 0.2))
    pairs = ["0 0"]
    for start, rising in ((RISE_AT_PS, True), (FALL_AT_PS, False)):
        pairs += [f"{start + time * scale:.4f}p {(share if rising else 1 - share) * VDD:.6g}" for time, share in points]
    return f"Vin in 0 PWL({' '.join(pairs)})"


# netlists and sessions

def _ports(netlist, name):
    assert netlist.is_file(), f"{netlist} is missing; run make to extract it"
    found = re.findall(rf"^\.subckt\s+{name}\s+(.*)$", netlist.read_text(), re.I | re.M)
    assert len(found) == 1, f"{netlist}: expected one .subckt {name}, found {len(found)}"
    return found[0].split()


def _instance(name, cell, ports, nodes):
    rails = {"VGND": "VGND", "VNB": "VGND", "VPB": "VPWR", "VPWR": "VPWR"}
    missing = [port for port in ports if port not in nodes and port not in rails]
    assert not missing, f"{cell}: no node for ports {missing}"
    return f"{name} {' '.join(nodes.get(port, rails.get(port)) for port in ports)} {cell}"


def _pdk():
    pdk = os.environ.get("PDK_ROOT")
    assert pdk, "PDK_ROOT is not set"
    assert (Path(pdk) / MODELS).is_file(), f"{Path(pdk) / MODELS} is missing"
    return pdk


def _deck(title, body, vectors):
    lines = [
        f"* {title}",
        f'.lib "{_pdk()}/{MODELS}" tt',
        f'.include "{DRIVER_NETLIST}"',
        f'.include "{MUX_NETLIST}"',
        f".temp {TEMP}",
        f"Vvpwr VPWR 0 {VDD}",
        "Vvgnd VGND 0 0",
        _input_source(_stated_points()),
        *body,
        ".control",
        "set num_threads=1",
        f"tran 0.5p {STOP_PS:g}p 0 1p",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata wave.txt {' '.join(f'v({name})' for name in vectors)}",
        "quit",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def _ngspice(text, folder):
    return run_ngspice(text, folder, timeout=600)


# OpenSTA report

ENDPOINT_ROW = re.compile(r"^\s*(?:\S+\s+)*?(-?\d+\.\d+)\s+([v^])\s+x \(out\)\s*$")
ARRIVAL_ROW = re.compile(r"^\s*(-?\d+\.\d+)\s+data arrival time\s*$")


def read_arrivals(text):
    """Arrival time (ns) at port x for each edge, from report_checks paths from port in"""
    if "No paths found" in text:
        raise ReadError("OpenSTA found no path")
    blocks = text.split("Startpoint:")[1:]
    if not blocks:
        raise ReadError("no path report")
    arrivals = {}
    for block in blocks:
        if not block.lstrip().startswith("in (input port"):
            raise ReadError(f"path does not start at port in: {block.splitlines()[0].strip()!r}")
        if not re.search(r"^Endpoint: x \(output port", block, re.M):
            raise ReadError("path does not end at port x")
        rows = [ENDPOINT_ROW.match(line) for line in block.splitlines()]
        rows = [row for row in rows if row]
        if len(rows) != 1:
            raise ReadError(f"{len(rows)} rows for port x in one path, expected one")
        time, symbol = float(rows[0].group(1)), rows[0].group(2)
        totals = [float(row.group(1)) for row in map(ARRIVAL_ROW.match, block.splitlines()) if row]
        if not totals or totals[0] != time:
            raise ReadError(f"data arrival time {totals[:1]} does not match the row for port x ({time})")
        edge = "rise" if symbol == "^" else "fall"
        if edge in arrivals:
            raise ReadError(f"two paths end in a {edge} at x")
        arrivals[edge] = time
    if sorted(arrivals) != ["fall", "rise"]:
        raise ReadError(f"paths end only in {sorted(arrivals)} at x")
    return arrivals


BENCH_VERILOG = """\
module bench (in, s, a1, x);
  input in, s, a1;
  output x;
  wire a0;
  edpal_inv_1 driver (.A(in), .Y(a0));
  edpal_tgmux2_1 mux (.A0(a0), .A1(a1), .S(s), .X(x));
endmodule
"""


def _sta(folder, load_pf, a1, s=0):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "bench.v").write_text(BENCH_VERILOG)
    script = [
        f"read_liberty {LIBERTY}",
        "read_verilog bench.v",
        "link_design bench",
        "create_clock -name virtual -period 10",
        "set_input_delay 0 -clock virtual [get_ports in]",
        "set_output_delay 0 -clock virtual [get_ports x]",
        f"set_input_transition {SLEW_PS / 1000:g} [get_ports in]",
        f"set_case_analysis {s} [get_ports s]",
        f"set_case_analysis {a1} [get_ports a1]",
        f"set_load {load_pf:g} [get_ports x]",
        "report_checks -path_delay max -rise_to [get_ports x] -digits 5",
        "report_checks -path_delay max -fall_to [get_ports x] -digits 5",
    ]
    output = run_sta(folder, script)
    problems = [line for line in output.splitlines() if line.startswith(("Error", "Warning"))]
    assert not problems, f"sta: {problems[0]}; see {folder / 'sta.log'}"
    try:
        return {edge: time * 1000 for edge, time in read_arrivals(output).items()}
    except ReadError as error:
        raise AssertionError(f"{folder / 'sta.log'}: {error}") from None


# built figures

def _library():
    assert LIBERTY.is_file(), f"{LIBERTY} is missing; run make lib first"
    library = parse_liberty(LIBERTY.read_text())
    time_unit = library.attributes.get("time_unit")
    load_unit = library.attributes.get("capacitive_load_unit")
    assert time_unit == "1ns", f"{LIBERTY}: time_unit {time_unit}, the OpenSTA report is read in ns"
    assert load_unit == [["1", "pf"]], f"{LIBERTY}: capacitive_load_unit {load_unit}, set_load is written in pF"
    return library


def _pass_slew_figures():
    assert SUMMARY.is_file(), f"{SUMMARY} is missing; run make lib first"
    summary = yaml.safe_load(SUMMARY.read_text())
    try:
        rows = summary["cells"][MUX]["bench"]["pass_slews"]
    except (KeyError, TypeError):
        raise AssertionError(f"{SUMMARY}: no cells.{MUX}.bench.pass_slews") from None
    figures = {}
    for edge in ("rise", "fall"):
        chosen = [row for row in rows if row.get("edge") == edge and float(row["load_fF"]) == SLEW_LOAD_FF
                  and float(row["driver_slew_ps"]) == SLEW_PS]
        assert len(chosen) == 1, (f"{SUMMARY}: {len(chosen)} pass_slews rows of the {edge} edge at "
                                  f"{SLEW_LOAD_FF} fF and {SLEW_PS} ps")
        figures[edge] = float(chosen[0]["pass_slew_ps"])
    return figures


def _bench_arcs():
    """Summary arc of each edge of X through A0, and the side state the bench holds"""
    plan = deck.plan(config.cell(MUX), config.corner(CORNER), driven=True)
    arcs = [arc for arc in plan.arcs if arc.pin == "A0" and arc.output == "X"]
    labels = {"rise" if arc.output_rising else "fall": f"A0 {'rise' if arc.input_rising else 'fall'} to X"
              for arc in arcs}
    sides = {tuple(sorted(arc.side.items())) for arc in arcs}
    assert len(arcs) == 2 and sorted(labels) == ["fall", "rise"], f"bench plan has {len(arcs)} arcs from A0 to X"
    assert len(sides) == 1, f"bench plan holds A0 arcs in {len(sides)} side states"
    return labels, dict(sides.pop())


def _path_row(arc, load):
    assert SUMMARY.is_file(), f"{SUMMARY} is missing; run make lib first"
    summary = yaml.safe_load(SUMMARY.read_text())
    try:
        rows = summary["cells"][MUX]["bench"]["paths"]
    except (KeyError, TypeError):
        raise AssertionError(f"{SUMMARY}: no cells.{MUX}.bench.paths") from None
    chosen = [row for row in rows if row.get("arc") == arc and float(row["load_fF"]) == round(load * 1000, 2)]
    assert len(chosen) == 1, f"{SUMMARY}: {len(chosen)} paths rows of {arc} at {load * 1000:g} fF"
    return chosen[0]


# path through the stated driver

@pytest.fixture(scope="module")
def path_delays(tmp_path_factory):
    """ngspice and OpenSTA path delays (ps) by (load, edge of X), with A1 and S held as on the bench"""
    _library()
    labels, side = _bench_arcs()
    missing = [load for load in PATH_LOADS_PF if load not in deck.BENCH_LOADS_PF]
    assert not missing, f"loads {missing} pF are not bench loads {deck.BENCH_LOADS_PF}"
    print(f"\nbench: the bench holds {', '.join(f'{pin} = {level}' for pin, level in side.items())} "
          f"for {labels['rise']} and {labels['fall']}", flush=True)

    # place one driver and mux for each load, all on the same input
    driver_ports = _ports(DRIVER_NETLIST, "edpal_inv_1")
    mux_ports = _ports(MUX_NETLIST, MUX)
    rails = {pin: "VPWR" if side[pin] else "VGND" for pin in ("A1", "S")}
    body = []
    for index, load in enumerate(PATH_LOADS_PF):
        body += [
            _instance(f"Xdriver{index}", "edpal_inv_1", driver_ports, {"A": "in", "Y": f"a0_{index}"}),
            _instance(f"Xmux{index}", MUX, mux_ports, {"A0": f"a0_{index}", "X": f"x_{index}", **rails}),
            f"Cload{index} x_{index} 0 {load * 1000:g}f",
        ]
    vectors = ["in"] + [f"x_{index}" for index in range(len(PATH_LOADS_PF))]
    folder = tmp_path_factory.mktemp("bench_path")
    print(f"bench: ngspice path deck, edpal_inv_1 into {MUX} A0, in {folder}", flush=True)
    loads_text = " and ".join(f"{load * 1000:g}" for load in PATH_LOADS_PF)
    text = _deck(f"edpal_inv_1 into {MUX} A0 at {CORNER}, X at {loads_text} fF", body, vectors)
    table = read_table(_ngspice(text, folder), [f"v({name})" for name in vectors])

    # time X from the driver input, then ask OpenSTA for the same case
    times, middle = table["time"], 0.5 * VDD
    input_rise = crossing(times, table["v(in)"], middle, True)
    input_fall = crossing(times, table["v(in)"], middle, False)
    delays = {}
    for index, load in enumerate(PATH_LOADS_PF):
        x = table[f"v(x_{index})"]
        simulated = {"rise": crossing(times, x, middle, True) - input_fall,
                     "fall": crossing(times, x, middle, False) - input_rise}
        print(f"bench: OpenSTA at X {load * 1000:g} fF", flush=True)
        estimated = _sta(folder / f"sta_{index}", load, side["A1"], side["S"])
        for edge in ("rise", "fall"):
            delays[(load, edge)] = (simulated[edge] * 1e12, estimated[edge])
    return labels, delays


PATH_CASES = [(load, edge) for load in PATH_LOADS_PF for edge in ("rise", "fall")]
PATH_IDS = [f"{load * 1000:g} fF X {edge}" for load, edge in PATH_CASES]


@pytest.mark.parametrize("load, edge", PATH_CASES, ids=PATH_IDS)
def test_simulated_path_repeats_bench(path_delays, load, edge):
    labels, delays = path_delays
    row = _path_row(labels[edge], load)
    simulated = delays[(load, edge)][0]
    listed = float(row["driven_ps"])
    print(f"bench: {labels[edge]} at {load * 1000:g} fF: ngspice {simulated:.1f} ps here, {listed:.1f} ps in "
          f"{SUMMARY.name}, {(simulated - listed) / listed * 100:+.2f}%", flush=True)
    assert simulated == pytest.approx(listed, rel=PATH_TOLERANCE), f"X {edge}: simulated path differs by more than 2%"


@pytest.mark.parametrize("load, edge", PATH_CASES, ids=PATH_IDS)
def test_static_path_repeats_bench(path_delays, load, edge):
    labels, delays = path_delays
    row = _path_row(labels[edge], load)
    estimated = delays[(load, edge)][1]
    listed = float(row["static_ps"])
    print(f"bench: {labels[edge]} at {load * 1000:g} fF: OpenSTA {estimated:.1f} ps here, {listed:.1f} ps in "
          f"{SUMMARY.name}, {(estimated - listed) / listed * 100:+.2f}%", flush=True)
    assert estimated == pytest.approx(listed, rel=PATH_TOLERANCE), f"X {edge}: static path differs by more than 2%"


@pytest.mark.parametrize("load, edge", PATH_CASES, ids=PATH_IDS)
def test_path_error_repeats_bench(path_delays, load, edge):
    labels, delays = path_delays
    row = _path_row(labels[edge], load)
    simulated, estimated = delays[(load, edge)]
    error = (estimated - simulated) / simulated * 100
    listed = float(row["error_pct"])
    print(f"bench: {labels[edge]} at {load * 1000:g} fF: error {error:+.1f}% here, {listed:+.1f}% in "
          f"{SUMMARY.name}", flush=True)
    assert abs(error - listed) <= ERROR_POINTS, f"X {edge}: path error differs by more than {ERROR_POINTS} points"


# slew at the pass input

@pytest.fixture(scope="module")
def pass_edges(tmp_path_factory):
    """20%-80% times (ps) of A0 behind edpal_inv_1, X at SLEW_LOAD_FF"""
    # run the bench's first side state
    rail = "VPWR" if SLEW_SIDE_A1 else "VGND"
    body = [
        _instance("Xdriver", "edpal_inv_1", _ports(DRIVER_NETLIST, "edpal_inv_1"), {"A": "in", "Y": "a0"}),
        _instance("Xmux", MUX, _ports(MUX_NETLIST, MUX), {"A0": "a0", "A1": rail, "S": "VGND", "X": "x"}),
        f"Cload x 0 {SLEW_LOAD_FF:g}f",
    ]
    folder = tmp_path_factory.mktemp("bench_slew")
    print(f"\nbench: ngspice pass-input deck, X at {SLEW_LOAD_FF:g} fF, in {folder}", flush=True)
    text = _deck(f"edpal_inv_1 into {MUX} A0 at {CORNER}, edge at A0", body, ["a0"])
    table = read_table(_ngspice(text, folder), ["v(a0)"])

    # Require one crossing of 20%, 50% and 80% in each direction. A0 kicks past the rail
    # as each edge starts, but that bump stays outside the thresholds.
    times, a0 = table["time"], table["v(a0)"]
    low, middle, high = (share * VDD for share in (0.2, 0.5, 0.8))
    crossing(times, a0, middle, True)
    crossing(times, a0, middle, False)
    return {"rise": (crossing(times, a0, high, True) - crossing(times, a0, low, True)) * 1e12,
            "fall": (crossing(times, a0, low, False) - crossing(times, a0, high, False)) * 1e12}


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_pass_input_slew(pass_edges, edge):
    listed = _pass_slew_figures()[edge]
    error = (pass_edges[edge] - listed) / listed
    print(f"bench: A0 {edge} 20%-80% at {SLEW_LOAD_FF:g} fF behind, {SLEW_PS:g} ps at the driver input: "
          f"{pass_edges[edge]:.1f} ps here, {listed:.1f} ps in {SUMMARY.name}, {error * 100:+.1f}%", flush=True)
    assert pass_edges[edge] == pytest.approx(listed, rel=SLEW_TOLERANCE), f"A0 {edge} slew differs by more than 5%"


# parsing helpers on garbled input

def _good_report():
    path = CASES / "sta_report.txt"
    assert path.is_file(), f"{path} is missing"
    return path.read_text()


def test_report_reads_both_edges():
    assert read_arrivals(_good_report()) == {"rise": 0.08929, "fall": 0.08661}


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("0.08929 ^ x (out)", "0.08929 ^ mux/X"), "0 rows for port x"),
    (lambda text: text.replace("0.08661   data arrival time", "0.0866   data arrival time", 1),
     "does not match"),
    (lambda text: text.replace("0.08929 ^ x (out)", "0.0892x ^ x (out)"), "0 rows for port x"),
    (lambda text: text[:text.rindex("Startpoint:")], "paths end only in"),
    (lambda text: text + text[text.rindex("Startpoint:") - 1:], "two paths end in a fall"),
    (lambda text: text.replace("Endpoint: x (output", "Endpoint: y (output"), "does not end at port x"),
    (lambda text: "No paths found.\n", "no path"),
    (lambda text: "", "no path report"),
])
def test_garbled_report_is_refused(change, message):
    with pytest.raises(ReadError, match=message):
        read_arrivals(change(_good_report()))
