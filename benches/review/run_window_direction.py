#!/usr/bin/env python3
import argparse
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

REPO = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(REPO / "benches" / "function"))

# the netlist conversion, the corners and the crossing search are the function bench's
from function_bench import CORNERS, MODELS, RAMP, VDD, Failure, convert, crossing  # noqa: E402

CELL = REPO / "cells" / "edff_1.cdl"
BENCH = REPO / "benches" / "review" / "edff_1_schematic.sp"
CELLS_HD = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

SAMPLE = 200e-12            # ERR is sampled this long before a rising edge
INTERNAL = ("clkn", "clkp", "m", "mb", "s", "sb", "h", "hb", "x")
PROBES = ("clk", "d", "q", "err") + tuple(f"xdut.{node}" for node in INTERNAL)
LOG_ERRORS = re.compile(r"error|aborted|too small|singular|unknown|could not find|no such", re.I)


# SIMULATION
def pwl(start, events, invert):
    level = start
    points = [(0.0, level)]
    for time, new in sorted(events):
        if new != level:
            points += [(time - RAMP / 2, level), (time + RAMP / 2, new)]
            level = new
    return "pwl(" + " ".join(f"{time:.9g} {(1 - value if invert else value) * VDD:g}" for time, value in points) + ")"


def simulate(run, name, corner, driver, clk, d, stop):
    """clk and d are (start level, [(50 % time, level), ...]) at the sources."""
    process, temperature = CORNERS[corner]
    lines = [f"* edff_1 schematic, {name}", f".lib {MODELS} {process}"]
    if driver == "inv2":
        lines.append(f".include {CELLS_HD}")
    lines += [f".include {run / 'edff_1_x.sp'}", f".include {BENCH}", f".temp {temperature}"]
    for pin, (start, events) in (("clk", clk), ("d", d)):
        if driver == "ideal":
            lines.append(f"v{pin} {pin} 0 {pwl(start, events, False)}")
        else:
            lines.append(f"v{pin} {pin}_in 0 {pwl(start, events, True)}")
            lines.append(f"x{pin}drv {pin}_in vgnd vgnd vpwr vpwr {pin} sky130_fd_sc_hd__inv_2")
    lines += [f".tran 1p {stop:.9g} 0 2p", ".control", "set wr_singlescale", "set wr_vecnames", "run",
              f"wrdata {name}.txt " + " ".join(f"v({probe})" for probe in PROBES), ".endc", ".end"]
    (run / f"{name}.sp").write_text("\n".join(lines) + "\n")

    output = run / f"{name}.txt"
    output.unlink(missing_ok=True)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=run, capture_output=True, text=True)
    log = run / f"{name}.log"
    log.write_text(result.stdout + result.stderr)
    problems = [line for line in (result.stdout + result.stderr).splitlines() if LOG_ERRORS.search(line)]
    if result.returncode != 0 or problems or not output.exists():
        raise Failure(f"ngspice failed on {name} (exit {result.returncode}, {problems[:2]}), see {log}")

    data = np.loadtxt(output, skiprows=1, ndmin=2)
    if data.shape[1] != len(PROBES) + 1 or data[-1, 0] < stop * (1 - 1e-6):
        raise Failure(f"{output}: incomplete waveform data")
    waves = {probe.removeprefix("xdut."): data[:, index + 1] for index, probe in enumerate(PROBES)}
    waves["time"] = data[:, 0]
    return waves


# MEASUREMENT
def at(waves, node, time):
    if not waves["time"][0] <= time <= waves["time"][-1]:
        raise Failure(f"{node} has no data at {time * 1e9:.3f} ns")
    return float(np.interp(time, waves["time"], waves[node]))


def span(waves, node, start, end):
    inside = (waves["time"] >= start) & (waves["time"] <= end)
    if not inside.any():
        raise Failure(f"{node} has no data between {start * 1e9:.3f} and {end * 1e9:.3f} ns")
    return waves["time"][inside], waves[node][inside]


def clock_edges(waves, count):
    rises, falls = [], []
    for _ in range(count):
        rises.append(crossing(waves, "clk", True, falls[-1] if falls else 0.0))
        falls.append(crossing(waves, "clk", False, rises[-1]))
    return rises, falls


# FUNCTIONAL RUN
CAPTURED = (0, 1, 1, 0, 0, 1, 1, 0, 0, 1)   # D at rising edge k
LATE = (6, 8)                               # D moves to the next value in the high phase after edge k


def functional(run, corner, driver, period):
    edges = len(CAPTURED)
    source_rises = [period / 2 + k * period for k in range(edges + 1)]
    clk = (0, [(time, 1) for time in source_rises] + [(time + period / 2, 0) for time in source_rises[:-1]])
    d_events = []
    for k in range(edges - 1):
        if CAPTURED[k + 1] != CAPTURED[k]:
            offset = period / 4 if k in LATE else 3 * period / 4
            d_events.append((source_rises[k] + offset, CAPTURED[k + 1]))
    waves = simulate(run, f"{corner}_{driver}_functional", corner, driver, clk, (CAPTURED[0], d_events),
                     source_rises[-1] + period / 4)
    rises, falls = clock_edges(waves, edges)
    rises.append(crossing(waves, "clk", True, falls[-1]))
    samples = [rise - SAMPLE for rise in rises[1:]]
    figures, errors = {}, []

    # Q and ERR at the sampling points
    for k in range(edges):
        q, err = at(waves, "q", samples[k]) > VDD / 2, at(waves, "err", samples[k]) > VDD / 2
        if q != CAPTURED[k]:
            errors.append(f"Q is {int(q)} before edge {k + 1}, expected {CAPTURED[k]}")
        if err != (k in LATE):
            errors.append(f"ERR is {int(err)} before edge {k + 1}, expected {int(k in LATE)}")
    figures["err_at_sample_v"] = [at(waves, "err", samples[k]) for k in LATE]

    # ERR under normal data, from the first high phase until the first late D
    start, end = falls[0], rises[LATE[0]] + period / 4 - RAMP
    time, err = span(waves, "err", start, end)
    figures["err_max_normal_v"] = float(err.max())
    figures["err_max_normal_at_ns"] = float(time[err.argmax()] * 1e9)
    peaks, widths = [], []
    for k in range(1, LATE[0]):
        if CAPTURED[k] != CAPTURED[k - 1]:
            time, err = span(waves, "err", rises[k] - 0.1e-9, rises[k] + period / 4)
            peaks.append(float(err.max()))
            widths.append(float(np.diff(time)[err[:-1] > VDD / 2].sum()))
    # ERR is judged where the collector samples it; a pulse between edges is reported, not failed
    figures["err_glitch_at_q_change_v"] = max(peaks)
    figures["err_glitch_above_half_ps"] = max(widths) * 1e12

    # DELAYS
    figures["clk_rise_to_clkn_fall_ps"] = max(crossing(waves, "clkn", False, rise) - rise for rise in rises) * 1e12
    figures["clk_rise_to_clkp_rise_ps"] = max(crossing(waves, "clkp", True, rise) - rise for rise in rises) * 1e12
    figures["clk_fall_to_clkn_rise_ps"] = max(crossing(waves, "clkn", True, fall) - fall for fall in falls) * 1e12
    figures["clk_fall_to_clkp_fall_ps"] = max(crossing(waves, "clkp", False, fall) - fall for fall in falls) * 1e12
    tcq = {True: [], False: []}
    for k in range(1, edges):
        if CAPTURED[k] != CAPTURED[k - 1]:
            tcq[bool(CAPTURED[k])].append(crossing(waves, "q", CAPTURED[k] == 1, rises[k]) - rises[k])
    figures["clk_to_q_rise_ps"] = max(tcq[True]) * 1e12
    figures["clk_to_q_fall_ps"] = max(tcq[False]) * 1e12
    for k in LATE:
        label = "d_fall" if CAPTURED[k + 1] == 0 else "d_rise"
        moved = crossing(waves, "d", CAPTURED[k + 1] == 1, rises[k])
        raised = crossing(waves, "err", True, moved)
        cleared = crossing(waves, "err", False, rises[k + 1])
        figures[f"{label}_to_err_rise_ps"] = (raised - moved) * 1e12
        figures[f"{label}_clk_to_err_fall_ps"] = (cleared - rises[k + 1]) * 1e12
        settled = crossing(waves, "err", False, cleared, level=0.1 * VDD)
        figures[f"{label}_err_rebound_v"] = float(span(waves, "err", settled, rises[k + 1] + period / 2)[1].max())

    # RAILS at the sampling points
    worst = (0.0, "", 0.0)
    for node in ("q", "err") + INTERNAL:
        for sample in samples:
            value = at(waves, node, sample)
            distance = min(value, VDD - value)
            if distance > worst[0]:
                worst = (distance, node, sample)
    figures["rail_worst_mv"], figures["rail_worst_node"], figures["rail_worst_at_ns"] = \
        worst[0] * 1e3, worst[1], worst[2] * 1e9

    # HOLD DISTURBANCE of storage nodes while their latch is closed
    for node, phase in (("m", "high"), ("s", "low"), ("h", "low")):
        worst = (0.0, 0.0)
        for k in range(edges):
            start, end = (rises[k], falls[k]) if phase == "high" else (falls[k], rises[k + 1])
            time, value = span(waves, node, start, end)
            held = VDD if at(waves, node, (start + end) / 2) > VDD / 2 else 0.0
            deviation = np.abs(value - held)
            if deviation.max() > worst[0]:
                worst = (float(deviation.max()), float(time[deviation.argmax()] - start))
        figures[f"hold_{node}_mv"], figures[f"hold_{node}_after_ps"] = worst[0] * 1e3, worst[1] * 1e12
        if worst[0] > VDD / 2:
            errors.append(f"{node} flips while held")
    return figures, errors


# DETECTION WINDOW
def window_run(run, corner, driver, period, direction, delay, tag):
    """D moves at the source `delay` after the second falling CLK edge, ERR is read before the third rise."""
    before = 0 if direction == "rise" else 1
    source_rises = [period / 2 + k * period for k in range(3)]
    clk = (0, [(time, 1) for time in source_rises] + [(time + period / 2, 0) for time in source_rises[:-1]])
    d = (before, [(source_rises[1] + period / 2 + delay, 1 - before)])
    waves = simulate(run, f"{corner}_{driver}_window_{direction}_{tag}", corner, driver, clk, d,
                     source_rises[-1] + 0.5e-9)
    rises, falls = clock_edges(waves, 2)
    last = crossing(waves, "clk", True, falls[-1])
    moved = crossing(waves, "d", direction == "rise", rises[0])
    sample = last - SAMPLE
    if (at(waves, "q", sample) > VDD / 2) != before:
        raise Failure(f"{corner} window {direction} {tag}: Q lost the value captured at the second edge")
    err, h = at(waves, "err", sample), at(waves, "h", sample)

    # h settling, the last moment before the sample that h is between 10 and 90 % of VDD
    time, value = span(waves, "h", falls[1], sample)
    between = (value > 0.1 * VDD) & (value < 0.9 * VDD)
    settle = time[between].max() - falls[1] if between.any() else 0.0
    return {"detected": err > VDD / 2, "offset": moved - falls[1], "err": err, "h": h, "settle": settle,
            "delay": delay}


def closing_time(run, corner, driver, period, direction, low, high, steps):
    passed = window_run(run, corner, driver, period, direction, low, "low")
    missed = window_run(run, corner, driver, period, direction, high, "high")
    runs = [passed, missed]
    if not passed["detected"] or missed["detected"]:
        raise Failure(f"{corner} window {direction}: the bracket {low * 1e12:.0f} to {high * 1e12:.0f} ps "
                      f"does not contain the closing edge")
    for step in range(steps):
        middle = (low + high) / 2
        result = window_run(run, corner, driver, period, direction, middle, f"step{step}")
        runs.append(result)
        if result["detected"]:
            low, passed = middle, result
        else:
            high, missed = middle, result
    return passed, missed, runs


# REPORT
def print_runs(direction, runs):
    print(f"  window, D {direction}: source delay, D-CLK offset at the pins, ERR and h at the sample, h settling")
    for result in runs:
        verdict = "caught" if result["detected"] else "missed"
        if 0.1 * VDD < result["err"] < 0.9 * VDD or 0.1 * VDD < result["h"] < 0.9 * VDD:
            verdict += ", not at a rail"
        print(f"    {result['delay'] * 1e12:+8.1f} ps  {result['offset'] * 1e12:+8.1f} ps  "
              f"{result['err']:.3f} V  {result['h']:.3f} V  {result['settle'] * 1e12:6.0f} ps  {verdict}")


def sweep(run, corner, driver, period, delays):
    failed = False
    for direction in ("rise", "fall"):
        runs = []
        for index, delay in enumerate(delays):
            try:
                runs.append(window_run(run, corner, driver, period, direction, delay, f"sweep{index}"))
            except Failure as error:
                print(f"{corner}: FAIL sweep, D {direction}: {error}")
                failed = True
        print_runs(direction, runs)
    return failed


def main():
    parser = argparse.ArgumentParser(description="edff_1 schematic review at 1.28 V")
    parser.add_argument("--corner", choices=sorted(CORNERS), action="append")
    parser.add_argument("--driver", choices=("ideal", "inv2"), default="ideal")
    parser.add_argument("--period-ns", type=float, default=10.0)
    parser.add_argument("--steps", type=int, default=10)
    parser.add_argument("--bracket-ps", type=float, nargs=2, default=(-500.0, 1000.0))
    parser.add_argument("--sweep-ps", type=float, nargs=3, metavar=("START", "STOP", "STEP"),
                        help="map the window on a grid of D delays instead of the functional run and bisection")
    parser.add_argument("--run-dir", type=Path, default=Path(tempfile.gettempdir()) / "edff_1_review")
    parser.add_argument("--netlist", type=Path,
                        help="simulate this netlist of edff_1, such as build/extracted/edff_1.spice, not the CDL")
    args = parser.parse_args()
    run = args.run_dir.resolve()
    run.mkdir(parents=True, exist_ok=True)

    # The kit expects HSPICE compatibility for its nf and w handling.
    (run / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    period = args.period_ns * 1e-9
    failed = False
    try:
        if args.netlist:
            if not args.netlist.is_file():
                raise Failure(f"{args.netlist}: no such netlist")
            shutil.copyfile(args.netlist, run / "edff_1_x.sp")
        else:
            convert(CELL, run / "edff_1_x.sp")
    except Failure as error:
        print(f"FAIL {error}")
        return 1

    source = args.netlist or "schematic"
    print(f"edff_1 {source}, VDD {VDD} V, period {args.period_ns:g} ns, {args.driver} drive, run folder {run}")
    for corner in args.corner or sorted(CORNERS, reverse=True):
        if args.sweep_ps:
            start, stop, step = args.sweep_ps
            print(f"{corner}: window sweep")
            failed |= sweep(run, corner, args.driver, period, np.arange(start, stop + step / 2, step) * 1e-12)
            continue
        try:
            figures, errors = functional(run, corner, args.driver, period)
        except Failure as error:
            print(f"{corner}: FAIL functional run: {error}")
            failed = True
        else:
            print(f"{corner}: functional {'PASS' if not errors else 'FAIL'}")
            for error in errors:
                print(f"  {error}")
            failed |= bool(errors)
            for key, value in figures.items():
                digits = 3 if key.endswith("_v") else 1
                shown = ", ".join(f"{item:.{digits}f}" for item in value) if isinstance(value, list) else \
                    (f"{value:.{digits}f}" if isinstance(value, float) else value)
                print(f"  {key:32s} {shown}")

        closings = {}
        for direction in ("rise", "fall"):
            try:
                passed, missed, runs = closing_time(run, corner, args.driver, period, direction,
                                              args.bracket_ps[0] * 1e-12, args.bracket_ps[1] * 1e-12, args.steps)
            except Failure as error:
                print(f"{corner}: FAIL window, D {direction}: {error}")
                failed = True
                continue
            closings[direction] = passed["offset"]
            print_runs(direction, runs)
            print(f"  window closes, D {direction}: last caught {passed['offset'] * 1e12:+.1f} ps "
                  f"(ERR {passed['err']:.3f} V, h {passed['h']:.3f} V), first missed {missed['offset'] * 1e12:+.1f} ps "
                  f"(ERR {missed['err']:.3f} V, h {missed['h']:.3f} V), resolution "
                  f"{(missed['offset'] - passed['offset']) * 1e12:.1f} ps")
        if len(closings) == 2:
            print(f"  window closing, D fall minus D rise   {(closings['fall'] - closings['rise']) * 1e12:+.1f} ps")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
