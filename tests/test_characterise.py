import os
from pathlib import Path

import numpy as np
import pytest

from ivmon.characterise import (HIGH, LOW, SEARCH_STEPS, WAVEFORM_TOLERANCE, Bench, Characteriser, bare_job, bisect,
                                bracket, check_index,
                                configured_waveform, crossing, description_of, edge_times, excursion, geometric,
                                kit_ranges, load_index, models_edge, netlist_of, read_cell, same_waveform, settled,
                                slew_index, worst)
from ivmon.spice import VDD, Failure

CASES = Path(__file__).parent / "cases"
KIT_LIBERTY = (Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib"
               / "sky130_fd_sc_hd__ss_n40C_1v28.lib")
CORNER = "tt_025C_1v28"
THRESHOLD = 123e-12


# INDICES
@pytest.mark.parametrize("values, message", [
    ([1e-12, 2e-12, 2e-12, 3e-12], r"slew index: point 2 \(2e-12\) does not exceed point 1 \(2e-12\)"),
    ([1e-12, 3e-12, 2.5e-12], r"slew index: point 2 \(2\.5e-12\) does not exceed point 1 \(3e-12\)"),
])
def test_index_stops_on_a_point_that_does_not_increase(values, message):
    with pytest.raises(Failure, match=message):
        check_index(values, "slew index")


def test_slew_index_runs_from_the_bare_chain_to_the_kit():
    points = slew_index(52e-12, 5e-9)
    assert len(points) == 7 and all(high > low for low, high in zip(points, points[1:]))
    assert (points[0], points[-1]) == (52e-12, 5e-9)


@pytest.mark.parametrize("four_copies, kit_load, last", [
    (4e-15, 93.85e-15, 93.85e-15),
    (20e-15, 93.85e-15, 200e-15),
    (9e-15, 10 * 9e-15, 10 * 9e-15),
    (9e-15, 10 * 9e-15 * (1 + 1e-9), 10 * 9e-15 * (1 + 1e-9)),
])
def test_load_index_ends_at_the_larger_of_kit_and_ten_copies(four_copies, kit_load, last):
    points = load_index(four_copies, kit_load)
    assert len(points) == 7 and all(high > low for low, high in zip(points, points[1:]))
    assert (points[0], points[-1]) == (four_copies, last)


@pytest.mark.parametrize("first, last", [(1e-12, 1e-12), (2e-12, 1e-12)])
def test_geometric_index_must_increase(first, last):
    with pytest.raises(Failure, match="does not increase"):
        geometric(first, last)


# KIT RANGES
def test_kit_ranges_of_the_kit_liberty():
    slew, load = kit_ranges(KIT_LIBERTY)
    assert slew == pytest.approx(5e-9, rel=1e-12)
    assert load == pytest.approx(0.0938515e-12, rel=1e-12)


def test_kit_ranges_skip_the_template_indices():
    assert kit_ranges(CASES / "kit_without_flop.lib", "nokit__inv_1") == (pytest.approx(1.5e-9), pytest.approx(0.02e-12))


def test_kit_ranges_of_a_missing_liberty_stop():
    with pytest.raises(Failure, match="no kit Liberty .*absent.lib"):
        kit_ranges(CASES / "absent.lib")


def test_kit_ranges_without_the_flop_stop():
    with pytest.raises(Failure, match="kit_without_flop.lib has no cell sky130_fd_sc_hd__dfxtp_1"):
        kit_ranges(CASES / "kit_without_flop.lib")


# DESCRIPTIONS
def test_description_and_ports_are_read():
    cell = read_cell("load_cut", CASES / "load_cut.spice", CASES / "load_cut.pins.toml")
    assert cell.ports == ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"]
    assert (cell.clock, cell.load, cell.data) == ("B", "A", ["A"])


@pytest.mark.parametrize("netlist, description, message", [
    ("absent.spice", "load_cut.pins.toml", "load_cut: no netlist"),
    ("garbled_netlist.spice", "load_cut.pins.toml", r"load_cut: .* holds no \.subckt load_cut"),
    ("garbled_netlist_no_subckt.spice", "load_cut.pins.toml", r"load_cut: .* holds no \.subckt load_cut"),
    ("load_cut.spice", "load_cut_stray_pin.pins.toml", "load_cut: pin E is not a port"),
    ("load_cut.spice", "absent.pins.toml", "load_cut: no description"),
    ("load_cut.spice", "garbled_description.pins.toml", "load_cut: .*garbled_description.pins.toml is garbled"),
])
def test_bad_cell_inputs_stop_with_the_cell_name(netlist, description, message):
    with pytest.raises(Failure, match=message):
        read_cell("load_cut", CASES / netlist, CASES / description)


# SEARCHES
@pytest.mark.parametrize("candidates", [[(2.0, "a"), (1.0, "b")], [(1.0, "b"), (2.0, "a")]])
def test_worst_picks_the_largest(candidates):
    assert worst(candidates) == (2.0, "a")


def test_worst_keeps_the_first_on_a_tie_and_needs_a_candidate():
    assert worst([(1.0, "a"), (1.0, "b")]) == (1.0, "a")
    with pytest.raises(Failure, match="no side state"):
        worst([])


@pytest.mark.parametrize("good, bad", [(0.0, 400e-12), (400e-12, 0.0)])
def test_bisect_straddles_the_threshold(good, bad):
    found, missed = bisect(lambda value: (value > THRESHOLD) == (good > bad), good, bad, 6)
    assert min(found, missed) <= THRESHOLD <= max(found, missed)
    assert (found > missed) == (good > bad)
    assert abs(found - missed) == pytest.approx(400e-12 / 2 ** 6)


@pytest.mark.parametrize("open_ends", [False, True])
@pytest.mark.parametrize("good, bad, message", [
    (200e-12, 400e-12, r"passing end \+200\.0 ps fails"),
    (0.0, 100e-12, r"failing end \+100\.0 ps passes"),
])
def test_bisect_stops_on_a_bracket_without_the_change(good, bad, message, open_ends):
    with pytest.raises(Failure, match=message):
        bisect(lambda value: value < THRESHOLD, good, bad, 6, open_ends=open_ends)


# CONSTRAINT BRACKETS
SLEWS = [0.1e-9, 0.8e-9, 5e-9]


def test_first_point_searches_the_wide_bracket_around_zero():
    assert bracket([[None] * 3 for _ in range(3)], 0, 0, SLEWS, 2.5e-9) == (0.0, 2.5e-9, SEARCH_STEPS + 2)


@pytest.mark.parametrize("row, column, centre", [(0, 1, 100e-12), (1, 0, 100e-12), (0, 2, 300e-12), (2, 0, 200e-12)])
def test_table_edges_start_from_their_neighbour_with_room_for_the_slew_step(row, column, centre):
    table = [[100e-12, 300e-12, None], [200e-12, None, None], [None] * 3]
    guess, width, steps = bracket(table, row, column, SLEWS, 2.5e-9)
    step = SLEWS[max(row, column)] - SLEWS[max(row, column) - 1]
    assert guess == pytest.approx(centre)
    assert width == pytest.approx(0.06e-9 + 0.75 * step)
    assert steps == SEARCH_STEPS


@pytest.mark.parametrize("row, column", [(1, 2), (2, 1)])
def test_inner_points_add_the_change_of_the_row_above(row, column):
    table = [[100e-12, 400e-12, 1500e-12], [-300e-12, 50e-12, 900e-12], [-1700e-12, None, None]]
    guess, width, _ = bracket(table, row, column, SLEWS, 2.5e-9)
    expected = table[row][column - 1] + table[row - 1][column] - table[row - 1][column - 1]
    assert guess == pytest.approx(expected)
    assert width == pytest.approx(0.06e-9 + 0.25 * 5e-9)


def test_a_sibling_pin_sets_a_narrow_bracket_at_every_point():
    sibling = [[10e-12, 20e-12, 30e-12], [40e-12, 50e-12, 60e-12], [70e-12, 80e-12, 90e-12]]
    for row in range(3):
        for column in range(3):
            guess, width, steps = bracket([[None] * 3 for _ in range(3)], row, column, SLEWS, 2.5e-9, sibling)
            assert guess == sibling[row][column]
            assert width == pytest.approx(0.03e-9 + 0.1 * max(SLEWS[row], SLEWS[column]))
            assert steps == SEARCH_STEPS - 1


# EDFF CLK TO ERR RISE
class EdffStub:
    cell = type("Cell", (), {"family": "edff", "clock": "CLK", "name": "edff_1"})()

    def where(self, text):
        return text


def err_arcs(falls, glitches=None):
    arcs = {("CLK", "ERR", "fall"): {"entries": {(0, 0): [(delay, 30e-12, "capture") for delay in falls]},
                                     "energy": {(0, 0): 1e-15}},
            ("D", "ERR", "rise"): {"entries": {(0, 0): [(0.4e-9, 25e-12, "data")]}, "energy": {(0, 0): 1e-15}}}
    if glitches:
        arcs[("CLK", "ERR", "glitch")] = {"entries": {(0, 0): glitches}}
    return arcs


@pytest.mark.parametrize("falls", [(1.62e-9, 1.56e-9), (1.56e-9, 1.62e-9)])
def test_edff_clk_to_err_rise_is_the_earliest_fall_and_the_fall_arc_the_latest(falls):
    result = Characteriser.reduce(EdffStub(), err_arcs(falls), [0.1e-9], [10e-15])
    assert result[("CLK", "ERR", "rise")]["delay"][0][0] == pytest.approx(1.56e-9)
    assert result[("CLK", "ERR", "fall")]["delay"][0][0] == pytest.approx(1.62e-9)
    assert result[("CLK", "ERR", "rise")]["slew"][0][0] == pytest.approx(25e-12)


def test_edff_clk_to_err_rise_takes_an_earlier_glitch():
    result = Characteriser.reduce(EdffStub(), err_arcs((1.62e-9, 1.56e-9), [1.50e-9, 1.70e-9]), [0.1e-9], [10e-15])
    assert result[("CLK", "ERR", "rise")]["delay"][0][0] == pytest.approx(1.50e-9)


# EDFF SHADOW CLOSE
def err_waves(delay, start=0.0, end=1.0):
    """ERR from `start` to `end` of VDD, its middle `delay` after D's middle at 1 ns."""
    time = np.linspace(0.0, 10e-9, 10001)
    share = np.clip((time - 1e-9 - delay) / 0.2e-9 + 0.5, 0, 1)
    return {"time": time, "err": VDD * (start + (end - start) * share)}


@pytest.mark.parametrize("delay, works", [(2.19e-9, True), (2.21e-9, False)])
def test_err_of_a_setup_falling_may_follow_d_within_the_push_out(delay, works):
    # reference 2 ns, so 2.2 ns is the limit
    verdict, measured = Characteriser.judge(EdffStub(), err_waves(delay), "setup_falling", "ERR", 1, 5e-9, 1e-9,
                                            9.9e-9, 2e-9)
    assert verdict == works and measured == pytest.approx(delay, abs=2e-12)


@pytest.mark.parametrize("start, end", [(0.0, 1.0), (1.0, 0.0)])
def test_err_of_a_setup_falling_without_reference_only_has_to_arrive(start, end):
    verdict, _ = Characteriser.judge(EdffStub(), err_waves(6e-9, start, end), "setup_falling", "ERR", int(end),
                                     5e-9, 1e-9, 9.9e-9, None)
    assert verdict


def test_err_of_a_setup_falling_that_never_arrives_fails():
    verdict, _ = Characteriser.judge(EdffStub(), err_waves(20e-9), "setup_falling", "ERR", 1, 5e-9, 1e-9, 9.9e-9,
                                     2e-9)
    assert not verdict


# EDFF RISING CHECKS
def rising_check_waves(glitch, err_end=0.0):
    """Q rises 1 ns after the edge at 2 ns; ERR glitches to `glitch` of VDD 2 to 2.5 ns after it."""
    time = np.linspace(0.0, 10e-9, 10001)
    q = VDD * np.clip((time - 3e-9) / 0.2e-9 + 0.5, 0, 1)
    bump = np.clip(1 - np.abs(time - 4.25e-9) / 0.25e-9, 0, 1)
    err = VDD * (glitch * bump + err_end * (time > 6e-9))
    return {"time": time, "q": q, "err": err}


@pytest.mark.parametrize("glitch, works", [(0.49, True), (0.51, False)])
def test_edff_err_may_glitch_by_half_its_swing_through_a_setup(glitch, works):
    verdict, delay = Characteriser.judge(EdffStub(), rising_check_waves(glitch), "setup_rising", "Q", 1, 2e-9, 1e-9,
                                         9.9e-9, None)
    assert verdict == works and delay == pytest.approx(1e-9, abs=2e-12)


def test_edff_err_left_high_by_a_setup_fails():
    verdict, _ = Characteriser.judge(EdffStub(), rising_check_waves(0.0, err_end=1.0), "setup_rising", "Q", 1, 2e-9,
                                     1e-9, 9.9e-9, None)
    assert not verdict


def test_edff_err_may_rise_through_a_hold_where_the_shadow_flags_the_late_d():
    verdict, _ = Characteriser.judge(EdffStub(), rising_check_waves(0.0, err_end=1.0), "hold_rising", "Q", 1, 2e-9,
                                     2.5e-9, 9.9e-9, None)
    assert verdict


# DRIVER WAVEFORM
EDGE = [[-0.25, 0.0], [0.0, 0.2], [0.45, 0.5], [1.0, 0.8], [2.0, 1.0]]


def write_config(path, text):
    path.write_text(text)
    return path


@pytest.mark.parametrize("text, message", [
    ("[models]\n", "no driver waveform"),
    ("[models]\nwaveform = [[0, 0], [1]]\n", "no driver waveform"),
    ("[models\nwaveform = []\n", "no driver waveform"),
])
def test_a_missing_or_garbled_waveform_stops(tmp_path, text, message):
    with pytest.raises(Failure, match=message):
        configured_waveform(write_config(tmp_path / "signoff.toml", text))
    with pytest.raises(Failure, match=message):
        configured_waveform(tmp_path / "absent.toml")


@pytest.mark.parametrize("gap, stops", [(0.9 * WAVEFORM_TOLERANCE, False), (1.1 * WAVEFORM_TOLERANCE, True)])
def test_a_driver_edge_past_the_configured_one_stops(gap, stops):
    measured = [[time + (gap if share == 1.0 else 0.0), share] for time, share in EDGE]
    if stops:
        with pytest.raises(Failure, match="differs from \\[models\\] waveform"):
            same_waveform(measured, EDGE)
    else:
        same_waveform(measured, EDGE)
    with pytest.raises(Failure, match="shares differ"):
        same_waveform(EDGE[:-1] + [[2.0, 0.99]], EDGE)


@pytest.mark.parametrize("level", [1, 0])
def test_ideal_source_edge_has_its_slew_and_its_middle_at_the_event(tmp_path, level):
    bench = Bench.__new__(Bench)
    bench.edge = models_edge(write_config(tmp_path / "signoff.toml", f"[models]\nwaveform = {EDGE}\n"))
    bench.levels = {"D": 1 - level}
    slew, moment = 300e-12, 2e-9
    text = bench.ideal_source("D", [(moment, level)], {0: slew, 1: slew}).split()
    times, values = np.array(text[0::2], dtype=float), np.array(text[1::2], dtype=float)
    waves = {"time": np.append(times, 4e-9), "d": np.append(values, values[-1])}
    rising = level == 1
    first, last = (crossing(waves, "d", rising, 0.0, 4e-9, share * VDD) for share in ((LOW, HIGH) if rising else (HIGH, LOW)))
    assert last - first == pytest.approx(slew, rel=1e-6)
    assert crossing(waves, "d", rising, 0.0, 4e-9, 0.5 * VDD) == pytest.approx(moment, abs=1e-15)


# MEASUREMENT
def ramp_waves():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0]) * 1e-9
    return {"time": time, "out": np.array([0.0, 0.0, VDD, VDD, 0.0, 0.0]), "flat": np.zeros(6),
            "blip": np.array([0.0, 0.25, 0.0, 1.0, 0.6, 1.0]) * VDD}


def test_edge_times_of_both_edges():
    waves = ramp_waves()
    assert edge_times(waves, "out", True) == pytest.approx((1.2e-9, 1.5e-9, 1.8e-9))
    assert edge_times(waves, "out", False, 2.5e-9) == pytest.approx((3.2e-9, 3.5e-9, 3.8e-9))


def test_edge_of_a_node_that_never_crosses_stops():
    with pytest.raises(Failure, match="flat does not rise"):
        edge_times(ramp_waves(), "flat", True)


@pytest.mark.parametrize("moment, level", [(0.5e-9, 0), (1.05e-9, 0), (1.5e-9, None), (1.95e-9, 1), (2.5e-9, 1)])
def test_settled_levels(moment, level):
    assert settled(ramp_waves(), "out", moment) == level


def test_excursion_from_either_rail():
    waves = ramp_waves()
    assert excursion(waves, "blip", 0.0, 2.0e-9, 0) == pytest.approx(0.25)
    assert excursion(waves, "blip", 3.0e-9, 5.0e-9, 1) == pytest.approx(0.4)
    # between two samples the ends are interpolated
    assert excursion(waves, "blip", 0.2e-9, 0.8e-9, 0) == pytest.approx(0.2)
    with pytest.raises(Failure, match="blip has no data"):
        excursion(waves, "blip", 4.5e-9, 5.5e-9, 0)


# NGSPICE
def test_bare_chain_edges(tmp_path):
    slews, _, _ = bare_job("edff_1", CORNER, tmp_path / "run")
    assert sorted(slews) == ["CLK", "D"]
    assert all(30e-12 < slew < 300e-12 for slew in slews.values())


def test_slew_point_below_the_bare_chain_stops(tmp_path):
    cell = read_cell("edff_1", netlist_of("edff_1"), description_of("edff_1"))
    characteriser = Characteriser(cell, CORNER, tmp_path, netlist_of("edff_1"))
    try:
        with pytest.raises(Failure, match=r"edff_1 tt_025C_1v28: CLK, slew point 0: 10\.0 ps is faster"):
            characteriser.calibrate(slew_index(10e-12, 5e-9))
    finally:
        characteriser.bench.close()


def test_unknown_model_stops_with_cell_and_corner(tmp_path):
    lines = netlist_of("edff_1").read_text().splitlines()
    first = next(index for index, line in enumerate(lines) if line.startswith("X"))
    fields = lines[first].split()
    fields[5] = "sky130_fd_pr__nfet_nokit"
    lines[first] = " ".join(fields)
    netlist = tmp_path / "edff_1.spice"
    netlist.write_text("\n".join(lines) + "\n")
    with pytest.raises(Failure, match="edff_1 tt_025C_1v28: ngspice failed.*nokit"):
        bare_job("edff_1", CORNER, tmp_path / "run", netlist)
