"""Pin-capacitance and driver-edge steps on the chain bench"""

import argparse
import os
import re
import sys
import time
from pathlib import Path

import yaml

from edpal import config
from edpal.cell import ROOT
from edpal.char import chains

# the clamp of the previous definition, 1.5% inside signoff's factor of 1.35
THRESHOLD_CLAMP = 1.33
PASS_FACTOR = 1.33

STEPS = (
    ("full", "full-swing charge on every pin (written)"),
    ("threshold", "charge to the 50% point, never below the full-swing charge over 1.33 (the previous definition)"),
    ("pass_133", "full-swing charge, pass inputs at 1.33 times it, as a range with that upper end gives in max analysis"),
    ("keeper_133", "full-swing charge, A of edpal_rinv_1 at 1.33 times it, because its keeper loads the driver"),
    ("ramp", "full-swing charge, tables characterised with a straight ramp in place of the edpal_inv_1 edge"),
    ("tied_arcs", "full-swing charge, with the arcs from tied pins left to OpenSTA's case analysis"),
)
KEEPER_PINS = {("edpal_rinv_1", "A")}


class StepError(Exception):
    pass


def pin_value(figures, edge, step, through, keeper=False):
    """Capacitance (fF) of one edge of a pin under a step, from the characteriser's figures"""
    try:
        half, full = float(figures[f"{edge}_threshold_fF"]), float(figures[f"{edge}_full_fF"])
    except (KeyError, TypeError, ValueError):
        raise StepError(f"no {edge} charges in {figures!r}") from None
    if step == "threshold":
        return max(half, full / THRESHOLD_CLAMP)
    if (step == "pass_133" and through) or (step == "keeper_133" and keeper):
        return full * PASS_FACTOR
    return full


def rewrite(text, cells, step, through):
    """Liberty text with every input's capacitances set by a step; through maps cell to its pass inputs"""
    parts = re.split(r"(?=\n  cell \()", text)
    done = set()
    for index, part in enumerate(parts):
        match = re.match(r"\n  cell \((\w+)\)", part)
        if not match or match.group(1) not in cells:
            continue
        cell = match.group(1)
        for pin, figures in cells[cell]["pins"].items():
            passing, keeper = pin in through.get(cell, ()), (cell, pin) in KEEPER_PINS
            rise = pin_value(figures, "rise", step, passing, keeper)
            fall = pin_value(figures, "fall", step, passing, keeper)
            pattern = re.compile(rf"(pin \({pin}\) \{{\s*direction : input;\s*)capacitance : [^;]+;\s*"
                                 r"rise_capacitance : [^;]+;\s*fall_capacitance : [^;]+;")
            lines = (f"capacitance : {max(rise, fall) * 1e-3:.9g};\n      rise_capacitance : {rise * 1e-3:.9g};\n"
                     f"      fall_capacitance : {fall * 1e-3:.9g};")
            part, count = pattern.subn(lambda found: found.group(1) + lines, part)
            if count != 1:
                raise StepError(f"{cell} pin {pin}: {count} capacitance groups in the Liberty")
            done.add((cell, pin))
        parts[index] = part
    missing = [(cell, pin) for cell in cells for pin in cells[cell]["pins"] if (cell, pin) not in done]
    if missing:
        raise StepError(f"no Liberty cell for {missing[0][0]}")
    return "".join(parts)


def step_liberty(step, corner, build, out):
    """Path of the Liberty file of a step at a corner, written where it differs from build/lib"""
    lib = Path(build) / "lib" / f"edpal__{corner}.lib"
    if step in ("full", "tied_arcs"):
        return lib
    if step == "ramp":
        ramp = Path(build) / "ramp" / "lib" / f"edpal__{corner}.lib"
        if not ramp.is_file():
            raise StepError(f"{ramp}: no Liberty from the straight ramp; run make chains-steps")
        return ramp
    summary = yaml.safe_load((Path(build) / "lib" / f"edpal__{corner}.char.yaml").read_text())
    through = {name: config.cell(name).through for name in summary["cells"]}
    path = Path(out) / step / f"edpal__{corner}.lib"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(rewrite(lib.read_text(), summary["cells"], step, through))
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(description="chain bench errors under each modelling step")
    parser.add_argument("--build", default=str(ROOT / "build"))
    parser.add_argument("--workers", type=int, default=os.cpu_count() or 1)
    args = parser.parse_args(argv)
    build = Path(args.build)
    out = build / "chains" / "steps"
    started = time.monotonic()
    corners = [corner.name for corner in config.corners()]
    names = [entry.name for entry in chains.RINGS]
    try:
        periods = chains.read_periods(build / "chains" / "chains.yaml")
        results = []
        for step, description in STEPS:
            paths = {corner: step_liberty(step, corner, build, out) for corner in corners}
            pattern = str(paths[corners[0]]).replace(corners[0], "{corner}")
            print(f"steps: {step}: {description}", flush=True)
            cases, errors = chains.run_all(names, corners, pattern, build, out / step / "runs", periods, args.workers,
                                           disable_tied=step != "tied_arcs")
            if errors:
                raise StepError("; ".join(errors))
            results.append({"step": step, "description": description, "cases": [
                {"ring": case.ring, "corner": case.corner, "load_fF": case.load_ff,
                 "error_pct": None if case.error is None else round(case.error * 100, 2)} for case in cases]})
    except (StepError, chains.ChainError, config.ConfigError, OSError) as failure:
        print(f"steps: {failure}", file=sys.stderr)
        return 1
    path = build / "chains" / "steps.yaml"
    text = "# chain bench errors under each modelling step, written by make chains-steps (edpal.study.modelling)\n"
    path.write_text(text + yaml.safe_dump({"seconds": round(time.monotonic() - started, 1), "steps": results},
                                          sort_keys=False))
    print(f"steps: wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
