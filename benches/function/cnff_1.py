from dataclasses import dataclass

# run_function.py and the tests read the flop's ports, steps and clock from this module
from flop_bench import MAX_STEP, OUTPUTS, PINS, PORTS, PROBES, START, STEP, clock, one_change, sequence  # noqa: F401
from function_bench import Failure, bisect

STEPS = 8


@dataclass
class Setting:
    period: float
    late: float             # D offset of the functional run's late changes, inside the window
    canary: tuple           # bracket (caught by both flops, caught by the main flop alone)
    main: tuple             # bracket (caught by the main flop alone, caught by neither)


SETTINGS = {
    "tt_025C_1v28": Setting(5e-9, -500e-12, (-1600e-12, -500e-12), (-500e-12, 300e-12)),
    "ss_n40C_1v28": Setting(10e-9, -800e-12, (-3500e-12, -800e-12), (-800e-12, 600e-12)),
}


# FUNCTIONAL RUN
def functional(bench, setting, late, name="functional"):
    """D changes a quarter period before some edges and `late` before others."""
    expected = [(0, 0), (1, 0), (0, 1), (1, 1), (1, 0), (0, 0)]     # Q and ERR before edges 1 to 6
    return sequence(bench, setting.period, late, expected, name)


# WINDOW RUNS
class Window:
    """D moves once, `offset` from the second rising CLK edge, and Q and ERR are read before the third.

    Q takes the new value when the main flop caught it, and ERR is high when the canary did not.
    A search run that leaves Q or ERR between 20 and 80 % of VDD counts as missed and is listed;
    in a fresh run it fails.
    """

    def __init__(self, bench, setting, rising):
        self.bench, self.period, self.rising = bench, setting.period, rising
        self.undecided = []

    def run(self, offset, tag, fresh=False):
        """Whether the main flop took D (None when Q or ERR is undecided), ERR, D's offset and the name."""
        before, q, err, moved, name = one_change(self.bench, self.period, self.rising, offset, tag, fresh,
                                                 self.undecided)
        if q is None or err is None:
            return None, None, moved, name
        if q == before and err:
            raise Failure(f"{name}: ERR high while Q kept its value, D moved {moved * 1e12:+.1f} ps from the edge")
        return q != before, err == 1, moved, name

    def canary(self, offset):
        """Caught when both flops took D, missed when the main flop alone did."""
        main, err, moved, name = self.run(offset, "canary")
        if main is False:
            raise Failure(f"{name}: the main flop missed D moved {moved * 1e12:+.1f} ps from the edge")
        return main is True and not err, moved

    def main(self, offset):
        """Caught when the main flop took D and the canary did not."""
        main, err, moved, _ = self.run(offset, "main")
        return main is True and err, moved


def window(bench, setting, rising):
    search = Window(bench, setting, rising)
    try:
        canary, _ = bisect(search.canary, *setting.canary, STEPS)
    except Failure as error:
        raise Failure(f"canary edge: {error}") from None
    try:
        main, _ = bisect(search.main, *setting.main, STEPS)
    except Failure as error:
        raise Failure(f"main edge: {error}") from None
    width = main[1] - canary[1]
    if width <= 0:
        raise Failure(f"the canary's last capture at {canary[1] * 1e12:+.1f} ps is not before the main "
                      f"flop's at {main[1] * 1e12:+.1f} ps")

    # fresh runs: just inside the window and well before it
    margin = max(10e-12, 0.05 * width)
    inside = search.run(main[0] - margin, "inside", fresh=True)
    well_before = search.run(setting.canary[0], "before", fresh=True)
    if not (inside[0] and inside[1]):
        raise Failure(f"{inside[3]}: ERR low for D moved {inside[2] * 1e12:+.1f} ps from the edge, inside the window")
    if not well_before[0] or well_before[1]:
        raise Failure(f"{well_before[3]}: ERR high or Q missed for D moved {well_before[2] * 1e12:+.1f} ps "
                      f"from the edge, well before the window")
    return canary[1], main[1], inside[2], well_before[2], search.undecided


def check(bench, report):
    setting = SETTINGS[bench.corner]
    try:
        wrong = functional(bench, setting, setting.late)
        if wrong:
            raise Failure("functional run: " + "; ".join(wrong))
        report(f"ERR raised for a D fall and a D rise {-setting.late * 1e12:.0f} ps before the rising CLK edge "
               f"and not for either {setting.period / 4 * 1e12:.0f} ps before it, Q as expected before all six edges")
    except Failure as error:
        report(str(error), failed=True)
    for rising in (True, False):
        direction = "D rise" if rising else "D fall"
        try:
            canary, main, inside, before, undecided = window(bench, setting, rising)
        except Failure as error:
            report(f"{direction}: {error}", failed=True)
            continue
        report(f"{direction}: canary's latest capture {canary * 1e12:+.1f} ps, main flop's {main * 1e12:+.1f} ps, "
               f"window {(main - canary) * 1e12:.1f} ps wide; ERR high at {inside * 1e12:+.1f} ps and low at "
               f"{before * 1e12:+.1f} ps (fresh runs)")
        for moved, q, err in undecided:
            report(f"{direction}: search run at {moved * 1e12:+.1f} ps left Q at {q:.3f} V and ERR at {err:.3f} V, "
                   f"counted as missed")
