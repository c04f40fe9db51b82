"""ngspice meas lines of the characteriser on ideal waveforms"""

import os
import shutil
import subprocess

import pytest

from edpal.char import measure, parse

VDD = 1.8
TSTOP = "1n"
KEY = ("arc", 0, 0)


def _pwl(name, node, points):
    """PWL source from (ps, share of VDD) pairs"""
    return f"{name} {node} 0 PWL(" + " ".join(f"{time:g}p {share * VDD:.6g}" for time, share in points) + ")"


def _simulate(folder, elements, meas, fields, tstop_vector):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    folder.mkdir(parents=True, exist_ok=True)
    lines = ["* meas check", f"Vvpwr VPWR 0 {VDD}", "Rvpwr VPWR 0 1meg"] + elements + [
        ".control",
        "set num_threads=1",
        f"let {tstop_vector} = 0.999e-9",
        f"tran 0.05p {TSTOP} 0 0.5p",
        *meas,
        'echo "RESULT arc 0 0 ' + " ".join(f"$&{name}" for name in fields) + '"',
        "quit",
        ".endc",
        ".end",
        "",
    ]
    (folder / "deck.sp").write_text("\n".join(lines))
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment,
                          capture_output=True, text=True, timeout=60)
    (folder / "run.log").write_text(done.stdout + done.stderr)
    assert done.returncode == 0, f"ngspice exited {done.returncode}; see {folder / 'run.log'}"
    return done.stdout + done.stderr


def _arc(folder, input_points, output_points, output_rising, fields=None):
    meas, arc_fields = measure.arc_lines("a", "y", VDD, not output_rising, output_rising, "tfi", "Vpin_a")
    elements = [_pwl("Vpin_a", "a", input_points), _pwl("Vy", "y", output_points)]
    fields = fields or arc_fields
    text = _simulate(folder, elements, meas, fields, "tfi")
    return parse.parse(text, {KEY: fields})[KEY]


# output edges with the 50% point off the middle of the 20%-80% interval
EDGES = [
    # rising y: 20% at 160 ps, 50% at 210 ps, 80% at 240 ps
    ([(0, 0), (100, 0), (140, 1)], [(0, 0), (150, 0), (170, 0.4), (230, 0.55), (240, 0.8), (260, 1)], True, 120, 90, 80),
    # falling y: 80% at 135 ps, 50% at 145 ps, 20% at 190 ps
    ([(0, 1), (100, 1), (140, 0)], [(0, 1), (130, 1), (140, 0.6), (150, 0.4), (230, 0)], False, 120, 25, 55),
    # rising y ahead of its input: 20% at 160 ps, 50% at 175 ps, 80% at 220 ps
    ([(0, 1), (300, 1), (320, 0)], [(0, 0), (150, 0), (170, 0.4), (180, 0.6), (260, 1)], True, 310, -135, 60),
]


@pytest.mark.parametrize("input_points, output_points, rising, in50, delay, slew", EDGES,
                         ids=["rise slow late", "fall slow early", "rise early"])
def test_edge_delay_and_slew(tmp_path, input_points, output_points, rising, in50, delay, slew):
    values = _arc(tmp_path, input_points, output_points, rising)
    edge = measure.timing(values, VDD, rising)
    print(f"in50 {values['in50'] * 1e12:.3f} ps, delay {edge.delay * 1e12:.3f} ps, slew {edge.slew * 1e12:.3f} ps")
    assert values["in50"] == pytest.approx(in50 * 1e-12, abs=0.1e-12)
    assert edge.delay == pytest.approx(delay * 1e-12, abs=0.1e-12)
    assert edge.slew == pytest.approx(slew * 1e-12, abs=0.1e-12)
    assert edge.settled == pytest.approx(VDD if rising else 0.0, abs=1e-6)


def test_peak_just_past_middle_found(tmp_path):
    # 0.905 V at 200 ps, so 0.9 V is passed at 100 + 100 * 0.9 / 0.905 ps
    values = _arc(tmp_path, [(0, 1), (50, 1), (90, 0)], [(0, 0), (100, 0), (200, 0.905 / VDD), (300, 0)], True,
                  fields=["in50", "out20", "out50"])
    assert values["out50"] == pytest.approx((100 + 100 * 0.9 / 0.905) * 1e-12, abs=0.1e-12)


def test_peak_just_short_of_middle_refused(tmp_path):
    with pytest.raises(parse.ParseError, match="a measurement failed"):
        _arc(tmp_path, [(0, 1), (50, 1), (90, 0)], [(0, 0), (100, 0), (200, 0.895 / VDD), (300, 0)], True,
             fields=["in50", "out20", "out50"])


@pytest.mark.parametrize("rising", [True, False], ids=["rise", "fall"])
def test_edge_that_never_crosses_refused(tmp_path, rising):
    level = 0.0 if rising else 1.0
    with pytest.raises(parse.ParseError, match="a measurement failed"):
        _arc(tmp_path, [(0, 0), (100, 0), (140, 1)], [(0, level), (500, level)], rising)


@pytest.mark.parametrize("rising", [True, False], ids=["rise", "fall"])
def test_pin_capacitance_of_rc(tmp_path, rising):
    farads = 2.5e-15
    start, end = (0, 1) if rising else (1, 0)
    meas, fields = measure.cap_lines("a", VDD, rising, "tstop", "Vpin_a")
    elements = [_pwl("Vpin_a", "src", [(0, start), (100, start), (150, end)]), "Rpin src a 10k", f"Cpin a 0 {farads:g}"]
    text = _simulate(tmp_path, elements, meas, fields, "tstop")
    values = parse.parse(text, {KEY: fields})[KEY]
    half, full = measure.pin_capacitance(values, VDD)
    print(f"half swing {half * 1e15:.4f} fF, full swing {full * 1e15:.4f} fF")
    assert half == pytest.approx(farads, rel=0.01)
    assert full == pytest.approx(farads, rel=0.01)


def _through(folder, pass_points, output_points, pass_rising, output_rising):
    meas, fields = measure.through_lines("a", "y", VDD, pass_rising, output_rising, "tfi")
    elements = [_pwl("Vdrv", "d", pass_points), "Rdrv d a 1k", "Ca a 0 1f", _pwl("Vy", "y", output_points)]
    text = _simulate(folder, elements, meas, fields, "tfi")
    return parse.parse(text, {KEY: fields})[KEY]


def test_driven_pass_input_gives_its_own_slew(tmp_path):
    # a 1 kohm, 1 fF driver: the pass input lags the source by about 0.7 ps at 50%
    values = _through(tmp_path, [(0, 0), (100, 0), (200, 1)], [(0, 0), (200, 0), (300, 1)], True, True)
    slew = measure.input_slew(values, VDD, True)
    print(f"pass input slew {slew * 1e12:.2f} ps, 50% at {values['in50'] * 1e12:.2f} ps")
    assert slew == pytest.approx(60e-12, abs=1.5e-12)
    assert values["in50"] == pytest.approx(151e-12, abs=1.5e-12)


def test_undriven_pass_input_fails(tmp_path):
    with pytest.raises(parse.ParseError, match="a measurement failed"):
        _through(tmp_path, [(0, 0), (1000, 0)], [(0, 0), (200, 0), (300, 1)], True, True)


def test_pass_input_slew_in_the_wrong_order_refused():
    with pytest.raises(measure.MeasureError, match="out of order"):
        measure.input_slew({"in20": 2e-10, "in80": 1e-10, "vinend": VDD}, VDD, True)
    assert measure.input_slew({"in20": 2e-10, "in80": 1e-10, "vinend": 0.0}, VDD, False) == pytest.approx(1e-10)


@pytest.mark.parametrize("final, rising, settled", [
    (0.901, True, True), (0.899, True, False), (0.099, False, True), (0.101, False, False),
], ids=["rise just settled", "rise just short", "fall just settled", "fall just short"])
def test_pass_input_must_settle_within_10_percent(final, rising, settled):
    values = {"in20": 1e-10, "in80": 2e-10, "vinend": final * VDD}
    if not rising:
        values.update(in20=2e-10, in80=1e-10)
    if settled:
        assert measure.input_slew(values, VDD, rising) == pytest.approx(1e-10)
    else:
        with pytest.raises(measure.MeasureError, match="driven input ends at"):
            measure.input_slew(values, VDD, rising)


@pytest.mark.parametrize("values", [{"in20": 1e-10, "in80": 2e-10}, {"in20": 1e-10, "vinend": VDD}],
                         ids=["no final level", "no 80% point"])
def test_pass_input_without_a_figure_refused(values):
    with pytest.raises(measure.MeasureError, match="no .* in the result"):
        measure.input_slew(values, VDD, True)


# A driven pass input that peaks at 80.01%, dips and crosses 80% again at 426.67 ps,
# like B of edpal_gdif1_1 at ss with 150 fF behind it
RINGING = [(0, 0), (100, 0), (160, 0.8001), (200, 0.75), (420, 0.75), (440, 0.9), (460, 1)]
RINGING_20_PS = 100 + 60 * 0.2 / 0.8001
RINGING_80_PS = 420 + 20 * 0.05 / 0.15


@pytest.mark.parametrize("rising", [True, False], ids=["rise", "fall"])
def test_ringing_pass_input_takes_its_last_crossing(tmp_path, rising):
    points = RINGING if rising else [(time, 1 - share) for time, share in RINGING]
    output = [(0, 0), (450, 0), (500, 1)] if rising else [(0, 1), (450, 1), (500, 0)]
    meas, fields = measure.through_lines("a", "y", VDD, rising, rising, "tfi")
    text = _simulate(tmp_path, [_pwl("Vpin_a", "a", points), _pwl("Vy", "y", output)], meas, fields, "tfi")
    values = parse.parse(text, {KEY: fields})[KEY]
    slew = measure.input_slew(values, VDD, rising)
    print(f"ringing pass input: 20% at {values['in20'] * 1e12:.2f} ps, 80% at {values['in80'] * 1e12:.2f} ps, "
          f"slew {slew * 1e12:.2f} ps")
    # the falling copy mirrors the levels, so its 20% point is the late one
    early, late = ("in20", "in80") if rising else ("in80", "in20")
    assert values[early] == pytest.approx(RINGING_20_PS * 1e-12, abs=0.2e-12)
    assert values[late] == pytest.approx(RINGING_80_PS * 1e-12, abs=0.2e-12)
    assert slew == pytest.approx((RINGING_80_PS - RINGING_20_PS) * 1e-12, abs=0.3e-12)


def test_pass_input_stuck_after_a_dip_refused(tmp_path):
    points = RINGING[:4] + [(900, 0.75)]
    meas, fields = measure.through_lines("a", "y", VDD, True, True, "tfi")
    text = _simulate(tmp_path, [_pwl("Vpin_a", "a", points), _pwl("Vy", "y", [(0, 0), (450, 0), (500, 1)])],
                     meas, fields, "tfi")
    values = parse.parse(text, {KEY: fields})[KEY]
    with pytest.raises(measure.MeasureError, match="driven input ends at 1.350 V"):
        measure.input_slew(values, VDD, True)


# a reduced swing's level at the settle time is returned, never judged here

@pytest.mark.parametrize("settled", [0.7699, 0.7701])
def test_reduced_fall_returns_its_settled_level(settled):
    values = {"in50": 1e-10, "out50": 3e-10, "out80": 2e-10, "vend": settled - 0.05, "vset": settled}
    edge = measure.timing(values, VDD, False, highest_low=0.77)
    assert edge.settled == settled
    assert edge.slew == pytest.approx(2e-10)
    assert edge.delay == pytest.approx(2e-10)


def test_reduced_fall_with_crossings_out_of_order_refused():
    values = {"in50": 1e-10, "out50": 2e-10, "out80": 3e-10, "vend": 0.7, "vset": 0.7}
    with pytest.raises(measure.MeasureError, match="out of order"):
        measure.timing(values, VDD, False, highest_low=0.77)


def test_missing_bench_result_fails():
    fields = ["in20", "in50", "in80", "out20", "out50", "out80", "qvdd", "vend", "vinend"]
    expected = {("pass", 0, 0): fields, ("pass", 0, 1): fields}
    text = "RESULT pass 0 0 " + " ".join(["1e-10"] * len(fields)) + "\n"
    with pytest.raises(parse.ParseError, match="missing"):
        parse.parse(text, expected)


# reduced fall with a stated highest low

def _reduced(out50, out80, settled=0.7):
    return {"in50": 1e-10, "out50": out50, "out80": out80, "vend": settled, "vset": settled}


def test_reduced_fall_slew_is_twice_the_50_to_80_interval():
    edge = measure.timing(_reduced(out50=4e-10, out80=3.5e-10), VDD, False, highest_low=0.77)
    print(f"reduced fall: delay {edge.delay * 1e12:.1f} ps, slew {edge.slew * 1e12:.1f} ps")
    assert edge.delay == pytest.approx(3e-10)
    assert edge.slew == pytest.approx(1e-10)


@pytest.mark.parametrize("out50, out80", [(2e-10, 2.0001e-10), (2e-10, 2e-10)], ids=["80% after 50%", "equal"])
def test_reduced_fall_crossing_order_refused(out50, out80):
    with pytest.raises(measure.MeasureError, match="80% and 50% crossings are out of order"):
        measure.timing(_reduced(out50, out80), VDD, False, highest_low=0.77)


def test_reduced_fall_just_in_order_accepted():
    edge = measure.timing(_reduced(out50=2.0001e-10, out80=2e-10), VDD, False, highest_low=0.77)
    assert edge.slew == pytest.approx(2e-14)


def test_reduced_fall_without_settle_level_refused():
    values = _reduced(3e-10, 2e-10)
    del values["vset"]
    with pytest.raises(measure.MeasureError, match="no vset in the result"):
        measure.timing(values, VDD, False, highest_low=0.77)


def test_stated_low_leaves_a_rise_at_full_swing():
    values = {"in50": 1e-10, "out20": 2e-10, "out50": 2.5e-10, "out80": 3e-10, "vend": VDD}
    assert measure.timing(values, VDD, True, highest_low=0.77).slew == pytest.approx(1e-10)
    del values["out20"]
    with pytest.raises(measure.MeasureError, match="no out20 in the result"):
        measure.timing(values, VDD, True, highest_low=0.77)


# full swing end level and crossing order

def _full(rising, final):
    early, late = 2e-10, 3e-10
    out20, out80 = (early, late) if rising else (late, early)
    return {"in50": 1e-10, "out20": out20, "out50": 2.5e-10, "out80": out80, "vend": final * VDD}


@pytest.mark.parametrize("final, rising, settled", [
    (0.901, True, True), (0.899, True, False), (0.099, False, True), (0.101, False, False),
], ids=["rise just inside", "rise just past", "fall just inside", "fall just past"])
def test_full_swing_must_end_within_10_percent(final, rising, settled):
    values = _full(rising, final)
    if settled:
        edge = measure.timing(values, VDD, rising)
        assert edge.slew == pytest.approx(1e-10)
        assert edge.settled == final * VDD
    else:
        with pytest.raises(measure.MeasureError, match="output ends at"):
            measure.timing(values, VDD, rising)


@pytest.mark.parametrize("rising", [True, False], ids=["rise", "fall"])
def test_full_swing_crossings_out_of_order_refused(rising):
    values = _full(rising, 1.0 if rising else 0.0)
    values["out20"], values["out80"] = values["out80"], values["out20"]
    with pytest.raises(measure.MeasureError, match="20% and 80% crossings are out of order"):
        measure.timing(values, VDD, rising)


@pytest.mark.parametrize("out50", [1.999e-10, 3.001e-10], ids=["before 20%", "after 80%"])
def test_full_swing_middle_outside_the_interval_refused(out50):
    values = dict(_full(True, 1.0), out50=out50)
    with pytest.raises(measure.MeasureError, match="50% crossing lies outside"):
        measure.timing(values, VDD, True)


# level at the settle time of an output that states its levels

SETTLE_NS = 0.5
EDGE_END_PS = 140
# the output creeps from 90% at 200 ps to the rail at 1000 ps, so it is at 95.5% at 640 ps
CREEP = [(0, 0), (150, 0), (200, 0.9), (1000, 1.0)]


@pytest.mark.parametrize("rising", [True, False], ids=["rise", "fall"])
def test_settle_level_read_its_settle_time_after_the_edge(tmp_path, rising):
    output = CREEP if rising else [(time, 1 - share) for time, share in CREEP]
    edge = [(0, 1), (100, 1), (EDGE_END_PS, 0)] if rising else [(0, 0), (100, 0), (EDGE_END_PS, 1)]
    meas, fields = measure.arc_lines("a", "y", VDD, not rising, rising, "tfi", "Vpin_a", settle_ns=SETTLE_NS,
                                     stated=True)
    meas = [f"let tedge = {EDGE_END_PS}e-12"] + meas
    text = _simulate(tmp_path, [_pwl("Vpin_a", "a", edge), _pwl("Vy", "y", output)], meas, fields, "tfi")
    values = parse.parse(text, {KEY: fields})[KEY]
    level = (0.955 if rising else 0.045) * VDD
    print(f"level at {EDGE_END_PS + SETTLE_NS * 1e3:.0f} ps: {values['vset']:.5f} V, expected {level:.5f} V")
    assert fields[-1] == "vset"
    assert values["vset"] == pytest.approx(level, abs=1e-4)
    assert measure.timing(values, VDD, rising, stated=True).settled == values["vset"]


@pytest.mark.parametrize("stated, reduced", [(False, False), (True, False), (False, True)],
                         ids=["not stated", "stated", "reduced"])
def test_settle_level_read_only_where_levels_are_stated(stated, reduced):
    lines, fields = measure.arc_lines("a", "y", VDD, True, False, "tfi", "Vpin_a", reduced=reduced, settle_ns=2.0,
                                      stated=stated)
    read = stated or reduced
    assert ("vset" in fields) == read
    assert ("let tset = tedge + 2e-9" in lines) == read


def test_stated_levels_without_a_settle_time_refused():
    with pytest.raises(measure.MeasureError, match="need a settle time"):
        measure.arc_lines("a", "y", VDD, True, True, "tfi", "Vpin_a", stated=True)


@pytest.mark.parametrize("level", [1.7499, 1.75, 1.7501])
def test_stated_rise_returns_its_settled_level(level):
    values = dict(_full(True, 1.0), vset=level)
    edge = measure.timing(values, VDD, True, stated=True)
    assert edge.settled == level
    assert edge.slew == pytest.approx(1e-10)


@pytest.mark.parametrize("level", [0.7699, 0.77, 0.7701])
def test_stated_full_swing_fall_returns_its_settled_level(level):
    values = dict(_full(False, 0.0), vset=level)
    assert measure.timing(values, VDD, False, stated=True).settled == level


@pytest.mark.parametrize("rising", [True, False], ids=["rise", "fall"])
def test_stated_edge_without_its_settle_level_refused(rising):
    with pytest.raises(measure.MeasureError, match="no vset in the result"):
        measure.timing(_full(rising, 1.0 if rising else 0.0), VDD, rising, stated=True)


@pytest.mark.parametrize("final, rising", [(0.899, True), (0.101, False)], ids=["rise", "fall"])
def test_stated_edge_must_still_end_within_10_percent(final, rising):
    values = dict(_full(rising, final), vset=1.76 if rising else 0.01)
    with pytest.raises(measure.MeasureError, match="output ends at"):
        measure.timing(values, VDD, rising, stated=True)
