import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches" / "function"))

import cnff_1  # noqa: E402
import errsticky4_1  # noqa: E402
import tdff_1  # noqa: E402
from function_bench import (HIGH, LOW, RAMP, SETUP, VDD, Bench, Failure, bisect, check_log,  # noqa: E402
                            confirm, convert, crossing, level, load_waves, logic, prepare, pwl, sample, span)
from run_function import job  # noqa: E402

CORNER = "tt_025C_1v28"


def ramp_waves():
    time = np.linspace(0.0, 1e-9, 11)
    return {"time": time, "clk": time / 1e-9 * VDD, "err": VDD - time / 1e-9 * VDD}


# CROSSINGS AND SAMPLES
def test_crossing_interpolates_between_points():
    waves = ramp_waves()
    assert crossing(waves, "clk", True, 0.0) == pytest.approx(0.5e-9)
    assert crossing(waves, "err", False, 0.0) == pytest.approx(0.5e-9)
    assert crossing(waves, "clk", True, 0.0, level=0.8 * VDD) == pytest.approx(0.8e-9)


def test_crossing_outside_its_interval_fails():
    waves = ramp_waves()
    with pytest.raises(Failure, match="clk does not fall"):
        crossing(waves, "clk", False, 0.0)
    with pytest.raises(Failure, match="does not rise"):
        crossing(waves, "clk", True, 0.51e-9)
    with pytest.raises(Failure, match="does not rise"):
        crossing(waves, "clk", True, 0.0, before=0.49e-9)


def test_crossing_takes_the_first_of_two():
    time = np.arange(6) * 1e-9
    waves = {"time": time, "clk": np.array([0, VDD, 0, VDD, 0, VDD])}
    assert crossing(waves, "clk", True, 0.0) == pytest.approx(0.5e-9)
    assert crossing(waves, "clk", True, 1e-9) == pytest.approx(2.5e-9)


def test_levels_just_past_each_limit():
    time = np.array([0.0, 1e-9])
    for value, expected in ((HIGH + 1e-3, 1), (HIGH - 1e-3, None), (LOW - 1e-3, 0), (LOW + 1e-3, None)):
        waves = {"time": time, "err": np.array([value, value])}
        assert level(waves, "err", 0.5e-9) == expected
        if expected is None:
            with pytest.raises(Failure, match="neither high nor low"):
                logic(waves, "err", 0.5e-9)
        else:
            assert logic(waves, "err", 0.5e-9) == expected


def test_sample_outside_the_data_fails():
    waves = ramp_waves()
    assert sample(waves, "clk", 0.25e-9) == pytest.approx(0.25 * VDD)
    with pytest.raises(Failure, match="no data"):
        sample(waves, "clk", 1.01e-9)


def test_span_finds_least_and_greatest_in_both_orders():
    time = np.arange(5) * 1e-9
    rising = {"time": time, "err": np.array([0.5, 0.1, 0.6, 1.2, 0.5])}
    falling = {"time": time, "err": np.array([0.5, 1.2, 0.6, 0.1, 0.5])}
    assert span(rising, "err", 0.0, 4e-9) == (0.1, 1.2)
    assert span(falling, "err", 0.0, 4e-9) == (0.1, 1.2)
    assert span(rising, "err", 1.5e-9, 2.5e-9) == (pytest.approx(0.35), pytest.approx(0.9))


def test_overlapping_input_events_fail():
    assert pwl(0, [(1e-9, 1)]) == f"pwl(0 0 {1e-9 - RAMP / 2:.12g} 0 {1e-9 + RAMP / 2:.12g} {VDD:g})"
    with pytest.raises(Failure, match="overlap"):
        pwl(0, [(1e-9, 1), (1e-9 + RAMP / 2, 0)])


# NGSPICE OUTPUT
def test_waveform_file_reads():
    waves = load_waves(CASES / "function_waves.txt", ("clk", "err"), 2e-9)
    assert len(waves["time"]) == 21
    assert crossing(waves, "err", False, 0.0) == pytest.approx(0.79e-9)


@pytest.mark.parametrize("name, probes, stop, message", [
    ("function_waves_garbled.txt", ("clk", "err"), 2e-9, "unreadable line"),
    ("function_waves_short.txt", ("clk", "err"), 1.1e-9, "11 rows"),
    ("function_waves.txt", ("clk", "err"), 2.1e-9, "data ends at 2.000 ns"),
    ("function_waves.txt", ("clk", "q"), 2e-9, "header"),
    ("absent.txt", ("clk", "err"), 2e-9, "no waveform data"),
])
def test_bad_waveform_file_fails(name, probes, stop, message):
    with pytest.raises(Failure, match=message):
        load_waves(CASES / name, probes, stop)


def test_ngspice_log_with_an_error_line_fails(tmp_path):
    check_log(0, "Doing analysis at TEMP = 25.000000\nNo. of Data Rows : 629\n", tmp_path / "run.log")
    with pytest.raises(Failure, match="Error: no such vector"):
        check_log(0, "Doing analysis\nError: no such vector v(qq)\n", tmp_path / "run.log")
    with pytest.raises(Failure, match="exit 1"):
        check_log(1, "", tmp_path / "run.log")


# Stands in for ngspice in pipe mode: answers echo and reports an error on loading the deck.
ERROR_ON_LOAD = f"""#!{sys.executable}
import sys
for line in sys.stdin:
    command = line.strip()
    if command.startswith("source"):
        print("Error: unknown subckt: tdff_1", flush=True)
    elif command.startswith("echo "):
        print(command[5:], flush=True)
"""


@pytest.mark.parametrize("script, message", [
    (None, "ngspice is not installed"),
    ("#!/bin/sh\nexit 3\n", "ngspice quit during loading session.sp|ngspice has quit before loading session.sp"),
    (ERROR_ON_LOAD, "ngspice failed \\(exit 0, Error: unknown subckt: tdff_1\\)"),
])
def test_ngspice_failure_fails_the_run(tmp_path, monkeypatch, script, message):
    folder = tmp_path / "bin"
    folder.mkdir()
    if script is not None:
        (folder / "ngspice").write_text(script)
        (folder / "ngspice").chmod(0o755)
    monkeypatch.setenv("PATH", str(folder))
    (tmp_path / "run").mkdir()
    bench = Bench("tdff_1", CORNER, tmp_path / "run", tdff_1.PINS, tdff_1.OUTPUTS, 5e-12, 20e-12)
    sources = {"clk": tdff_1.clock(5e-9, 1), "d": (0, [])}
    with pytest.raises(Failure, match=message):
        bench.simulate("one", sources, 1e-9, tdff_1.PROBES)
    assert bench.session is None


# NETLISTS
def test_missing_netlist_fails_with_cell_and_corner(tmp_path):
    lines, failed = job("tdff_1", CORNER, tmp_path / "run", tmp_path / "absent.spice")
    assert failed
    assert lines[0] == f"FAIL tdff_1 {CORNER}: no netlist {tmp_path / 'absent.spice'}"
    assert lines[-1].startswith(f"tdff_1 {CORNER}: 0 simulations")


def test_netlist_with_other_port_order_fails(tmp_path):
    with pytest.raises(Failure, match="ports"):
        prepare(tmp_path, "tdff_1", tdff_1.PORTS, netlist=CASES / "function_ports.spice")
    with pytest.raises(Failure, match="no .subckt errsticky4_1"):
        prepare(tmp_path, "errsticky4_1", errsticky4_1.PORTS, netlist=CASES / "function_ports.spice")


def test_schematics_convert_with_their_ports(tmp_path):
    for module in (tdff_1, cnff_1, errsticky4_1):
        cell = module.__name__
        target = prepare(tmp_path / cell, cell, module.PORTS, cdl=ROOT / "cells" / f"{cell}.cdl")
        assert "sky130_fd_pr__pfet_01v8_hvt w=1.05 l=0.15" in target.read_text()
        assert "num_threads=1" in (tmp_path / cell / ".spiceinit").read_text()
    with pytest.raises(Failure, match="needs plain w, l"):
        convert(CASES / "garbled.cdl", tmp_path / "garbled.spice")


# BISECTION AND CONFIRMATION
def detector(edge, caught_below=True):
    calls = []

    def detect(offset):
        calls.append(offset)
        return (offset <= edge) if caught_below else (offset >= edge), offset
    return detect, calls


def test_bisection_finds_a_closing_edge():
    detect, calls = detector(437.3e-12)
    (caught, _), (missed, _) = bisect(detect, 150e-12, 2150e-12, 8)
    assert caught <= 437.3e-12 < missed
    assert missed - caught == pytest.approx(2000e-12 / 2 ** 8)
    assert len(calls) == 10


def test_bisection_finds_an_opening_edge_with_the_bracket_reversed():
    detect, calls = detector(40.2e-12, caught_below=False)
    (caught, _), (missed, _) = bisect(detect, 250e-12, -250e-12, 7)
    assert missed < 40.2e-12 <= caught
    assert caught - missed == pytest.approx(500e-12 / 2 ** 7)


@pytest.mark.parametrize("edge, caught, missed", [
    (2200e-12, 150e-12, 2150e-12),      # edge past the missed end
    (100e-12, 150e-12, 2150e-12),       # edge before the caught end
    (437.3e-12, 2150e-12, 150e-12),     # ends swapped
])
def test_edge_outside_the_bracket_fails(edge, caught, missed):
    detect, _ = detector(edge)
    with pytest.raises(Failure, match="outside the bracket"):
        bisect(detect, caught, missed, 8)


def test_bisection_needs_a_bracket_and_steps():
    detect, _ = detector(437.3e-12)
    with pytest.raises(Failure, match="at least one step"):
        bisect(detect, 150e-12, 2150e-12, 0)
    with pytest.raises(Failure, match="at least one step"):
        bisect(detect, 150e-12, 150e-12, 8)


def test_confirmation_fails_when_the_runs_disagree():
    detect, calls = detector(437.3e-12)
    confirm(detect, 427e-12, 448e-12)
    assert calls == [427e-12, 448e-12]
    with pytest.raises(Failure, match="missed at \\+447.0 ps inside"):
        confirm(detect, 447e-12, 468e-12)
    with pytest.raises(Failure, match="caught at \\+437.0 ps outside"):
        confirm(detect, 417e-12, 437e-12)


# MODELS OF THE CELLS
def ideal_waves(sources, stop):
    """The ramps of every logic source on a 10 ps grid up to `stop`."""
    time = np.arange(0.0, stop + 5e-12, 10e-12)
    waves = {"time": time}
    for pin, (start, events) in sources.items():
        points = [(0.0, start)]
        for moment, value in sorted(events):
            points += [(moment - RAMP / 2, points[-1][1]), (moment + RAMP / 2, value)]
        waves[pin] = np.interp(time, [point[0] for point in points], [point[1] * VDD for point in points])
    return waves


# TDFF_1 WINDOW ON A MODEL OF THE CELL
class ModelBench:
    """Answers window runs from an ideal detector with a window from `opening` to `closing`."""

    def __init__(self, opening, closing, fresh_closing=None, undecided=(1.0, 1.0)):
        self.opening, self.closing, self.undecided = opening, closing, undecided
        self.fresh_closing = closing if fresh_closing is None else fresh_closing
        self.runs, self.fresh = 0, 0

    def simulate(self, name, sources, stop, probes, fresh=False):
        self.runs += 1
        self.fresh += fresh
        waves = ideal_waves(sources, stop)
        time = waves["time"]
        start, [(moment, _)] = sources["d"]
        offset = moment - (tdff_1.START + tdff_1.SETTINGS[CORNER].period)
        closing = self.fresh_closing if fresh else self.closing
        caught = self.opening <= offset <= closing
        waves["q"] = np.full(len(time), VDD * (start if offset > self.opening else 1 - start))
        waves["err"] = np.full(len(time), VDD * (0.5 if self.undecided[0] <= offset <= self.undecided[1] else caught))
        return waves


@pytest.mark.parametrize("rising", [True, False])
def test_window_edges_of_a_model(rising):
    bench = ModelBench(40e-12, 600e-12)
    opening, closing, resolution, margin, undecided = tdff_1.window(bench, tdff_1.SETTINGS[CORNER], rising)
    assert opening == pytest.approx(40e-12, abs=500e-12 / 2 ** 7)
    assert closing == pytest.approx(600e-12, abs=2000e-12 / 2 ** 8)
    assert margin == pytest.approx(0.05 * (closing - opening))
    assert bench.fresh == 2 and undecided == []


def test_window_fails_when_fresh_runs_disagree():
    bench = ModelBench(40e-12, 600e-12, fresh_closing=560e-12)
    with pytest.raises(Failure, match="confirmation disagrees"):
        tdff_1.window(bench, tdff_1.SETTINGS[CORNER], True)


def test_undecided_search_run_counts_as_missed():
    # 596.875 ps is the seventh point of the closing search
    bench = ModelBench(40e-12, 600e-12, undecided=(596e-12, 597.5e-12))
    opening, closing, resolution, margin, undecided = tdff_1.window(bench, tdff_1.SETTINGS[CORNER], True)
    assert closing < 596e-12
    assert [(round(moved * 1e12, 1), err) for moved, q, err in undecided] == [(596.9, 0.5 * VDD)]


def test_undecided_confirmation_run_fails():
    bench = ModelBench(40e-12, 600e-12, undecided=(580e-12, 620e-12))
    search = tdff_1.Window(bench, tdff_1.SETTINGS[CORNER], True)
    assert search.closing(590e-12) == (False, pytest.approx(590e-12))
    with pytest.raises(Failure, match="ERR 0.640 V"):
        search.closing(590e-12, fresh=True)


def test_window_fails_on_a_detection_hole():
    class Hole(ModelBench):
        def simulate(self, *args, **kwargs):
            waves = super().simulate(*args, **kwargs)
            waves["err"][:] = 0.0
            return waves
    with pytest.raises(Failure, match="Q 0 and ERR 0"):
        tdff_1.window(Hole(40e-12, 600e-12), tdff_1.SETTINGS[CORNER], True)


# CNFF_1 WINDOW ON A MODEL OF THE CELL
class CanaryBench:
    """Answers window runs from ideal flops: the main flop takes D moved up to `main` from the
    edge, the canary up to `canary`, and ERR is their XOR."""

    def __init__(self, canary, main, undecided=(1.0, 1.0), err_alone=False):
        self.canary, self.main, self.undecided, self.err_alone = canary, main, undecided, err_alone
        self.runs, self.fresh = 0, 0

    def simulate(self, name, sources, stop, probes, fresh=False):
        self.runs += 1
        self.fresh += fresh
        waves = ideal_waves(sources, stop)
        time = waves["time"]
        start, [(moment, _)] = sources["d"]
        offset = moment - (cnff_1.START + cnff_1.SETTINGS[CORNER].period)
        main, canary = offset <= self.main, offset <= self.canary
        err = (main != canary) or (self.err_alone and not main)
        waves["q"] = np.full(len(time), VDD * (1 - start if main else start))
        waves["err"] = np.full(len(time), VDD * (0.5 if self.undecided[0] <= offset <= self.undecided[1] else err))
        return waves


@pytest.mark.parametrize("rising", [True, False])
def test_canary_window_of_a_model(rising):
    bench = CanaryBench(-910e-12, -225e-12)
    canary, main, inside, before, undecided = cnff_1.window(bench, cnff_1.SETTINGS[CORNER], rising)
    assert canary == pytest.approx(-910e-12, abs=1100e-12 / 2 ** 8)
    assert main == pytest.approx(-225e-12, abs=800e-12 / 2 ** 8)
    assert before < canary < inside <= main
    assert bench.fresh == 2 and undecided == []


def test_canary_catching_after_the_main_flop_fails():
    with pytest.raises(Failure, match="canary edge: .*ERR high while Q kept its value"):
        cnff_1.window(CanaryBench(-460e-12, -540e-12), cnff_1.SETTINGS[CORNER], True)


def test_main_flop_missing_in_the_canary_bracket_fails():
    with pytest.raises(Failure, match="canary edge: .*the main flop missed D moved -500.0 ps"):
        cnff_1.window(CanaryBench(-940e-12, -540e-12), cnff_1.SETTINGS[CORNER], True)


def test_canary_edge_outside_its_bracket_fails():
    with pytest.raises(Failure, match="canary edge: the edge is outside the bracket"):
        cnff_1.window(CanaryBench(-1700e-12, 35e-12), cnff_1.SETTINGS[CORNER], True)


def test_err_without_a_change_of_q_fails():
    with pytest.raises(Failure, match="ERR high while Q kept its value"):
        cnff_1.window(CanaryBench(-910e-12, -225e-12, err_alone=True), cnff_1.SETTINGS[CORNER], False)


def test_undecided_fresh_canary_run_fails():
    bench = CanaryBench(-310e-12, 35e-12, undecided=(-1250e-12, -1150e-12))
    with pytest.raises(Failure, match="ERR 0.640 V"):
        cnff_1.Window(bench, cnff_1.SETTINGS[CORNER], True).run(-1200e-12, "before", fresh=True)


# ERRSTICKY4_1 SEQUENCE
def test_sticky_sequence_sets_with_every_input():
    sources, blocks = errsticky4_1.sequence()
    for events in sources.values():
        pwl(*events)
    assert [block[0] for block in blocks] == [0, 1, 2, 3]
    assert sorted(block[3] for block in blocks) == [0.25, 0.25, 0.75, 0.75]
    for index in range(4):
        assert any(level == 1 for _, level in sources[f"e{index}"][1])
    assert errsticky4_1.edge(errsticky4_1.EDGES - 1) - SETUP > max(moment for moment, _ in sources["reset_b"][1])


def test_waves_are_written_with_enough_digits_for_tiny_steps(tmp_path):
    bench = Bench("cnff_1", CORNER, tmp_path, cnff_1.PINS, cnff_1.OUTPUTS, 5e-12, 20e-12)
    _, control = bench.deck("one", {"clk": cnff_1.clock(5e-9, 1), "d": (0, [])}, 1e-9, cnff_1.PROBES)
    assert "set numdgt=14" in control
