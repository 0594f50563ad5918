from dataclasses import dataclass

from function_bench import SETUP, Failure, bisect, crossing, level, logic, rising_edges, sample

PORTS = ("CLK", "D", "VGND", "VNB", "VPB", "VPWR", "Q", "ERR")
PINS = ("clk", "d", "vgnd", "vgnd", "vpwr", "vpwr", "q", "err")
OUTPUTS = ("q", "err")
PROBES = ("clk", "d", "q", "err")
STEP, MAX_STEP = 5e-12, 20e-12
START = 0.5e-9              # first rising CLK edge
STEPS = 8


@dataclass
class Setting:
    period: float
    late: float             # D offset of the functional run's late changes, inside the window
    canary: tuple           # bracket (caught by both flops, caught by the main flop alone)
    main: tuple             # bracket (caught by the main flop alone, caught by neither)


SETTINGS = {
    "tt_025C_1v28": Setting(5e-9, -60e-12, (-1200e-12, -60e-12), (-60e-12, 300e-12)),
    "ss_n40C_1v28": Setting(10e-9, -150e-12, (-2500e-12, -150e-12), (-150e-12, 600e-12)),
}


def clock(period, edges):
    rises = [START + index * period for index in range(edges)]
    return 0, [(rise, 1) for rise in rises] + [(rise + period / 2, 0) for rise in rises]


# FUNCTIONAL RUN
def functional(bench, setting, late, name="functional"):
    """D changes a quarter period before some edges and `late` before others; Q and ERR sampled before every edge."""
    period = setting.period
    rises = [START + index * period for index in range(7)]
    d = (0, [(rises[1] - period / 4, 1), (rises[2] + late, 0), (rises[3] + late, 1), (rises[5] - period / 4, 0)])
    expected = [(0, 0), (1, 0), (0, 1), (1, 1), (1, 0), (0, 0)]     # Q and ERR before edges 1 to 6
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
    """D moves once, `offset` from the second rising CLK edge, and Q and ERR are read before the third.

    Q takes the new value when the main flop caught it, and ERR is high when the canary did not.
    A search run that leaves Q or ERR between 20 and 80 % of VDD counts as missed and is listed;
    in a fresh run it fails.
    """

    def __init__(self, bench, setting, rising):
        self.bench, self.period, self.rising = bench, setting.period, rising
        self.undecided = []

    def run(self, offset, tag, fresh=False):
        before = 0 if self.rising else 1
        rises = [START + index * self.period for index in range(3)]
        sources = {"clk": clock(self.period, 3), "d": (before, [(rises[1] + offset, 1 - before)])}
        name = f"{'rise' if self.rising else 'fall'}_{tag}_{self.bench.runs + 1:02d}"
        waves = self.bench.simulate(name, sources, rises[2] + self.period / 4, PROBES, fresh)
        edges = rising_edges(waves, 3)
        moved = crossing(waves, "d", self.rising, edges[0]) - edges[1]
        moment = edges[2] - SETUP
        q, err = level(waves, "q", moment), level(waves, "err", moment)
        if q is None or err is None:
            volts = sample(waves, "q", moment), sample(waves, "err", moment)
            if fresh:
                raise Failure(f"{name}: Q {volts[0]:.3f} V and ERR {volts[1]:.3f} V with D moved "
                              f"{moved * 1e12:+.1f} ps from the edge")
            self.undecided.append((moved, *volts))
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
