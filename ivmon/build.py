import argparse
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from ivmon import cell, lef
from ivmon.netlist import NetlistError
from ivmon.place import PlanError, plan_names, read_plan
from ivmon.router import RouteError

ROOT = Path(__file__).resolve().parent.parent


def build_one(name, out):
    start = time.time()
    placement = read_plan(ROOT / "cells" / f"{name}.toml", ROOT / "cells" / f"{name}.cdl")
    layout = cell.build(placement)
    (out / "gds").mkdir(parents=True, exist_ok=True)
    (out / "lef").mkdir(parents=True, exist_ok=True)
    cell.write_gds(layout, out / "gds" / f"{name}.gds")
    (out / "lef" / f"{name}.lef").write_text(lef.cell_lef(layout))
    return name, time.time() - start


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ivmon.build")
    parser.add_argument("cells", nargs="*", help="cells to build (default: every cells/*.toml)")
    parser.add_argument("--out", default=str(ROOT / "build"))
    parser.add_argument("--jobs", type=int, default=1)
    parser.add_argument("--site-only", action="store_true", help="write the site LEF alone")
    args = parser.parse_args(argv)
    out = Path(args.out)
    (out / "lef").mkdir(parents=True, exist_ok=True)
    # make builds one cell a job, so only a run for the site or for every cell writes the
    # site LEF, and no two jobs write one file
    if args.site_only or not args.cells:
        (out / "lef" / "ivmon_site.lef").write_text(lef.site_lef())
    if args.site_only:
        return 0
    names = args.cells or plan_names(ROOT / "cells")
    failed = False
    with ProcessPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        futures = {name: pool.submit(build_one, name, out) for name in names}
        for name, future in futures.items():
            try:
                _, seconds = future.result()
                print(f"{name}: built in {seconds:.0f} s")
            except (PlanError, NetlistError, RouteError, ValueError) as error:
                print(f"{name}: {error}", file=sys.stderr)
                failed = True
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
