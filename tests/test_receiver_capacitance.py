"""Receiver capacitance in OpenSTA"""

import re
from pathlib import Path

import pytest

from edpal.pending import listed

from edpal.views.verilog import parse_liberty
from wrdata import ReadError, run_sta

pytestmark = pytest.mark.build

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "receiver_capacitance"
CORNER = "tt_025C_1v80"
LIBERTY = ROOT / "build" / "lib" / f"edpal__{CORNER}.lib"
MUX = "edpal_tgmux2_1"
DRIVER = "edpal_inv_1"
RECEIVER_PF = 0.02
SLEW_PS = 50.0
SAME_PS = 0.01
CONTROL_PS = 50.0
GROUPS = [f"receiver_capacitance{number}_{edge}" for number in (1, 2) for edge in ("rise", "fall")]

# OpenSTA reads receiver_capacitance groups only inside a timing group, where they belong to the
# arc's related pin. It drops the same groups in a pin group without a warning, so both places are tried.
PLACEMENTS = ["pin", "timing"]

TEMPLATES = """\
  lu_table_template (receiver_slew) {
    variable_1 : input_net_transition;
    index_1 ("0.01, 1.5");
  }
  lu_table_template (receiver_load) {
    variable_1 : total_output_net_capacitance;
    index_1 ("0.0005, 0.15");
  }
"""

BENCH_VERILOG = f"""\
module bench (in, s, a0, x);
  input in, s, a0;
  output x;
  wire n1;
  {DRIVER} driver (.A(in), .Y(n1));
  {MUX} mux (.A0(a0), .A1(n1), .S(s), .X(x));
endmodule
"""


# Liberty copies

def _baseline():
    assert LIBERTY.is_file(), f"{LIBERTY} is missing; run make lib first"
    text = LIBERTY.read_text()
    library = parse_liberty(text)
    assert library.attributes.get("time_unit") == "1ns", f"{LIBERTY}: the report is read in ns"
    assert library.attributes.get("capacitive_load_unit") == [["1", "pf"]], f"{LIBERTY}: values are written in pF"
    return text


def _one(pattern, text, start, end, what):
    found = list(re.compile(pattern, re.M).finditer(text, start, end))
    assert len(found) == 1, f"{LIBERTY}: {len(found)} matches for {what}, expected one"
    return found[0]


def _group_end(text, start):
    depth = 0
    for index in range(text.index("{", start), len(text)):
        if text[index] == "{":
            depth += 1
        elif text[index] == "}":
            depth -= 1
            if depth == 0:
                return index + 1
    raise AssertionError(f"{LIBERTY}: group at offset {start} is not closed")


def _mux_span(text):
    match = _one(rf"^\s*cell \({MUX}\) \{{", text, 0, len(text), f"cell {MUX}")
    return match.start(), _group_end(text, match.start())


def _groups(template, indent):
    values = f"{RECEIVER_PF:g}, {RECEIVER_PF:g}"
    return "".join(f'{indent}{name} ({template}) {{\n{indent}  values ("{values}");\n{indent}}}\n' for name in GROUPS)


RELATED = re.compile(r'^(\s*)related_pin : "?A1"?;\n', re.M)


def receiver_copy(placement, template="receiver_slew"):
    """Library text with 20 fF receiver groups on A1 of the mux"""
    text = _baseline()
    first = re.search(r"^\s*cell \(", text, re.M)
    assert first, f"{LIBERTY}: no cell"
    text = text[:first.start()] + TEMPLATES + text[first.start():]
    start, end = _mux_span(text)

    # put the groups last in pin A1, or first in the timing group of A1
    if placement == "pin":
        pin = _one(r"^(\s*)pin \(A1\) \{\n", text, start, end, f"pin A1 of {MUX}")
        at = text.rindex("\n", 0, _group_end(text, pin.start()) - 1) + 1
        indent = pin.group(1) + "  "
    else:
        timings = re.compile(r"^\s*timing \(\) \{\n", re.M).finditer(text, start, end)
        related = [match for timing in timings
                   for match in RELATED.finditer(text, timing.start(), _group_end(text, timing.start()))]
        assert len(related) == 1, f"{LIBERTY}: {len(related)} timing groups of A1 in {MUX}, expected one"
        at, indent = related[0].end(), related[0].group(1)
    return text[:at] + _groups(template, indent) + text[at:]


def capacitance_copy():
    """Library text with capacitance, rise_capacitance and fall_capacitance of A1 at 20 fF"""
    text = _baseline()
    start, end = _mux_span(text)
    pin = _one(r"^\s*pin \(A1\) \{\n", text, start, end, f"pin A1 of {MUX}")
    stop = _group_end(text, pin.start())
    block = text[pin.start():stop]
    for name in ("capacitance", "rise_capacitance", "fall_capacitance"):
        block, count = re.subn(rf"^(\s*{name} : )[^;]+;", rf"\g<1>{RECEIVER_PF:g};", block, flags=re.M)
        assert count == 1, f"{LIBERTY}: pin A1 of {MUX} has {count} {name} attributes"
    return text[:pin.start()] + block + text[stop:]


def _placed_groups(text, placement):
    cells = [cell for cell in parse_liberty(text).find("cell") if cell.args == [MUX]]
    pins = [pin for pin in cells[0].find("pin") if pin.args == ["A1" if placement == "pin" else "X"]]
    if placement == "pin":
        holders = pins
    else:
        holders = [timing for timing in pins[0].find("timing") if timing.attributes.get("related_pin") == "A1"]
    assert len(holders) == 1, f"{len(holders)} places for the receiver groups, expected one"
    return sorted(group.kind for group in holders[0].groups if group.kind.startswith("receiver_capacitance"))


# OpenSTA runs

DRIVER_ROW = re.compile(r"^\s*(-?\d+\.\d+)\s+(-?\d+\.\d+)\s+(-?\d+\.\d+)\s+(-?\d+\.\d+)\s+([v^])\s+"
                        rf"driver/Y \({DRIVER}\)\s*$")
COLUMNS = re.compile(r"^\s*Cap\s+Slew\s+Delay\s+Time\s+Description\s*$", re.M)


def read_driver_rows(text):
    """Load (pF) and delay (ns) of the driver arc by edge of Y, from report_checks to port x"""
    if "No paths found" in text:
        raise ReadError("OpenSTA found no path")
    blocks = text.split("Startpoint:")[1:]
    if not blocks:
        raise ReadError("no path report")
    rows = {}
    for block in blocks:
        if not COLUMNS.search(block):
            raise ReadError("path report without the Cap, Slew, Delay and Time columns")
        found = [row for row in map(DRIVER_ROW.match, block.splitlines()) if row]
        if len(found) != 1:
            raise ReadError(f"{len(found)} rows for driver/Y in one path, expected one")
        edge = "rise" if found[0].group(5) == "^" else "fall"
        if edge in rows:
            raise ReadError(f"two paths with a {edge} at driver/Y")
        rows[edge] = (float(found[0].group(1)), float(found[0].group(3)))
    if sorted(rows) != ["fall", "rise"]:
        raise ReadError(f"paths have only {sorted(rows)} at driver/Y")
    return rows


def _sta(folder, lines):
    return run_sta(folder, lines)


def _problems(output):
    return [line for line in output.splitlines() if line.startswith(("Warning", "Error"))]


def read_only(folder, liberty):
    return _problems(_sta(folder, [f"read_liberty {liberty}"]))


def driver_delays(folder, liberty, calculator=None):
    """Load (fF) and delay (ps) of the driver arc by edge of Y"""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "bench.v").write_text(BENCH_VERILOG)
    lines = [
        f"read_liberty {liberty}",
        "read_verilog bench.v",
        "link_design bench",
        "create_clock -name virtual -period 10",
        "set_input_delay 0 -clock virtual [get_ports in]",
        "set_output_delay 0 -clock virtual [get_ports x]",
        f"set_input_transition {SLEW_PS / 1000:g} [get_ports in]",
        "set_case_analysis 1 [get_ports s]",
        "set_case_analysis 0 [get_ports a0]",
    ]
    if calculator:
        lines.append(f"set_delay_calculator {calculator}")
    # report_dcalc crashes under ccs_ceff on this library, so the driver row of report_checks is read
    lines += [f"report_checks -path_delay max -{edge}_to [get_ports x] -fields {{cap slew}} -digits 6"
              for edge in ("rise", "fall")]
    output = _sta(folder, lines)
    problems = _problems(output)
    assert not problems, f"sta: {problems[0]}; see {folder / 'sta.log'}"
    try:
        rows = read_driver_rows(output)
    except ReadError as error:
        raise AssertionError(f"{folder / 'sta.log'}: {error}") from None
    return {edge: (load * 1000, delay * 1000) for edge, (load, delay) in rows.items()}


@pytest.fixture(scope="module")
def copies(tmp_path_factory):
    folder = tmp_path_factory.mktemp("receiver_libs")
    paths = {"baseline": LIBERTY}
    texts = {"capacitance": capacitance_copy()}
    for placement in PLACEMENTS:
        texts[placement] = receiver_copy(placement)
        texts[f"{placement} probe"] = receiver_copy(placement, "receiver_load")
    for name, text in texts.items():
        paths[name] = folder / f"{name.replace(' ', '_')}.lib"
        paths[name].write_text(text)
    return paths


@pytest.fixture(scope="module")
def calculators(tmp_path_factory):
    output = _sta(tmp_path_factory.mktemp("receiver_names"), ["puts [sta::delay_calc_names]"])
    names = output.split()
    print(f"\nreceiver: delay calculators {' '.join(names)}", flush=True)
    assert names, "sta::delay_calc_names listed no delay calculator"
    return names


# library copies

def _judged(placement, check):
    """Run a check of one placement; a failure listed in signoff/pending is a miss, a listed pass is stale"""
    rows = listed("probe:receiver_capacitance/")
    try:
        check()
    except AssertionError as failure:
        if placement not in rows:
            raise
        print(f"receiver: MISS {placement} (listed): {failure}", flush=True)
        return
    assert placement not in rows, f"probe:receiver_capacitance/{placement} is listed in signoff/pending but passes"


@pytest.mark.parametrize("placement", PLACEMENTS)
def test_receiver_groups_are_read(copies, placement, tmp_path):
    _judged(placement, lambda: _groups_are_read(copies, placement, tmp_path))


def _groups_are_read(copies, placement, tmp_path):
    placed = _placed_groups(copies[placement].read_text(), placement)
    print(f"receiver: {placement} copy holds {', '.join(placed)} on A1 of {MUX}", flush=True)
    assert placed == sorted(GROUPS)

    # read the copy clean, then a twin on a capacitance axis, which OpenSTA refuses only if it reads the groups
    problems = read_only(tmp_path / "copy", copies[placement])
    assert not problems, f"sta on the {placement} copy: {problems[0]}"
    refused = read_only(tmp_path / "probe", copies[f"{placement} probe"])
    for line in refused:
        print(f"receiver: {placement} probe: {line}", flush=True)
    axis = [line for line in refused if "unsupported model axis" in line]
    assert len(axis) == len(GROUPS) and len(refused) == len(axis), (
        f"OpenSTA gave {len(axis)} axis warnings for {len(GROUPS)} receiver groups on a capacitance axis in the "
        f"{placement} copy, so it does not read receiver groups placed there")


def test_capacitance_copy_sets_a1(copies):
    cells = [cell for cell in parse_liberty(copies["capacitance"].read_text()).find("cell") if cell.args == [MUX]]
    pins = [pin for pin in cells[0].find("pin") if pin.args == ["A1"]]
    values = [pins[0].attributes.get(name) for name in ("capacitance", "rise_capacitance", "fall_capacitance")]
    print(f"receiver: capacitance copy has A1 at {values} pF", flush=True)
    assert values == [f"{RECEIVER_PF:g}"] * 3


# driver delay

@pytest.mark.parametrize("placement", PLACEMENTS)
def test_receiver_capacitance_leaves_driver_delay(copies, calculators, placement, tmp_path):
    _judged(placement, lambda: _delay_unchanged(copies, calculators, placement, tmp_path))


def _delay_unchanged(copies, calculators, placement, tmp_path):
    moved = []
    for calculator in calculators:
        before = driver_delays(tmp_path / calculator / "baseline", copies["baseline"], calculator)
        after = driver_delays(tmp_path / calculator / placement, copies[placement], calculator)
        for edge in ("rise", "fall"):
            difference = after[edge][1] - before[edge][1]
            print(f"receiver: {calculator}, Y {edge}: {before[edge][1]:.3f} ps at {before[edge][0]:.3f} fF, "
                  f"{after[edge][1]:.3f} ps at {after[edge][0]:.3f} fF with {placement} receiver groups, "
                  f"{difference:+.3f} ps", flush=True)
            if abs(difference) >= SAME_PS:
                moved.append(f"{calculator} Y {edge} {difference:+.3f} ps")
    assert not moved, "OpenSTA uses the receiver capacitance in the driver delay: " + ", ".join(moved)

    # a copy whose groups are never read shows nothing
    refused = read_only(tmp_path / "probe", copies[f"{placement} probe"])
    assert any("unsupported model axis" in line for line in refused), (
        f"OpenSTA does not read receiver groups in the {placement} copy, so the comparison shows nothing")


def test_pin_capacitance_moves_driver_delay(copies, tmp_path):
    before = driver_delays(tmp_path / "baseline", copies["baseline"])
    after = driver_delays(tmp_path / "capacitance", copies["capacitance"])
    for edge in ("rise", "fall"):
        difference = after[edge][1] - before[edge][1]
        print(f"receiver: default calculator, Y {edge}: {before[edge][1]:.3f} ps at {before[edge][0]:.3f} fF, "
              f"{after[edge][1]:.3f} ps at {after[edge][0]:.3f} fF with A1 at {RECEIVER_PF * 1000:g} fF, "
              f"{difference:+.3f} ps", flush=True)
        assert after[edge][0] == pytest.approx(RECEIVER_PF * 1000), f"Y {edge}: the load is not the new pin capacitance"
        assert difference > CONTROL_PS, f"Y {edge}: the pin capacitance moves the driver by only {difference:.3f} ps"


# report parser on garbled input

def _good_report():
    path = CASES / "sta_report.txt"
    assert path.is_file(), f"{path} is missing"
    return path.read_text()


def test_report_reads_both_edges():
    assert read_driver_rows(_good_report()) == {"rise": (0.002352, 0.050208), "fall": (0.002352, 0.045251)}


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("driver/Y (edpal_inv_1)", "driver/Z (edpal_inv_1)", 1), "0 rows for driver/Y"),
    (lambda text: text.replace("0.050208 ^ driver/Y", "0.05020x ^ driver/Y"), "0 rows for driver/Y"),
    (lambda text: text.replace("Description", "Notes", 1), "without the Cap"),
    (lambda text: text[:text.rindex("Startpoint:")], "paths have only"),
    (lambda text: text + text[text.rindex("Startpoint:") - 1:], "two paths with a fall"),
    (lambda text: "No paths found.\n", "no path"),
    (lambda text: "", "no path report"),
])
def test_garbled_report_is_refused(change, message):
    with pytest.raises(ReadError, match=message):
        read_driver_rows(change(_good_report()))
