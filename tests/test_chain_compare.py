"""Chain bench against own figures"""

import os
import re
from dataclasses import dataclass
from pathlib import Path

import pytest
import yaml

from edpal.char import chains
from edpal.char.passbench import lookup
from edpal.views.verilog import parse_liberty
from wrdata import read_table, run_ngspice

pytestmark = pytest.mark.build

ROOT = Path(__file__).resolve().parent.parent
CHAINS = ROOT / "build" / "chains" / "chains.yaml"
RING = "inv_1"
CORNER = "tt_025C_1v80"
LOAD_FF = 0.0
LIBERTY = ROOT / "build" / "lib" / f"edpal__{CORNER}.lib"
NETLISTS = {
    "edpal_inv_1": ROOT / "build" / "extracted" / "edpal_inv_1.spice",
    "edpal_tgmux2_1": ROOT / "build" / "extracted" / "edpal_tgmux2_1.spice",
}
MODELS = "sky130A/libs.tech/combined/sky130.lib.spice"
VDD = 1.8
TEMP = 25
EN_AT_NS = 0.2
EN_EDGE_NS = 0.02
STOP_NS = 8.0
MAX_STEP_PS = 2.0
DROPPED = 2
PERIODS = 5
START_SLEW_NS = 0.05
PASSES = 3
PERIOD_TOLERANCE = 0.01
LOOP_TOLERANCE = 0.02
LISTED_ERROR_POINTS = 0.05
OWN_ERROR_POINTS = 2.5
SENSES = {
    ("edpal_tgmux2_1", "A1", "X"): "positive_unate",
    ("edpal_inv_1", "A", "Y"): "negative_unate",
}


# listed case

@pytest.fixture(scope="module")
def listed():
    assert CHAINS.is_file(), f"{CHAINS} is missing; run make chains-sta"
    rows = (yaml.safe_load(CHAINS.read_text()) or {}).get("cases") or []
    chosen = [row for row in rows if row.get("ring") == RING and row.get("corner") == CORNER
              and float(row.get("load_fF", -1)) == LOAD_FF]
    assert len(chosen) == 1, f"{CHAINS}: {len(chosen)} cases of ring {RING} at {CORNER}, {LOAD_FF:g} fF"
    row = chosen[0]
    assert row.get("period_ns") is not None, f"{CHAINS}: ring {RING} stalled at {CORNER}, {LOAD_FF:g} fF"
    print(f"\nchain compare: {CHAINS} lists ring {RING} at {CORNER}, {LOAD_FF:g} fF: {row['cycles']} cycles, "
          f"period {row['period_ns']} ns, OpenSTA rise {row['sta_rise_ns']} ns, fall {row['sta_fall_ns']} ns, "
          f"sum {row['sta_ns']} ns, error {row['error_pct']}%", flush=True)
    return row


# second simulation of the period

def _pdk():
    pdk = os.environ.get("PDK_ROOT")
    assert pdk, "PDK_ROOT is not set"
    assert (Path(pdk) / MODELS).is_file(), f"{Path(pdk) / MODELS} is missing"
    return pdk


def _ports(cell):
    path = NETLISTS[cell]
    assert path.is_file(), f"{path} is missing; run make extract"
    found = re.findall(rf"^\.subckt\s+{cell}\s+(.*)$", path.read_text(), re.I | re.M)
    assert len(found) == 1, f"{path}: expected one .subckt {cell}, found {len(found)}"
    return found[0].split()


def _ring_lines(stages):
    rails = {"VGND": "VGND", "VNB": "VGND", "VPB": "VPWR", "VPWR": "VPWR"}
    ties = {"VGND": "VGND", "VPWR": "VPWR", "EN": "en"}
    lines = []
    for index, stage in enumerate(stages):
        assert stage.cell in NETLISTS, f"stage {index}: no netlist of {stage.cell} here"
        nodes = {stage.pin: f"n{index}", stage.output: f"n{(index + 1) % len(stages)}"}
        for pin, level in stage.ties:
            assert level in ties, f"stage {index}: {pin} tied to {level}, which this deck does not draw"
            nodes[pin] = ties[level]
        ports = _ports(stage.cell)
        missing = [port for port in ports if port not in nodes and port not in rails]
        assert not missing, f"stage {index}: no node for {stage.cell} ports {missing}"
        lines.append(f"X{index} {' '.join(nodes.get(port) or rails[port] for port in ports)} {stage.cell}")
    return lines


def _enabled_output(stages):
    enabled = [index for index, stage in enumerate(stages) if stage.tie("S") == "EN"]
    assert len(enabled) == 1, f"ring {RING} has {len(enabled)} muxes enabled by EN"
    return f"n{(enabled[0] + 1) % len(stages)}"


def _deck(stages, node):
    lines = [
        f"* ring {RING} at {CORNER}, {LOAD_FF:g} fF per net",
        f'.lib "{_pdk()}/{MODELS}" tt',
        *[f'.include "{path}"' for path in NETLISTS.values()],
        f".temp {TEMP}",
        f"Vvpwr VPWR 0 {VDD}",
        "Vvgnd VGND 0 0",
        f"Ven en 0 PWL(0 0 {EN_AT_NS:g}n 0 {EN_AT_NS + EN_EDGE_NS:g}n {VDD})",
        *_ring_lines(stages),
        *[f"Cw{index} n{index} 0 {LOAD_FF:g}f" for index in range(len(stages))],
        ".control",
        "set num_threads=1",
        f"tran 1p {STOP_NS:g}n 0 {MAX_STEP_PS:g}p",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata wave.txt v({node})",
        "quit",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def _ngspice(text, folder):
    return run_ngspice(text, folder, timeout=1200)


def _rising_crossings(times, values, level, after):
    found = []
    for t0, v0, t1, v1 in zip(times, values, times[1:], values[1:]):
        if v0 < level <= v1:
            at = t0 + (level - v0) / (v1 - v0) * (t1 - t0)
            if at > after:
                found.append(at)
    return found


@pytest.fixture(scope="module")
def simulated_period(tmp_path_factory):
    stages = chains.ring(RING).stages
    node = _enabled_output(stages)
    folder = tmp_path_factory.mktemp("chain_compare")
    print(f"\nchain compare: ngspice ring {RING}, {len(stages)} stages, {STOP_NS:g} ns, in {folder}", flush=True)
    table = read_table(_ngspice(_deck(stages, node), folder), [f"v({node})"])

    # drop the start-up cycles, then average the periods that follow
    crossings = _rising_crossings(table["time"], table[f"v({node})"], 0.5 * VDD, EN_AT_NS * 1e-9)
    needed = DROPPED + PERIODS + 1
    print(f"chain compare: {len(crossings)} rising crossings of {node} after EN, {needed} needed", flush=True)
    assert len(crossings) >= needed, f"{len(crossings)} rising crossings of {node} in {STOP_NS:g} ns, expected {needed}"
    kept = crossings[DROPPED:needed]
    periods = [(t1 - t0) * 1e9 for t0, t1 in zip(kept, kept[1:])]
    for number, value in enumerate(periods, start=1):
        print(f"chain compare: period {number}: {value:.5f} ns", flush=True)
    mean = sum(periods) / len(periods)
    print(f"chain compare: mean of {len(periods)} periods {mean:.5f} ns", flush=True)
    return mean


def test_period_matches_own_simulation(listed, simulated_period):
    figure = float(listed["period_ns"])
    difference = (simulated_period - figure) / figure
    print(f"chain compare: period {simulated_period:.5f} ns here, {figure:.5f} ns listed, "
          f"{difference * 100:+.2f}%", flush=True)
    assert abs(difference) <= PERIOD_TOLERANCE, f"period differs by {difference * 100:+.2f}%, more than 1%"


# hand sum of the OpenSTA loop

@dataclass
class Table:
    values: list


@dataclass
class Arc:
    sense: str
    tables: dict


def _group(parent, kind, name):
    found = [group for group in parent.groups if group.kind == kind and group.args == [name]]
    assert len(found) == 1, f"{LIBERTY}: {len(found)} {kind} groups named {name}"
    return found[0]


def _numbers(text):
    return [float(word) for word in text.split(",")]


def _table(timing, kind):
    found = [group for group in timing.groups if group.kind == kind]
    assert len(found) == 1, f"{LIBERTY}: {len(found)} {kind} tables in one arc"
    group = found[0]
    slews = _numbers(group.attributes["index_1"][0][0])
    loads = _numbers(group.attributes["index_2"][0][0])
    values = [_numbers(row) for row in group.attributes["values"][0]]
    return Table(values), slews, loads


@pytest.fixture(scope="module")
def library():
    assert LIBERTY.is_file(), f"{LIBERTY} is missing; run make lib first"
    parsed = parse_liberty(LIBERTY.read_text())
    time_unit = parsed.attributes.get("time_unit")
    load_unit = parsed.attributes.get("capacitive_load_unit")
    assert time_unit in ("1ns", '"1ns"'), f"{LIBERTY}: time_unit {time_unit}, the hand sum is in ns"
    assert load_unit == [["1", "pf"]], f"{LIBERTY}: capacitive_load_unit {load_unit}, the hand sum is in pF"

    # check the axes of every delay template
    for template in (group for group in parsed.groups if group.kind == "lu_table_template"):
        if template.args[0].startswith("delay"):
            axes = (template.attributes.get("variable_1"), template.attributes.get("variable_2"))
            assert axes == ("input_net_transition", "total_output_net_capacitance"), \
                f"{LIBERTY}: template {template.args[0]} has axes {axes}"
    return parsed


@pytest.fixture(scope="module")
def arcs(library):
    found, capacitance = {}, {}
    print(f"\nchain compare: arcs from {LIBERTY}", flush=True)
    for (cell, pin, output), sense in SENSES.items():
        cell_group = _group(library, "cell", cell)

        # take the one arc from the pin, without a when condition
        timings = [group for group in _group(cell_group, "pin", output).groups
                   if group.kind == "timing" and group.attributes.get("related_pin", "").strip('"') == pin]
        assert len(timings) == 1, f"{LIBERTY}: {cell} has {len(timings)} arcs from {pin} to {output}"
        timing = timings[0]
        assert "when" not in timing.attributes, f"{LIBERTY}: {cell} {pin} to {output} holds only when {timing.attributes['when']}"
        listed_sense = timing.attributes.get("timing_sense")
        assert listed_sense == sense, f"{LIBERTY}: {cell} {pin} to {output} is {listed_sense}, expected {sense}"
        kinds = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
        found[(cell, pin)] = Arc(sense, {kind: _table(timing, kind) for kind in kinds})

        # keep the pin capacitance of each edge
        attributes = _group(cell_group, "pin", pin).attributes
        capacitance[(cell, pin)] = {edge: float(attributes[f"{edge}_capacitance"]) for edge in ("rise", "fall")}
        print(f"chain compare: {cell} {pin} to {output} {sense}, {pin} rise {capacitance[(cell, pin)]['rise'] * 1e3:.4f} fF, "
              f"fall {capacitance[(cell, pin)]['fall'] * 1e3:.4f} fF", flush=True)
    return found, capacitance


def _walk(arcs, stages, rising, slew):
    found, capacitance = arcs
    total, rows = 0.0, []
    for index, stage in enumerate(stages):
        reader = stages[(index + 1) % len(stages)]
        arc = found[(stage.cell, stage.pin)]
        output_rising = rising if arc.sense == "positive_unate" else not rising
        edge = "rise" if output_rising else "fall"

        # Load the output with the reader pin's capacitance for the edge it receives, plus the wire.
        # OpenSTA takes the edge's own capacitance here, not the larger of the two.
        load = capacitance[(reader.cell, reader.pin)][edge] + LOAD_FF * 1e-3
        delay = lookup(*arc.tables[f"cell_{edge}"], slew, load)
        output_slew = lookup(*arc.tables[f"{edge}_transition"], slew, load)
        rows.append((index, stage, rising, slew, load, delay, output_slew))
        total += delay
        rising, slew = output_rising, output_slew
    return total, rows, rising, slew


@pytest.fixture(scope="module")
def hand_loops(arcs):
    stages = chains.ring(RING).stages
    loops = {}
    for start in ("rise", "fall"):
        rising, slew = start == "rise", START_SLEW_NS
        for number in range(1, PASSES + 1):
            edge, start_slew = "rise" if rising else "fall", slew
            total, rows, rising, slew = _walk(arcs, stages, rising, slew)
            print(f"chain compare: {start} start, pass {number}: {edge} at {stages[0].pin} with "
                  f"{start_slew * 1e3:.2f} ps, loop {total:.5f} ns", flush=True)
        assert edge == start, f"pass {PASSES} starts with a {edge} at {stages[0].pin}, expected {start}"

        # show the settled pass stage by stage
        for index, stage, stage_rising, stage_slew, load, delay, output_slew in rows:
            print(f"chain compare:   {index} {stage.cell} {stage.pin} {'rise' if stage_rising else 'fall'}, "
                  f"slew {stage_slew * 1e3:.2f} ps, load {load * 1e3:.4f} fF, delay {delay * 1e3:.2f} ps, "
                  f"out slew {output_slew * 1e3:.2f} ps", flush=True)
        loops[start] = total
    return loops


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_loop_matches_hand_sum(listed, hand_loops, edge):
    figure = float(listed[f"sta_{edge}_ns"])
    difference = (figure - hand_loops[edge]) / hand_loops[edge]
    print(f"chain compare: {edge} start loop {hand_loops[edge]:.5f} ns by hand, {figure:.5f} ns from OpenSTA, "
          f"{difference * 100:+.2f}%", flush=True)
    assert abs(difference) <= LOOP_TOLERANCE, f"{edge} start loop differs by {difference * 100:+.2f}%, more than 2%"


def test_loop_edges_are_told_apart(listed, hand_loops):
    gap = (hand_loops["rise"] - hand_loops["fall"]) / hand_loops["fall"]
    swapped = {edge: (float(listed[f"sta_{other}_ns"]) - hand_loops[edge]) / hand_loops[edge]
               for edge, other in (("rise", "fall"), ("fall", "rise"))}
    print(f"chain compare: by hand the rise start loop is {hand_loops['rise']:.5f} ns and the fall start loop "
          f"{hand_loops['fall']:.5f} ns, {gap * 100:+.2f}% apart", flush=True)
    print(f"chain compare: swapped, OpenSTA would miss by {swapped['rise'] * 100:+.2f}% (rise) and "
          f"{swapped['fall'] * 100:+.2f}% (fall)", flush=True)
    if all(abs(value) <= LOOP_TOLERANCE for value in swapped.values()):
        print("chain compare: the two loops are equal within 2%, so a swap of the edges cannot be seen here", flush=True)
    assert all(abs(value) > LOOP_TOLERANCE for value in swapped.values()), \
        "a swap of sta_rise_ns and sta_fall_ns would pass the 2% check"


# error

def test_listed_error_follows_listed_figures(listed):
    loop = float(listed["sta_rise_ns"]) + float(listed["sta_fall_ns"])
    expected = (float(listed["period_ns"]) / loop - 1) * 100
    print(f"chain compare: error {listed['error_pct']}% listed, {expected:+.3f}% from the listed period and loops",
          flush=True)
    assert abs(float(listed["error_pct"]) - expected) <= LISTED_ERROR_POINTS, \
        f"listed error is more than {LISTED_ERROR_POINTS} points from its own figures"


def test_listed_error_follows_own_figures(listed, simulated_period, hand_loops):
    own = (simulated_period / (hand_loops["rise"] + hand_loops["fall"]) - 1) * 100
    difference = float(listed["error_pct"]) - own
    print(f"chain compare: error {listed['error_pct']}% listed, {own:+.2f}% from the period and loops here, "
          f"{difference:+.2f} points", flush=True)
    assert abs(difference) <= OWN_ERROR_POINTS, f"listed error is {difference:+.2f} points from the own figures"
