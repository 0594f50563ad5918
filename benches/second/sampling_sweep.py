import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

from edff_1_tt import REPO
from kit_driven import PERIOD, SAMPLE_AFTER, Bench, clock_edges, level, slew
from ivmon.characterise import CORNERS, bisect
from ivmon.spice import Failure, crossing, sample

RUN = REPO / "build" / "second" / "sampling_sweep"
STEP = 10e-12                   # between trials, at the D source
LEAD, TRAIL = 50e-12, 200e-12   # the sweep, before and after the last D that Q takes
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


def sweep(trial, centre, step=STEP, lead=LEAD, trail=TRAIL):
    """Trials from `lead` before `centre` to `trail` after it, `step` apart, by count."""
    count = int(round((lead + trail) / step))
    return [trial(centre + lead - index * step) for index in range(count + 1)]


def run_sweep(cell, corner, rising, run=RUN):
    family(cell)
    bench = Bench(cell, corner, Path(run) / f"{cell}_{corner}_{'rise' if rising else 'fall'}")
    try:
        def trial(before_rise):
            return sweep_trial(bench, rising, before_rise)
        return sweep(trial, last_taken(trial))
    finally:
        bench.close()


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
    parser.add_argument("--cell", action="append")
    parser.add_argument("--corner", choices=sorted(CORNERS), action="append")
    parser.add_argument("--run-dir", type=Path, default=RUN)
    args = parser.parse_args(argv)
    status = 0
    for cell in args.cell or ["tdff_1"]:
        for corner in args.corner or ["ss_n40C_1v28"]:
            for rising in (True, False):
                try:
                    text, failed = report(cell, corner, rising, run_sweep(cell, corner, rising, args.run_dir))
                except Failure as error:
                    print(f"{cell} {corner}: {error}", file=sys.stderr)
                    return 2
                print(text, flush=True)
                status |= bool(failed)
    return status


if __name__ == "__main__":
    sys.exit(main())
