"""Delay deck of Edpal cells against their kit peers"""

import os
import re
from pathlib import Path

import pytest

from edpal.study import margin, speed
from edpal.study.margin import MarginError
from edpal.views.verilog import parse_liberty
from edpal.pending import listed
from wrdata import crossing, read_table

ROOT = Path(__file__).resolve().parent.parent
TT = margin.CORNERS[0]
MUX_ARC = speed.Arc("A0", "Y", (("A1", 0), ("S", 0)))
MUX_FUNCTION = "!((S&A1)|(!S&A0))"


def _pairs(tmp_path, text):
    path = tmp_path / "pairs.yaml"
    path.write_text(text)
    return path


# pair list

def test_committed_pairs_are_read():
    pairs = speed.read_pairs()
    names = {pair.cell: pair.kit for pair in pairs}
    assert names["edpal_npmux2_1"] == "sky130_fd_sc_hd__mux2i_1"
    mux = next(pair for pair in pairs if pair.cell == "edpal_npmux2_1")
    assert mux.arcs == [MUX_ARC]


@pytest.mark.parametrize("text, message", [
    ("pairs: [", "pairs.yaml"),
    ("pairs: []", "non-empty list"),
    ("other: 1", "non-empty list"),
    ("pairs:\n  - cell: edpal_npmux2_1\n    kit: sky130_fd_sc_hd__mux2i_1\n", "no arcs"),
    ("pairs:\n  - cell: edpal_npmux2_1\n    kit: sky130_fd_sc_hd__mux2i_1\n    arcs: ['A0']\n", "needs an input and an output"),
    ("pairs:\n  - cell: edpal_npmux2_1\n    kit: sky130_fd_sc_hd__mux2i_1\n    arcs: ['A0 Y A1=0']\n", "must all be given"),
    ("pairs:\n  - cell: edpal_npmux2_1\n    kit: sky130_fd_sc_hd__mux2i_1\n    arcs: ['A0 Y A1=2 S=0']\n", "not PIN=0 or PIN=1"),
    ("pairs:\n  - cell: edpal_npmux2_1\n    kit: sky130_fd_sc_hd__mux2i_1\n    arcs: ['A0 X A1=0 S=0']\n", "X is no output"),
    ("pairs:\n  - cell: edpal_npmux2_1\n    kit: sky130_fd_sc_hd__mux2i_1\n    arcs: ['A0 Y A1=0 S=1']\n", "does not follow A0"),
    ("pairs:\n  - cell: edpal_npmux2_1\n    kit: ''\n    arcs: ['A0 Y A1=0 S=0']\n", "must name cells"),
    ("pairs:\n  - cell: nokit_cell\n    kit: sky130_fd_sc_hd__mux2i_1\n    arcs: ['A Y']\n", "nokit_cell"),
    ("pairs:\n  - cell: edpal_inv_1\n    kit: sky130_fd_sc_hd__inv_1\n    arcs: ['A Y']\n    extra: 1\n", "expected cell, kit"),
    ("pairs:\n  - cell: edpal_inv_1\n    kit: sky130_fd_sc_hd__inv_1\n    arcs: ['A Y']\n"
     "  - cell: edpal_inv_1\n    kit: sky130_fd_sc_hd__inv_1\n    arcs: ['A Y']\n", "listed twice"),
])
def test_garbled_pair_list_fails(tmp_path, text, message):
    with pytest.raises(MarginError, match=message):
        speed.read_pairs(_pairs(tmp_path, text))


def test_missing_pair_list_fails(tmp_path):
    with pytest.raises(MarginError, match="no pair list"):
        speed.read_pairs(tmp_path / "absent.yaml")


@pytest.mark.parametrize("arc, function, follows", [
    (MUX_ARC, MUX_FUNCTION, False),
    (speed.Arc("A0", "X", (("A1", 0), ("S", 0))), "(S&A1)|(!S&A0)", True),
    (speed.Arc("A", "Y"), "!A", False),
])
def test_sense_of_an_arc(arc, function, follows):
    assert speed.sense(arc, function) is follows


# deck

def _subcircuit(ports):
    return margin.Subcircuit("cut", ports, ["R1 A0 Y 1k"])


def test_deck_names_kit_pins_and_loads_both_instances():
    cell = _subcircuit(["A", "B_N", "VGND", "VNB", "VPB", "VPWR", "Y"])
    text = speed.deck(cell, speed.Arc("B", "Y", (("A", 0),)), TT, True, pins={"B": "B_N"})
    assert "Xrise VGND in_rise VGND VGND VPWR VPWR out_rise cut" in text
    assert "Xfall VGND in_fall VGND VGND VPWR VPWR out_fall cut" in text
    assert "Cload_rise out_rise 0 0.01p" in text and "Cload_fall out_fall 0 0.01p" in text
    assert "meas tran rise trig v(in_rise) val=0.9 cross=1 targ v(out_rise) val=0.9 cross=1" in text
    assert "meas tran fall trig v(in_fall) val=0.9 cross=1 targ v(out_fall) val=0.9 cross=1" in text


def test_deck_refuses_a_port_the_arc_leaves_open():
    with pytest.raises(MarginError, match="ports S are not set"):
        speed.deck(_subcircuit(["A0", "A1", "S", "Y", "VGND", "VNB", "VPB", "VPWR"]),
                   speed.Arc("A0", "Y", (("A1", 0),)), TT, False)


def test_stated_edge_spans_its_slew():
    words = speed.edge("in", 1.8, True).split("PWL(")[1].rstrip(")").split()
    times = [float(word.rstrip("n")) for word in words[0::2]]
    levels = [float(word) for word in words[1::2]]
    crossing = {share: next(t0 + (share * 1.8 - v0) / (v1 - v0) * (t1 - t0)
                            for t0, v0, t1, v1 in zip(times, levels, times[1:], levels[1:]) if v0 <= share * 1.8 <= v1 and v1 > v0)
                for share in (0.2, 0.8)}
    assert crossing[0.8] - crossing[0.2] == pytest.approx(speed.SLEW_NS, rel=1e-3)
    assert levels[0] == 0 and levels[-1] == 1.8


@pytest.mark.parametrize("text, message", [
    ("RESULT rise = 1e-10\n", "no result for fall"),
    ("RESULT rise = 1e-10\nRESULT fall =\n", "no value for fall"),
    ("RESULT rise = 1e-10\nRESULT fall = 1,2e-10\n", "fall"),
    ("RESULT rise = 1e-10\nRESULT fall = -2e-10\n", "outside the run"),
    ("RESULT rise = 1e-10\nRESULT fall = 2e-8\n", "outside the run"),
])
def test_garbled_or_impossible_delay_fails(monkeypatch, tmp_path, text, message):
    monkeypatch.setattr(margin, "session", lambda deck_text, folder: text)
    cell = _subcircuit(["A0", "A1", "S", "Y", "VGND", "VNB", "VPB", "VPWR"])
    with pytest.raises(MarginError, match=message):
        speed.delays(cell, MUX_ARC, False, TT, tmp_path)


def test_delays_are_read_in_ps(monkeypatch, tmp_path):
    monkeypatch.setattr(margin, "session", lambda deck_text, folder: "RESULT rise = 2.5e-10\nRESULT fall = 1.25e-10\n")
    cell = _subcircuit(["A0", "A1", "S", "Y", "VGND", "VNB", "VPB", "VPWR"])
    assert speed.delays(cell, MUX_ARC, False, TT, tmp_path) == pytest.approx({"rise": 250.0, "fall": 125.0})


def test_kit_cell_missing_from_the_extraction_is_refused(tmp_path):
    (tmp_path / "edpal_npmux2_1.spice").write_text(".subckt edpal_npmux2_1 A0 A1 S Y VGND VNB VPB VPWR\n.ends\n")
    pairs = [pair for pair in speed.read_pairs() if pair.cell == "edpal_npmux2_1"]
    with pytest.raises(MarginError, match="sky130_fd_sc_hd__mux2i_1 is not extracted"):
        speed.compare(pairs, tmp_path, extracted=tmp_path)


@pytest.mark.parametrize("kit_ps", [0.0, -1.0])
def test_ratio_refuses_a_kit_delay_that_is_not_positive(kit_ps):
    with pytest.raises(MarginError, match="kit delay"):
        speed.Comparison("edpal_npmux2_1", "A0 to Y", TT.name, "Y fall", 100.0, kit_ps).ratio


@pytest.mark.parametrize("cell_ps, holds", [(199.98, True), (200.0, True), (200.02, False)])
def test_kit_limit_at_twice_the_kit(cell_ps, holds):
    assert speed.within(speed.Comparison("edpal_npmux2_1", "A0 to Y", TT.name, "Y fall", cell_ps, 100.0)) is holds


@pytest.mark.build
def test_npmux2_1_against_twice_the_kit(tmp_path):
    pairs = [pair for pair in speed.read_pairs() if pair.cell == "edpal_npmux2_1"]
    rows = speed.compare(pairs, tmp_path)
    print("\n" + speed.table(rows), flush=True)
    over = {f"{row.corner}/{row.edge.replace(' ', '_')}": row for row in rows if not speed.within(row)}
    rows_listed = listed("speed:edpal_npmux2_1/")
    # every delay over the bar stands in signoff/pending with its ratio, and no row stands for one within it
    assert sorted(over) == sorted(rows_listed)
    for key, row in over.items():
        assert f"{row.ratio:.2f} times" in rows_listed[key], f"signoff/pending gives another figure for {key}"


# second simulations: the characteriser's Liberty and the kit's own

def _interpolated(group, slew, load):
    """Bilinear value of a delay table at one slew (ns) and load (pF)"""
    rows = [float(value) for value in group.attributes["index_1"][0][0].split(",")]
    columns = [float(value) for value in group.attributes["index_2"][0][0].split(",")]
    table = [[float(value) for value in row.split(",")] for row in group.attributes["values"][0]]

    def bracket(axis, value):
        for index in range(len(axis) - 1):
            if axis[index] <= value <= axis[index + 1]:
                return index, (value - axis[index]) / (axis[index + 1] - axis[index])
        raise AssertionError(f"{value} lies outside {axis}")

    i, u = bracket(rows, slew)
    j, v = bracket(columns, load)
    return ((1 - u) * (1 - v) * table[i][j] + u * (1 - v) * table[i + 1][j]
            + (1 - u) * v * table[i][j + 1] + u * v * table[i + 1][j + 1])


def _cell_group(path, name):
    """One cell group of a Liberty file, cut out of the library so that a large kit file parses quickly"""
    text = Path(path).read_text()
    start = re.search(rf'^\s*cell\s*\(\s*"?{re.escape(name)}"?\s*\)', text, re.MULTILINE)
    assert start, f"{path}: no cell {name}"
    depth, index = 0, text.index("{", start.end())
    for index in range(index, len(text)):
        depth += {"{": 1, "}": -1}.get(text[index], 0)
        if depth == 0:
            break
    library = parse_liberty("library (cut) {\n" + text[start.start():index + 1] + "\n}\n")
    (cell,) = library.groups
    return cell


def _table_delays(cell, pin, output):
    (pin_group,) = [group for group in cell.groups if group.kind == "pin" and group.args == [output]]
    timings = [group for group in pin_group.groups if group.kind == "timing"
               and group.attributes.get("related_pin", "").strip('"') == pin]
    assert timings, f"no timing group from {pin} to {output}"
    found = {}
    for timing in timings:
        for table in timing.groups:
            if table.kind in ("cell_rise", "cell_fall"):
                value = _interpolated(table, speed.SLEW_NS, speed.LOAD_PF) * 1000
                edge = table.kind.removeprefix("cell_")
                found[edge] = max(found.get(edge, 0.0), value)
    return found


def _ramp_deck(pair, netlist):
    """An own deck of the kit cell: a straight 0-to-100% ramp with the same 20% to 80% time, read by wrdata"""
    arc = pair.arcs[0]
    subcircuit = speed.netlist_subcircuit(netlist, pair.kit)
    end_ps = speed.SLEW_NS * 1000 / 0.6
    nodes = {pair.kit_pin(name): "VPWR" if level else "VGND" for name, level in arc.side}
    nodes.update(speed.SUPPLIES)
    nodes.update({pair.kit_pin(arc.pin): "a", pair.kit_pin(arc.output): "y"})
    lines = [
        f"* {pair.kit} straight-ramp deck at {TT.name}",
        f'.lib "{os.environ["PDK_ROOT"]}/{margin.MODELS}" {TT.process}',
        margin.spice_text([subcircuit]),
        f".temp {TT.temp}",
        f"Vvpwr VPWR 0 {TT.vdd}",
        "Vvgnd VGND 0 0",
        f"Va a 0 PWL(0 0 200p 0 {200 + end_ps:.3f}p {TT.vdd} 3000p {TT.vdd} {3000 + end_ps:.3f}p 0)",
        f"Xcut {' '.join(nodes[port] for port in subcircuit.ports)} {pair.kit}",
        f"Cload y 0 {speed.LOAD_PF}p",
        ".control", "set num_threads=1", "tran 1p 6n 0 1p", "set wr_singlescale", "set wr_vecnames",
        "wrdata ramp.txt v(a) v(y)", "quit", ".endc", ".end", "",
    ]
    return "\n".join(lines)


@pytest.mark.build
def test_delays_against_a_second_simulation(tmp_path):
    edpal_lib = ROOT / "build" / "lib" / f"edpal__{TT.name}.lib"
    assert edpal_lib.is_file(), f"{edpal_lib} is missing; run make lib"
    pairs = [pair for pair in speed.read_pairs() if pair.cell in ("edpal_inv_1", "edpal_npmux2_1")]
    rows = speed.compare(pairs, tmp_path, corners=(TT,))
    print("\n" + speed.table(rows), flush=True)
    for pair in pairs:
        arc = pair.arcs[0]
        follows = speed.sense(arc, pair.function[arc.output])

        # the Edpal cell against the characteriser's own tables, from the same extraction and edge
        own = _table_delays(_cell_group(edpal_lib, pair.cell), arc.pin, arc.output)

        # the kit cell against a deck of the test's own, with a straight ramp and wrdata crossings
        folder = tmp_path / f"ramp_{pair.kit}"
        margin.session(_ramp_deck(pair, ROOT / "build" / "extracted" / f"{pair.kit}.spice"), folder)
        wave = read_table(folder / "ramp.txt", ["v(a)", "v(y)"])
        half = TT.vdd / 2
        ramp = {}
        for rising, start, stop in ((True, 0.0, 2.9e-9), (False, 2.9e-9, 6e-9)):
            times = [t for t in wave["time"] if start <= t <= stop]
            first = wave["time"].index(times[0])
            inputs = wave["v(a)"][first:first + len(times)]
            outputs = wave["v(y)"][first:first + len(times)]
            output_rising = rising == follows
            edge = "rise" if output_rising else "fall"
            ramp[edge] = (crossing(times, outputs, half, output_rising) - crossing(times, inputs, half, rising)) * 1e12

        for row in (row for row in rows if row.pair == pair.cell):
            edge = row.edge.split()[1]
            print(f"speed: {row.pair} {row.edge}: deck {row.cell_ps:.1f} ps, own Liberty {own[edge]:.1f} ps; "
                  f"{pair.kit} deck {row.kit_ps:.1f} ps, straight-ramp deck {ramp[edge]:.1f} ps", flush=True)
            assert row.cell_ps == pytest.approx(own[edge], rel=0.05)
            # the ramp and the stated edge differ in shape, so the two kit figures agree more loosely
            assert row.kit_ps == pytest.approx(ramp[edge], rel=0.15)
