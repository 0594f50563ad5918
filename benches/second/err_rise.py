import argparse
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from edff_1_tt import (LIBERTY, MODELS, PROCESS, REPO, SPICEINIT, TEMPERATURE, VDD, SecondFailure, crossing,
                       load_liberty, only, pwl, ramp, simulate, table, text_of)

CELLS = ("edff_1", "tdff_1", "cnff_1")
CORNER = "tt_025C_1v28"
RUN = REPO / "build" / "second" / "err_rise"
TOLERANCE = 0.10
SETTLE = 3e-9                   # between the settling CLK edges, and after the edge under test
MAX_STEP = 5e-12


# LIBERTY AND DESCRIPTION
@dataclass
class Point:
    slew: float                 # s, first slew point
    load: float                 # F, first load point
    delay: float                # s, CLK to ERR rise there


def read_point(path, cell):
    """CLK to ERR rise of `cell` at the first point of its table, with that point's slew and load."""
    library = load_liberty(path)
    if text_of(library.get("time_unit")).lower() != "1ns":
        raise SecondFailure(f"{path}: time_unit is {text_of(library.get('time_unit'))}, expected 1ns")
    templates = {text_of(group.args[0]): group for group in library.get_groups("lu_table_template") if group.args}
    found = only([group for group in library.get_groups("cell") if group.args and text_of(group.args[0]) == cell],
                 f"{path}: cell {cell}")
    err = only([group for group in found.get_groups("pin") if group.args and text_of(group.args[0]) == "ERR"],
               f"{cell} pin ERR")
    timing = only([group for group in err.get_groups("timing") if text_of(group.get("related_pin")) == "CLK"
                   and text_of(group.get("timing_type")) == "rising_edge"], f"{cell} ERR timing from CLK")
    where = f"{cell} ERR cell_rise"
    (slews, loads), values = table(only(timing.get_groups("cell_rise"), where), templates, where)
    return Point(slews[0] * 1e-9, loads[0] * 1e-12, float(values[0, 0]) * 1e-9)


def late_offsets(description, corner=CORNER):
    """D offsets from the CLK edge that the detector takes and the main flop does not, by D's new level."""
    try:
        late = tomllib.loads(Path(description).read_text())["late"][corner]
        return {1: float(late["rise"]) * 1e-9, 0: float(late["fall"]) * 1e-9}
    except (OSError, KeyError, TypeError, ValueError, tomllib.TOMLDecodeError) as error:
        raise SecondFailure(f"{description}: no late D offsets for {corner} ({error})") from None


def expected(late, glitches):
    """The Liberty's CLK to ERR rise: the slowest late D answer, or an earlier glitch."""
    if not late:
        raise SecondFailure("no late D run shows ERR rising")
    return min([max(late)] + list(glitches))


def expected_edff(falls, glitches):
    """edff's ERR rises after a CLK edge only as a glitch, so its Liberty gives the earliest ERR
    movement: the glitch, or else the fall of an ERR that a D change in the high phase had set."""
    if not falls:
        raise SecondFailure("no run shows ERR falling at the edge")
    return min(list(falls) + list(glitches))


# RUNS
PINS = {"CLK": "clk", "D": "d", "VGND": "0", "VNB": "0", "VPB": "vdd", "VPWR": "vdd", "Q": "q", "ERR": "err"}


def settling(start, slew):
    """Two settling CLK pulses from `start`, one SETTLE apart, and the time of the first edge."""
    first = start + ramp(slew)
    return first, [(first, 1), (first + SETTLE / 2, 0), (first + SETTLE, 1), (first + 1.5 * SETTLE, 0)]


def edge_times(start, offset, slew):
    """The settling pulses, then the edge under test, and D's change `offset` from it."""
    first, clock = settling(start, slew)
    edge = first + 2 * SETTLE + abs(offset) + ramp(slew)
    return clock + [(edge, 1)], edge, edge + offset


def high_phase_times(start, slew, share):
    """The settling pulses, a D change `share` of a period after the last rising edge, and the edge
    under test a period after that edge; a share under a half lands in the high phase."""
    first, clock = settling(start, slew)
    return clock + [(first + 2 * SETTLE, 1)], first + 2 * SETTLE, first + (1 + share) * SETTLE


def port_order(netlist, cell):
    header = next((line for line in Path(netlist).read_text().splitlines()
                   if line.lower().startswith(f".subckt {cell}")), None)
    if header is None:
        raise SecondFailure(f"{netlist} has no .subckt {cell}")
    order = header.split()[2:]
    if sorted(order) != sorted(PINS):
        raise SecondFailure(f"{netlist}: ports {order}")
    return order


def run_case(run, cell, netlist, order, point, level, times, title):
    """D starts at the other level, the settling pulses store it, and D moves to `level`; `times` gives
    the CLK edges, the edge under test and D's change. Returns the edge time and the waves."""
    clock, edge, change = times
    stop = edge + ramp(point.slew) + SETTLE + 2e-9
    lines = [f"* {cell} second simulation, {title}", f".lib {MODELS} {PROCESS}", f".include {Path(netlist).resolve()}",
             f".temp {TEMPERATURE}", f"vdd vdd 0 {VDD}",
             f"vclk clk 0 {pwl(0, clock, point.slew)}",
             f"vd d 0 {pwl(1 - level, [(change, level)], point.slew)}",
             f"x1 {' '.join(PINS[port] for port in order)} {cell}",
             f"cq q 0 {point.load:.6g}", f"cerr err 0 {point.load:.6g}",
             ".control", "set wr_singlescale", "set wr_vecnames", "set numdgt=14",
             f"tran {MAX_STEP / 4:.4g} {stop:.13g} 0 {MAX_STEP:.4g}", f"wrdata {title}.txt v(clk) v(d) v(q) v(err)",
             ".endc", ".end"]
    waves = simulate(run, title, "\n".join(lines) + "\n")[".txt"]
    return edge, waves


def err_fall(waves, edge):
    time, err = waves["time"], waves["v(err)"]
    moment = crossing(time, err, False, edge)
    return None if moment is None or err[-1] > 0.1 * VDD else moment - edge


def err_rise(waves, edge):
    """ERR's first rise through half the supply after the edge, and whether it stays up."""
    time, err = waves["time"], waves["v(err)"]
    moment = crossing(time, err, True, edge)
    if moment is None:
        return None, False
    return moment - edge, err[-1] > 0.9 * VDD


def glitch(waves, edge, cell, what):
    """ERR's rise through half the supply after an edge that must leave it low, or None."""
    delay, stays = err_rise(waves, edge)
    if delay is not None and stays:
        raise SecondFailure(f"{cell}: ERR rises and stays after {what}")
    return delay


def second_err_rise(cell, liberty=LIBERTY, netlist=None, run=RUN):
    """(Liberty value, re-simulated value, the runs' delays) of CLK to ERR rise at the first table point."""
    netlist = Path(netlist or REPO / "build" / "extracted" / f"{cell}.spice")
    if not netlist.is_file():
        raise SecondFailure(f"no extracted netlist {netlist}; it is written by make")
    order = port_order(netlist, cell)
    point = read_point(liberty, cell)
    run = Path(run) / cell
    run.mkdir(parents=True, exist_ok=True)
    (run / ".spiceinit").write_text(SPICEINIT)
    answers, glitches, runs = [], [], {}
    for level in (1, 0):
        if cell.startswith("edff"):
            # a D change in the high phase sets ERR through the shadow, and the next edge clears it
            what = f"a D to {level} in the high phase"
            edge, waves = run_case(run, cell, netlist, order, point, level,
                                   high_phase_times(0.2e-9, point.slew, 0.25), f"high_{level}")
            runs[what] = delay = err_fall(waves, edge)
            if delay is None:
                raise SecondFailure(f"{cell}: ERR does not fall at the edge after {what}")
            quiet, times = f"a D to {level} in the low phase", high_phase_times(0.2e-9, point.slew, 0.75)
        else:
            what = f"a late D to {level}"
            offset = late_offsets(REPO / "cells" / f"{cell}.pins.toml")[level]
            edge, waves = run_case(run, cell, netlist, order, point, level, edge_times(0.2e-9, offset, point.slew),
                                   f"late_{level}")
            delay, stays = err_rise(waves, edge)
            runs[what] = delay
            if delay is None or not stays:
                raise SecondFailure(f"{cell}: ERR does not rise and stay after {what}")
            # the same D change well before the edge moves Q, and ERR may glitch as Q and the detector switch
            quiet, times = f"an early D to {level}", edge_times(0.2e-9, -SETTLE / 2, point.slew)
        answers.append(delay)
        edge, waves = run_case(run, cell, netlist, order, point, level, times, f"quiet_{level}")
        runs[quiet] = delay = glitch(waves, edge, cell, quiet)
        if delay is not None:
            glitches.append(delay)
    rule = expected_edff if cell.startswith("edff") else expected
    return point, rule(answers, glitches), runs


def agrees(value, measured, tolerance=TOLERANCE):
    return abs(value - measured) <= tolerance * abs(measured)


def main(argv=None):
    parser = argparse.ArgumentParser(description=f"second simulation of CLK to ERR rise at {CORNER}")
    parser.add_argument("--liberty", type=Path, default=LIBERTY)
    parser.add_argument("--run-dir", type=Path, default=RUN)
    args = parser.parse_args(argv)
    status = 0
    for cell in CELLS:
        try:
            point, measured, runs = second_err_rise(cell, args.liberty, run=args.run_dir)
        except SecondFailure as error:
            print(f"second simulation failed: {error}", file=sys.stderr)
            return 1
        verdict = "agrees" if agrees(point.delay, measured) else "DIFFERS"
        print(f"{cell} {CORNER}: CLK to ERR rise at {point.slew * 1e9:.4f} ns, {point.load * 1e12:.5f} pF: "
              f"Liberty {point.delay * 1e9:.4f} ns, second {measured * 1e9:.4f} ns, {verdict}; "
              + ", ".join(f"{name} {value * 1e9:.4f} ns" if value is not None else f"{name} none"
                          for name, value in runs.items()))
        status |= verdict != "agrees"
    return status


if __name__ == "__main__":
    sys.exit(main())
