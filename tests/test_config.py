"""Signoff configuration as the characteriser reads it"""

import pytest

from edpal.char import config, measure


def _write(tmp_path, body):
    path = tmp_path / "edpal.toml"
    path.write_text(body)
    return path


def test_stated_swing_is_read(tmp_path):
    path = _write(tmp_path, '[[cell]]\nname = "x"\nlevels = {Y = [0.77, "vdd - 0.05"]}\nstep_ns = 2.0\n')
    entry = config._signoff_entry("x", path)
    assert entry["settle_ns"] == 2.0
    assert config.level_value(entry["levels"]["Y"][1], 1.6) == pytest.approx(1.55)


def test_stated_swing_without_settle_time_refused(tmp_path):
    path = _write(tmp_path, '[[cell]]\nname = "x"\nlevels = {Y = [0.77, "vdd"]}\n')
    with pytest.raises(config.ConfigError, match="step_ns"):
        config._signoff_entry("x", path)


@pytest.mark.parametrize("levels", ['{Y = [0.77]}', '{Y = 0.77}'])
def test_garbled_levels_refused(tmp_path, levels):
    path = _write(tmp_path, f'[[cell]]\nname = "x"\nlevels = {levels}\nstep_ns = 2.0\n')
    with pytest.raises(config.ConfigError):
        config._signoff_entry("x", path)


def test_garbled_level_expression_refused():
    with pytest.raises(config.ConfigError):
        config.level_value("vdd minus a bit", 1.8)


def test_reduced_swing_needs_a_settle_time():
    with pytest.raises(measure.MeasureError):
        measure.arc_lines("B", "Y", 1.8, False, False, "t", "v", reduced=True)
