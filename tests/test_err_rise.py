import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches" / "second"))

from edff_1_tt import LIBERTY, SecondFailure  # noqa: E402
from err_rise import (CELLS, TOLERANCE, agrees, edge_times, expected, expected_edff, high_phase_times,  # noqa: E402
                      late_offsets, read_point, second_err_rise)


# RULE
@pytest.mark.parametrize("late", [[1.8e-9, 1.9e-9], [1.9e-9, 1.8e-9]])
def test_expected_takes_the_slowest_late_answer(late):
    assert expected(late, []) == 1.9e-9


@pytest.mark.parametrize("glitches, value", [([1.85e-9], 1.85e-9), ([1.95e-9], 1.9e-9),
                                              ([1.95e-9, 1.7e-9], 1.7e-9), ([1.7e-9, 1.95e-9], 1.7e-9)])
def test_an_earlier_glitch_stands_for_the_late_answer(glitches, value):
    assert expected([1.8e-9, 1.9e-9], glitches) == value


@pytest.mark.parametrize("falls, glitches, value", [([1.6e-9, 1.5e-9], [], 1.5e-9), ([1.5e-9, 1.6e-9], [], 1.5e-9),
                                                    ([1.6e-9, 1.5e-9], [1.2e-9], 1.2e-9)])
def test_edff_takes_the_earliest_err_movement(falls, glitches, value):
    assert expected_edff(falls, glitches) == value
    with pytest.raises(SecondFailure, match="no run shows ERR falling"):
        expected_edff([], glitches)


@pytest.mark.parametrize("share, high", [(0.25, True), (0.75, False)])
def test_edff_d_change_lands_in_the_phase_asked(share, high):
    clock, edge, change = high_phase_times(0.2e-9, 0.135e-9, share)
    last_rise = max(moment for moment, level in clock[:-1] if level == 1)
    last_fall = max(moment for moment, level in clock[:-1] if level == 0)
    assert clock[-1] == (edge, 1) and (last_rise < change < last_fall) == high and change < edge


def test_no_late_answer_fails():
    with pytest.raises(SecondFailure, match="no late D run"):
        expected([], [1.0e-9])


def test_agreement_just_inside_and_past_the_tolerance():
    assert agrees(1.0e-9 * (1 + 0.99 * TOLERANCE), 1.0e-9)
    assert not agrees(1.0e-9 * (1 + 1.01 * TOLERANCE), 1.0e-9)
    assert not agrees(2.0e-9, 1.0e-9) and not agrees(1.0e-9, 2.0e-9)


# INPUTS
def test_point_is_the_first_of_the_table():
    point = read_point(LIBERTY, "tdff_1")
    assert 0.05e-9 < point.slew < 0.2e-9 and 5e-15 < point.load < 100e-15 and 0.5e-9 < point.delay < 5e-9


def test_missing_garbled_or_unknown_liberty_fails(tmp_path):
    with pytest.raises(SecondFailure, match="no Liberty"):
        read_point(tmp_path / "none.lib", "tdff_1")
    with pytest.raises(SecondFailure, match="garbled"):
        read_point(CASES / "garbled_second.lib", "tdff_1")
    with pytest.raises(SecondFailure, match="cell absent_1"):
        read_point(LIBERTY, "absent_1")


def test_late_offsets_of_a_missing_corner_or_file_fail(tmp_path):
    assert late_offsets(ROOT / "cells" / "tdff_1.pins.toml")[1] == pytest.approx(0.45e-9)
    with pytest.raises(SecondFailure, match="no late D offsets"):
        late_offsets(ROOT / "cells" / "tdff_1.pins.toml", "ff_100C_1v95")
    with pytest.raises(SecondFailure, match="no late D offsets"):
        late_offsets(tmp_path / "none.pins.toml")


@pytest.mark.parametrize("offset", [0.45e-9, -0.285e-9])
def test_d_moves_at_its_offset_from_the_edge_under_test(offset):
    clock, edge, change = edge_times(0.2e-9, offset, 0.135e-9)
    assert clock[-1] == (edge, 1) and change - edge == pytest.approx(offset)
    assert [level for _, level in clock] == [1, 0, 1, 0, 1] and change > clock[-2][0]


# SECOND SIMULATION
@pytest.mark.bench
@pytest.mark.parametrize("cell", CELLS)
def test_clk_to_err_rise_against_second_simulation(cell, tmp_path):
    point, measured, runs = second_err_rise(cell, run=tmp_path)
    print(f"\n{cell}: Liberty {point.delay * 1e9:.4f} ns, second {measured * 1e9:.4f} ns, runs "
          + ", ".join(f"{name} {value * 1e9:.4f} ns" if value is not None else f"{name} none"
                      for name, value in runs.items()))
    assert agrees(point.delay, measured)
