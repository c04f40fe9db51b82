"""Characterisation report"""

import argparse
import math
import sys
from pathlib import Path

import yaml

from edpal import config
from edpal.cell import ROOT
from edpal.char import chains, floor, waveform
from edpal.study import margin, ratio, receiver, sizing, speed

OUT = ROOT / "doc" / "characterisation.md"
EDGES = ("rise", "fall")
BENCH_KEYS = ("pass_slews", "driven_against_ideal", "paths", "max_capacitance_fF")
MARGIN_KEYS = ("settle_ns", "limit_V", "stated_highest_low_V", "corners", "netlist")
MARGIN_NETLISTS = {"schematic": "margins.yaml", "extracted": "extracted.yaml"}
MARGIN_ROW_KEYS = ("weak_low_V", "switching_point_V", "low_margin_V", "rising_level_V", "high_margin_V", "verdict")
RATIO_CELL = "edpal_npmux2_1"
RATIO_KEYS = ("netlist", "settle_ns", "limit_V", "corners")
RATIO_ROW_KEYS = ("inner_high_V", "switching_point_V", "high_margin_V", "pulled_low_V", "low_margin_V", "y_low_V",
                  "y_high_V", "y_load_fF", "stated_inner_high_V", "stated_y_low_V", "stated_y_high_V", "verdict")
RATIO_NETLISTS = {"schematic": "ratio.yaml", "extracted": "extracted.yaml"}
RECEIVER_KEYS = ("sites_limit", "limit_V", "stated_highest_low_V", "required", "chosen", "points")
RECEIVER_POINT_KEYS = ("label", "sites", "least_margin_V", "eligible", "holds_required", "missed", "corners")
SIZING_KEYS = ("kit", "kit_limit", "kit_ps", "chosen", "points")
SIZING_POINT_KEYS = ("label", "sites", "over_kit_limit", "worst_ratio", "least_high_V", "least_low_V", "holds",
                     "stated_missed", "corners")
TIMED = ("tt_025C_1v80", "ss_100C_1v60")
SPEED_KEYS = ("slew_ps", "load_fF", "rows")
SPEED_ROW_KEYS = ("cell", "arc", "corner", "edge", "cell_ps", "kit_ps", "ratio")
CHAIN_KEYS = ("loads_fF", "limit_pct", "goal_pct", "listed_rings", "seconds", "limits", "cases")
CHAIN_CASE_KEYS = ("ring", "corner", "load_fF", "cycles", "period_ns", "sta_rise_ns", "sta_fall_ns", "sta_ns",
                   "error_pct", "verdict", "goal", "outputs_fF")
CHAIN_LIMIT_KEYS = ("corner", "output", "limit_fF", "cut_by")
LOAD_LIMIT_KEYS = ("chain_fF", "floor_fF", "swing_fF", "written_fF")
VERDICTS = ("pass", "short", "long", "stalled")
STEPS_KEYS = ("seconds", "steps")
STEP_KEYS = ("step", "description", "cases")
STEP_CASE_KEYS = ("ring", "corner", "load_fF", "error_pct")
# steps that the text below the table discusses; full is the written one, and further steps become columns too
NAMED_STEPS = ("full", "threshold", "pass_133", "ramp", "tied_arcs")
WRITTEN_STEP = "full"
# A0's Liberty capacitance before the resizing, from lib/*.lib as make lib wrote them at commit c8b0f9e
A0_BEFORE_FF = {"tt_025C_1v80": 6.5927, "ss_100C_1v60": 6.9349}


class ReportError(Exception):
    pass


class _Loader(getattr(yaml, "CSafeLoader", yaml.SafeLoader)):
    """Safe YAML loader that refuses a repeated key, which the plain loader drops in favour of the last"""

    def construct_mapping(self, node, deep=False):
        seen = set()
        for key_node, _ in node.value:
            key = self.construct_object(key_node, deep=deep)
            try:
                repeated = key in seen
            except TypeError:
                continue
            if repeated:
                raise yaml.constructor.ConstructorError(
                    None, None, f"repeated key {key} on line {key_node.start_mark.line + 1}", key_node.start_mark)
            seen.add(key)
        return super().construct_mapping(node, deep)


def _read_yaml(path):
    try:
        return yaml.load(path.read_text(), Loader=_Loader)
    except yaml.YAMLError as error:
        reason = str(error).splitlines()[0]
        raise ReportError(f"{path}: unreadable YAML ({reason})") from None


def _listed(items):
    """Items joined with commas and a closing and"""
    items = list(items)
    if len(items) < 2:
        return "".join(items)
    if len(items) == 2:
        return f"{items[0]} and {items[1]}"
    return ", ".join(items[:-1]) + f", and {items[-1]}"


def _deck_figures(path, absent, kind, keys):
    """Figures that a deck wrote as YAML, refused when absent, garbled or short of a key"""
    if not path.is_file():
        raise ReportError(f"{path}: {absent}")
    figures = _read_yaml(path)
    if not isinstance(figures, dict):
        raise ReportError(f"{path}: not {kind}")
    missing = [key for key in keys if key not in figures]
    if missing:
        raise ReportError(f"{path}: no {', '.join(missing)}")
    return figures


def _number(path, where, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ReportError(f"{path}: {where} is {value!r}, not a number")
    return float(value)


MICROVOLT_SLACK = 1.5e-6  # two levels and their margin, each rounded to the microvolt
DELAY_SLACK_PS = 0.05  # delays are written to 0.1 ps
RATIO_SLACK = 0.000501  # worst_ratio is written to 0.001, with room for float noise
PERCENT_SLACK = 0.0051  # error_pct is written to 0.01%, with room for float noise
NANOSECOND_SLACK = 5e-6  # periods and loop delays are written to 1e-5 ns
FEMTOFARAD_SLACK = 5e-4  # load limits are written to 1e-4 fF, and the committed ones are compared to 5e-4 fF


def _volts(value):
    return f"{value:.3f}"


def _corner_rows(path, figures, keys, deck):
    """Rows of a deck's five corners, each with every key, a number under every key but the verdict"""
    rows = figures["corners"]
    if not isinstance(rows, dict) or not rows:
        raise ReportError(f"{path}: corners holds no corner rows")
    for name, row in rows.items():
        if not isinstance(row, dict):
            raise ReportError(f"{path}: corner {name} has no figures")
        missing = [key for key in keys if key not in row]
        if missing:
            raise ReportError(f"{path}: corner {name} has no {', '.join(missing)}")
        for key in keys:
            if key != "verdict":
                row[key] = _number(path, f"{key} of corner {name}", row[key])
        if not isinstance(row["verdict"], str):
            raise ReportError(f"{path}: the verdict of corner {name} is {row['verdict']!r}, not a word")

    # check that the deck ran every corner of the kit
    names = [str(name) for name in rows]
    wanted = [corner.name for corner in margin.CORNERS]
    if sorted(names) != sorted(wanted):
        raise ReportError(f"{path}: corners {', '.join(names)}, but the deck runs {', '.join(wanted)}; "
                          f"run make {deck} again")
    return rows


def _same(written, configured):
    return margin.at_least(written, configured) and margin.at_least(configured, written)


def _stated(path, where, written, configured, deck):
    """Refuse a stated level that the configuration no longer states"""
    if not _same(written, configured):
        raise ReportError(f"{path}: {where} is {written:g} V, but the configuration states {configured:g} V; "
                          f"run make {deck} again")


def _level(row, key):
    return key, row[key]


def _difference(path, name, row, key, plus, minus):
    """Refuse a margin that is not the difference of its two levels, within the microvolt they are written to"""
    expected = plus[1] - minus[1]
    if abs(row[key] - expected) > MICROVOLT_SLACK:
        raise ReportError(f"{path}: corner {name} gives {key} {row[key]:.6f} V, but {plus[0]} less {minus[0]} is "
                          f"{expected:.6f} V")


def _agree(path, name, written, recomputed):
    if written != recomputed:
        raise ReportError(f"{path}: corner {name} reads {written!r}, but its figures give {recomputed!r}")


def _margin_rows(path, netlist):
    """One margin summary, each corner's verdict judged again from its margins and the stated low"""
    figures = _deck_figures(path, "no receiver margins; run make margin", "a margin summary", MARGIN_KEYS)
    if figures["netlist"] != netlist:
        raise ReportError(f"{path}: figures of the {figures['netlist']} receiver, expected the {netlist}")
    for key in ("settle_ns", "limit_V", "stated_highest_low_V"):
        figures[key] = _number(path, key, figures[key])
    rows = _corner_rows(path, figures, MARGIN_ROW_KEYS, "margin")
    stated_low = figures["stated_highest_low_V"]
    _stated(path, "stated_highest_low_V", stated_low, margin.STATED_LOW, "margin")
    for name, row in rows.items():
        _difference(path, name, row, "low_margin_V", _level(row, "switching_point_V"),
                    ("stated_highest_low_V", stated_low))
        _difference(path, name, row, "high_margin_V", _level(row, "rising_level_V"), _level(row, "switching_point_V"))

        # the held level takes no part in the verdict, and the summary leaves it out
        result = margin.Margins(name, row["weak_low_V"], row["switching_point_V"], row["rising_level_V"], None,
                                row["low_margin_V"], row["high_margin_V"], stated_low)
        try:
            recomputed = margin.verdict(result, figures["limit_V"])
        except margin.MarginError as error:
            raise ReportError(f"{path}: corner {name}: {error}") from None
        _agree(path, name, row["verdict"], recomputed)
    return figures


def _margin_figures(build):
    """The margin deck's figures on the schematic and on the extracted receiver, run at one settle time and limit"""
    tables = {netlist: _margin_rows(Path(build) / "margin" / name, netlist) for netlist, name in MARGIN_NETLISTS.items()}

    # the text states the settle time and limit once, for both tables
    for key in ("settle_ns", "limit_V"):
        schematic, extracted = tables["schematic"][key], tables["extracted"][key]
        if extracted != schematic:
            raise ReportError(f"{Path(build) / 'margin' / MARGIN_NETLISTS['extracted']}: {key} is {extracted:g}, but "
                              f"the schematic figures give {schematic:g}; run make margin again")
    return tables


def _margin_table(figures):
    lines = [
        "| corner | weak low (V) | switching point (V) | low margin (V) | rising level (V) | high margin (V) | result |",
        "|---|---|---|---|---|---|---|",
    ]
    for name, row in figures["corners"].items():
        levels = (row[key] for key in MARGIN_ROW_KEYS if key != "verdict")
        lines.append(f"| {name} | " + " | ".join(_volts(value) for value in levels) + f" | {row['verdict']} |")
    return lines


def _summary_path(build, corner):
    return Path(build) / "lib" / f"edpal__{corner.name}.char.yaml"


def _summaries(build):
    summaries = []
    for corner in config.corners():
        path = _summary_path(build, corner)
        if not path.is_file():
            raise ReportError(f"{path}: no characterisation summary; run make lib")
        data = _read_yaml(path)
        if not isinstance(data, dict) or data.get("corner") != corner.name or not isinstance(data.get("cells"), dict):
            raise ReportError(f"{path}: not a summary of {corner.name}")
        summaries.append((corner, data["cells"]))
    return summaries


def _check_sections(summaries, build):
    """Stop on a cell whose summary lacks the swing or bench section that its description calls for"""
    for corner, cells in summaries:
        path = _summary_path(build, corner)
        absent = [name for name in config.library_cells() if name not in cells]
        if absent:
            raise ReportError(f"{path}: no figures of {', '.join(absent)} at {corner.name}; run make lib for every cell")
        for name, data in cells.items():
            if not isinstance(data, dict):
                raise ReportError(f"{path}: {name} at {corner.name} has no figures")
            cell = config.cell(name)

            # check the settled levels of each output that states them
            swing = data.get("swing") if isinstance(data.get("swing"), dict) else {}
            missing = [output for output in cell.levels if output not in swing]
            if missing:
                raise ReportError(f"{path}: {name} at {corner.name} has no swing section for {', '.join(missing)}, "
                                  "though signoff/edpal.toml states its levels")

            # check the bench of a pass input
            if not cell.through:
                continue
            bench = data.get("bench")
            if not isinstance(bench, dict):
                raise ReportError(f"{path}: {name} at {corner.name} has no bench section, "
                                  f"though {', '.join(cell.through)} drives diffusion")
            missing = [key for key in BENCH_KEYS if key not in bench]
            if missing:
                raise ReportError(f"{path}: the bench section of {name} at {corner.name} has no {', '.join(missing)}")


def _swing_section(summaries, build):
    swings = [(corner, cell, data["swing"]) for corner, cells in summaries for cell, data in cells.items() if "swing" in data]
    if not swings:
        return []

    # name every output that states levels
    stated = []
    for name in config.library_cells():
        cell = config.cell(name)
        stated += [f"{output} of `{name}` within {cell.settle_ns} ns" for output in cell.levels]
    lines = [
        "",
        "## Stated swing",
        "",
        "An output can state its swing in `signoff/edpal.toml` (`levels` and `step_ns`), as a highest low and a "
        "lowest high that it must reach within the settle time after the input edge ends. The Liberty files carry "
        "the levels as an `output_voltage` group. Every arc into such an output reads the output's level at the "
        "settle time, and at each load the highest level of the falling arcs and the lowest level of the rising arcs "
        "are kept over every side state and input slew. A heavier load settles more slowly, so every output that "
        f"states levels ({_listed(stated)}) is limited to the loads at which it reaches them within its settle time. "
        "Its Liberty `max_capacitance` is the largest table load, counted up from the lightest, below the first load "
        "at which the low lies above the highest low or the high lies below the lowest high. Where the lightest load "
        "already misses, the lightest load is written.",
        "",
        "`edpal_gdif1_1` passes B to Y through its pfet when A is low, so a low B gives Y a weak low near the "
        "pfet's body-affected threshold, which keeps creeping down. The falling B arc stops above 20% of the supply, "
        "so its table slew is that of the straight ramp through the edge's 80% and 50% points (twice their "
        "interval).",
        "",
        "| cell | output | corner | stated highest low (V) | stated lowest high (V) | settle time (ns) | "
        "low at the settle time by load | high at the settle time by load | load limit (fF) |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for corner, cell, swing in swings:
        for output, data in swing.items():
            lows = ", ".join(f"{load} fF: {level} V" for load, level in data["low_at_settle_V"].items())
            highs = ", ".join(f"{load} fF: {level} V" for load, level in data["high_at_settle_V"].items())
            limit = data["load_limit_fF"] if data["load_limit_fF"] is not None else "none"
            lines.append(f"| `{cell}` | {output} | {corner.name} | {data['highest_low_V']} | {data['lowest_high_V']} | "
                         f"{data['settle_ns']} | {lows} | {highs} | {limit} |")

    tables = _margin_figures(build)
    margins = tables["schematic"]
    lines += [
        "",
        "## Receiver margin",
        "",
        "`edpal_rinv_1` receives the weak low. Its switching point sits above the stated highest low, and its "
        "keeper pulls the input to VGND once Y has risen, which ends the static current. The margin deck "
        "(`make margin`) runs the schematics at all five of the kit's corners. The weak low is taken "
        f"{margins['settle_ns']:g} ns after B's 50% point, with the keeper's gate held at VGND so that the keeper "
        "cannot pull the level down and hide it. The Liberty arcs read a stated level the settle time after the input "
        "edge ends, later than this, so the deck reads the weak low where it is still higher. `tests/test_margin.py` "
        "repeats the tt weak low on a second simulation of the gdif1_1 and rinv_1 devices alone. The rising level "
        "is taken with the keeper held on, B driven by an `edpal_inv_1`, as the input must climb past the switching "
        "point against it. Each margin must be at least "
        f"{margins['limit_V']:g} V, and the measured weak low must reach the stated {margins['stated_highest_low_V']:g} V.",
        "",
        *_margin_table(margins),
        "",
        "The kit's sf section has the faster nfet and the slower pfet, which lowers the receiver's switching "
        "point and raises the weak low at once, and fs the reverse.",
        "",
        f"The deck runs again with `{margin.RECEIVER}` read from the netlist that `signoff extract` writes, with its "
        f"wire resistance and capacitance, and is judged in the same way. `{margin.SOURCE}` and `{margin.DRIVER}` stay "
        "on their schematics in that run.",
        "",
        *_margin_table(tables["extracted"]),
    ]
    lines += _receiver_section(build)
    return lines


def _flag(where, value):
    if not isinstance(value, bool):
        raise ReportError(f"{where} is {value!r}, not yes or no")
    return value


def _receiver_point(path, name, row, stated_low, limit):
    """One point of the receiver sweep as an outcome, every written judgement checked against its figures"""
    where = f"{path}: point {name}"
    missing = [key for key in RECEIVER_POINT_KEYS if not isinstance(row, dict) or key not in row]
    if missing:
        raise ReportError(f"{where} has no {', '.join(missing)}")
    point = receiver.POINTS[[point.folder for point in receiver.POINTS].index(name)]
    if row["label"] != point.label or row["sites"] != point.sites or isinstance(row["sites"], bool):
        raise ReportError(f"{where} reads {row['label']!r} in {row['sites']!r} sites, but the sweep runs "
                          f"{point.label!r} in {point.sites}; run make receiver again")

    # judge every corner again from its levels
    rows = _corner_rows(where, row, MARGIN_ROW_KEYS, "receiver")
    results = []
    for corner, figures in rows.items():
        _difference(where, corner, figures, "low_margin_V", _level(figures, "switching_point_V"),
                    ("stated_highest_low_V", stated_low))
        _difference(where, corner, figures, "high_margin_V", _level(figures, "rising_level_V"),
                    _level(figures, "switching_point_V"))
        result = margin.Margins(str(corner), figures["weak_low_V"], figures["switching_point_V"],
                                figures["rising_level_V"], None, figures["low_margin_V"], figures["high_margin_V"],
                                stated_low)
        try:
            recomputed = margin.verdict(result, limit)
        except margin.MarginError as error:
            raise ReportError(f"{where}: corner {corner}: {error}") from None
        _agree(where, corner, figures["verdict"], recomputed)
        results.append(result)
    outcome = receiver.Outcome(point, results)

    # check the point's own figures against its corners
    least = _number(where, "least_margin_V", row["least_margin_V"])
    if abs(least - outcome.least) > MICROVOLT_SLACK:
        raise ReportError(f"{where} gives least_margin_V {least:.6f} V, but the least of its margins is "
                          f"{outcome.least:.6f} V")
    if _flag(f"{where}: eligible", row["eligible"]) != outcome.eligible:
        raise ReportError(f"{where} reads eligible {row['eligible']}, but it takes {point.sites} sites")
    if _flag(f"{where}: holds_required", row["holds_required"]) != outcome.holds:
        raise ReportError(f"{where} reads holds_required {row['holds_required']}, but its verdicts at "
                          f"{' and '.join(margin.REQUIRED)} say otherwise")
    missed = row["missed"]
    if not isinstance(missed, list) or sorted(map(str, missed)) != sorted(outcome.missed):
        raise ReportError(f"{where} lists missed {missed!r}, but its verdicts miss at "
                          f"{', '.join(outcome.missed) or 'no corner'}")
    return outcome


def _receiver_figures(build):
    """The receiver sweep's points, each judged again, and the chosen one ranked again"""
    path = Path(build) / "receiver" / "receiver.yaml"
    figures = _deck_figures(path, "no receiver sizing sweep; run make receiver", "a receiver sizing summary",
                            RECEIVER_KEYS)
    for key in ("limit_V", "stated_highest_low_V"):
        figures[key] = _number(path, key, figures[key])
    _stated(path, "stated_highest_low_V", figures["stated_highest_low_V"], margin.STATED_LOW, "receiver")
    if not _same(figures["limit_V"], margin.LIMIT):
        raise ReportError(f"{path}: limit_V is {figures['limit_V']:g} V, but the sweep ranks its points against "
                          f"{margin.LIMIT:g} V; run make receiver again")
    if figures["sites_limit"] != receiver.SITES or isinstance(figures["sites_limit"], bool):
        raise ReportError(f"{path}: sites_limit is {figures['sites_limit']!r}, but the sweep allows {receiver.SITES}")
    if figures["required"] != list(margin.REQUIRED):
        raise ReportError(f"{path}: required is {figures['required']!r}, but the deck requires "
                          f"{', '.join(margin.REQUIRED)}")

    # check that the file holds every point of the sweep
    points = figures["points"]
    if not isinstance(points, dict) or not points:
        raise ReportError(f"{path}: points holds no points")
    names = [str(name) for name in points]
    wanted = [point.folder for point in receiver.POINTS]
    if sorted(names) != sorted(wanted):
        absent = [name for name in wanted if name not in names]
        unknown = [name for name in names if name not in wanted]
        raise ReportError(f"{path}: " + "; ".join(
            [f"no point {', '.join(absent)}"] * bool(absent) + [f"unknown point {', '.join(unknown)}"] * bool(unknown))
            + "; run make receiver again")

    outcomes = {name: _receiver_point(path, name, row, figures["stated_highest_low_V"], figures["limit_V"])
                for name, row in points.items()}
    if figures["chosen"] not in outcomes:
        raise ReportError(f"{path}: the chosen point {figures['chosen']} is not among the points")
    try:
        best = receiver.best(list(outcomes.values()))
    except margin.MarginError as error:
        raise ReportError(f"{path}: {error}, yet {figures['chosen']} is chosen") from None
    if best.point.folder != figures["chosen"]:
        raise ReportError(f"{path}: {figures['chosen']} is chosen, but the ranking of the written figures "
                          f"puts {best.point.folder} first")
    return figures, outcomes


def _receiver_section(build):
    figures, outcomes = _receiver_figures(build)
    required = _listed(margin.REQUIRED)
    lines = [
        "",
        "## Receiver sizing",
        "",
        f"The receiver sizing sweep (`make receiver`) runs a fixed list of `{receiver.CELL}` schematics through the "
        "margin deck at all five corners. Each point sets MN, the MP fingers and the length of the 0.42 um keeper "
        "MK, and its width in sites is that of the ndiff row from the template rules. A point can be chosen only if "
        f"it fits the cell's {figures['sites_limit']} sites and meets both margins and the stated low at {required}. "
        "Among those, the points whose weak low meets the stated low at all five corners come first, because a "
        "receiver that lifts the weak low over it makes the source's stated swing false. Then the greatest least "
        "margin over the five corners wins, then fewer sites. Points wider than "
        f"{figures['sites_limit']} sites are never chosen, and are listed to show what more area would buy.",
        "",
        "| point | sites | least low margin (V) | least high margin (V) | corners missed | chosen |",
        "|---|---|---|---|---|---|",
    ]
    for name, outcome in outcomes.items():
        missed = ", ".join(f"{corner} ({word.removeprefix('miss ')})" for corner, word in outcome.missed.items())
        lines.append(f"| {outcome.point.label} | {outcome.point.sites} | {_volts(outcome.least_low)} | "
                     f"{_volts(outcome.least_high)} | {missed or 'none'} | "
                     f"{'yes' if name == figures['chosen'] else 'no'} |")
    return lines


def _ratio_rows(path, netlist):
    """The ratio deck's figures, each corner's verdict judged again from its margins, levels and stated levels"""
    figures = _deck_figures(path, f"no ratio figures of {RATIO_CELL}; run make ratio", "a ratio summary", RATIO_KEYS)
    if figures["netlist"] != netlist:
        raise ReportError(f"{path}: figures of the {figures['netlist']} netlist, expected the {netlist}")
    for key in ("settle_ns", "limit_V"):
        figures[key] = _number(path, key, figures[key])
    rows = _corner_rows(path, figures, RATIO_ROW_KEYS, "ratio")
    for name, row in rows.items():
        _ratio_row(path, name, row, figures["limit_V"], "ratio")
    return figures


def _ratio_row(path, name, row, limit, deck):
    """Verdict of one ratio corner, judged again from its margins, levels and stated levels"""
    supplies = {corner.name: corner.vdd for corner in margin.CORNERS}
    try:
        _, configured = ratio.stated_levels(supplies[name])
    except margin.MarginError as error:
        raise ReportError(str(error)) from None

    _difference(path, name, row, "high_margin_V", _level(row, "inner_high_V"), _level(row, "switching_point_V"))
    _difference(path, name, row, "low_margin_V", _level(row, "switching_point_V"), _level(row, "pulled_low_V"))

    # check the written stated levels against the configuration, then judge the row by them
    stated = ratio.Stated(row["stated_inner_high_V"], row["stated_y_low_V"], row["stated_y_high_V"])
    for key, level in (("stated_inner_high_V", configured.inner_high), ("stated_y_low_V", configured.y_low),
                       ("stated_y_high_V", configured.y_high)):
        _stated(path, f"{key} of corner {name}", row[key], level, deck)
    try:
        recomputed = ratio.judge(row["high_margin_V"], row["low_margin_V"], row["inner_high_V"], row["y_low_V"],
                                 row["y_high_V"], stated, limit)
    except margin.MarginError as error:
        raise ReportError(f"{path}: corner {name}: {error}") from None
    _agree(path, name, row["verdict"], recomputed)
    return recomputed


def _ratio_table(figures):
    lines = [
        "| corner | inner high (V) | switching point (V) | high margin (V) | pulled-low level (V) | low margin (V) | "
        "Y load (fF) | Y low (V) | Y high (V) | result |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for name, row in figures["corners"].items():
        levels = [_volts(row[key]) for key in ("inner_high_V", "switching_point_V", "high_margin_V", "pulled_low_V",
                                               "low_margin_V")]
        lines.append(f"| {name} | " + " | ".join(levels) + f" | {row['y_load_fF']:g} | {_volts(row['y_low_V'])} | "
                     f"{_volts(row['y_high_V'])} | {row['verdict']} |")
    return lines


def _ratio_section(build):
    if RATIO_CELL not in config.library_cells():
        return []
    tables = {netlist: _ratio_rows(Path(build) / "ratio" / name, netlist) for netlist, name in RATIO_NETLISTS.items()}
    settle, limit = (f"{tables['schematic'][key]:g}" for key in ("settle_ns", "limit_V"))
    lines = [
        "",
        "## Pass multiplexer ratio",
        "",
        f"`{RATIO_CELL}` passes A0 or A1 through an nfet to its inner node N, and an inverter (nfet fingers MNRA, MNRB "
        "and MNRC, pfet MPR) restores N to Y. The nfet passes a high only to about a threshold below the supply, so "
        "the pfet keeper MPK, gated by Y, lifts N to VPWR once Y has fallen. The ratio deck (`make ratio`) runs the "
        "cell at all five of the kit's corners, once on its schematic and once on the netlist from `signoff extract`. "
        "The inner high must rise past the switching point of the restoring inverter. It is taken "
        f"with the keeper held off, {settle} ns after the pass input's edge, and the worse of the A0 and A1 paths "
        "counts. The pass nfet, behind an `edpal_inv_1` that holds its input low, must also pull N below that point "
        "against the keeper held on. This pulled-low level is read from the operating point, again on the worse of "
        "the two paths. The switching point is that of the restoring inverter inside the cell, found by sweeping A0 "
        "through the pass nfet with the keeper off, and `tests/test_ratio.py` requires it within 5 mV of a DC sweep "
        f"of the restoring inverter alone at tt. Each margin must be at least {limit} V at every corner. Y low "
        f"and Y high are the cell's own output {settle} ns after an edge on A0, with Y's Liberty `max_capacitance` "
        "on it. A corner with no Liberty file takes the greatest limit written.",
        "",
        "The stated levels (those of Y in `signoff/edpal.toml`, the lowest high of N in "
        f"`cells/{RATIO_CELL}/cell.yaml`) are judged at every corner.",
        "",
        "On the schematic:",
        "",
        *_ratio_table(tables["schematic"]),
        "",
        "On the extracted netlist:",
        "",
        *_ratio_table(tables["extracted"]),
    ]
    return lines


def _sizing_points(path, absent):
    """A sizing summary, every point judged again from its corners and delays"""
    figures = _deck_figures(path, absent, "a sizing summary", SIZING_KEYS)
    points = figures["points"]
    if not isinstance(points, dict) or not points:
        raise ReportError(f"{path}: points holds no points")
    keys = SIZING_POINT_KEYS + tuple(f"{corner} {edge}_ps" for corner in TIMED for edge in ("fall", "rise"))
    for name, point in points.items():
        missing = [key for key in keys if not isinstance(point, dict) or key not in point]
        if missing:
            raise ReportError(f"{path}: point {name} has no {', '.join(missing)}")
    if figures["chosen"] not in points:
        raise ReportError(f"{path}: the chosen point {figures['chosen']} is not among the points")
    kit = figures["kit_ps"]
    wanted = [f"{corner} {edge}" for corner in TIMED for edge in ("fall", "rise")]
    if not isinstance(kit, dict) or sorted(kit) != sorted(wanted):
        raise ReportError(f"{path}: kit_ps must hold {', '.join(wanted)}")
    kit_limit = _number(path, "kit_limit", figures["kit_limit"])
    if kit_limit != speed.KIT_LIMIT:
        raise ReportError(f"{path}: kit_limit is {kit_limit:g}, but the sweep counts delays over "
                          f"{speed.KIT_LIMIT:g} times the kit's; run make sizing again")
    kit = _delays(path, "kit_ps", {key: kit[f"{key[0]} {key[1]}"] for key in _delay_keys()})
    for name, point in points.items():
        _sizing_point(path, name, point, kit, kit_limit)
    return figures


def _delay_keys():
    return [(corner, edge) for corner in TIMED for edge in ("fall", "rise")]


def _delays(where, name, delays):
    delays = {key: _number(where, f"{name} {key[0]} {key[1]}", value) for key, value in delays.items()}
    try:
        return sizing.check_delays(delays, f"{where}: {name}")
    except margin.MarginError as error:
        raise ReportError(str(error)) from None


def _sizing_point(path, name, point, kit, kit_limit):
    """Check one sizing point's least margins, holds, stated misses and delay ratios against its figures"""
    where = f"{path}: point {name}"

    # judge every corner again from its levels
    rows = _corner_rows(where, point, RATIO_ROW_KEYS, "sizing")
    verdicts = {str(corner): _ratio_row(where, str(corner), row, sizing.LIMIT, "sizing") for corner, row in rows.items()}

    # check the least margins against the corners
    least = {}
    for key, margin_key in (("least_high_V", "high_margin_V"), ("least_low_V", "low_margin_V")):
        least[key] = sizing.least([row[margin_key] for row in rows.values()], margin_key)
        written = _number(where, key, point[key])
        if abs(written - least[key]) > MICROVOLT_SLACK:
            raise ReportError(f"{where} gives {key} {written:.6f} V, but the least {margin_key} of its corners is "
                              f"{least[key]:.6f} V")

    # judge holds from the least margins and the sites
    sites = point["sites"]
    if isinstance(sites, bool) or not isinstance(sites, int):
        raise ReportError(f"{where}: sites is {sites!r}, not a count")
    holds = (margin.meets(least["least_high_V"], sizing.LIMIT) and margin.meets(least["least_low_V"], sizing.LIMIT)
             and sites <= sizing.SITES)
    if _flag(f"{where}: holds", point["holds"]) != holds:
        raise ReportError(f"{where} reads holds {_yes(point['holds'])}, but least margins of "
                          f"{least['least_high_V']:.6f} V high and {least['least_low_V']:.6f} V low in {sites} sites "
                          f"give {_yes(holds)}, against {sizing.LIMIT:g} V and {sizing.SITES} sites")

    # check the stated misses against the corners
    missed = [miss for corner, word in verdicts.items() for miss in sizing.stated_misses(corner, word)]
    written = point["stated_missed"]
    if not isinstance(written, list) or sorted(map(str, written)) != sorted(missed):
        raise ReportError(f"{where} lists stated_missed {written!r}, but its corners miss "
                          f"{', '.join(missed) or 'no stated level'}")

    # check the delay ratios, each delay and kit delay known to the 0.1 ps they are written to
    delays = _delays(where, "delay", {key: point[f"{key[0]} {key[1]}_ps"] for key in _delay_keys()})
    lows = [(delays[key] - DELAY_SLACK_PS) / (kit[key] + DELAY_SLACK_PS) for key in _delay_keys()]
    highs = [(delays[key] + DELAY_SLACK_PS) / (kit[key] - DELAY_SLACK_PS) for key in _delay_keys()]
    fewest, most = sum(value > kit_limit for value in lows), sum(value > kit_limit for value in highs)
    over = point["over_kit_limit"]
    if isinstance(over, bool) or not isinstance(over, int) or not fewest <= over <= most:
        counted = str(fewest) if fewest == most else f"{fewest} to {most}"
        raise ReportError(f"{where} reads over_kit_limit {over!r}, but its delays put {counted} of them over "
                          f"{kit_limit:g} times the kit's")
    worst = _number(where, "worst_ratio", point["worst_ratio"])
    if not max(lows) - RATIO_SLACK <= worst <= max(highs) + RATIO_SLACK:
        raise ReportError(f"{where} reads worst_ratio {worst:g}, but its delays give {max(lows):.4f} to "
                          f"{max(highs):.4f} times the kit's")


def _yes(flag):
    return "yes" if flag else "no"


def _sizing_table(figures, ranked=True):
    """Rows of the points, ranked as the sweep ranks them or in the order the file gives"""
    lines = [
        "| point | sites | A0 to Y fall, tt (ps) | rise, tt (ps) | fall, ss (ps) | rise, ss (ps) | "
        f"delays over {figures['kit_limit']} times the kit | worst against the kit | least high margin (V) | "
        "least low margin (V) | holds | stated levels missed |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    points = list(figures["points"].values())
    if ranked:
        points.sort(key=lambda point: (point["holds"] is not True, point["over_kit_limit"], point["worst_ratio"]))
    for point in points:
        delays = " | ".join(str(point[f"{corner} {edge}_ps"]) for corner in TIMED for edge in ("fall", "rise"))
        missed = ", ".join(point["stated_missed"] or []) or "none"
        lines.append(f"| {point['label']} | {point['sites']} | {delays} | {point['over_kit_limit']} | "
                     f"{point['worst_ratio']} | {round(point['least_high_V'], 3)} | {round(point['least_low_V'], 3)} | "
                     f"{'yes' if point['holds'] else 'no'} | {missed} |")
    return lines


def _sizing_section(build, summaries):
    if RATIO_CELL not in config.library_cells():
        return []
    swept = _sizing_points(Path(build) / "sizing" / "sizing.yaml", f"no sizing sweep of {RATIO_CELL}; run make sizing")
    confirmed = _sizing_points(Path(build) / "sizing" / "extracted.yaml",
                               f"no extracted sizing points of {RATIO_CELL}; run make sizing")
    chosen = swept["points"][swept["chosen"]]
    kit = swept["kit_ps"]
    after = {corner.name: (cells[RATIO_CELL].get("pins") or {}).get("A0") for corner, cells in summaries
             if RATIO_CELL in cells}
    after = {name: pins for name, pins in after.items() if pins}
    capacitance = [f"{max(pins['rise_written_fF'], pins['fall_written_fF'])} fF at {name} (before, "
                   f"{A0_BEFORE_FF[name]} fF)" for name, pins in after.items() if name in A0_BEFORE_FF]
    if len(capacitance) != len(A0_BEFORE_FF):
        raise ReportError(f"the A0 capacitance of {RATIO_CELL} is not in the summaries of {', '.join(A0_BEFORE_FF)}")
    lines = [
        "",
        "## Pass multiplexer sizing",
        "",
        f"The sizing sweep (`make sizing`) runs a fixed list of points on `{RATIO_CELL}`'s schematic. Each point sets "
        "the pass nfets, the restoring nfet fingers, MPR and the keeper MPK. It prints A0 to Y for both edges of Y at "
        "tt_025C_1v80 and ss_100C_1v60 (A1 and S low, the stated driver edge at 50 ps from 20% to 80%, 10 fF on Y, "
        "50% to 50%), and the least high and low margin of the ratio deck over the five corners. Every run is one "
        f"ngspice session with one thread. The kit's `{swept['kit']}`, extracted by `signoff extract signoff/kit.toml`, "
        f"runs the same deck: {kit['tt_025C_1v80 fall']} ps and {kit['tt_025C_1v80 rise']} ps at tt, "
        f"{kit['ss_100C_1v60 fall']} ps and {kit['ss_100C_1v60 rise']} ps at ss, for a falling and a rising Y.",
        "",
        "A point holds when both margins are at least 0.1 V at every corner and it fits the cell's sites. The "
        f"holding points are ranked by how many of the four delays exceed {swept['kit_limit']} times the kit's, then "
        "by the slowest delay as a multiple of the kit's, then by sites, and the table below is in that order. The "
        "ranking is run again on the extracted netlist of the drawn cell, three points at a time, and the first "
        "point that still holds there is chosen. For a point other than the drawn one, every device of the extracted "
        "netlist is set to that point's sizes, and fingers that the drawn cell lacks are met by widening the drawn "
        "ones, so the wiring stays that of the drawn cell. On the extracted netlist Y carries its Liberty "
        "`max_capacitance`, and on the schematic it carries the deck's 10 fF. The stated levels with Y's limit on "
        "it are judged in the ratio section.",
        "",
        f"The chosen point is {chosen['label']}, which is the drawn cell. Across the holding points the falling Y at "
        "ss changes little, because it is set by how slowly the pass nfet lifts N past the restoring nfets' "
        "threshold, while MPR trades the rising Y against the high margin at fs. Points with four restoring fingers "
        "need a tenth site, over the area goal, and are listed to show what it would buy.",
        "",
        *_sizing_table(swept),
        "",
        "On the extracted netlist, the chosen point and the two after it in the ranking:",
        "",
        *_sizing_table(confirmed, ranked=False),
        "",
        f"The gate that drives A0 or A1 sees the pass nfet's diffusion and, through it, N. A0's Liberty capacitance "
        f"is {_listed(capacitance)}. The pass nfet widened from 0.42 to 0.44 um, while the gate area on N fell "
        "from 0.47 to 0.30 um2 with the shorter and narrower MPR.",
    ]
    return lines


def _speed_section(build):
    path = Path(build) / "speed" / "speed.yaml"
    figures = _deck_figures(path, "no delays against the kit; run make speed", "a delay summary", SPEED_KEYS)
    rows = figures["rows"]
    if not isinstance(rows, list) or not rows:
        raise ReportError(f"{path}: rows holds no rows")
    for index, row in enumerate(rows, start=1):
        missing = [key for key in SPEED_ROW_KEYS if not isinstance(row, dict) or key not in row]
        if missing:
            raise ReportError(f"{path}: row {index} has no {', '.join(missing)}")
    lines = [
        "",
        "## Delay against the kit",
        "",
        "`make speed` runs every pair of `tech/kit_pairs.yaml` on the extracted netlists of both cells, the kit's "
        "from `signoff extract signoff/kit.toml`. Each input gets the stated driver edge from an ideal source, "
        f"{figures['slew_ps']} ps from 20% to 80%, with {figures['load_fF']} fF on the output, and the delay runs "
        "from 50% to 50%.",
        "",
        "| cell | arc | corner | output edge | Edpal (ps) | kit (ps) | Edpal over kit |",
        "|---|---|---|---|---|---|---|",
    ]
    for row in rows:
        lines.append(f"| `{row['cell']}` | {row['arc']} | {row['corner']} | {row['edge']} | {row['cell_ps']} | "
                     f"{row['kit_ps']} | {row['ratio']} |")
    return lines


def _through_section(summaries):
    benches = [(corner, cell, data["bench"]) for corner, cells in summaries for cell, data in cells.items() if "bench" in data]
    if not benches:
        return []
    passes = []
    for name in config.library_cells():
        cell = config.cell(name)
        if cell.through:
            passes.append(f"{_listed(cell.through)} of `{name}`")
    lines = [
        "",
        "## Through-arcs",
        "",
        f"A pass input ({_listed(passes)}) drives diffusion, so its driver also charges whatever the "
        "pass device connects to it. The tables of such an arc are taken like every other arc, from an ideal source "
        "with the stated driver's edge at the pass input, so that they agree with signoff's re-simulation and hold no "
        "back-loading. A second bench puts a real `edpal_inv_1` in front of the pass input, with the stated edge at "
        "the inverter's input, and shows what the tables leave out.",
        "",
        "The slew at the pass input grows with the load behind the pass device, because the inverter charges that "
        "load too. The driven input can also ring back across a threshold as the pass device opens, so each of its "
        "crossings is taken at the last time it passes, and a point whose input has not settled within 10% of its "
        "rail is refused. The table below gives both edges of the first pass input.",
        "",
    ]
    for corner, cell, bench in benches:
        rows = bench["pass_slews"]
        loads = sorted({row["load_fF"] for row in rows})
        slews = sorted({row["driver_slew_ps"] for row in rows})
        values = {}
        for row in rows:
            key = (row.get("edge"), row["load_fF"], row["driver_slew_ps"])
            if key[0] not in EDGES:
                raise ReportError(f"{cell} at {corner.name}: pass-input slew row without a rise or fall edge")
            if key in values:
                raise ReportError(f"{cell} at {corner.name}: two pass-input slews of the {key[0]} edge at "
                                  f"{key[2]} ps and {key[1]} fF")
            values[key] = row["pass_slew_ps"]
        lines += [f"`{cell}` at {corner.name}, slew at the pass input (ps):", "",
                  "| edge | slew at the driver's input (ps) | " + " | ".join(f"load {load} fF" for load in loads) + " |",
                  "|---|---|" + "---|" * len(loads)]
        for edge in EDGES:
            for slew in slews:
                absent = [load for load in loads if (edge, load, slew) not in values]
                if absent:
                    raise ReportError(f"{cell} at {corner.name}: no pass-input slew of the {edge} edge at {slew} ps "
                                      f"and {absent[0]} fF")
                lines.append(f"| {edge} | {slew} | " + " | ".join(str(values[(edge, load, slew)]) for load in loads)
                             + " |")
        lines.append("")
    lines += [
        "At one grid point (4 fF behind the pass device, 80 ps at the driver's input) the driven delay from the pass "
        "input's 50% point to the output's is compared with the table, read at the slew that the pass input showed.",
        "",
        "| cell | corner | arc | slew at the pass input (ps) | driven (ps) | table (ps) | difference |",
        "|---|---|---|---|---|---|---|",
    ]
    for corner, cell, bench in benches:
        for row in bench["driven_against_ideal"]:
            lines.append(f"| `{cell}` | {corner.name} | {row['arc']} | {row['pass_slew_ps']} | {row['driven_ps']} | "
                         f"{row['ideal_ps']} | {row['difference_pct']}% |")
    if any(cell == RATIO_CELL for _, cell, _ in benches):
        lines += ["", f"A falling pass input of `{RATIO_CELL}` must also sink the keeper's current until Y has risen, "
                  "which the ideal source does without effort, so the driven fall is the slower one there."]
    lines += [
        "",
        "Static timing adds the driver's arc into the pass pin's capacitance and the pass arc at the driver's output "
        "slew. It leaves out the driver's share of charging the load behind the pass device, so it reads short as the "
        "load grows. The table below gives, at each corner, the largest bench load at which that sum stays within 10% "
        "of the driven path (80 ps at the driver's input). An error here is the sum less the driven path, over the "
        "driven path, so a positive error is pessimistic. The full-swing pin capacitance makes the sum read long at "
        "the lightest loads. These are path figures of one driver and one pass stage. They no longer set the "
        "Liberty `max_capacitance` of a pass output, which comes from the chain bench (see Chain bench).",
        "",
        "| cell | corner | output | largest load with the path within 10% (fF) | worst error at that load | "
        "worst error at the next load |",
        "|---|---|---|---|---|---|",
    ]
    for corner, cell, bench in benches:
        for output, limit in bench["max_capacitance_fF"].items():
            loads = sorted({row["load_fF"] for row in bench["paths"]})
            worst = {load: max((row["error_pct"] for row in bench["paths"] if row["load_fF"] == load), key=abs)
                     for load in loads}
            following = loads[0] if limit is None else next((load for load in loads if load > limit), None)
            at_limit = f"{worst[limit]}%" if limit is not None else "no load passes"
            beyond = f"{worst[following]}% at {following} fF" if following is not None else "none beyond"
            lines.append(f"| `{cell}` | {corner.name} | {output} | {limit if limit is not None else 'none'} | "
                         f"{at_limit} | {beyond} |")
    return lines


def _full_swing_written(path, cell, pin, cap):
    for edge in EDGES:
        written, full = cap[f"{edge}_written_fF"], cap[f"{edge}_full_fF"]
        if written != full:
            raise ReportError(f"{path}: {cell} {pin} writes {written} fF on the {edge}, but its full-swing charge is "
                              f"{full} fF; run make lib")


def _rings():
    return {entry.name: entry for entry in chains.RINGS}


def _corner_names():
    return [corner.name for corner in config.corners()]


def _pass_outputs():
    """(cell, output, reader) of every output of a cell with a pass input"""
    found = []
    for name in config.library_cells():
        cell = config.cell(name)
        if cell.through:
            found += [(name, output, cell.receiver or floor.DEFAULT_READER) for output in cell.outputs]
    return found


def _femtofarads(value):
    return "none" if value is None else f"{value:.4f} fF"


def _judged(error_pct, bar):
    """Verdicts that an error written to 0.01% can stand for against a bar in percent"""
    words = set()
    for value in (error_pct - PERCENT_SLACK, error_pct + PERCENT_SLACK):
        words.add("short" if value > bar else "long" if value < -bar else "pass")
    return words


def _positive(path, where, value):
    value = _number(path, where, value)
    if value <= 0:
        raise ReportError(f"{path}: {where} is {value:g}, not positive")
    return value


def _ring_case(path, where, row, keys):
    """Ring, corner and load of a case, refused when the bench has no such ring or corner"""
    missing = [key for key in keys if not isinstance(row, dict) or key not in row]
    if missing:
        raise ReportError(f"{path}: {where} has no {', '.join(missing)}")
    if not isinstance(row["ring"], str) or row["ring"] not in _rings():
        raise ReportError(f"{path}: {where} is of ring {row['ring']!r}, which the chain bench does not run")
    if row["corner"] not in _corner_names():
        raise ReportError(f"{path}: {where} is at {row['corner']!r}, not a corner of the configuration")
    return row["ring"], row["corner"], _number(path, f"load_fF of {where}", row["load_fF"])


def _chain_case(path, index, row, loads, bar, goal):
    """One case of the chain bench, its error and verdicts checked against its period and loop delays"""
    ring, corner, load = _ring_case(path, f"case {index}", row, CHAIN_CASE_KEYS)
    label = f"{ring} at {corner}, {load:g} fF"
    where = f"{path}: {label}"
    if load not in loads:
        raise ReportError(f"{where}: the load is not one of loads_fF")
    row["load_fF"] = load

    # check the counts, loop delays, flags and loads
    cycles = row["cycles"]
    if isinstance(cycles, bool) or not isinstance(cycles, int) or not 0 <= cycles <= chains.CYCLES:
        raise ReportError(f"{where}: cycles is {cycles!r}, not a count up to {chains.CYCLES}")
    for key in ("sta_rise_ns", "sta_fall_ns", "sta_ns"):
        row[key] = _positive(path, f"{key} of {label}", row[key])
    if abs(row["sta_ns"] - row["sta_rise_ns"] - row["sta_fall_ns"]) > 3 * NANOSECOND_SLACK:
        raise ReportError(f"{where}: sta_ns is {row['sta_ns']:g} ns, but the rise and fall loops add up to "
                          f"{row['sta_rise_ns'] + row['sta_fall_ns']:.5f} ns")
    if not isinstance(row["verdict"], str) or row["verdict"] not in VERDICTS:
        raise ReportError(f"{where}: the verdict is {row['verdict']!r}, not one of {', '.join(VERDICTS)}")
    _flag(f"{where}: goal", row["goal"])
    outputs = row["outputs_fF"]
    if not isinstance(outputs, dict) or not outputs:
        raise ReportError(f"{where}: outputs_fF holds no pass outputs")
    for output, value in outputs.items():
        outputs[output] = _number(path, f"the load on {output} of {label}", value)

    # judge a stalled ring, which has no period and no error
    if row["period_ns"] is None or row["error_pct"] is None:
        if row["period_ns"] is not None or row["error_pct"] is not None:
            raise ReportError(f"{where}: period_ns is {row['period_ns']!r} and error_pct {row['error_pct']!r}, "
                              "but a case has both or neither")
        if cycles == chains.CYCLES:
            raise ReportError(f"{where}: {cycles} cycles but no period")
        if row["verdict"] != "stalled" or row["goal"]:
            raise ReportError(f"{where} reads {row['verdict']}, goal {_yes(row['goal'])}, but without a period it "
                              "is stalled and misses the goal")
        return row

    # judge the error again from the period and loop sum, each known to the 1e-5 ns it is written to
    period = row["period_ns"] = _positive(path, f"period_ns of {label}", row["period_ns"])
    error = row["error_pct"] = _number(path, f"error_pct of {label}", row["error_pct"])
    if cycles != chains.CYCLES:
        raise ReportError(f"{where}: a period over {cycles} cycles, but the bench averages {chains.CYCLES}")
    total = row["sta_ns"]
    low = ((period - NANOSECOND_SLACK) / (total + NANOSECOND_SLACK) - 1) * 100 - PERCENT_SLACK
    high = ((period + NANOSECOND_SLACK) / (total - NANOSECOND_SLACK) - 1) * 100 + PERCENT_SLACK
    if not low <= error <= high:
        raise ReportError(f"{where}: error_pct is {error:g}, but the period over the loop sum gives "
                          f"{(period / total - 1) * 100:.2f}%")
    verdicts = _judged(error, bar)
    if row["verdict"] not in verdicts:
        raise ReportError(f"{where} reads {row['verdict']}, but an error of {error:+.2f}% against the {bar:g}% bar "
                          f"is {' or '.join(sorted(verdicts))}")
    if row["goal"] not in {word == "pass" for word in _judged(error, goal)}:
        raise ReportError(f"{where} reads goal {_yes(row['goal'])}, but its error is {error:+.2f}% against the "
                          f"{goal:g}% goal")
    return row


def _chain_figures(build):
    """The chain bench's summary, every case judged again and the limits checked against the cases"""
    path = Path(build) / "chains" / "chains.yaml"
    figures = _deck_figures(path, "no chain bench figures; run make chains-sta", "a chain bench summary", CHAIN_KEYS)

    # check the bar, goal, loads and listed rings against the bench
    bar = _number(path, "limit_pct", figures["limit_pct"])
    goal = _number(path, "goal_pct", figures["goal_pct"])
    if abs(bar - chains.MAX_ERROR * 100) > 1e-9 or abs(goal - chains.GOAL_ERROR * 100) > 1e-9:
        raise ReportError(f"{path}: limit_pct {bar:g} and goal_pct {goal:g}, but the bench judges against "
                          f"{chains.MAX_ERROR * 100:g}% and {chains.GOAL_ERROR * 100:g}%; run make chains-sta again")
    loads = figures["loads_fF"]
    if not isinstance(loads, list) or not loads:
        raise ReportError(f"{path}: loads_fF holds no loads")
    loads = figures["loads_fF"] = [_number(path, "a load of loads_fF", value) for value in loads]
    if len(set(loads)) != len(loads):
        raise ReportError(f"{path}: loads_fF repeats a load")
    listed = sorted(name for name, entry in _rings().items() if entry.listed)
    if not isinstance(figures["listed_rings"], list) or sorted(map(str, figures["listed_rings"])) != listed:
        raise ReportError(f"{path}: listed_rings is {figures['listed_rings']!r}, but the bench lists "
                          f"{', '.join(listed) or 'no ring'}; run make chains-sta again")
    figures["seconds"] = _number(path, "seconds", figures["seconds"])

    # judge every case, each ring, corner and load once
    cases = figures["cases"]
    if not isinstance(cases, list) or not cases:
        raise ReportError(f"{path}: cases holds no cases")
    seen = {}
    for index, row in enumerate(cases, start=1):
        _chain_case(path, index, row, loads, bar, goal)
        key = (row["ring"], row["corner"], row["load_fF"])
        if key in seen:
            raise ReportError(f"{path}: {key[0]} at {key[1]}, {key[2]:g} fF is both case {seen[key]} and case {index}")
        seen[key] = index
    for corner in dict.fromkeys(row["corner"] for row in cases):
        absent = [f"{ring} at {load:g} fF" for ring in _rings() for load in loads if (ring, corner, load) not in seen]
        if absent:
            raise ReportError(f"{path}: no case of {_listed(absent)} at {corner}; run make chains-sta again")
    figures["limits"] = _chain_limits(path, figures)
    return figures


def _failing(figures):
    """Cases of rings that are not listed which read short or stall, by corner and the pass outputs they load"""
    failing = {}
    for row in figures["cases"]:
        if row["ring"] in figures["listed_rings"]:
            continue
        for output in row["outputs_fF"]:
            cases = failing.setdefault((row["corner"], output), [])
            if row["verdict"] in ("short", "stalled"):
                cases.append(row)
    return failing


def _chain_limits(path, figures):
    """The summary's limits in fF by corner and output, each with the case that cut it, checked against the cases"""
    rows = figures["limits"]
    if not isinstance(rows, list):
        raise ReportError(f"{path}: limits is not a list of limits")
    written = {}
    for index, row in enumerate(rows, start=1):
        missing = [key for key in CHAIN_LIMIT_KEYS if not isinstance(row, dict) or key not in row]
        if missing:
            raise ReportError(f"{path}: limit {index} has no {', '.join(missing)}")
        key = (row["corner"], row["output"])
        if key in written:
            raise ReportError(f"{path}: two limits of {key[1]} at {key[0]}")

        # chains.summary() writes limit_fF in pF, as derive_limits works in pF, so convert it here
        value = row["limit_fF"]
        value = None if value is None else _positive(path, f"limit_fF of {key[1]} at {key[0]}", value) * 1e3
        if row["cut_by"] is not None and not isinstance(row["cut_by"], str):
            raise ReportError(f"{path}: cut_by of {key[1]} at {key[0]} is {row['cut_by']!r}, not a case")
        written[key] = (value, row["cut_by"])

    # check that every loaded output has a limit, cut exactly where a case fails
    failing = _failing(figures)
    if sorted(written) != sorted(failing):
        absent = [f"{output} at {corner}" for corner, output in sorted(set(failing) - set(written))]
        unknown = [f"{output} at {corner}" for corner, output in sorted(set(written) - set(failing))]
        raise ReportError(f"{path}: " + "; ".join(
            [f"no limit of {_listed(absent)}"] * bool(absent) + [f"a limit of {_listed(unknown)}, which no case loads"]
            * bool(unknown)))
    for key, (value, cut_by) in written.items():
        starts = [f"{row['ring']} {row['load_fF']:g} fF " for row in failing[key]]
        if cut_by is None and starts:
            raise ReportError(f"{path}: nothing cuts the limit of {key[1]} at {key[0]}, but "
                              f"{_listed(start.strip() for start in starts)} fails")
        if cut_by is not None and not (starts and cut_by.startswith(tuple(starts))):
            raise ReportError(f"{path}: the limit of {key[1]} at {key[0]} is cut by {cut_by!r}, but that case "
                              "does not read short or stall")
        if value is None and cut_by is None:
            raise ReportError(f"{path}: {key[1]} at {key[0]} has no limit, yet nothing cuts it")
    return written


def _load_limits(build, summaries, limits):
    """Every pass output's load_limit at every corner, its chain limit and floor checked"""
    chains_path = Path(build) / "chains" / "chains.yaml"
    rows = {}
    for corner, cells in summaries:
        path = _summary_path(build, corner)
        for name, output, reader in _pass_outputs():
            where = f"{path}: {name} {output} at {corner.name}"
            found = cells[name].get("load_limit")
            entry = found.get(output) if isinstance(found, dict) else None
            missing = [key for key in LOAD_LIMIT_KEYS if not isinstance(entry, dict) or key not in entry]
            if missing:
                raise ReportError(f"{where} has no load_limit {', '.join(missing)}; run make lib")
            figures = {key: None if entry[key] is None and key in ("chain_fF", "swing_fF")
                       else _positive(path, f"{key} of {name} {output} at {corner.name}", entry[key])
                       for key in LOAD_LIMIT_KEYS}

            # check the chain limit against the bench
            key = (corner.name, f"{name}/{output}")
            if key not in limits:
                raise ReportError(f"{chains_path}: no limit of {key[1]} at {key[0]}; run make chains-sta")
            derived, cut_by = limits[key]
            chain = figures["chain_fF"]
            if (chain is None) != (derived is None) or (chain is not None and abs(chain - derived) > FEMTOFARAD_SLACK):
                raise ReportError(f"{where}: chain_fF is {_femtofarads(chain)}, but the chain bench derives "
                                  f"{_femtofarads(derived)}; run make chains-sta WRITE=1, then make lib")

            # check the floor against the reader's pin
            pins = cells[reader].get("pins") or {}
            if len(pins) != 1:
                raise ReportError(f"{path}: the reader {reader} at {corner.name} has inputs "
                                  f"{', '.join(pins) or 'none'}, expected one")
            pin, cap = next(iter(pins.items()))
            wire = floor.FLOOR_WIRE_PF * 1e3
            expected = max(cap["rise_written_fF"], cap["fall_written_fF"]) + wire
            if abs(figures["floor_fF"] - expected) > FEMTOFARAD_SLACK:
                raise ReportError(f"{where}: floor_fF is {figures['floor_fF']:g} fF, but {reader} {pin} and "
                                  f"{wire:g} fF of wire give {expected:.4f} fF")

            # check that the written limit is within the larger of chain and floor, and the stated-level limit
            ceilings = [max(chain or 0.0, figures["floor_fF"])]
            if figures["swing_fF"] is not None:
                ceilings.append(figures["swing_fF"])
            if figures["written_fF"] > min(ceilings) + FEMTOFARAD_SLACK:
                raise ReportError(f"{where}: written_fF is {figures['written_fF']:g} fF, above "
                                  f"{min(ceilings):.4f} fF from its chain limit, floor and stated-level limit")
            rows[key] = dict(figures, cut_by=cut_by, reader=f"{reader} {pin}")
    unknown = sorted(set(limits) - set(rows))
    if unknown:
        raise ReportError(f"{chains_path}: a limit of {unknown[0][1]} at {unknown[0][0]}, which is no pass output "
                          "of the library")
    return rows


def _ring_stages(entry):
    """A ring's stages in words, its own note where it has one"""
    if entry.note:
        return entry.note
    groups = []
    for stage in entry.stages[1:]:
        if groups and groups[-1][0] == stage:
            groups[-1][1] += 1
        else:
            groups.append([stage, 1])
    return f"the enabling `{chains.ENABLE.cell}`, then " + _listed(f"{count} `{stage.cell}`" for stage, count in groups)


def _rings_in_library():
    library = set(config.library_cells())
    return all(stage.cell in library for entry in chains.RINGS for stage in entry.stages)


def _chain_section(build):
    if not _rings_in_library():
        return []
    figures = _chain_figures(build)
    summaries = _summaries(build)
    _check_sections(summaries, build)
    limits = _load_limits(build, summaries, figures["limits"])
    loads = _listed(f"{load:g}" for load in figures["loads_fF"])
    bar, goal = figures["limit_pct"], figures["goal_pct"]
    outputs = _listed(f"{output} of `{name}`" for name, output, _ in _pass_outputs())

    # name each reader once, with the outputs it reads
    readers = {}
    for (_, output), row in limits.items():
        name, pin = output.split("/")
        readers.setdefault(row["reader"], {})[f"{pin} of `{name}`"] = None
    reads = []
    for reader, names in readers.items():
        cell, pin = reader.split(" ")
        reads.append(f"`{cell}` {pin} reads {_listed(names)}.")
    lines = [
        "",
        "## Chain bench",
        "",
        "The chain bench (`make chains-sta`) checks the Liberty files on rings of extracted cells. Each ring is "
        f"closed through an enabling `{chains.ENABLE.cell}` whose S is EN and whose A0 is on VGND, so the ring "
        f"oscillates once EN rises. Every net of a ring carries the same lumped capacitance, in turn {loads} fF. "
        f"ngspice gives the period as the mean of {chains.CYCLES} cycles after {chains.START_UP_CYCLES} start-up "
        f"cycles. OpenSTA times {chains.COPIES} unrolled copies of each ring, with every net loaded as in the ring. "
        "The loop delay is the arrival at the first stage's input of copy 3 less that of copy 2, once for a rising and "
        "once for a falling start. The error is the period over the sum of the two loop delays, less one, so it is "
        "positive where OpenSTA reads short.",
        "",
        f"A case passes within {bar:g}% either way. Beyond that it reads short (OpenSTA optimistic) or long "
        f"(pessimistic), and a ring that shows fewer than {chains.CYCLES} cycles after start-up has stalled. The goal "
        f"is {goal:g}%.",
        "",
        "OpenSTA still merges the output slew of an arc from a pin held by case analysis. With B tied high this makes "
        "the gdif1_1_a ring read long by more than 10% at every load (step tied_arcs under Modelling steps), so the "
        "bench disables the arcs from every tied pin with `set_disable_timing`.",
        "",
        "A listed ring shows a use of the cells. Its errors are reported, but it never sets a limit.",
        "",
        "| ring | stages | made of | listed |",
        "|---|---|---|---|",
    ]
    for entry in chains.RINGS:
        lines.append(f"| {entry.name} | {len(entry.stages)} | {_ring_stages(entry)} | {_yes(entry.listed)} |")
    for corner in _corner_names():
        rows = [row for row in figures["cases"] if row["corner"] == corner]
        if not rows:
            continue
        lines += [
            "",
            f"At {corner}:",
            "",
            "| ring | load (fF) | cycles | period (ns) | OpenSTA rise + fall (ns) | error | verdict | "
            f"within the {goal:g}% goal |",
            "|---|---|---|---|---|---|---|---|",
        ]
        for row in rows:
            period = "none" if row["period_ns"] is None else f"{row['period_ns']:.4f}"
            error = "none" if row["error_pct"] is None else f"{row['error_pct']:+.2f}%"
            lines.append(f"| {row['ring']} | {row['load_fF']:g} | {row['cycles']} | {period} | "
                         f"{row['sta_rise_ns']:.4f} + {row['sta_fall_ns']:.4f} = {row['sta_ns']:.4f} | {error} | "
                         f"{row['verdict']} | {_yes(row['goal'])} |")
    lines += [
        "",
        f"The load on a pass output ({outputs}) is its net's capacitance plus the pin capacitance of the stage that "
        "reads it. Its chain limit is the largest such load, counted up from the lightest, below the first at which "
        "a ring that is not listed reads short or stalls. The case that cut it is named by its ring, its load on "
        "every net and its error. The limits are committed in `tech/load_limits.yaml` by `make chains-sta WRITE=1`. "
        "`make lib` writes the Liberty `max_capacitance` as the chain limit, raised to the floor, then cut by the "
        "stated-level limit (see Stated swing) and by the largest table load. The floor is the reader's pin "
        f"capacitance plus {floor.FLOOR_WIRE_PF * 1e3:g} fF of wire. {' '.join(reads)} Where the lightest load "
        "already cuts, there is no chain limit and the floor is written.",
        "",
        "| output | corner | chain limit (fF) | cut by | floor (fF) | stated-level limit (fF) | "
        "written max_capacitance (fF) |",
        "|---|---|---|---|---|---|---|",
    ]
    corners = _corner_names()
    order = [f"{name}/{output}" for name, output, _ in _pass_outputs()]
    for (corner, output), row in sorted(limits.items(), key=lambda item: (order.index(item[0][1]),
                                                                         corners.index(item[0][0]))):
        name, pin = output.split("/")
        chain = "none" if row["chain_fF"] is None else f"{row['chain_fF']:.4f}"
        swing = "none" if row["swing_fF"] is None else f"{row['swing_fF']:.4f}"
        lines.append(f"| `{name}` {pin} | {corner} | {chain} | {row['cut_by'] or 'nothing'} | {row['floor_fF']:.4f} | "
                     f"{swing} | {row['written_fF']:.4f} |")
    lines += ["", f"The chain bench ran for {figures['seconds']:g} s."]
    return lines


STEP_FINDINGS = (
    "The full-swing charge is written for every pin, because it gives smaller errors than the charge to the 50% point "
    "on the inv_1, gdif1_1 and tgmux2_1 rings at both corners. The straight ramp moves the error of every ring towards "
    "short, where OpenSTA is optimistic, and gives larger errors than the `edpal_inv_1` edge on every ring but "
    "npmux2_1, so the edge stays. This settles the choice of the stated edge (see The stated driver). Pass inputs at "
    "1.33 times their charge trade a pessimistic tgmux2_1 ring at light load for a higher limit, and are not written. "
    "With the arcs from tied pins left to OpenSTA's case analysis, the gdif1_1_a ring reads long by more than 10% at "
    "every load."
)
# rings of each claim of STEP_FINDINGS, by name prefix
THRESHOLD_RINGS = ("inv_1", "gdif1_1", "tgmux2_1")
RAMP_EXCEPTION = "npmux2_1"
PASS_RING = "tgmux2_1"
TIED_RING = "gdif1_1_a"
RANGE_PROBE = (
    "A capacitance range on the pass inputs was tried as well. A scratch run of `signoff run --only liberty,arcs` with "
    "`rise_capacitance_range` and `fall_capacitance_range` on A0 and A1 of `edpal_tgmux2_1`, the upper end at 1.3 and "
    "at 3 times the capacitance, passed both checks with items identical to the run without ranges, because "
    "signoff's arcs check compares only `capacitance`, `rise_capacitance` and `fall_capacitance`. OpenSTA 3.1.0 on "
    "this machine takes the upper end of a range in max analysis and the lower end in min analysis. A range end "
    "would therefore be a figure that signoff never checks, and none is written."
)
RECEIVER_PROBE = (
    "`tests/test_receiver_capacitance.py` shows that this machine's OpenSTA leaves the driver's delay unchanged when "
    "`receiver_capacitance` tables are added, under every delay calculator."
)


def _step_cases(path, step, cases):
    """Errors of one modelling step by ring, corner and load, each case once"""
    if not isinstance(cases, list) or not cases:
        raise ReportError(f"{path}: step {step} holds no cases")
    errors = {}
    for index, row in enumerate(cases, start=1):
        where = f"case {index} of step {step}"
        key = _ring_case(path, where, row, STEP_CASE_KEYS)
        if key in errors:
            raise ReportError(f"{path}: step {step} gives {key[0]} at {key[1]}, {key[2]:g} fF twice")
        errors[key] = None if row["error_pct"] is None else _number(path, f"error_pct of {where}", row["error_pct"])
    return errors


def _steps_figures(build):
    """Each modelling step's description and errors, every step timing the same cases"""
    path = Path(build) / "chains" / "steps.yaml"
    figures = _deck_figures(path, "no modelling steps; run make chains-steps", "a modelling step summary", STEPS_KEYS)
    figures["seconds"] = _number(path, "seconds", figures["seconds"])
    entries = figures["steps"]
    if not isinstance(entries, list) or not entries:
        raise ReportError(f"{path}: steps holds no steps")
    steps = {}
    for index, entry in enumerate(entries, start=1):
        missing = [key for key in STEP_KEYS if not isinstance(entry, dict) or key not in entry]
        if missing:
            raise ReportError(f"{path}: step {index} has no {', '.join(missing)}")
        name = entry["step"]
        if not isinstance(name, str) or not name.strip() or "|" in name:
            raise ReportError(f"{path}: step {index} is named {name!r}, not a word")
        if name in steps:
            raise ReportError(f"{path}: step {name} is given twice")
        if not isinstance(entry["description"], str) or not entry["description"].strip():
            raise ReportError(f"{path}: step {name} has no description")
        steps[name] = (entry["description"], _step_cases(path, name, entry["cases"]))
    absent = [name for name in NAMED_STEPS if name not in steps]
    if absent:
        raise ReportError(f"{path}: no step {', '.join(absent)}; run make chains-steps again")

    # check that every step times the cases of the written one
    written = steps[WRITTEN_STEP][1]
    for name, (_, errors) in steps.items():
        for key in set(written) ^ set(errors):
            owner, other = (WRITTEN_STEP, name) if key in written else (name, WRITTEN_STEP)
            raise ReportError(f"{path}: step {owner} gives {key[0]} at {key[1]}, {key[2]:g} fF, but step {other} "
                              "does not")
    return figures, steps


def _findings_hold(path, steps):
    """Refuse step figures that contradict STEP_FINDINGS"""
    written = steps[WRITTEN_STEP][1]

    def pairs(step, rings):
        for key, error in steps[step][1].items():
            if key[0].startswith(rings) and error is not None and written[key] is not None:
                where = (f"{path}: {key[0]} at {key[1]}, {key[2]:g} fF reads {written[key]:+.2f}% in step "
                         f"{WRITTEN_STEP} and {error:+.2f}% in step {step}")
                yield where, key, written[key], error

    # check the claims on the threshold charge, the ramp and the pass inputs in turn
    for where, _, full, threshold in pairs("threshold", THRESHOLD_RINGS):
        if abs(full) >= abs(threshold):
            raise ReportError(f"{where}, but the text states that the full-swing charge gives the smaller error")
    for where, key, full, ramp in pairs("ramp", ""):
        if ramp <= full:
            raise ReportError(f"{where}, but the text states that the ramp moves every error towards short")
        if not key[0].startswith(RAMP_EXCEPTION) and abs(ramp) <= abs(full):
            raise ReportError(f"{where}, but the text states that the ramp gives the larger error on every ring but "
                              f"{RAMP_EXCEPTION}")
    lightest = min(load for _, _, load in written)
    bar = chains.MAX_ERROR * 100
    for where, key, _, scaled in pairs("pass_133", PASS_RING):
        if key[2] == lightest and scaled >= -bar:
            raise ReportError(f"{where}, but the text states that pass inputs at 1.33 times their charge make the "
                              f"{PASS_RING} ring read long at light load")
    for where, key, _, tied in pairs("tied_arcs", TIED_RING):
        if key[0] == TIED_RING and tied >= -bar:
            raise ReportError(f"{where}, but the text states that the {TIED_RING} ring reads long by more than "
                              f"{bar:g}% with the tied arcs left to case analysis")


def _steps_section(build):
    if not _rings_in_library():
        return []
    figures, steps = _steps_figures(build)
    _findings_hold(Path(build) / "chains" / "steps.yaml", steps)
    lines = [
        "",
        "## Modelling steps",
        "",
        "`make chains-steps` times the chain bench's rings again in OpenSTA under each modelling step, against the "
        "ngspice periods of `make chains-sta`. A step changes one thing in the Liberty files. The ramp step takes "
        "them from a second characterisation with a straight ramp as the input edge (`build/ramp/lib`). The error "
        "is that of the chain bench, in percent.",
        "",
        "| step | description |",
        "|---|---|",
        *[f"| {name} | {description} |" for name, (description, _) in steps.items()],
        "",
        "| ring | corner | load (fF) | " + " | ".join(steps) + " |",
        "|---|---|---|" + "---|" * len(steps),
    ]
    for ring, corner, load in steps[WRITTEN_STEP][1]:
        errors = [cases[(ring, corner, load)] for _, cases in steps.values()]
        shown = ["stalled" if error is None else f"{error:+.2f}" for error in errors]
        lines.append(f"| {ring} | {corner} | {load:g} | " + " | ".join(shown) + " |")
    lines += [
        "",
        STEP_FINDINGS,
        "",
        RANGE_PROBE,
        "",
        RECEIVER_PROBE,
        "",
        f"The modelling steps ran for {figures['seconds']:g} s, not counting the characterisation with the straight "
        "ramp.",
    ]
    return lines


def render(build):
    driver = yaml.safe_load(waveform.DRIVER.read_text())
    lines = [
        "# Characterisation",
        "",
        "<!-- written by make views (edpal.views.report) from build/lib/*.char.yaml of the make lib run and "
        "build/chains/*.yaml of make chains-sta and make chains-steps; do not edit -->",
        "",
        "Every cell is characterised on the netlist that `signoff extract` writes, with the kit's models from "
        "`libs.tech/combined`, in one ngspice session per cell and corner. Delays run from the input's 50% point "
        "to the output's, slews from 20% to 80%, on a grid of 7 input slews by 7 loads. Where several side states "
        "sensitise an arc, its tables hold the slowest of them. An input that the output follows in some side states "
        "and inverts in others (S of `edpal_tgmux2_1`) gets one timing group for each sense, with a `when` condition "
        "on the side inputs, because a hold check must not take the slower sense's delay.",
        "",
        "## The stated driver",
        "",
        f"Every input edge has the shape of an `edpal_inv_1` output inside a chain of {driver['stages']} at "
        f"{driver['corner']}, probed at stage {driver['probe']} (`tech/driver_waveform.yaml`, written by `make driver`). "
        f"There the 20% to 80% time is {driver['rise_20_80_ps']} ps rising and {driver['fall_20_80_ps']} ps falling. "
        "The committed shape is the mean of both edges, with time in units of the 20% to 80% interval, and it is "
        "stretched to each table slew. The same points are the Liberty `normalized_driver_waveform` and signoff's "
        "`[models] waveform`.",
        "",
        "## Pin capacitance",
        "",
        "A pin's capacitance is the charge into it over its full swing divided by the swing, for every pin and both "
        "edges. That is the charge that signoff's `arcs` check measures, and the check compares the written value "
        "with it within a factor of 1.35, so the value needs no clamp. The charge up to the 50% point over half the "
        "swing is listed beside it. It was the written value before, and it leaves OpenSTA reading the chain bench's "
        "rings short (see Modelling steps, step threshold). Both charges are taken with the fastest table edge "
        "(10 ps) and the lightest load, as signoff takes its own. `capacitance` is the larger of the rising and "
        "falling values.",
        "",
        "| cell | pin | corner | rise, to 50% (fF) | rise, full swing (fF) | rise written (fF) | "
        "fall, to 50% (fF) | fall, full swing (fF) | fall written (fF) |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    summaries = _summaries(build)
    _check_sections(summaries, build)
    for corner, cells in summaries:
        for cell, data in cells.items():
            for pin, cap in (data.get("pins") or {}).items():
                _full_swing_written(_summary_path(build, corner), cell, pin, cap)
                lines.append(
                    f"| `{cell}` | {pin} | {corner.name} | {cap['rise_threshold_fF']} | {cap['rise_full_fF']} | "
                    f"{cap['rise_written_fF']} | {cap['fall_threshold_fF']} | {cap['fall_full_fF']} | {cap['fall_written_fF']} |")
    lines += _through_section(summaries)
    lines += _chain_section(build)
    lines += _steps_section(build)
    lines += _swing_section(summaries, build)
    lines += _ratio_section(build)
    lines += _sizing_section(build, summaries)
    lines += _speed_section(build)
    lines += [
        "",
        "## Run time",
        "",
        "| cell | " + " | ".join(corner.name for corner, _ in summaries) + " |",
        "|---|" + "---|" * len(summaries),
    ]
    names = sorted({cell for _, cells in summaries for cell in cells})
    for name in names:
        times = [f"{cells[name]['seconds']} s" if name in cells else "" for _, cells in summaries]
        lines.append(f"| `{name}` | " + " | ".join(times) + " |")
    lines += ["", "Each time is one ngspice session, with the model load included.", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="write the characterisation report")
    parser.add_argument("--build", default=str(ROOT / "build"))
    parser.add_argument("--out", default=str(OUT))
    args = parser.parse_args(argv)
    try:
        text = render(args.build)
    except KeyError as error:
        print(f"report: a summary, margins or ratio row has no {error.args[0]}; "
              "run make lib, make margin and make ratio again",
              file=sys.stderr)
        return 1
    except (ReportError, config.ConfigError) as error:
        print(f"report: {error}", file=sys.stderr)
        return 1
    Path(args.out).write_text(text)
    print(f"report: wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
