#!/usr/bin/env python3
import argparse
import importlib
import shutil
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from function_bench import CORNERS, LOAD, RAMP, REPO, SETUP, VDD, Bench, Failure, prepare  # noqa: E402

CELLS = ("tdff_1", "cnff_1", "errsticky4_1")
WORKERS = 2


def job(cell, corner, run, netlist, schematic=False):
    """Bench one cell at one corner in the run folder; return its report lines and whether it failed."""
    begin = time.monotonic()
    lines, failed = [], False

    def report(text, failed_line=False):
        nonlocal failed
        failed |= failed_line
        lines.append(f"{'FAIL ' if failed_line else ''}{cell} {corner}: {text}")

    bench = None
    try:
        module = importlib.import_module(cell)
        shutil.rmtree(run, ignore_errors=True)
        prepare(run, cell, module.PORTS, **({"cdl": netlist} if schematic else {"netlist": netlist}))
        bench = Bench(cell, corner, run, module.PINS, module.OUTPUTS, module.STEP, module.MAX_STEP)
        module.check(bench, lambda text, failed=False: report(text, failed))
    except Failure as error:
        report(str(error), True)
    except Exception as error:
        report(f"bench crashed: {type(error).__name__}: {error}", True)
    finally:
        try:
            if bench:
                bench.close()
        except Failure as error:
            report(str(error), True)
    report(f"{bench.runs if bench else 0} simulations in {time.monotonic() - begin:.0f} s")
    return lines, failed


def main():
    parser = argparse.ArgumentParser(description="function benches of tdff_1, cnff_1 and errsticky4_1")
    parser.add_argument("--cell", choices=CELLS, action="append")
    parser.add_argument("--corner", choices=sorted(CORNERS), action="append")
    parser.add_argument("--schematic", action="store_true",
                        help="simulate the CDL schematics instead of build/extracted/CELL.spice")
    parser.add_argument("--run-dir", type=Path, default=REPO / "build" / "function")
    args = parser.parse_args()

    folder, suffix = ("cells", "cdl") if args.schematic else ("build/extracted", "spice")
    source = f"{folder}/CELL.{suffix}"
    print(f"function benches on {source}: VDD {VDD} V, ideal {RAMP * 1e12:.0f} ps ramps on every input, "
          f"{LOAD * 1e15:.0f} fF on every output, outputs sampled {SETUP * 1e12:.0f} ps before the rising CLK edge")
    begin = time.monotonic()
    jobs = [(cell, corner) for cell in args.cell or CELLS for corner in args.corner or sorted(CORNERS)]
    failed = False
    with ProcessPoolExecutor(max_workers=WORKERS) as pool:
        futures = []
        for cell, corner in jobs:
            run = args.run_dir.resolve() / corner / cell
            futures.append(pool.submit(job, cell, corner, run, REPO / folder / f"{cell}.{suffix}", args.schematic))
        for future in futures:
            lines, job_failed = future.result()
            print("\n".join(lines), flush=True)
            failed |= job_failed
    print(f"function benches {'FAIL' if failed else 'PASS'} in {time.monotonic() - begin:.0f} s")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
