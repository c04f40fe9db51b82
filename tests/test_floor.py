"""Floor on pass-output load limits"""

from pathlib import Path
from types import SimpleNamespace

import pytest

from edpal import config, pending
from edpal.char import floor
from edpal.char.floor import FloorError, PassOutput

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "floor"
LIBS = [ROOT / "lib" / "edpal__tt_025C_1v80.lib", ROOT / "lib" / "edpal__ss_100C_1v60.lib"]
CORNER = "tt_025C_1v80"
GDIF = PassOutput("edpal_gdif1_1", "Y", "edpal_rinv_1", "A")


def _record(case, corner=CORNER):
    found = floor.records((CASES / case).read_text(), corner, [GDIF])
    assert len(found) == 1
    record = found[0]
    print(floor.line(record))
    return record


def _pending(tmp_path, *keys):
    path = tmp_path / "pending"
    path.write_text("".join(f"max_capacitance:{key}  test reason\n" for key in keys))
    return path


# pass outputs of the library

def test_pass_outputs_of_the_library():
    cells = [config.cell(name) for name in config.library_cells()]
    outputs = floor.pass_outputs(cells)
    for output in outputs:
        print(f"floor: {output.cell} {output.pin} is read by {output.reader} {output.reader_pin}")
    assert sorted(outputs, key=lambda output: output.cell) == [
        GDIF,
        PassOutput("edpal_npmux2_1", "Y", "edpal_inv_1", "A"),
        PassOutput("edpal_tgmux2_1", "X", "edpal_inv_1", "A"),
    ]


@pytest.mark.parametrize("data, expected", [({}, ""), ({"receiver": "edpal_rinv_1"}, "edpal_rinv_1")])
def test_receiver_is_read(tmp_path, data, expected):
    assert config._receiver(tmp_path / "cell.yaml", data) == expected


@pytest.mark.parametrize("value", [["edpal_rinv_1"], 1, None])
def test_garbled_receiver_fails(tmp_path, value):
    with pytest.raises(config.ConfigError, match="receiver must name a cell"):
        config._receiver(tmp_path / "cell.yaml", {"receiver": value})


def test_reader_with_two_inputs_fails():
    cells = [SimpleNamespace(name="edpal_tgmux2_1", through=["A0"], outputs=["X"], receiver="edpal_npmux2_1")]
    with pytest.raises(FloorError, match="exactly one"):
        floor.pass_outputs(cells)


# limit against the floor

@pytest.mark.parametrize("case, holds", [
    ("just_below.lib", False),
    ("at_floor.lib", True),
    ("just_above.lib", True),
])
def test_limit_near_the_floor(case, holds):
    record = _record(case)
    assert record.reader_capacitance == pytest.approx(0.004)
    assert record.floor == pytest.approx(0.005)
    assert record.holds is holds


@pytest.mark.parametrize("case, reader", [
    ("rise_larger.lib", 0.0045),
    ("fall_larger.lib", 0.0045),
    ("plain_larger.lib", 0.0045),
    ("rise_range.lib", 0.0046),
    ("fall_range.lib", 0.0047),
])
def test_greatest_reader_capacitance(case, reader):
    record = _record(case)
    assert record.reader_capacitance == reader
    assert record.floor == pytest.approx(reader + 0.001)
    assert not record.holds


@pytest.mark.parametrize("case, message", [
    ("unparsable.lib", "unreadable Liberty"),
    ("no_unit.lib", "capacitive_load_unit"),
    ("other_unit.lib", "capacitive_load_unit"),
    ("no_pass_cell.lib", "no cell edpal_gdif1_1"),
    ("no_max_capacitance.lib", "no max_capacitance"),
    ("garbled_value.lib", "not a number"),
    ("not_finite.lib", "not a capacitance"),
    ("negative.lib", "not a capacitance"),
    ("no_reader.lib", "no cell edpal_rinv_1"),
    ("no_reader_pin.lib", "no pin A"),
    ("no_reader_capacitance.lib", "no capacitance"),
    ("twice.lib", "listed 2 times"),
    ("garbled_range.lib", "not a pair"),
    ("range_words.lib", "not a number"),
    ("reversed_range.lib", "down to"),
])
def test_bad_liberty_fails(case, message):
    with pytest.raises(FloorError, match=message) as error:
        floor.records((CASES / case).read_text(), CORNER, [GDIF])
    print(f"floor: {case}: {error.value}")


def test_file_name_without_corner_fails(tmp_path):
    path = tmp_path / "edpal_tt.lib"
    path.write_text((CASES / "at_floor.lib").read_text())
    with pytest.raises(FloorError, match="no corner"):
        floor.read(path, [GDIF])


def test_missing_file_fails(tmp_path):
    with pytest.raises(FloorError, match="no such file"):
        floor.read(tmp_path / "edpal__tt_025C_1v80.lib", [GDIF])


# pending list

def test_unlisted_miss_fails(tmp_path):
    with pytest.raises(FloorError, match="not listed"):
        floor.judge([_record("just_below.lib")], _pending(tmp_path))


def test_listed_miss_is_returned(tmp_path):
    record = _record("just_below.lib")
    other = _record("at_floor.lib", "ss_100C_1v60")
    misses = floor.judge([record, other], _pending(tmp_path, "edpal_gdif1_1/Y/tt_025C_1v80"))
    assert misses == [(record, "test reason")]


def test_stale_listing_fails(tmp_path):
    with pytest.raises(FloorError, match="holds its floor"):
        floor.judge([_record("at_floor.lib")], _pending(tmp_path, "edpal_gdif1_1/Y/tt_025C_1v80"))


def test_unknown_listing_fails(tmp_path):
    path = _pending(tmp_path, "edpal_gdif1_1/Y/tt_025C_1v80", "edpal_tgmux2_1/X/tt_025C_1v80")
    with pytest.raises(FloorError, match="edpal_tgmux2_1/X/tt_025C_1v80 in .* names no pass output"):
        floor.judge([_record("just_below.lib")], path)


def test_record_judged_twice_fails(tmp_path):
    with pytest.raises(FloorError, match="judged twice"):
        floor.judge([_record("at_floor.lib"), _record("at_floor.lib")], _pending(tmp_path))


def test_missing_pending_list_fails(tmp_path):
    with pytest.raises(FloorError, match="no pending list"):
        floor.judge([_record("at_floor.lib")], tmp_path / "pending")


def test_main_fails_on_a_missing_file(tmp_path, capsys):
    assert floor.main([str(tmp_path / "edpal__tt_025C_1v80.lib")]) == 1
    assert "no such file" in capsys.readouterr().out


# committed library

def test_committed_libraries():
    outputs = floor.pass_outputs([config.cell(name) for name in config.library_cells()])
    found = [record for path in LIBS for record in floor.read(path, outputs)]
    listed = pending.listed(floor.PREFIX, pending.PENDING)
    for record in found:
        print(floor.line(record, listed))
    assert len(found) == 2 * len(outputs)
    floor.judge(found, pending.PENDING)
