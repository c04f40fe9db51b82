"""edpal7t technology module"""

import pytest

from edpal import tech
from edpal.tech import templates


def test_tracks_on_site_grid():
    assert tech.track_x(0) == tech.SITE // 2
    assert tech.track_y(0) == 170 and tech.track_y(6) == 2210
    with pytest.raises(ValueError):
        tech.track_y(7)


def test_nfet_model_either_side_of_threshold():
    assert tech.nfet_model(415) == "sky130_fd_pr__special_nfet_01v8"
    assert tech.nfet_model(420) == "sky130_fd_pr__nfet_01v8"
    with pytest.raises(ValueError):
        tech.nfet_model(355)


def test_device_rows_stay_in_zones():
    with pytest.raises(ValueError):
        templates.nmos.generate(name="n", params=dict(x=565, w=450, terms=["VGND", "Y"], gates=["A"]))
    with pytest.raises(ValueError):
        templates.pmos.generate(name="p", params=dict(x=565, w=950, terms=["VPWR", "Y"], gates=["A"]))
    with pytest.raises(ValueError):
        templates.nmos.generate(name="n", params=dict(x=130, w=420, terms=["VGND", "Y"], gates=["A"]))


def test_off_grid_edge_refused():
    with pytest.raises(ValueError):
        templates.rect("li1", 0, 0, 172, 170)


def test_single_finger_row_width():
    contacts, gates, right = templates.mos_columns(dict(x=565, terms=["VGND", "Y"], gates=["A"]))
    assert contacts == [605, 1035] and gates == [830] and right == 1245


def test_missing_template_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        tech.load(tmp_path / "none.yaml")
    garbled = tmp_path / "garbled.yaml"
    garbled.write_text("- just\n- a list\n")
    with pytest.raises(ValueError):
        tech.load(garbled)


def test_tgate_widths_stay_under_the_split_channel():
    params = dict(x=565, wn=370, wp=475, nets=("A0", "X"), pgate="S", pgate_to="band", nrun=(300, 565))
    instance = templates.tgate.generate(name="t", params=params)
    assert instance.params["shapes"].gate_x == [830]
    with pytest.raises(ValueError):
        templates.tgate.generate(name="t", params=dict(params, wn=375))
    with pytest.raises(ValueError):
        templates.tgate.generate(name="t", params=dict(params, wp=480))
    with pytest.raises(ValueError):
        templates.tgate.generate(name="t", params=dict(params, pgate_to="nowhere"))


def test_long_gates_widen_the_row():
    row = dict(x=565, terms=["N", "VPWR", "Y"], gates=["Y", "N"])
    _, gates, right = templates.mos_columns(row)
    _, long_gates, long_right = templates.mos_columns(dict(row, lengths=[300, 500]))
    assert long_gates == [gates[0], gates[1] + 150]
    assert long_right == right + 150 + 350


@pytest.mark.parametrize("lengths, message", [
    ([145, 150], "below the minimum"),
    ([150, 152], "off the 5 nm grid"),
    ([300], "1 gate lengths for 2 gates"),
])
def test_garbled_gate_length_refused(lengths, message):
    with pytest.raises(ValueError, match=message):
        templates.mos_columns(dict(x=565, terms=["N", "VPWR", "Y"], gates=["Y", "N"], lengths=lengths))


def test_long_gate_drawn_at_its_length():
    params = dict(x=565, w=420, terms=["N", "VPWR", "Y"], gates=["Y", "N"], lengths=[300, 150])
    shapes = templates.pmos.generate(name="p", params=params).params["shapes"]
    polys = sorted((rect.xy[0][0], rect.xy[1][0]) for rect in shapes.elements.values() if rect.layer[0] == "poly")
    assert [right - left for left, right in polys] == [300, 150]
