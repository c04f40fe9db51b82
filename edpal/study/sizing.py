"""Sizing sweep of the nMOS pass multiplexer"""

import argparse
import itertools
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path

from edpal.cell import ROOT
from edpal.tech import DEVICES, RULES

from . import margin, ratio, speed
from .margin import Device, MarginError

CELL = ratio.CELL
KIT = "sky130_fd_sc_hd__mux2i_1"
ARC = speed.Arc("A0", "Y", (("A1", 0), ("S", 0)))
TIMED = ("tt_025C_1v80", "ss_100C_1v60")
LIMIT = ratio.LIMIT
STOP_NS = 5.0
FINGER_NAMES = "ABCDEF"


@dataclass(frozen=True)
class Point:
    """Device sizes in um: pass nfets, restoring nfet fingers, restoring pfet MPR and keeper MPK"""
    pass_w: float
    pass_fingers: int
    restore_w: float
    restore_fingers: int
    mpr_w: float
    mpr_l: float
    mpk_w: float
    mpk_l: float

    @property
    def label(self):
        return (f"pass {self.pass_fingers}x{self.pass_w:g}, restore {self.restore_fingers}x{self.restore_w:g}, "
                f"MPR {self.mpr_w:g}/{self.mpr_l:g}, MPK {self.mpk_w:g}/{self.mpk_l:g}")

    @property
    def sites(self):
        """Width of the drawn cell: 9 sites with three restoring fingers, one more for each further finger"""
        return SITES + (self.restore_fingers - 3) + 2 * (self.pass_fingers - 1)

    @property
    def folder(self):
        return (f"p{self.pass_fingers}x{self.pass_w:g}_n{self.restore_fingers}x{self.restore_w:g}"
                f"_r{self.mpr_w:g}-{self.mpr_l:g}_k{self.mpk_w:g}-{self.mpk_l:g}")


# Pass nfets of one 0.44 finger, the most the ndiff zone holds, and three or four restoring fingers.
# Four fingers take a tenth site, over the area goal, and are run to show what that site would buy.
# Keepers shorter than 0.3 um are left out: with MPK 0.42/0.2 a falling pass input behind edpal_inv_1
# sinks so much keeper current that static timing reads 9.7% short at ss at the smallest load, and the
# stated-driver bench cuts Y's max_capacitance there to 0.5 fF.
POINTS = tuple(Point(0.44, 1, 0.44, fingers, mpr_w, mpr_l, 0.42, mpk_l)
               for fingers, (mpr_w, mpr_l), mpk_l in itertools.product(
                   (3, 4), ((0.42, 0.2), (0.42, 0.25), (0.42, 0.3), (0.55, 0.3), (0.64, 0.35), (0.84, 0.4), (0.84, 0.5)),
                   (0.3, 0.4)))
SITES = 9


# write a point's schematic

def _model(kind, width_um):
    if kind == "pfet":
        return DEVICES["pfet"]
    return DEVICES["nfet"] if width_um * 1000 >= RULES["special_nfet_below"] else DEVICES["special_nfet"]


def _sized(device, width_um, length_um=None, name=None, kind="nfet"):
    parameters = [word for word in device.parameters if word.split("=", 1)[0].upper() not in ("W", "L")]
    old_length = next(word.split("=", 1)[1] for word in device.parameters if word.split("=", 1)[0].upper() == "L")
    length = f"{length_um:g}" if length_um is not None else old_length
    return replace(device, name=name or device.name, model=_model(kind, width_um),
                   parameters=[f"W={width_um:g}", f"L={length}", *parameters])


def sized(subcircuit, point):
    """Copy of the cell's subcircuit at a point's sizes, fingers drawn as devices of their own"""
    lines, restore, found = [], None, set()
    for line in subcircuit.lines:
        if not isinstance(line, Device):
            lines.append(line)
            continue
        name = line.name.upper()
        if name in ("MN0", "MN1"):
            found.add(name)
            for finger in range(point.pass_fingers):
                suffix = "" if finger == 0 else FINGER_NAMES[finger]
                lines.append(_sized(line, point.pass_w, name=f"{line.name}{suffix}"))
        elif name.startswith("MNR"):
            found.add("MNR")
            if restore is None:
                restore = line
                lines += [_sized(line, point.restore_w, name=f"MNR{FINGER_NAMES[finger]}")
                          for finger in range(point.restore_fingers)]
        elif name in ("MPR", "MPK"):
            found.add(name)
            width, length = (point.mpr_w, point.mpr_l) if name == "MPR" else (point.mpk_w, point.mpk_l)
            lines.append(_sized(line, width, length, kind="pfet"))
        else:
            lines.append(line)
    missing = sorted({"MN0", "MN1", "MNR", "MPR", "MPK"} - found)
    if missing:
        raise MarginError(f"{subcircuit.name}: no {', '.join(missing)} to size")
    return margin.Subcircuit(subcircuit.name, subcircuit.ports, lines)


def cdl_text(subcircuit, title):
    lines = [f"* {title}", f".SUBCKT {subcircuit.name} {' '.join(subcircuit.ports)}"]
    for line in subcircuit.lines:
        if isinstance(line, Device):
            line = f"{line.name} {' '.join(line.nodes)} {line.model} {' '.join(line.parameters)}"
        lines.append(line)
    return "\n".join(lines + [".ENDS", ""])


# results of a point

@dataclass
class Outcome:
    point: Point
    delays: dict  # (corner, edge of Y): ps
    margins: list  # ratio results, one per corner
    kit: dict = None

    def corners(self):
        ratio.check(self.margins)
        return self.margins

    @property
    def least_high(self):
        return least([result.high for result in self.corners()], "high margin")

    @property
    def least_low(self):
        return least([result.low for result in self.corners()], "low margin")

    @property
    def misses(self):
        """Stated levels missed, with the corner of each"""
        found = []
        for result in self.corners():
            found += stated_misses(result.corner, ratio.verdict(result, LIMIT))
        return found

    @property
    def holds(self):
        """Both margins at every corner, in no more than the cell's sites"""
        return (margin.meets(self.least_high, LIMIT) and margin.meets(self.least_low, LIMIT)
                and self.point.sites <= SITES)

    @property
    def ratios(self):
        if self.kit is None:
            raise MarginError(f"{self.point.label}: no kit delays to compare")
        check_delays(self.delays, self.point.label)
        check_delays(self.kit, KIT)
        return {key: self.delays[key] / self.kit[key] for key in sorted(self.kit)}

    @property
    def worst_ratio(self):
        """Greatest of the delays over the kit's"""
        return greatest(list(self.ratios.values()), "delay ratio")

    @property
    def over(self):
        """Delays over the kit bar, as (corner, edge) keys"""
        return [key for key, value in self.ratios.items() if round(value, 6) > speed.KIT_LIMIT]


def stated_misses(corner, word):
    """Stated levels that a corner's verdict misses, each named with the corner"""
    return [f"{side} at {corner}" for side in word.removeprefix("miss ").split(" and ") if side.startswith("stated")]


def least(values, name):
    if not values:
        raise MarginError(f"no {name}")
    return min(margin._level(name, value) for value in values)


def greatest(values, name):
    if not values:
        raise MarginError(f"no {name}")
    return max(margin._level(name, value) for value in values)


def ranked(outcomes):
    """Holding points from best to worst: fewest delays over the kit bar, least worst ratio, fewest sites"""
    holding = [outcome for outcome in outcomes if outcome.holds]
    return sorted(holding, key=lambda outcome: (len(outcome.over), round(outcome.worst_ratio, 6), outcome.point.sites,
                                                outcome.point.pass_fingers + outcome.point.restore_fingers))


def best(outcomes):
    order = ranked(outcomes)
    if not order:
        raise MarginError(f"no point holds both margins at every corner in {SITES} sites")
    return order[0]


def check_delays(delays, name):
    wanted = {(corner, edge) for corner in TIMED for edge in ("fall", "rise")}
    if not isinstance(delays, dict) or set(delays) != wanted:
        found = sorted(delays) if isinstance(delays, dict) else delays
        raise MarginError(f"{name}: expected Y fall and rise delays at {', '.join(TIMED)}, got {found}")
    for key, value in delays.items():
        if not margin._level(f"{name} {key[1]} delay at {key[0]}", value) > 0:
            raise MarginError(f"{name}: {key[1]} delay at {key[0]} is {value} ps")
    return delays


# run

def kit_delays(build, extracted=speed.EXTRACTED):
    """Kit peer's delays on the same deck, from its extracted netlist"""
    path = Path(extracted) / f"{KIT}.spice"
    if not path.is_file():
        raise MarginError(f"{path}: {KIT} is not extracted (make extract)")
    subcircuit = speed.netlist_subcircuit(path, KIT)
    corners = {corner.name: corner for corner in margin.CORNERS}
    delays = {}
    for name in TIMED:
        found = speed.delays(subcircuit, ARC, False, corners[name], Path(build) / "sizing" / "kit" / name)
        delays.update({(name, edge): value for edge, value in found.items()})
    return check_delays(delays, KIT)


def measure_point(point, folder, netlist, loads):
    """Five ratio corners and two timed corners of one netlist, each an ngspice session of its own"""
    subcircuit = margin._only(margin.read_cdl(netlist), CELL)
    margins = [ratio.measure(corner, Path(folder) / corner.name, loads[corner.name], netlist)
               for corner in margin.CORNERS]
    delays = {}
    for corner in margin.CORNERS:
        if corner.name in TIMED:
            found = speed.delays(subcircuit, ARC, False, corner, Path(folder) / f"delay_{corner.name}",
                                 stop_ns=STOP_NS)
            delays.update({(corner.name, edge): value for edge, value in found.items()})
    return Outcome(point, check_delays(delays, point.label), margins)


def schematic_point(point, build, base):
    """Write a point's schematic in its own folder and measure it, Y loaded as on the delay deck"""
    folder = Path(build) / "sizing" / point.folder
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / f"{CELL}.cdl"
    netlist.write_text(cdl_text(sized(base, point), f"{CELL} at {point.label}, written by edpal.study.sizing"))
    return measure_point(point, folder, netlist, {corner.name: speed.LOAD_PF for corner in margin.CORNERS})


def _parallel(job, items, workers):
    def attempt(item):
        start = time.monotonic()
        outcome = job(item)
        print(f"sizing: {outcome.point.label} in {time.monotonic() - start:.1f} s", flush=True)
        return outcome

    with ThreadPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(attempt, items))


def sweep(points, build, workers=8):
    kit = kit_delays(build)
    base = margin._only(margin.read_cdl(margin.cell_netlist(CELL)), CELL)
    outcomes = _parallel(lambda point: schematic_point(point, build, base), points, workers)
    for outcome in outcomes:
        outcome.kit = kit
    return outcomes


# confirm on the extracted netlist

def drawn_point(path=None):
    """The point that the committed schematic is drawn at"""
    cell = margin._only(margin.read_cdl(path or margin.cell_netlist(CELL)), CELL)
    devices = {line.name.upper(): line for line in cell.lines if isinstance(line, Device)}

    def size(name):
        if name not in devices:
            raise MarginError(f"{CELL}: no {name} in the schematic")
        words = dict(word.split("=", 1) for word in devices[name].parameters)
        words = {key.upper(): float(value) for key, value in words.items() if key.upper() in ("W", "L")}
        return words["W"], words["L"]

    fingers = sorted(name for name in devices if name.startswith("MNR"))
    widths = {size(name)[0] for name in fingers}
    passes = sorted(name for name in devices if name.startswith("MN0"))
    if len(widths) != 1 or not fingers:
        raise MarginError(f"{CELL}: restoring fingers {', '.join(fingers) or 'none'} are not of one width")
    return Point(size("MN0")[0], len(passes), widths.pop(), len(fingers), *size("MPR"), *size("MPK"))


def resized(subcircuit, drawn, point):
    """Extracted subcircuit with its devices set to another point's sizes, wiring as drawn

    A finger count that differs from the drawn one is met by scaling every drawn finger, so the
    diffusion areas and wires stay those of the drawn cell.
    """
    scale = {
        "pass": (point.pass_w * point.pass_fingers / (drawn.pass_w * drawn.pass_fingers), None, None),
        "restore": (point.restore_w * point.restore_fingers / (drawn.restore_w * drawn.restore_fingers), None, None),
        "MPR": (None, point.mpr_w, point.mpr_l),
        "MPK": (None, point.mpk_w, point.mpk_l),
    }
    lines, seen = [], set()
    for line in subcircuit.lines:
        words = ratio.extracted_device(line)
        role = ratio.extracted_role(words) if words else None
        if role:
            seen.add(role)
            factor, width, length = scale[role]
            for index, word in enumerate(words[6:], start=6):
                key, _, value = word.partition("=")
                if key.lower() == "w":
                    new = float(value) * factor if factor is not None else width
                    words[index] = f"w={new:.6g}"
                    if words[5] != DEVICES["pfet"]:
                        words[5] = _model("nfet", new)
                elif key.lower() == "l" and length is not None:
                    words[index] = f"l={length:g}"
            line = " ".join(words)
        lines.append(line)
    missing = sorted(set(scale) - seen)
    if missing:
        raise MarginError(f"{subcircuit.name}: no extracted {', '.join(missing)} device")
    return margin.Subcircuit(subcircuit.name, subcircuit.ports, lines)


def confirm(points, build, netlist, workers=3):
    """The points on the extracted netlist, each resized from the drawn one, Y loaded by its max_capacitance"""
    drawn = drawn_point()
    extracted = margin._only(margin.read_cdl(netlist), CELL)
    kit = kit_delays(build)
    loads = ratio.output_loads()

    def job(point):
        folder = Path(build) / "sizing" / "extracted" / point.folder
        folder.mkdir(parents=True, exist_ok=True)
        path = folder / f"{CELL}.spice"
        path.write_text(margin.spice_text([resized(extracted, drawn, point)]))
        return measure_point(point, folder, path, loads)

    outcomes = _parallel(job, points, workers)
    for outcome in outcomes:
        outcome.kit = kit
    return outcomes


def choose(order, run, group=3):
    """First point of the schematic ranking that still holds on the extracted netlist, and the two after it

    run measures a list of points on the extracted netlist. Points are run three at a time down the
    ranking until one holds, so the extracted figures of the chosen point's two followers are known too.
    """
    confirmed = []
    for start in range(0, len(order), group):
        confirmed += run([outcome.point for outcome in order[start:start + group]])
        holding = [index for index, outcome in enumerate(confirmed) if outcome.holds]
        if holding:
            first = holding[0]
            if first + 2 >= len(confirmed) and start + group < len(order):
                confirmed += run([outcome.point for outcome in order[start + group:start + group + 2]])
            return confirmed[first], confirmed[first:first + 3]
    raise MarginError("no point of the schematic ranking holds both margins on the extracted netlist")


# report

def table(outcomes):
    header = ("point", "sites", "tt fall", "tt rise", "ss fall", "ss rise", "worst / kit", "least high",
              "least low", "holds", "stated levels missed")
    rows = [header]
    for outcome in outcomes:
        delays = [f"{outcome.delays[(corner, edge)]:.0f}" for corner in TIMED for edge in ("fall", "rise")]
        rows.append((outcome.point.label, str(outcome.point.sites), *delays, f"{outcome.worst_ratio:.2f}",
                     f"{outcome.least_high:.3f}", f"{outcome.least_low:.3f}", "yes" if outcome.holds else "no",
                     ", ".join(outcome.misses) or "none"))
    return margin.aligned(rows)


def write_summary(outcomes, path, title, chosen=None):
    """Every point's figures as YAML, for the characterisation report"""
    lines = [f"# {title}", f"kit: {KIT}", f"kit_limit: {speed.KIT_LIMIT:g}", "kit_ps:"]
    kit = outcomes[0].kit if outcomes else {}
    lines += [f"  {corner} {edge}: {kit[(corner, edge)]:.1f}" for corner, edge in sorted(kit)]
    if chosen is not None:
        lines.append(f"chosen: {chosen.point.folder}")
    lines.append("points:")
    for outcome in outcomes:
        point = outcome.point
        lines += [f"  {point.folder}:", f"    label: {point.label}", f"    sites: {point.sites}"]
        lines += [f"    {corner} {edge}_ps: {outcome.delays[(corner, edge)]:.1f}" for corner, edge in sorted(outcome.delays)]
        lines += [f"    over_kit_limit: {len(outcome.over)}", f"    worst_ratio: {outcome.worst_ratio:.3f}",
                  f"    least_high_V: {margin.volts(outcome.least_high)}",
                  f"    least_low_V: {margin.volts(outcome.least_low)}", f"    holds: {'yes' if outcome.holds else 'no'}",
                  f"    stated_missed: [{', '.join(outcome.misses)}]", "    corners:"]
        for result in outcome.corners():
            lines.append(f"      {result.corner}:")
            lines += [f"        {key}: {value}" for key, value in ratio.corner_figures(result, LIMIT).items()]
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=f"sizing sweep of {CELL}")
    parser.add_argument("--build", default=str(ROOT / "build"))
    parser.add_argument("--workers", type=int, default=8)
    parser.add_argument("--out", help="write the sweep's figures as YAML here")
    parser.add_argument("--confirm", help=f"also run the chosen point and the next two on this extracted netlist of "
                                          f"{CELL}, which must be drawn at the chosen point")
    parser.add_argument("--confirmed-out", help="write the extracted figures as YAML here")
    args = parser.parse_args(argv)
    try:
        outcomes = sweep(POINTS, args.build, args.workers)
        print("sizing: schematic, Y levels at the delay deck's load of "
              f"{speed.LOAD_PF * 1000:g} fF, delays in ps from a {speed.SLEW_NS * 1000:g} ps stated edge")
        print(table(outcomes))
        order = ranked(outcomes)
        leader = best(outcomes)
        print(f"sizing: best point on the schematic {leader.point.label}, worst delay {leader.worst_ratio:.2f} "
              f"times {KIT}'s")
        chosen = leader
        if args.confirm:
            chosen, shown = choose(order, lambda points: confirm(points, args.build, args.confirm))
            print(f"sizing: extracted netlist {args.confirm}, points other than the drawn one resized from it, "
                  "Y loaded by its max_capacitance")
            print(table(shown))
            print(f"sizing: chosen point {chosen.point.label}, the first of the schematic ranking that holds on "
                  f"the extracted netlist, worst delay {chosen.worst_ratio:.2f} times {KIT}'s")
            if args.confirmed_out:
                write_summary(shown, args.confirmed_out, f"chosen point of {CELL} and the two after it in the ranking, "
                              "on its extracted netlist, written by make sizing (edpal.study.sizing)", chosen)
                print(f"sizing: wrote {args.confirmed_out}")
        if args.out:
            write_summary(outcomes, args.out, f"sizing sweep of {CELL} on its schematic, written by make sizing "
                          "(edpal.study.sizing)", next(outcome for outcome in outcomes if outcome.point == chosen.point))
            print(f"sizing: wrote {args.out}")
        if args.confirm:
            drawn = drawn_point()
            if drawn != chosen.point:
                raise MarginError(f"the cell is drawn at {drawn.label}, not at the chosen {chosen.point.label}")
    except MarginError as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
