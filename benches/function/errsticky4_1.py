from function_bench import HIGH, LOW, SETUP, Failure, crossing, rising_edges, span

PORTS = ("CLK", "E0", "E1", "E2", "E3", "RESET_B", "VGND", "VNB", "VPB", "VPWR", "ERR")
PINS = ("clk", "e0", "e1", "e2", "e3", "reset_b", "vgnd", "vgnd", "vpwr", "vpwr", "err")
OUTPUTS = ("err",)
PROBES = ("clk", "reset_b", "err")
STEP, MAX_STEP = 5e-12, 20e-12
PERIOD = 4e-9
START = 1e-9                # first rising CLK edge, with RESET_B low
BLOCK = 5                   # edges per set and clear
FIRST = 2                   # edge of the first set
BLOCKS = 4                  # E0 to E3 set ERR in turn
FINAL = FIRST + BLOCK * BLOCKS
EDGES = FINAL + 2


def edge(index):
    return START + index * PERIOD


def sequence():
    """Sources of the whole run and, per block, the set edge, the clear time and the E input under clear."""
    clk = (0, [(edge(index), 1) for index in range(EDGES)] + [(edge(index) + PERIOD / 2, 0) for index in range(EDGES)])
    reset = [(edge(0) + 0.75 * PERIOD, 1)]
    inputs = {index: [] for index in range(4)}
    blocks = []
    for block in range(BLOCKS):
        first = FIRST + block * BLOCK

        # set by E(block) across edge `first`, held across the next two edges
        inputs[block] += [(edge(first - 1) + 0.25 * PERIOD, 1), (edge(first) + 0.25 * PERIOD, 0)]

        # clear in the high CLK phase on even blocks and the low phase on odd ones
        phase = 0.25 if block % 2 == 0 else 0.75
        clear = edge(first + 2) + phase * PERIOD
        reset.append((clear, 0))

        # a late E input across the next edge, while RESET_B is low
        late = (block + 2) % 4
        inputs[late] += [(edge(first + 3) - 0.15 * PERIOD, 1), (edge(first + 3) + 0.25 * PERIOD, 0)]
        # The release in the high CLK phase of odd blocks follows an edge that saw the late E
        # input, so only the master's own clear keeps ERR low there.
        release = edge(first + 3) + (0.3 if block % 2 else 0.75) * PERIOD
        reset.append((release, 1))
        blocks.append((block, first, clear, phase, late, release))

    # after the last release, one edge with every E low, then E0 sets ERR again
    inputs[0] += [(edge(FINAL - 1) + 0.25 * PERIOD, 1), (edge(FINAL) + 0.25 * PERIOD, 0)]
    sources = {"clk": clk, **{f"e{index}": (0, sorted(events)) for index, events in inputs.items()},
               "reset_b": (0, reset)}
    return sources, blocks


def check(bench, report):
    sources, blocks = sequence()
    waves = bench.simulate("sequence", sources, edge(EDGES - 1) + 0.25 * PERIOD, PROBES)
    edges = rising_edges(waves, EDGES)
    wrong = []

    def low(start, end, what):
        highest = span(waves, "err", start, end)[1]
        if highest > LOW:
            wrong.append(f"ERR reaches {highest:.3f} V {what}")

    def high(start, end, what):
        lowest = span(waves, "err", start, end)[0]
        if lowest < HIGH:
            wrong.append(f"ERR falls to {lowest:.3f} V {what}")

    def rise(index, name):
        try:
            return crossing(waves, "err", True, edges[index], edges[index] + PERIOD / 2) - edges[index]
        except Failure:
            wrong.append(f"{name} high across edge {index} does not set ERR")
            return None

    released = crossing(waves, "reset_b", True, 0.0)
    low(0.0, edges[FIRST], "after reset, before E is first high")
    figures = []
    for block, first, clear, phase, late, release in blocks:
        name = f"E{block}"
        delay = rise(first, name)
        high(edges[first + 1] - SETUP, clear, f"across the edges after {name} set it")

        # RESET_B falls before the next CLK edge, so ERR must be low by then
        fell = crossing(waves, "reset_b", False, released)
        released = crossing(waves, "reset_b", True, fell)
        try:
            cleared = crossing(waves, "err", False, fell, fell + PERIOD / 4) - fell
        except Failure:
            wrong.append(f"ERR does not fall within {PERIOD / 4 * 1e12:.0f} ps of RESET_B falling in block {block}")
            cleared = None
        low(fell + PERIOD / 4, edges[first + BLOCK],
            f"under RESET_B with E{late} high across edge {first + 3}, or after RESET_B rises")
        figures.append((name, delay, "high" if phase < 0.5 else "low", cleared))
    final = rise(FINAL, "E0")
    high(edges[FINAL + 1] - SETUP, edges[FINAL + 1], "after E0 set it again")

    if wrong:
        raise Failure("; ".join(wrong))
    report("ERR low after reset, held across two edges with every E low, kept low by RESET_B against a late "
           "E input, and low after RESET_B rises (in either CLK phase) until an edge with an E input high")
    for name, delay, phase, cleared in figures:
        report(f"{name} sets ERR {delay * 1e12:.1f} ps after the rising CLK edge, RESET_B (CLK {phase}) "
               f"clears it in {cleared * 1e12:.1f} ps")
    report(f"E0 sets ERR again {final * 1e12:.1f} ps after the rising CLK edge")
