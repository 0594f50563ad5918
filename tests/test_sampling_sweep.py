import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches" / "second"))

from ivmon.spice import VDD, Failure  # noqa: E402
from sampling_sweep import (CASES, Outcome, case_name, family, judged, last_taken, report,  # noqa: E402
                            run_cases, run_sweep, sweep)


def outcome(taken, flagged, offset=0.5e-9):
    volts = tuple(0.5 * VDD if value is None else value * VDD for value in (taken, flagged))
    return Outcome("case", offset, 0.65e-9, taken, flagged, volts)


# JUDGEMENT
@pytest.mark.parametrize("cell", ["tdff_1", "edff_1"])
@pytest.mark.parametrize("taken, flagged, verdict", [
    (1, 0, True), (0, 1, True), (1, 1, True), (0, 0, False), (None, 1, False), (1, None, False)])
def test_a_late_change_must_be_taken_or_flagged(cell, taken, flagged, verdict):
    assert judged(cell, outcome(taken, flagged)) == verdict


@pytest.mark.parametrize("taken, flagged, verdict", [
    (1, 1, True), (0, 0, True), (0, 1, True), (1, 0, False), (None, 0, False), (0, None, False)])
def test_cnff_must_flag_what_q_takes_past_its_canary(taken, flagged, verdict):
    assert judged("cnff_1", outcome(taken, flagged)) == verdict


def test_only_the_detecting_flops_are_swept():
    with pytest.raises(Failure, match="errsticky4_1"):
        family("errsticky4_1")
    with pytest.raises(Failure, match="nokit_1"):
        judged("nokit_1", outcome(1, 0))


def test_report_counts_the_failing_trials():
    text, failed = report("tdff_1", "ss_n40C_1v28", True, [outcome(1, 0, 0.96e-9), outcome(0, 0, 0.95e-9),
                                                            outcome(None, 0, 0.94e-9), outcome(0, 1, 0.93e-9)])
    assert [item.offset for item in failed] == [0.95e-9, 0.94e-9]
    assert "2 of 4 trials fail" in text and "neither  FAILS" in text and "undecided  FAILS" in text


# SEARCH AND SWEEP
def fake(threshold, undecided=()):
    """Q takes every D whose source edge is more than `threshold` before the edge."""
    def trial(before_rise):
        if any(abs(before_rise - point) < 1e-13 for point in undecided):
            return outcome(None, 0, before_rise)
        return outcome(int(before_rise > threshold), 0, before_rise)
    return trial


@pytest.mark.parametrize("threshold", [0.748e-9, -0.31e-9])
def test_search_brackets_the_last_d_that_q_takes(threshold):
    found = last_taken(fake(threshold), steps=12)
    assert threshold < found <= threshold + 4e-9 / 2 ** 12


def test_an_undecided_q_counts_as_not_taken():
    # the first middle of the bracket (3 ns, -1 ns) is 1 ns
    assert last_taken(fake(0.5e-9, undecided=[1e-9]), steps=12) > 1e-9


def test_a_sampling_point_outside_the_bracket_fails():
    with pytest.raises(Failure, match="outside the bracket"):
        last_taken(fake(3.5e-9))
    with pytest.raises(Failure, match="outside the bracket"):
        last_taken(fake(-1.5e-9))


def test_sweep_runs_from_lead_before_to_trail_after_by_count():
    points = [item.offset for item in sweep(fake(0.0), 1e-9, step=1e-12, fine=3e-12, coarse_step=10e-12,
                                            lead=25e-12, trail=40e-12)]
    expected = [23, 13] + [3 - index for index in range(7)] + [-13, -23, -33, -43]
    assert points == pytest.approx([1e-9 + value * 1e-12 for value in expected])


def test_missing_netlist_fails(tmp_path, monkeypatch):
    import kit_driven
    monkeypatch.setattr(kit_driven, "EXTRACTED", tmp_path)
    with pytest.raises(Failure, match="no extracted netlist"):
        run_sweep("tdff_1", "ss_n40C_1v28", True, tmp_path / "run")


def test_the_sweep_steps_half_a_ps_across_12_ps_either_side_and_10_ps_beyond():
    points = [item.offset - 1e-9 for item in sweep(fake(0.0), 1e-9)]
    fine = [point for point in points if abs(point) <= 12e-12 + 1e-15]
    assert len(fine) == 49 and max(fine) == pytest.approx(12e-12) and min(fine) == pytest.approx(-12e-12)
    assert all(first - second == pytest.approx(0.5e-12) for first, second in zip(fine, fine[1:]))
    assert points[0] >= 50e-12 and points[-1] <= -200e-12
    assert all(first - second == pytest.approx(10e-12) for first, second in zip(points[:5], points[1:5]))
    assert all(first - second == pytest.approx(10e-12) for first, second in zip(points[-20:], points[-19:]))


def test_the_cases_are_each_detecting_flop_at_each_corner_in_both_directions():
    assert len(CASES) == 12 and len(set(CASES)) == 12
    assert {case[0] for case in CASES} == {"edff_1", "tdff_1", "cnff_1"}
    assert {case[1] for case in CASES} == {"tt_025C_1v28", "ss_n40C_1v28"}
    assert {case[2] for case in CASES} == {True, False}


def test_a_case_that_cannot_run_returns_its_reason(tmp_path, monkeypatch):
    import kit_driven
    monkeypatch.setattr(kit_driven, "EXTRACTED", tmp_path)
    answers = run_cases([("tdff_1", "ss_n40C_1v28", False), ("nokit_1", "ss_n40C_1v28", True)], tmp_path / "run", jobs=2)
    assert answers[("tdff_1", "ss_n40C_1v28", False)][0] is None
    assert "no extracted netlist" in answers[("tdff_1", "ss_n40C_1v28", False)][1]
    assert "nokit_1" in answers[("nokit_1", "ss_n40C_1v28", True)][1]


# BENCH
# Every case runs once, JOBS at a time, before the first of them is judged.
@pytest.fixture(scope="module")
def sweeps(tmp_path_factory):
    jobs = int(os.environ.get("IVMON_JOBS") or os.cpu_count())
    return run_cases(CASES, tmp_path_factory.mktemp("sampling_sweep"), jobs)


# listed misses, library:defect:master_regeneration in signoff/pending
MISSES = {
    ("edff_1", "ss_n40C_1v28", True): "a rising D 0.891 ns before the edge is taken, and the collector is left at 0.90 V",
    ("cnff_1", "ss_n40C_1v28", False): "a falling D 0.185 ns before the edge leaves Q at 0.89 V",
}


def listed(case):
    if case in MISSES:
        return pytest.param(case, marks=pytest.mark.xfail(reason=f"library:defect:master_regeneration: {MISSES[case]}"))
    return case


@pytest.mark.bench
@pytest.mark.parametrize("case", [listed(case) for case in CASES], ids=[case_name(*case) for case in CASES])
def test_d_across_the_sampling_point_is_taken_or_flagged(case, sweeps):
    outcomes, error = sweeps[case]
    assert error is None, error
    text, failed = report(*case, outcomes)
    print("\n" + text)
    assert not failed
