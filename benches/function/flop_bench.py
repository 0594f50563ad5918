from function_bench import SETUP, Failure, crossing, level, logic, rising_edges, sample

PORTS = ("CLK", "D", "VGND", "VNB", "VPB", "VPWR", "Q", "ERR")
PINS = ("clk", "d", "vgnd", "vgnd", "vpwr", "vpwr", "q", "err")
OUTPUTS = ("q", "err")
PROBES = ("clk", "d", "q", "err")
STEP, MAX_STEP = 5e-12, 20e-12
START = 0.5e-9              # first rising CLK edge


def clock(period, edges):
    rises = [START + index * period for index in range(edges)]
    return 0, [(rise, 1) for rise in rises] + [(rise + period / 2, 0) for rise in rises]


# FUNCTIONAL RUN
def sequence(bench, period, late, expected, name):
    """D rises a quarter period before edge 1, falls and rises `late` from edges 2 and 3, and falls
    a quarter period before edge 5. Returns the edges where Q and ERR differ from `expected`."""
    rises = [START + index * period for index in range(7)]
    d = (0, [(rises[1] - period / 4, 1), (rises[2] + late, 0), (rises[3] + late, 1), (rises[5] - period / 4, 0)])
    waves = bench.simulate(name, {"clk": clock(period, 7), "d": d}, rises[6] + period / 4, PROBES)
    edges = rising_edges(waves, 7)
    wrong = []
    for index, (q, err) in enumerate(expected, start=1):
        moment = edges[index] - SETUP
        got = (logic(waves, "q", moment), logic(waves, "err", moment))
        if got != (q, err):
            wrong.append(f"Q {got[0]} ERR {got[1]} before edge {index}, expected Q {q} ERR {err}")
    return wrong


# ONE D CHANGE
def one_change(bench, period, rising, offset, tag, fresh, undecided):
    """D moves once, `offset` from the second rising CLK edge, and Q and ERR are read before the third.

    Returns D's level before the change, the levels of Q and ERR (None between 20 and 80 % of VDD),
    D's measured offset and the run's name. An undecided search run is added to `undecided`; an
    undecided fresh run fails.
    """
    before = 0 if rising else 1
    rises = [START + index * period for index in range(3)]
    sources = {"clk": clock(period, 3), "d": (before, [(rises[1] + offset, 1 - before)])}
    name = f"{'rise' if rising else 'fall'}_{tag}_{bench.runs + 1:02d}"
    waves = bench.simulate(name, sources, rises[2] + period / 4, PROBES, fresh)
    edges = rising_edges(waves, 3)
    moved = crossing(waves, "d", rising, edges[0]) - edges[1]
    moment = edges[2] - SETUP
    q, err = level(waves, "q", moment), level(waves, "err", moment)
    if q is None or err is None:
        volts = sample(waves, "q", moment), sample(waves, "err", moment)
        if fresh:
            raise Failure(f"{name}: Q {volts[0]:.3f} V and ERR {volts[1]:.3f} V with D moved "
                          f"{moved * 1e12:+.1f} ps from the edge")
        undecided.append((moved, *volts))
    return before, q, err, moved, name
