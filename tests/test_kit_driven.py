import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches" / "second"))

from edff_1_tt import SecondFailure  # noqa: E402
from ivmon.spice import VDD, Failure  # noqa: E402
from kit_driven import (Bench, Trial, check_ports, edff_close, holds, level, lookup, setup_falling,  # noqa: E402
                        shadow_close, slew, source)

CLOCK = (0.333801, 1.291900, 5.0)
# edff_1's setup_falling at ss_n40C_1v28 as characterised before D had its input inverter
RISE = ((0.328125, 1.204021, 4.133880), (-0.158484, 0.657572, 3.546493), (-2.200507, -1.179763, 1.872908))
FALL = ((-0.281250, 0.594646, 2.991803), (-1.157146, -0.460770, 1.936388), (-4.087005, -3.513441, -1.075346))


def rows(values, swap=False):
    values = np.array(values).T if swap else np.array(values)
    return ", \\\n".join('"' + ", ".join(f"{value:.6f}" for value in row) + '"' for row in values)


def library(swap=False, time_unit="1ns"):
    first, second = ("constrained_pin_transition", "related_pin_transition") if swap else \
        ("related_pin_transition", "constrained_pin_transition")
    index = ", ".join(f"{value:.6f}" for value in CLOCK)
    return f'''library ("case") {{
    time_unit : "{time_unit}";
    lu_table_template ("check_3x3") {{
        variable_1 : "{first}";
        variable_2 : "{second}";
        index_1 ("{index}");
        index_2 ("{index}");
    }}
    cell ("edff_1") {{
        pin ("D") {{
            direction : input;
            timing () {{
                related_pin : "CLK";
                timing_type : "setup_falling";
                rise_constraint ("check_3x3") {{
                    values ({rows(RISE, swap)});
                }}
                fall_constraint ("check_3x3") {{
                    values ({rows(FALL, swap)});
                }}
            }}
        }}
    }}
}}
'''


# LIBERTY
def test_lookup_inside_a_table_is_bilinear():
    values = np.array([[0.0, 1.0], [2.0, 4.0]])
    assert lookup([0.0, 1.0], [0.0, 1.0], values, 0.5, 0.5) == pytest.approx(1.75)
    assert lookup([0.0, 1.0], [0.0, 1.0], values, 1.0, 0.0) == pytest.approx(2.0)


def test_lookup_extrapolates_past_both_ends():
    values = np.array([[0.0, 1.0], [2.0, 4.0]])
    assert lookup([0.0, 1.0], [0.0, 1.0], values, -1.0, 0.0) == pytest.approx(-2.0)
    assert lookup([0.0, 1.0], [0.0, 1.0], values, 2.0, 1.0) == pytest.approx(7.0)


@pytest.mark.parametrize("swap", [False, True])
def test_setup_falling_by_hand_at_the_slews_of_a_kit_driver(tmp_path, swap):
    # CLK falls in 0.118 ns, below the first clock point, and D rises in 0.911 ns. Along D:
    # row 1 gives 0.328125 + 0.6023 * 0.875896 = 0.855668, row 2 -0.158484 + 0.6023 * 0.816056
    # = 0.333021; along CLK, 0.855668 - 0.2255 * (0.333021 - 0.855668) = 0.973509 ns.
    path = tmp_path / "case.lib"
    path.write_text(library(swap))
    assert setup_falling(path, "edff_1", True, 0.118e-9, 0.911e-9) == pytest.approx(0.973509e-9, abs=2e-14)
    assert setup_falling(path, "edff_1", False, 0.333801e-9, 0.333801e-9) == pytest.approx(-0.28125e-9)


def test_missing_garbled_or_foreign_liberty_fails(tmp_path):
    with pytest.raises(SecondFailure, match="no Liberty"):
        setup_falling(tmp_path / "none.lib", "edff_1", True, 0.1e-9, 0.1e-9)
    with pytest.raises(SecondFailure, match="garbled"):
        setup_falling(CASES / "garbled_second.lib", "edff_1", True, 0.1e-9, 0.1e-9)
    path = tmp_path / "case.lib"
    path.write_text(library(time_unit="1ps"))
    with pytest.raises(SecondFailure, match="time_unit"):
        setup_falling(path, "edff_1", True, 0.1e-9, 0.1e-9)
    path.write_text(library())
    with pytest.raises(SecondFailure, match="cell tdff_1"):
        setup_falling(path, "tdff_1", True, 0.1e-9, 0.1e-9)


@pytest.mark.parametrize("needed, promised, verdict", [
    (1.00e-9, 0.951e-9, True), (1.00e-9, 0.949e-9, False),      # 5 % of the cell's figure
    (10e-12, 8.1e-12, True), (10e-12, 7.9e-12, False),          # 2 ps where that is larger
    (0.9e-9, 1.0e-9, True), (-0.2e-9, -0.1e-9, True)])
def test_liberty_may_not_promise_a_later_close(needed, promised, verdict):
    assert holds(needed, promised) == verdict


# MEASUREMENT
def ramp_waves(rising, start=1e-9, length=1e-9):
    time = np.linspace(0, 3e-9, 3001)
    share = np.clip((time - start) / length, 0, 1)
    return {"time": time, "d": VDD * (share if rising else 1 - share)}


@pytest.mark.parametrize("rising", [True, False])
def test_slew_of_a_linear_edge_is_60_percent_of_its_length(rising):
    assert slew(ramp_waves(rising), "d", rising, 0.0) == pytest.approx(0.6e-9, abs=1e-13)


def test_level_is_undecided_between_20_and_80_percent():
    waves = ramp_waves(True)
    assert level(waves, "d", 1.19e-9) == 0 and level(waves, "d", 1.81e-9) == 1
    assert level(waves, "d", 1.21e-9) is None and level(waves, "d", 1.79e-9) is None


def test_source_edges_keep_their_middle_and_may_not_overlap():
    text = source(0, [(1e-9, 1)])
    assert "9.5e-10 0" in text and "1.05e-09 1.28" in text
    with pytest.raises(Failure, match="overlap"):
        source(0, [(1e-9, 1), (1.05e-9, 0)])


# SEARCH
def fake(threshold, disagree=False):
    """A shadow that takes every D whose source edge is more than `threshold` before the fall."""
    def trial(before_fall, fresh):
        taken = before_fall > threshold
        if fresh and disagree:
            taken = not taken
        offset = before_fall - 0.1e-9
        return Trial("fake", offset, 0.1e-9, 0.2e-9, 0, 1 if taken else 0, (0.0, VDD if taken else 0.0))
    return trial


@pytest.mark.parametrize("threshold", [0.437e-9, -0.52e-9])
def test_close_search_brackets_the_last_d_taken(threshold):
    taken, missed = shadow_close(fake(threshold), steps=11)
    assert missed.offset + 0.1e-9 <= threshold < taken.offset + 0.1e-9
    assert taken.offset - missed.offset == pytest.approx(4e-9 / 2 ** 11)


def test_close_outside_the_bracket_fails():
    with pytest.raises(Failure, match="outside the bracket"):
        shadow_close(fake(3.5e-9))
    with pytest.raises(Failure, match="outside the bracket"):
        shadow_close(fake(-1.5e-9))


def test_fresh_runs_that_disagree_fail():
    with pytest.raises(Failure, match="fresh runs disagree"):
        shadow_close(fake(0.4e-9, disagree=True))


# INPUTS
def test_missing_netlist_or_wrong_ports_fail(tmp_path, monkeypatch):
    import kit_driven
    monkeypatch.setattr(kit_driven, "EXTRACTED", tmp_path)
    with pytest.raises(Failure, match="no extracted netlist"):
        Bench("edff_1", "ss_n40C_1v28", tmp_path / "run")
    netlist = tmp_path / "edff_1.spice"
    netlist.write_text(".subckt edff_1 D CLK VGND VNB VPB VPWR Q ERR\n.ends\n")
    with pytest.raises(Failure, match="expected .subckt edff_1 CLK D"):
        check_ports(netlist, "edff_1", ("CLK", "D", "VGND", "VNB", "VPB", "VPWR", "Q", "ERR"))
    with pytest.raises(Failure, match="unknown corner nokit"):
        Bench("edff_1", "nokit", tmp_path / "run")


# BENCH
@pytest.mark.bench
@pytest.mark.parametrize("corner", ["tt_025C_1v28", "ss_n40C_1v28"])
@pytest.mark.parametrize("rising", [True, False], ids=["rise", "fall"])
def test_edff_1_shadow_close_with_kit_drivers_against_setup_falling(corner, rising, tmp_path):
    row = edff_close("edff_1", corner, rising, run=tmp_path)
    print("\nedff_1 " + row.text())
    assert holds(row.needed, row.promised)
