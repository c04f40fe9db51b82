"""Library build steps"""

import argparse
import shutil
import sys
import time
from pathlib import Path

from edpal.cell import CELLS, ROOT, cell_names, load_cell
from edpal.views import lef


def build_gds(out_dir, names):
    out_dir.mkdir(parents=True, exist_ok=True)
    for name in names:
        start = time.monotonic()
        load_cell(name).write_gds(out_dir / f"{name}.gds")
        print(f"gds: {name} in {time.monotonic() - start:.2f} s")


def build_lef(gds_dir, out_dir, names):
    out_dir.mkdir(parents=True, exist_ok=True)
    for name in names:
        lef.write_lef(gds_dir / f"{name}.gds", name, CELLS / name / "cell.yaml", out_dir / f"{name}.lef")
        print(f"lef: {name}")


def _copy(source, target):
    if not source.is_file():
        raise FileNotFoundError(f"{source}: build it first")
    shutil.copyfile(source, target)
    print(f"views: {target.relative_to(ROOT)}")


def copy_views(build_dir, names):
    for name in names:
        _copy(build_dir / "lef" / f"{name}.lef", CELLS / name / f"{name}.lef")
        _copy(build_dir / "verilog" / f"{name}.v", CELLS / name / f"{name}.v")
    (ROOT / "lib").mkdir(exist_ok=True)
    for source in sorted((build_dir / "lib").glob("edpal__*.lib")):
        _copy(source, ROOT / "lib" / source.name)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Edpal build steps")
    parser.add_argument("step", choices=["gds", "lef", "views", "cells"])
    parser.add_argument("--build", default=str(ROOT / "build"))
    parser.add_argument("cells", nargs="*")
    args = parser.parse_args(argv)
    build = Path(args.build)
    names = args.cells or cell_names()

    try:
        if args.step == "cells":
            print(" ".join(names))
        elif args.step == "gds":
            build_gds(build / "gds", names)
        elif args.step == "lef":
            build_lef(build / "gds", build / "lef", names)
        elif args.step == "views":
            copy_views(build, names)
    except (lef.LefError, FileNotFoundError, ValueError) as error:
        print(f"{args.step}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
