from dataclasses import dataclass

# run_function.py and the tests read the flop's ports, steps and clock from this module
from flop_bench import MAX_STEP, OUTPUTS, PINS, PORTS, PROBES, START, STEP, clock, one_change, sequence  # noqa: F401
from function_bench import Failure, bisect, confirm

CLOSING_STEPS, OPENING_STEPS = 8, 8


@dataclass
class Setting:
    period: float
    late: float             # D offset of the functional run's late changes
    closing: tuple          # bracket (caught, missed)
    opening: tuple


# The clock's high phase must outlast the closing bracket, or the bisection finds the falling edge.
# The late changes lie 300 ps after the edge because the main flop still takes a rising D 150 ps
# after an edge at which Q changes, at both corners (EARLY below shows it on every run).
SETTINGS = {
    "tt_025C_1v28": Setting(5e-9, 300e-12, (300e-12, 2300e-12), (250e-12, -1000e-12)),
    "ss_n40C_1v28": Setting(10e-9, 300e-12, (300e-12, 4300e-12), (450e-12, -1600e-12)),
}
EARLY = 150e-12


# FUNCTIONAL RUN
def functional(bench, setting, late, name="functional"):
    """Early and late D changes in both directions, Q and ERR sampled before every edge."""
    expected = [(0, 0), (1, 0), (1, 1), (0, 1), (1, 0), (0, 0)]     # Q and ERR before edges 1 to 6
    return sequence(bench, setting.period, late, expected, name)


# WINDOW RUNS
class Window:
    """D moves once, `offset` after the second rising CLK edge, and Q and ERR are read before the third.

    Near an edge the pulsed latch can hold t between the rails for nanoseconds. A search run that
    leaves ERR between 20 and 80 % of VDD counts as missed and is listed, and a confirmation run
    that does so fails.
    """

    def __init__(self, bench, setting, rising):
        self.bench, self.period, self.rising = bench, setting.period, rising
        self.undecided = []

    def run(self, offset, tag, fresh):
        return one_change(self.bench, self.period, self.rising, offset, tag, fresh, self.undecided)

    def closing(self, offset, fresh=False):
        before, q, err, moved, name = self.run(offset, "confirm" if fresh else "close", fresh)
        if q != before:
            raise Failure(f"{name}: Q is {q} with D moved {moved * 1e12:+.1f} ps after the edge, expected {before}")
        return err == 1, moved

    def opening(self, offset):
        before, q, err, moved, name = self.run(offset, "open", False)
        if q is None or err is None:
            return False, moved
        if q == before and err:
            return True, moved
        if q != before and not err:
            return False, moved
        raise Failure(f"{name}: Q {q} and ERR {err} with D moved {moved * 1e12:+.1f} ps after the edge")


def window(bench, setting, rising):
    """Opening and closing edges of the window, the closing one confirmed by two fresh runs."""
    search = Window(bench, setting, rising)
    try:
        opening, _ = bisect(search.opening, *setting.opening, OPENING_STEPS)
    except Failure as error:
        raise Failure(f"opening edge: {error}") from None
    try:
        closing, missed = bisect(search.closing, *setting.closing, CLOSING_STEPS)
        width = closing[1] - opening[1]
        if width <= 0:
            raise Failure(f"the window closes at {closing[1] * 1e12:+.1f} ps, before it opens")
        margin = max(10e-12, 0.05 * width)
        confirm(lambda offset: search.closing(offset, fresh=True), closing[0] - margin, closing[0] + margin)
    except Failure as error:
        raise Failure(f"closing edge: {error}") from None
    return opening[1], closing[1], missed[1] - closing[1], margin, search.undecided


def check(bench, report):
    setting = SETTINGS[bench.corner]
    try:
        wrong = functional(bench, setting, setting.late)
        if wrong:
            raise Failure("functional run: " + "; ".join(wrong))
        report(f"ERR raised for a D rise and a D fall {setting.late * 1e12:.0f} ps after the rising CLK edge and "
               f"not for either {setting.period / 4 * 1e12:.0f} ps before it, Q as expected before all six edges")
    except Failure as error:
        report(str(error), failed=True)

    # the same run with the late changes inside the main flop's hold, reported and not judged
    try:
        wrong = functional(bench, setting, EARLY, "functional_early")
        report(f"with the late changes {EARLY * 1e12:.0f} ps after the edge: "
               + ("; ".join(wrong) if wrong else "Q and ERR as expected"))
    except Failure as error:
        report(f"with the late changes {EARLY * 1e12:.0f} ps after the edge: {error}", failed=True)
    for rising in (True, False):
        direction = "D rise" if rising else "D fall"
        try:
            opening, closing, resolution, margin, undecided = window(bench, setting, rising)
        except Failure as error:
            report(f"{direction}: {error}", failed=True)
            continue
        report(f"{direction}: window opens {opening * 1e12:+.1f} ps, closes {closing * 1e12:+.1f} ps "
               f"(next missed {resolution * 1e12:.1f} ps later), confirmed {margin * 1e12:.1f} ps either side")
        for moved, q, err in undecided:
            report(f"{direction}: search run at {moved * 1e12:+.1f} ps left Q at {q:.3f} V and ERR at {err:.3f} V, "
                   f"counted as missed")
