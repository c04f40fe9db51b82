"""edpal7t technology module"""

import numpy as np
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
        templates.pmos.generate(name="p", params=dict(x=565, w=945, terms=["VPWR", "Y"], gates=["A"]))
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
    params = dict(x=565, wn=370, wp=470, nets=("A0", "X"), pgate="S", pgate_to="band", nrun=(300, 565))
    instance = templates.tgate.generate(name="t", params=params)
    assert instance.params["shapes"].gate_x == [830]
    with pytest.raises(ValueError):
        templates.tgate.generate(name="t", params=dict(params, wn=375))
    with pytest.raises(ValueError):
        templates.tgate.generate(name="t", params=dict(params, wp=475))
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


# implants and npc

def test_diffusion_keeps_npsd7_from_the_other_implant():
    space = tech.RULES["implant_diff_space"]
    assert tech.ZONES["pdiff_bottom"] - tech.WELLS["implant_edge"] >= space
    assert tech.WELLS["implant_edge"] - tech.ZONES["ndiff_top"] >= space
    assert tech.TAP["ptap_bottom"] - tech.WELLS["edge_implant"] >= space
    assert tech.HEIGHT - tech.WELLS["edge_implant"] - tech.TAP["ntap_top"] >= space
    assert tech.TAP["ntap_bottom"] - tech.TAP["psdm_top"] >= space


def test_widest_pfet_fits_the_zone():
    top = tech.ZONES["pdiff_top"]
    templates.pmos.generate(name="p", params=dict(x=565, w=940, terms=["VPWR", "Y"], gates=["A"]))
    assert top - 940 == tech.ZONES["pdiff_bottom"]


def band():
    return ("npc", "drawing", np.array([[0, 695], [1380, 1065]]))


def nfet(x, top, bottom=235):
    return [("diff", "drawing", np.array([[x - 265, bottom], [x + 415, top]])),
            ("poly", "drawing", np.array([[x, bottom - 130], [x + 150, 965]]))]


def npc_boxes(shapes):
    return sorted(tuple(int(v) for v in xy.flatten()) for layer, _, xy in shapes if layer == "npc")


@pytest.mark.parametrize("top, lifted", [(605, False), (610, True), (655, True)])
def test_npc_lifted_only_over_a_gate_within_npc4(top, lifted):
    shapes = [band()] + nfet(830, top)
    result = npc_boxes(templates.lift_npc(shapes, 1380))
    if lifted:
        assert result == [(0, 695, 740, 1065), (740, top + 90, 1070, 1065), (1070, 695, 1380, 1065)]
    else:
        assert result == [(0, 695, 1380, 1065)]


def test_npc_lift_keeps_npc4_at_the_corners():
    shapes = [band()] + nfet(830, 655)
    gate = (830, 235, 980, 655)
    for left, bottom, right, _ in npc_boxes(templates.lift_npc(shapes, 1380)):
        dx = max(left - gate[2], gate[0] - right, 0)
        dy = max(bottom - gate[3], 0)
        assert max(dx, dy) >= tech.RULES["npc_gate_space"]


@pytest.mark.parametrize("gap, merged", [(265, True), (270, False)])
def test_close_lifts_merge(gap, merged):
    # two gates whose lifts leave a tooth of the given width between them
    second = 830 + 150 + 180 + gap
    shapes = [("npc", "drawing", np.array([[0, 695], [2760, 1065]]))] + nfet(830, 655) + nfet(second, 675)
    lifts = templates.npc_lifts(shapes, 2760)
    if merged:
        assert lifts == [(740, second + 240, 765)]
    else:
        assert lifts == [(740, 1070, 745), (second - 90, second + 240, 765)]


@pytest.mark.parametrize("left, reaches", [(270, False), (265, True)])
def test_lift_near_a_side_reaches_it(left, reaches):
    shapes = [band()] + nfet(left + 90, 655)
    (lift,) = templates.npc_lifts(shapes, 1380)
    assert lift[0] == (0 if reaches else left)


def test_npc_beside_a_gate_refused():
    shapes = [("npc", "drawing", np.array([[1000, 300], [1380, 1065]]))] + nfet(830, 655)
    with pytest.raises(ValueError, match="beside or above"):
        templates.lift_npc(shapes, 1380)


def test_npc_too_thin_once_lifted_refused():
    shapes = [("npc", "drawing", np.array([[0, 695], [1380, 1000]]))] + nfet(830, 655)
    with pytest.raises(ValueError, match="under npc.1"):
        templates.lift_npc(shapes, 1380)


def test_no_npc_leaves_shapes_alone():
    shapes = nfet(830, 655)
    assert templates.lift_npc(shapes, 1380) is shapes


def test_tap_held_to_magics_tap_area(monkeypatch):
    templates.tap.generate(name="t", params={})
    monkeypatch.setitem(templates.RULES, "tap_min_area_nm2", 78000)
    with pytest.raises(ValueError, match="tap area 77900 nm2 is below Magic's tap-area rule of 78000 nm2"):
        templates.tap.generate(name="t", params={})
