"""Receiver sizing sweep"""

import argparse
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from edpal import netlist, tech
from edpal.cell import ROOT
from edpal.tech import DEVICES, KEEPOUT, RULES, SITE

from . import margin
from .margin import Device, MarginError

CELL = margin.RECEIVER
PORTS = ("A", "Y", "VGND", "VNB", "VPB", "VPWR")
SITES = 5
WORKERS = 2
FINGER_NAMES = "ABCDEFGH"
MP_L = 0.15

# Keep the keeper at 0.42 um. The kit's special_nfet_01v8 has model bins only to L = 0.18, and Magic
# extracts any standard-cell nfet under 0.42 um as special_nfet_01v8, so a longer keeper cannot be narrower.
KEEPER_W = 0.42


def _nm(value):
    return netlist.to_nm(f"{value:g}")


def nfet_model(width_um):
    try:
        return tech.nfet_model(_nm(width_um))
    except ValueError as error:
        raise MarginError(str(error)) from None


@dataclass(frozen=True)
class Point:
    """Device sizes in um: MN, the MP fingers (all of length 0.15) and the keeper MK's length"""
    mn_w: float
    mn_l: float
    mp_fingers: int
    mp_w: float
    mk_l: float

    @property
    def label(self):
        return f"MN {self.mn_w:g}/{self.mn_l:g}, MP {self.mp_fingers}x{self.mp_w:g}, MK {KEEPER_W:g}/{self.mk_l:g}"

    @property
    def folder(self):
        return f"mn{self.mn_w:g}-{self.mn_l:g}_mp{self.mp_fingers}x{self.mp_w:g}_mk{self.mk_l:g}"

    @property
    def ndiff_nm(self):
        return ndiff_width(self)

    @property
    def sites(self):
        return -(-self.ndiff_nm // SITE)


def ndiff_width(point):
    """Width of the ndiff row from side to side in nm: Y contact, MN, VGND contact, MK, A contact"""
    side = KEEPOUT["diff_to_side"]
    end_contact = RULES["licon_diff_enclosure"] + RULES["licon"] + RULES["licon_gate_space"]
    shared = RULES["licon_gate_space"] + RULES["licon"] + RULES["licon_gate_space"]

    # A narrower MN steps the diffusion up to the keeper's width, 75 past MN's poly and 250 before
    # the keeper's gate, and the step then sets the VGND contact's length.
    if _nm(point.mn_w) < _nm(KEEPER_W):
        shared = max(shared, RULES["poly_diff_space"] + RULES["sd_extension"])
    return side + end_contact + _nm(point.mn_l) + shared + _nm(point.mk_l) + end_contact + side


# The pdiff row holds at most three 0.15 um fingers here (1810 nm), so the ndiff row sets the width
# of every point below.
POINTS = (
    # 5 sites, the first as the cell was drawn before the sweep
    Point(0.37, 0.15, 1, 0.94, 1.0),
    Point(0.37, 0.15, 1, 0.94, 1.025),
    Point(0.37, 0.155, 1, 0.94, 1.02),
    Point(0.37, 0.16, 1, 0.94, 1.015),
    Point(0.37, 0.165, 1, 0.94, 1.01),
    Point(0.37, 0.17, 1, 0.94, 1.005),
    Point(0.37, 0.18, 1, 0.94, 0.995),
    Point(0.36, 0.155, 1, 0.94, 1.02),
    Point(0.36, 0.16, 1, 0.94, 1.015),
    Point(0.37, 0.15, 2, 0.6, 1.025),
    Point(0.37, 0.16, 2, 0.6, 1.015),
    Point(0.37, 0.15, 2, 0.94, 1.025),

    # 6 sites
    Point(0.37, 0.18, 1, 0.94, 1.455),
    Point(0.37, 0.18, 2, 0.94, 1.455),
    Point(0.37, 0.18, 3, 0.94, 1.455),

    # 7 sites
    Point(0.42, 0.5, 2, 0.94, 1.64),
)


# write a point's schematic

def finger_names(count):
    if not 1 <= count <= len(FINGER_NAMES):
        raise MarginError(f"{count} MP fingers, expected 1 to {len(FINGER_NAMES)}")
    return ["MP"] if count == 1 else [f"MP{letter}" for letter in FINGER_NAMES[:count]]


def schematic(point):
    """The receiver's subcircuit at a point's sizes"""
    lines = [Device("MN", ["Y", "A", "VGND", "VNB"], nfet_model(point.mn_w),
                    [f"W={point.mn_w:g}", f"L={point.mn_l:g}"])]
    lines += [Device(name, ["Y", "A", "VPWR", "VPB"], DEVICES["pfet"], [f"W={point.mp_w:g}", f"L={MP_L:g}"])
              for name in finger_names(point.mp_fingers)]
    lines.append(Device(margin.KEEPER, ["A", "Y", "VGND", "VNB"], nfet_model(KEEPER_W),
                        [f"W={KEEPER_W:g}", f"L={point.mk_l:g}"]))
    return margin.Subcircuit(CELL, list(PORTS), lines)


def cdl_text(point, title=None):
    title = title or f"{CELL} at {point.label}, written by edpal.study.receiver"
    lines = [f"* {title}", f".SUBCKT {CELL} {' '.join(PORTS)}"]
    for device in schematic(point).lines:
        lines.append(f"{device.name} {' '.join(device.nodes)} {device.model} {' '.join(device.parameters)}")
    return "\n".join(lines + [".ENDS", ""])


# read a drawn schematic back

def _sizes(where, device):
    sizes = {}
    for word in device.parameters:
        key, _, value = word.partition("=")
        key = key.upper()
        if key not in ("W", "L"):
            raise MarginError(f"{where}: {device.name} has {word}, which the sweep does not size")
        if key in sizes:
            raise MarginError(f"{where}: {device.name} gives {key} twice")
        try:
            sizes[key] = netlist.to_nm(value)
        except ValueError:
            raise MarginError(f"{where}: {device.name} has {key}={value}, not a size in um") from None
        if sizes[key] <= 0:
            raise MarginError(f"{where}: {device.name} has {key}={value}, not a positive size")
    return sizes["W"], sizes["L"]


def drawn_point(path=None):
    """The point that a receiver schematic is drawn at, by default the committed cell's"""
    path = margin.cell_netlist(CELL) if path is None else Path(path)
    try:
        cell = margin._only(margin.read_cdl(path), CELL)
    except MarginError as error:
        message = str(error) if str(path) in str(error) else f"{path}: {error}"
        raise MarginError(message) from None
    if tuple(cell.ports) != PORTS:
        raise MarginError(f"{path}: ports {' '.join(cell.ports)}, expected {' '.join(PORTS)}")
    devices = {}
    for line in cell.lines:
        if not isinstance(line, Device):
            raise MarginError(f"{path}: {line.split()[0]} is not a fet")
        if line.name.upper() in devices:
            raise MarginError(f"{path}: two devices {line.name}")
        devices[line.name.upper()] = line

    # sort the devices into MN, the MP fingers and MK
    fingers = sorted(name for name in devices if name.startswith("MP"))
    for name in ("MN", margin.KEEPER):
        if name not in devices:
            raise MarginError(f"{path}: no {name}")
    if not fingers:
        raise MarginError(f"{path}: no MP")
    if fingers != finger_names(len(fingers)):
        raise MarginError(f"{path}: MP fingers {', '.join(fingers)}, expected {', '.join(finger_names(len(fingers)))}")
    others = sorted(set(devices) - {"MN", margin.KEEPER, *fingers})
    if others:
        raise MarginError(f"{path}: devices {', '.join(others)} are not MN, MP or MK")

    # check each device against the point's wiring and models
    wanted = {"MN": ["Y", "A", "VGND", "VNB"], margin.KEEPER: ["A", "Y", "VGND", "VNB"]}
    wanted.update(dict.fromkeys(fingers, ["Y", "A", "VPWR", "VPB"]))
    sizes = {}
    for name, nodes in wanted.items():
        device = devices[name]
        if device.nodes != nodes:
            raise MarginError(f"{path}: {name} on {' '.join(device.nodes)}, expected {' '.join(nodes)}")
        width, length = sizes[name] = _sizes(path, device)
        model = DEVICES["pfet"] if name in fingers else nfet_model(width / 1000)
        if device.model != model:
            raise MarginError(f"{path}: {name} of W={width} nm is {device.model}, expected {model}")
    widths = {sizes[name] for name in fingers}
    if len(widths) != 1:
        raise MarginError(f"{path}: MP fingers {', '.join(fingers)} are not of one size")
    mp_w, mp_l = widths.pop()
    if mp_l != _nm(MP_L):
        raise MarginError(f"{path}: MP is {mp_l} nm long, expected {_nm(MP_L)}")
    mk_w, mk_l = sizes[margin.KEEPER]
    if mk_w != _nm(KEEPER_W):
        raise MarginError(f"{path}: MK is {mk_w} nm wide, expected {_nm(KEEPER_W)}")
    mn_w, mn_l = sizes["MN"]
    return Point(mn_w / 1000, mn_l / 1000, len(fingers), mp_w / 1000, mk_l / 1000)


# results of a point

@dataclass
class Outcome:
    point: Point
    results: list  # margin.Margins, one per corner

    def corners(self):
        """The results by corner, refusing a missing, repeated, unknown or garbled one"""
        found = {}
        for result in self.results:
            if result.corner in found:
                raise MarginError(f"{self.point.label}: two results at {result.corner}")
            found[result.corner] = result
        wanted = [corner.name for corner in margin.CORNERS]
        missing = [name for name in wanted if name not in found]
        unknown = sorted(set(found) - set(wanted))
        if missing or unknown:
            raise MarginError(f"{self.point.label}: no result for {', '.join(missing)}" if missing
                              else f"{self.point.label}: unknown corner {', '.join(unknown)}")
        margin.check({name: (result.low, result.high) for name, result in found.items()})
        return {name: found[name] for name in wanted}

    @property
    def verdicts(self):
        return {name: margin.verdict(result) for name, result in self.corners().items()}

    @property
    def missed(self):
        return {name: word for name, word in self.verdicts.items() if word != "pass"}

    @property
    def least_low(self):
        return round(min(result.low for result in self.corners().values()), 6)

    @property
    def least_high(self):
        return round(min(result.high for result in self.corners().values()), 6)

    @property
    def least(self):
        """Least of every corner's low and high margin, to the microvolt"""
        return min(self.least_low, self.least_high)

    @property
    def keeps_stated(self):
        """The weak low meets the stated highest low at every corner"""
        return all(result.holds for result in self.corners().values())

    @property
    def eligible(self):
        return self.point.sites <= SITES

    @property
    def holds(self):
        """Both margins and the stated low at every required corner"""
        verdicts = self.verdicts
        return all(verdicts[name] == "pass" for name in margin.REQUIRED)


def ranked(outcomes):
    """Points that can be chosen, best first: the stated low met at every corner, greatest least margin, fewer
    sites, then the label"""
    # A receiver whose load lifts the weak low over the stated level makes gdif1_1's stated swing false at that
    # corner, which no margin of the receiver can make up, so such points follow every point that keeps it.
    chosen = [outcome for outcome in outcomes if outcome.eligible and outcome.holds]
    return sorted(chosen, key=lambda outcome: (not outcome.keeps_stated, -outcome.least, outcome.point.sites,
                                               outcome.point.label))


def best(outcomes):
    order = ranked(outcomes)
    if not order:
        raise MarginError(f"no point of at most {SITES} sites meets both margins and the stated low at "
                          f"{' and '.join(margin.REQUIRED)}")
    return order[0]


# run

def run(points, build, workers=WORKERS, corners=margin.CORNERS):
    """Outcomes and errors of every point, each corner an ngspice session of its own, workers at once"""
    folders = {}
    for point in points:
        folder = Path(build) / "receiver" / point.folder
        folder.mkdir(parents=True, exist_ok=True)
        folders[point] = folder / f"{CELL}.cdl"
        folders[point].write_text(cdl_text(point))
    jobs = [(point, corner) for point in points for corner in corners]

    def attempt(job):
        point, corner = job
        start = time.monotonic()
        try:
            result = margin.measure(corner, folders[point].parent / corner.name, receiver=folders[point])
        except MarginError as error:
            return point, None, f"{point.label}: {error}"
        print(f"receiver: {point.label} at {corner.name} in {time.monotonic() - start:.1f} s", flush=True)
        return point, result, None

    with ThreadPoolExecutor(max_workers=workers) as pool:
        done = list(pool.map(attempt, jobs))
    errors = [error for _, _, error in done if error is not None]
    outcomes = [Outcome(point, [result for owner, result, _ in done if owner == point and result is not None])
                for point in points]
    return outcomes, errors


# report

def _short(name):
    return name.split("_")[0]


def table(outcomes):
    header = ("point", "sites", *(f"{_short(corner.name)} low / high" for corner in margin.CORNERS), "least",
              "holds tt and ss", "missed")
    rows = [header]
    for outcome in outcomes:
        results = outcome.corners()
        pairs = [f"{results[corner.name].low:.3f} / {results[corner.name].high:.3f}" for corner in margin.CORNERS]
        missed = ", ".join(f"{_short(name)} {word.removeprefix('miss ')}" for name, word in outcome.missed.items())
        rows.append((outcome.point.label, str(outcome.point.sites), *pairs, f"{outcome.least:.3f}",
                     "yes" if outcome.holds else "no", missed or "none"))
    return margin.aligned(rows)


def write_summary(outcomes, path, chosen):
    """Every point's figures as YAML, for the characterisation report"""
    lines = [f"# receiver sizing sweep of {CELL} behind {margin.SOURCE} on its schematic, written by make receiver "
             "(edpal.study.receiver)",
             f"sites_limit: {SITES}", f"limit_V: {margin.LIMIT:g}",
             f"stated_highest_low_V: {margin.volts(margin.STATED_LOW)}",
             f"required: [{', '.join(margin.REQUIRED)}]", f"chosen: {chosen.point.folder}", "points:"]
    for outcome in outcomes:
        point = outcome.point
        lines += [f"  {point.folder}:", f"    label: {point.label}", f"    sites: {point.sites}",
                  f"    least_margin_V: {margin.volts(outcome.least)}",
                  f"    eligible: {'yes' if outcome.eligible else 'no'}",
                  f"    holds_required: {'yes' if outcome.holds else 'no'}",
                  f"    missed: [{', '.join(outcome.missed)}]", "    corners:"]
        for name, result in outcome.corners().items():
            lines.append(f"      {name}:")
            lines += [f"        {key}: {value}" for key, value in margin.corner_figures(result).items()]
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=f"sizing sweep of {CELL} on the margin deck")
    parser.add_argument("--build", default=str(ROOT / "build"))
    parser.add_argument("--workers", type=int, default=WORKERS)
    parser.add_argument("--out", help="write the sweep's figures as YAML here")
    parser.add_argument("--check-drawn", action="store_true",
                        help=f"fail when the committed {CELL} is not drawn at the chosen point")
    args = parser.parse_args(argv)
    if args.workers < 1:
        parser.error("--workers needs at least one")
    try:
        print(f"receiver: {len(POINTS)} points at {len(margin.CORNERS)} corners, {args.workers} ngspice sessions "
              "at once", flush=True)
        outcomes, errors = run(POINTS, args.build, args.workers)
        for error in errors:
            print(f"receiver: {error}", file=sys.stderr)
        if errors:
            return 1
        print(f"receiver: margins in V against {margin.LIMIT:g} V, the low margin from the stated highest low "
              f"{margin.STATED_LOW:g} V; a point can be chosen in at most {SITES} sites")
        print(table(outcomes))
        chosen = best(outcomes)
        print(f"receiver: chosen point {chosen.point.label}, least margin {chosen.least:.3f} V")
        if args.out:
            write_summary(outcomes, args.out, chosen)
            print(f"receiver: wrote {args.out}")
        if args.check_drawn:
            drawn = drawn_point()
            if drawn != chosen.point:
                raise MarginError(f"{CELL} is drawn at {drawn.label}, not at the chosen {chosen.point.label}")
            print(f"receiver: {CELL} is drawn at the chosen point")
    except MarginError as error:
        print(f"receiver: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
