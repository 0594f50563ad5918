from dataclasses import dataclass

from function_bench import SETUP, Failure, bisect, confirm, crossing, level, logic, rising_edges, sample

PORTS = ("CLK", "D", "VGND", "VNB", "VPB", "VPWR", "Q", "ERR")
PINS = ("clk", "d", "vgnd", "vgnd", "vpwr", "vpwr", "q", "err")
OUTPUTS = ("q", "err")
PROBES = ("clk", "d", "q", "err")
STEP, MAX_STEP = 5e-12, 20e-12
START = 0.5e-9              # first rising CLK edge
CLOSING_STEPS, OPENING_STEPS = 8, 7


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
    "tt_025C_1v28": Setting(5e-9, 300e-12, (300e-12, 2300e-12), (250e-12, -250e-12)),
    "ss_n40C_1v28": Setting(10e-9, 300e-12, (300e-12, 4300e-12), (450e-12, -450e-12)),
}
EARLY = 150e-12


def clock(period, edges):
    rises = [START + index * period for index in range(edges)]
    return 0, [(rise, 1) for rise in rises] + [(rise + period / 2, 0) for rise in rises]


# FUNCTIONAL RUN
def functional(bench, setting, late, name="functional"):
    """Early and late D changes in both directions, Q and ERR sampled before every edge."""
    period = setting.period
    rises = [START + index * period for index in range(7)]
    d = (0, [(rises[1] - period / 4, 1), (rises[2] + late, 0), (rises[3] + late, 1), (rises[5] - period / 4, 0)])
    expected = [(0, 0), (1, 0), (1, 1), (0, 1), (1, 0), (0, 0)]     # Q and ERR before edges 1 to 6
    waves = bench.simulate(name, {"clk": clock(period, 7), "d": d}, rises[6] + period / 4, PROBES)
    edges = rising_edges(waves, 7)
    wrong = []
    for index, (q, err) in enumerate(expected, start=1):
        moment = edges[index] - SETUP
        got = (logic(waves, "q", moment), logic(waves, "err", moment))
        if got != (q, err):
            wrong.append(f"Q {got[0]} ERR {got[1]} before edge {index}, expected Q {q} ERR {err}")
    return wrong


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
        before = 0 if self.rising else 1
        rises = [START + index * self.period for index in range(3)]
        sources = {"clk": clock(self.period, 3), "d": (before, [(rises[1] + offset, 1 - before)])}
        name = f"{'rise' if self.rising else 'fall'}_{tag}_{self.bench.runs + 1:02d}"
        waves = self.bench.simulate(name, sources, rises[2] + self.period / 4, PROBES, fresh)
        edges = rising_edges(waves, 3)
        moved = crossing(waves, "d", self.rising, edges[0]) - edges[1]
        moment = edges[2] - SETUP
        q, err = level(waves, "q", moment), level(waves, "err", moment)
        if err is None or q is None:
            volts = sample(waves, "q", moment), sample(waves, "err", moment)
            if fresh:
                raise Failure(f"{name}: Q {volts[0]:.3f} V and ERR {volts[1]:.3f} V with D moved "
                              f"{moved * 1e12:+.1f} ps after the edge")
            self.undecided.append((moved, *volts))
        return before, q, err, moved, name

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
