"""Characterisation report"""

import argparse
import sys
from pathlib import Path

import yaml

from edpal.cell import ROOT
from edpal.char import config, waveform

OUT = ROOT / "doc" / "characterisation.md"
BENCH_KEYS = ("pass_slews", "driven_against_ideal", "paths", "max_capacitance_fF")
MARGIN_KEYS = ("settle_ns", "limit_V", "stated_highest_low_V", "corners")


class ReportError(Exception):
    pass


def _read_yaml(path):
    try:
        return yaml.safe_load(path.read_text())
    except yaml.YAMLError as error:
        reason = str(error).splitlines()[0]
        raise ReportError(f"{path}: unreadable YAML ({reason})") from None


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

            # check the stated swing of each output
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
    lines = [
        "",
        "## Stated swing",
        "",
        "`edpal_gdif1_1` passes B to Y through its pfet when A is low, so a low B gives Y a weak low near the "
        "pfet's body-affected threshold, which keeps creeping down. The cell states its swing once, in "
        "`signoff/edpal.toml` (`levels` and `step_ns`), and the Liberty files carry it as an `output_voltage` group. "
        "The highest low must be reached within the settle time after the input edge ends. The falling B arc "
        "stops above 20% of the supply, so its table slew is that of the straight ramp through the edge's 80% and "
        "50% points (twice their interval). The level reached at the settle time rises with the load, and the "
        "Liberty `max_capacitance` of Y is cut to the largest table load that still reaches the stated level.",
        "",
        "| cell | output | corner | stated highest low (V) | settle time (ns) | " + "level at the settle time by load | load limit (fF) |",
        "|---|---|---|---|---|---|---|",
    ]
    for corner, cell, swing in swings:
        for output, data in swing.items():
            levels = ", ".join(f"{load} fF: {level} V" for load, level in data["level_at_settle_V"].items())
            limit = data["load_limit_fF"] if data["load_limit_fF"] is not None else "none"
            lines.append(f"| `{cell}` | {output} | {corner.name} | {data['highest_low_V']} | {data['settle_ns']} | "
                         f"{levels} | {limit} |")
    path = Path(build) / "margin" / "margins.yaml"
    if not path.is_file():
        raise ReportError(f"{path}: no receiver margins; run make margin")
    margins = _read_yaml(path)
    if not isinstance(margins, dict):
        raise ReportError(f"{path}: not a margin summary")
    missing = [key for key in MARGIN_KEYS if key not in margins]
    if missing:
        raise ReportError(f"{path}: no {', '.join(missing)}")
    lines += [
        "",
        "## Receiver margin",
        "",
        "`edpal_rinv_1` receives the weak low. Its switching point sits above the stated highest low, and its "
        "keeper pulls the input to VGND once Y has risen, which ends the static current. The margin deck "
        "(`make margin`) runs the two schematics at all five of the kit's corners. The weak low is taken "
        f"{margins['settle_ns']} ns after B falls, with the keeper's gate held at VGND so that the keeper cannot "
        "pull the level down and hide it. The rising level is taken with the keeper held on, B driven by an "
        "`edpal_inv_1`, as the input must climb past the switching point against it. Each margin must be at least "
        f"{margins['limit_V']} V, and the measured weak low must reach the stated {margins['stated_highest_low_V']} V.",
        "",
        "| corner | weak low (V) | switching point (V) | low margin (V) | rising level (V) | high margin (V) | result |",
        "|---|---|---|---|---|---|---|",
    ]
    for name, row in margins["corners"].items():
        lines.append(f"| {name} | {row['weak_low_V']} | {row['switching_point_V']} | {row['low_margin_V']} | "
                     f"{row['rising_level_V']} | {row['high_margin_V']} | {row['verdict']} |")
    lines += ["", "The kit's sf section has the faster nfet and the slower pfet, which lowers the receiver's switching "
              "point and raises the weak low at once, and fs the reverse."]
    return lines


def _through_section(summaries):
    benches = [(corner, cell, data["bench"]) for corner, cells in summaries for cell, data in cells.items() if "bench" in data]
    if not benches:
        return []
    lines = [
        "",
        "## Through-arcs",
        "",
        "A pass input (A0 and A1 of `edpal_tgmux2_1`) drives diffusion, so its driver also charges whatever the "
        "pass device connects to it. The tables of such an arc are taken like every other arc, from an ideal source "
        "with the stated driver's edge at the pass input, so that they agree with signoff's re-simulation and hold no "
        "back-loading. A second bench puts a real `edpal_inv_1` in front of the pass input, with the stated edge at "
        "the inverter's input, and shows what the tables leave out.",
        "",
        "The slew at the pass input grows with the load behind the pass device, because the inverter charges that "
        "load too. The driven input can also ring back across a threshold as the pass device opens, so each of its "
        "crossings is taken at the last time it passes, and a point whose input has not settled within 10% of its "
        "rail is refused. The table below is the first pass input's rising edge.",
        "",
    ]
    for corner, cell, bench in benches:
        loads = sorted({row["load_fF"] for row in bench["pass_slews"]})
        slews = sorted({row["driver_slew_ps"] for row in bench["pass_slews"]})
        values = {(row["load_fF"], row["driver_slew_ps"]): row["pass_slew_ps"] for row in bench["pass_slews"]}
        lines += [f"`{cell}` at {corner.name}, slew at the pass input (ps):", "",
                  "| slew at the driver's input (ps) | " + " | ".join(f"load {load} fF" for load in loads) + " |",
                  "|---|" + "---|" * len(loads)]
        for slew in slews:
            absent = [load for load in loads if (load, slew) not in values]
            if absent:
                raise ReportError(f"{cell} at {corner.name}: no pass-input slew at {slew} ps and {absent[0]} fF")
            lines.append(f"| {slew} | " + " | ".join(str(values[(load, slew)]) for load in loads) + " |")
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
    lines += [
        "",
        "Static timing adds the driver's arc into the pass pin's capacitance and the pass arc at the driver's output "
        "slew. It leaves out the driver's share of charging the load behind the pass device, so it reads short as the "
        "load grows. The Liberty `max_capacitance` of a pass output is the largest bench load at which that sum stays "
        "within 10% of the driven path (80 ps at the driver's input), at each corner. Where no load passes, the "
        "smallest table load is written. A reduced swing can cut the limit further (see Stated swing).",
        "",
        "| cell | corner | output | bench limit (fF) | worst error at that load | worst error at the next load |",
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


def render(build):
    driver = yaml.safe_load(waveform.DRIVER.read_text())
    lines = [
        "# Characterisation",
        "",
        "<!-- written by make views (edpal.views.report) from build/lib/*.char.yaml of the make lib run; do not edit -->",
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
        "A pin's capacitance is the charge into it up to its 50% point over half the swing, because that is the "
        "charge its driver has delivered when the delay is taken. It is never written below the full-swing charge "
        "over the swing divided by 1.33, which keeps 1.5% inside the factor of 1.35 within which signoff compares "
        "it. Both charges are taken with the fastest table edge (10 ps) and the lightest load, as signoff takes its "
        "own. The written value is the larger of the two, and `capacitance` is the larger of the rising and falling "
        "values.",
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
                lines.append(
                    f"| `{cell}` | {pin} | {corner.name} | {cap['rise_threshold_fF']} | {cap['rise_full_fF']} | "
                    f"{cap['rise_written_fF']} | {cap['fall_threshold_fF']} | {cap['fall_full_fF']} | {cap['fall_written_fF']} |")
    lines += _through_section(summaries)
    lines += _swing_section(summaries, build)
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
        print(f"report: a summary or margins row has no {error.args[0]}; run make lib and make margin again",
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
