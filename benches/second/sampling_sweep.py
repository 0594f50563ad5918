import argparse
import os
import sys
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from edff_1_tt import REPO
from kit_driven import PERIOD, SAMPLE_AFTER, Bench, clock_edges, level, slew
from ivmon.characterise import CORNERS, bisect
from ivmon.spice import Failure, crossing, sample

RUN = REPO / "build" / "second" / "sampling_sweep"
# Trials at the D source, around the last D that Q takes: STEP apart from FINE before it to FINE
# after it, and for the cells and corners of WIDE also COARSE_STEP apart beyond that, from LEAD
# before it to TRAIL after it (the span where tdff_1 once missed a late D at ss_n40C_1v28).
STEP, FINE = 0.5e-12, 12e-12
COARSE_STEP, LEAD, TRAIL = 10e-12, 50e-12, 200e-12
WIDE = {("tdff_1", "ss_n40C_1v28")}
CELLS = ("edff_1", "tdff_1", "cnff_1")
CASES = tuple((cell, corner, rising) for cell in CELLS for corner in sorted(CORNERS) for rising in (True, False))
SEARCH_BRACKET = (3e-9, -1e-9)  # D source edge before the rising clock source edge: taken, missed
SEARCH_STEPS = 11
Q_BEFORE = 0.2e-9               # Q is read this long before the next rising edge


@dataclass
class Outcome:
    name: str
    offset: float       # s, D's middle at the pin before CLK's rising middle at the pin
    data_slew: float    # s, D's edge at the pin
    taken: int          # Q at the new level before the next edge: 1, 0, or None between 20 and 80 %
    flagged: int        # the collector after the next edge: 1, 0, or None
    volts: tuple        # Q and the collector at those moments

    def word(self):
        if self.taken is None or self.flagged is None:
            return "undecided"
        return {(1, 1): "taken and flagged", (1, 0): "taken", (0, 1): "flagged", (0, 0): "neither"}[
            (self.taken, self.flagged)]


def family(cell):
    name = cell.split("_")[0]
    if name not in ("edff", "tdff", "cnff"):
        raise Failure(f"{cell}: the sweep judges edff, tdff and cnff cells only")
    return name


def judged(cell, outcome):
    """tdff and edff must take a change on the edge into Q or flag it. cnff's canary samples D through
    its delay line and misses every D near the main flop's sampling point, so a D that Q takes must be
    flagged there. Every level must be decided."""
    if outcome.taken is None or outcome.flagged is None:
        return False
    if family(cell) == "cnff":
        return outcome.flagged == 1 or outcome.taken == 0
    return outcome.taken == 1 or outcome.flagged == 1


def sweep_trial(bench, rising, before_rise, fresh=False):
    """D holds the old level for a cycle and moves once, its source edge `before_rise` ahead of the
    second rising clock source edge. Q is read just before the next rising edge, the collector after it."""
    rises, _ = clock_edges()
    old = 0 if rising else 1
    name, waves = bench.simulate(old, [(rises[1] - before_rise, 1 - old)], fresh)
    edge = crossing(waves, "clk", True, rises[1] - PERIOD / 4)
    moved = crossing(waves, "d", rising, rises[0] + PERIOD / 4)
    following = crossing(waves, "clk", True, edge + PERIOD / 2)
    moment, later = following - Q_BEFORE, following + SAMPLE_AFTER
    q = level(waves, "q", moment)
    taken = None if q is None else int(q == 1 - old)
    return Outcome(name, edge - moved, slew(waves, "d", rising, rises[0] + PERIOD / 4), taken,
                   level(waves, "col", later), (sample(waves, "q", moment), sample(waves, "col", later)))


def last_taken(trial, steps=SEARCH_STEPS, bracket=SEARCH_BRACKET):
    """Source time of the last D that Q takes, by bisection; an undecided Q counts as not taken."""
    try:
        taken_at, _ = bisect(lambda before_rise: trial(before_rise).taken == 1, *bracket, steps)
    except Failure as error:
        raise Failure(f"Q's sampling point is outside the bracket {bracket[0] * 1e9:+.1f} to "
                      f"{bracket[1] * 1e9:+.1f} ns before the edge ({error})") from None
    return taken_at


def sweep(trial, centre, step=STEP, fine=FINE, coarse_step=COARSE_STEP, lead=LEAD, trail=TRAIL):
    """Trials `step` apart from `fine` before `centre` to `fine` after it, and `coarse_step` apart
    beyond, counted from those ends, out to `lead` before it and `trail` after it rounded to whole
    steps, earliest D first."""
    count = int(round(2 * fine / step))
    points = [centre + fine - index * step for index in range(count + 1)]
    before = [centre + fine + index * coarse_step for index in range(1, int(round((lead - fine) / coarse_step)) + 1)]
    after = [centre - fine - index * coarse_step for index in range(1, int(round((trail - fine) / coarse_step)) + 1)]
    return [trial(point) for point in sorted(before, reverse=True) + points + after]


def run_sweep(cell, corner, rising, run=RUN):
    family(cell)
    bench = Bench(cell, corner, Path(run) / case_name(cell, corner, rising))
    try:
        def trial(before_rise):
            return sweep_trial(bench, rising, before_rise)
        if (cell, corner) in WIDE:
            return sweep(trial, last_taken(trial))
        return sweep(trial, last_taken(trial), lead=FINE, trail=FINE)
    finally:
        bench.close()


def case_name(cell, corner, rising):
    return f"{cell}_{corner}_{'rise' if rising else 'fall'}"


def run_case(case, run=RUN):
    """One case in its own run folder: (outcomes, None), or (None, the reason it could not run)."""
    try:
        return run_sweep(*case, run), None
    except Failure as error:
        return None, str(error)


def run_cases(cases, run=RUN, jobs=1):
    """Every case, `jobs` at a time, one ngspice each; a dict from case to run_case's answer."""
    cases = list(cases)
    with ProcessPoolExecutor(max_workers=max(1, min(jobs, len(cases)))) as pool:
        futures = {case: pool.submit(run_case, case, run) for case in cases}
        return {case: future.result() for case, future in futures.items()}


def report(cell, corner, rising, outcomes):
    lines = [f"{cell} {corner} D {'rise' if rising else 'fall'}, D at the pin before CLK's rising middle:"]
    for outcome in outcomes:
        lines.append(f"  {outcome.offset * 1e9:+.3f} ns  Q {outcome.volts[0]:.3f} V  collector "
                     f"{outcome.volts[1]:.3f} V  {outcome.word()}{'' if judged(cell, outcome) else '  FAILS'}")
    failed = [outcome for outcome in outcomes if not judged(cell, outcome)]
    lines.append(f"  {len(failed)} of {len(outcomes)} trials fail, D slew {outcomes[0].data_slew * 1e9:.3f} ns")
    return "\n".join(lines), failed


def main(argv=None):
    parser = argparse.ArgumentParser(description="D swept across the main flop's sampling point with kit drivers")
    parser.add_argument("--cell", action="append", choices=CELLS)
    parser.add_argument("--corner", choices=sorted(CORNERS), action="append")
    parser.add_argument("--run-dir", type=Path, default=RUN)
    parser.add_argument("--jobs", type=int, default=os.cpu_count())
    args = parser.parse_args(argv)
    cases = [case for case in CASES if case[0] in (args.cell or CELLS) and case[1] in (args.corner or CORNERS)]
    status = 0
    for (cell, corner, rising), (outcomes, error) in run_cases(cases, args.run_dir, args.jobs).items():
        if error is not None:
            print(f"{case_name(cell, corner, rising)}: {error}", file=sys.stderr)
            status = 2
            continue
        text, failed = report(cell, corner, rising, outcomes)
        print(text, flush=True)
        status = status or int(bool(failed))
    return status


if __name__ == "__main__":
    sys.exit(main())
