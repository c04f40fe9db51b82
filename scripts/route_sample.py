"""Routed sample block"""

import argparse
import glob
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "route_sample.tcl"
TOP = "edpal_route_sample"
SLICES = 6
CELLS = ["edpal_inv_1", "edpal_tgmux2_1", "edpal_npmux2_1", "edpal_gdif1_1", "edpal_rinv_1", "edpal_tapvpwrvgnd_1"]


def slice_instances(k):
    """Instances of slice k as (name, master, {pin: net})"""
    select = "sel" if k == 0 else f"out[{k - 1}]"
    return [
        (f"a_{k}", "edpal_inv_1", {"A": f"in[{k}]", "Y": f"a_{k}_y"}),
        (f"b_{k}", "edpal_inv_1", {"A": f"a_{k}_y", "Y": f"b_{k}_y"}),
        (f"s_{k}", "edpal_inv_1", {"A": select, "Y": f"s_{k}_y"}),
        (f"mux_{k}", "edpal_tgmux2_1", {"A0": f"a_{k}_y", "A1": f"b_{k}_y", "S": f"s_{k}_y", "X": f"mux_{k}_x"}),
        (f"x_{k}", "edpal_inv_1", {"A": f"mux_{k}_x", "Y": f"x_{k}_y"}),
        (f"gdi_{k}", "edpal_gdif1_1", {"A": f"a_{k}_y", "B": f"x_{k}_y", "Y": f"gdi_{k}_y"}),
        (f"rx_{k}", "edpal_rinv_1", {"A": f"gdi_{k}_y", "Y": f"out[{k}]"}),
        (f"np_{k}", "edpal_npmux2_1", {"A0": f"b_{k}_y", "A1": f"a_{k}_y", "S": f"s_{k}_y", "Y": f"nout[{k}]"}),
    ]


def netlist():
    """Structural Verilog of SLICES chained slices"""
    instances = [item for k in range(SLICES) for item in slice_instances(k)]
    wires = sorted({net for _, _, pins in instances for net in pins.values() if "[" not in net and net != "sel"})
    lines = [
        f"module {TOP} (in, sel, out, nout);",
        f"  input [{SLICES - 1}:0] in;",
        "  input sel;",
        f"  output [{SLICES - 1}:0] out;",
        f"  output [{SLICES - 1}:0] nout;",
        "",
    ]
    lines += [f"  wire {wire};" for wire in wires]
    lines.append("")
    for name, master, pins in instances:
        connections = ", ".join(f".{pin}({net})" for pin, net in pins.items())
        lines.append(f"  {master} {name} ({connections});")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def run_name(pattern):
    """Run folder name from the LEF pattern (cells/*/*.lef gives cells)"""
    words = [word for word in Path(pattern).parent.parts if "*" not in word]
    return "_".join(words) or "lef"


def parse_log(text):
    """DRT-0073 lines, last detailed-route violation count (None if absent) and whether routing finished"""
    no_access = [line for line in text.splitlines() if re.search(r"\[\w+ DRT-0073\]", line)]
    counts = re.findall(r"DRT-0199\]\s+Number of violations = (\d+)", text)
    finished = "DRT-0198" in text
    return no_access, int(counts[-1]) if counts else None, finished


def placed_masters(def_path):
    """Masters of the COMPONENTS section of a DEF"""
    text = Path(def_path).read_text()
    section = re.search(r"^COMPONENTS \d+ ;(.*?)^END COMPONENTS", text, re.M | re.S)
    if not section:
        return set()
    return set(re.findall(r"^\s*-\s+\S+\s+(\S+)", section.group(1), re.M))


def route(pattern, out=None, threads=4, iterations=20):
    """Write the netlist, run OpenROAD and return the run folder, exit code and seconds"""
    lefs = sorted(glob.glob(str(ROOT / pattern)))
    if not lefs:
        raise SystemExit(f"no LEF matches {pattern}")
    openroad = shutil.which("openroad")
    if not openroad:
        raise SystemExit("missing tool: openroad")
    if "PDK_ROOT" not in os.environ:
        raise SystemExit("PDK_ROOT is not set")

    # prepare the run folder
    out = Path(out).resolve() if out else ROOT / "build" / "route_sample" / run_name(pattern)
    out.mkdir(parents=True, exist_ok=True)
    for stale in ["route.log", f"{TOP}.placed.def", f"{TOP}.def", f"{TOP}.odb", "drc.rpt"]:
        (out / stale).unlink(missing_ok=True)
    (out / f"{TOP}.v").write_text(netlist())
    print(f"route_sample: {len(lefs)} cell LEFs from {pattern}, run folder {out}", flush=True)

    # run OpenROAD
    env = dict(
        os.environ,
        ROUTE_LEFS=" ".join(lefs),
        ROUTE_SITE_LEF=str(ROOT / "tech" / "edpal7t.lef"),
        ROUTE_NETLIST=str(out / f"{TOP}.v"),
        ROUTE_TOP=TOP,
        ROUTE_DIR=str(out),
        ROUTE_THREADS=str(threads),
        ROUTE_ITERATIONS=str(iterations),
    )
    start = time.monotonic()
    with open(out / "route.log", "w") as log:
        process = subprocess.Popen(
            [openroad, "-no_init", "-no_splash", "-exit", str(SCRIPT)],
            cwd=out, env=env, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
        )
        for line in process.stdout:
            log.write(line)
            if re.search(r"^== |DRT-0073|DRT-0199|DRT-0198|ERROR|^Error", line):
                print(f"route_sample: {line.rstrip()}", flush=True)
        code = process.wait()
    seconds = time.monotonic() - start
    return out, code, seconds


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--lef", default="cells/*/*.lef", help="cell LEF pattern, relative to the work tree")
    parser.add_argument("--out", help="run folder (default build/route_sample/NAME)")
    parser.add_argument("--threads", type=int, default=4)
    parser.add_argument("--iterations", type=int, default=20, help="detailed-route iterations")
    args = parser.parse_args()

    out, code, seconds = route(args.lef, args.out, args.threads, args.iterations)
    no_access, violations, finished = parse_log((out / "route.log").read_text())
    placed = out / f"{TOP}.placed.def"
    masters = placed_masters(placed) if placed.exists() else set()
    missing = [cell for cell in CELLS if cell not in masters]

    # summarise
    print(f"route_sample: openroad exit {code}, {seconds:.1f} s")
    print(f"route_sample: DRT-0073 lines {len(no_access)}")
    for line in no_access:
        print(f"route_sample:   {line.strip()}")
    print(f"route_sample: final violations {violations if violations is not None else 'not found'}")
    print(f"route_sample: cells missing from the block {missing or 'none'}")
    good = code == 0 and not no_access and violations == 0 and finished and not missing
    print("route_sample: PASS" if good else "route_sample: FAIL")
    return 0 if good else 1


if __name__ == "__main__":
    sys.exit(main())
