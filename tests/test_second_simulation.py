import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches" / "second"))

from edff_1_tt import (ENERGY_TOLERANCE, LEAKAGE_TOLERANCE, LIBERTY, MARGIN_FLOOR, NETLIST, RUN, VDD,  # noqa: E402
                       SecondFailure, constraint_agrees, constraint_row, constraint_window, describe,
                       driver_edge, format_rows, pwl, ramp, read_liberty, second_simulation,
                       within)

SLEWS = np.geomspace(0.02, 5.0, 7)
LOADS = np.geomspace(0.008, 0.09, 7)
CONSTRAINTS = {("setup_rising", "rise"): -0.08, ("setup_rising", "fall"): 0.11,
               ("hold_rising", "rise"): 0.24, ("hold_rising", "fall"): 0.3}


# LIBERTY TEXT
def numbers(values):
    return ", ".join(f"{value:.6f}" for value in values)


def grid(kind, template, rows):
    lines = [f'{kind} ("{template}") {{', f'    values ("{numbers(rows[0])}"']
    for row in rows[1:]:
        lines[-1] += ", \\"
        lines.append(f'        "{numbers(row)}"')
    return "\n".join(lines) + ");\n}\n"


def constraint_grid(value):
    return [[value + 0.01 * (i - 1) - 0.02 * (j - 1) for j in range(3)] for i in range(3)]


def library(constraints=CONSTRAINTS, when="!CLK&!D&!Q&!ERR", time_unit="1ns", q_rows=None):
    checks = SLEWS[[0, 3, 6]]
    timing = ""
    for kind in ("setup_rising", "hold_rising", "setup_falling"):
        timing += f'timing () {{\nrelated_pin : "CLK";\ntiming_type : "{kind}";\n'
        for direction in ("rise", "fall"):
            value = constraints.get((kind, direction), 0.5)
            timing += grid(f"{direction}_constraint", "check_3x3", constraint_grid(value))
        timing += "}\n"
    q_rows = q_rows or [[0.004 + 0.001 * i + 0.01 * j for j in range(7)] for i in range(7)]
    fall_rows = [[0.002 + 0.001 * i for j in range(7)] for i in range(7)]
    return f'''library ("ivmon__tt_025C_1v28") {{
    time_unit : "{time_unit}";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1.0, "pf");
    lu_table_template ("check_3x3") {{
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1 ("{numbers(checks)}");
        index_2 ("{numbers(checks)}");
    }}
    power_lut_template ("energy_in_7") {{
        variable_1 : "input_transition_time";
        index_1 ("{numbers(SLEWS)}");
    }}
    power_lut_template ("energy_edff_1") {{
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1 ("{numbers(SLEWS)}");
        index_2 ("{numbers(LOADS)}");
    }}
    cell ("edff_1") {{
        leakage_power () {{
            when : "CLK&D&Q&!ERR";
            value : 0.071;
        }}
        leakage_power () {{
            when : "{when}";
            value : 0.052;
        }}
        pin ("CLK") {{
            direction : "input";
            internal_power () {{
                rise_power ("energy_in_7") {{
                    values ("{numbers(0.001 + 0.0001 * np.arange(7))}");
                }}
                fall_power ("energy_in_7") {{
                    values ("{numbers(0.003 + 0.0001 * np.arange(7))}");
                }}
            }}
        }}
        pin ("D") {{
            direction : "input";
{timing}        }}
        pin ("Q") {{
            direction : "output";
            internal_power () {{
                related_pin : "CLK";
{grid("rise_power", "energy_edff_1", q_rows)}{grid("fall_power", "energy_edff_1", fall_rows)}            }}
        }}
    }}
}}
'''


def written(tmp_path, text):
    path = tmp_path / "ivmon__tt_025C_1v28.lib"
    path.write_text(text)
    return path


# READING THE LIBERTY
def test_reader_takes_the_middle_points(tmp_path):
    figures = read_liberty(written(tmp_path, library()))
    assert figures.clock_slew == pytest.approx(SLEWS[3] * 1e-9, rel=1e-5)
    assert figures.data_slew == figures.clock_slew == figures.energy_slew
    assert figures.load == pytest.approx(LOADS[3] * 1e-12, rel=1e-5)
    assert figures.light_load == pytest.approx(LOADS[0] * 1e-12, rel=1e-5)
    for key, value in CONSTRAINTS.items():
        assert figures.constraints[key] == pytest.approx(value * 1e-9)
    assert figures.q_rise_energy == pytest.approx((0.004 + 0.003 + 0.03) * 1e-12)
    assert figures.clock_rise_energy == pytest.approx(0.0013e-12)
    assert figures.leakage == pytest.approx(0.052e-9)
    assert figures.when == "!CLK&!D&!Q&!ERR"
    assert "Q load 0.02683 pF" in describe(figures)


def test_reader_accepts_the_state_in_another_order(tmp_path):
    assert read_liberty(written(tmp_path, library(when="!D & !CLK & !ERR & !Q"))).leakage == pytest.approx(0.052e-9)


def test_garbled_liberty_fails():
    with pytest.raises(SecondFailure, match="garbled"):
        read_liberty(CASES / "garbled_second.lib")


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace('"hold_rising"', '"removal_rising"'), "hold_rising: 0 groups"),
    (lambda text: text.replace('"CLK&D&Q&!ERR"', '"!CLK&!D&!Q&!ERR"'), "2 groups"),
    (lambda text: text.replace('"!CLK&!D&!Q&!ERR"', '"!CLK&D&!Q&!ERR"'), "0 groups"),
    (lambda text: text.replace('"1ns"', '"1ps"'), "time_unit"),
    (lambda text: text.replace('"0.260000', '"0.260000, 0.5'), "values against an index of 3x3"),
    (lambda text: text.replace('cell ("edff_1")', 'cell ("edff_2")'), "cell edff_1: 0 groups"),
], ids=["no hold table", "two quiet states", "no quiet state", "picoseconds", "long row", "no edff_1"])
def test_reader_refuses_a_library_it_cannot_read(tmp_path, change, message):
    text = library()
    assert change(text) != text
    with pytest.raises(SecondFailure, match=message):
        read_liberty(written(tmp_path, change(text)))


def test_missing_liberty_and_netlist_fail_with_their_paths(tmp_path):
    with pytest.raises(SecondFailure, match="no Liberty .*ivmon.characterise"):
        second_simulation(tmp_path / "none.lib", NETLIST, tmp_path)
    with pytest.raises(SecondFailure, match="no extracted netlist"):
        second_simulation(written(tmp_path, library()), tmp_path / "none.spice", tmp_path)


# COMPARISON
def test_constraint_window_just_inside_and_past_each_bound():
    for value in (0.11e-9, -0.08e-9, 0.0):
        low, high = constraint_window(value)
        assert high == value
        assert high - low == pytest.approx(0.1 * abs(value) + MARGIN_FLOOR)
        assert constraint_agrees(value, high)
        assert not constraint_agrees(value, high + 0.1e-12)
        assert constraint_agrees(value, low + 0.1e-12)
        assert not constraint_agrees(value, low - 0.1e-12)
    assert not constraint_agrees(0.11e-9, None)


def test_constraint_off_by_a_factor_of_two_fails():
    for true in CONSTRAINTS.values():
        true *= 1e-9
        assert constraint_agrees(true, true)
        assert not constraint_agrees(2 * true, true)
        assert not constraint_agrees(true / 2, true)


def test_swapped_rise_and_fall_constraints_fail():
    for kind in ("setup_rising", "hold_rising"):
        rise, fall = CONSTRAINTS[(kind, "rise")] * 1e-9, CONSTRAINTS[(kind, "fall")] * 1e-9
        assert constraint_agrees(rise, rise) and constraint_agrees(fall, fall)
        assert not (constraint_agrees(fall, rise) and constraint_agrees(rise, fall))


def test_constraint_row_takes_the_two_runs():
    assert constraint_row("setup_rising", "rise", 0.1e-9, 0.095e-9, True, False).agrees
    assert not constraint_row("setup_rising", "rise", 0.1e-9, 0.105e-9, False, False).agrees
    row = constraint_row("setup_rising", "rise", 0.1e-9, 0.07e-9, True, True)
    assert not row.agrees and "less the margin" in row.note
    assert "outside the window" in constraint_row("hold_rising", "fall", 0.1e-9, 0.2e-9, True, False).note


def test_energy_and_leakage_bounds():
    for tolerance in (ENERGY_TOLERANCE, LEAKAGE_TOLERANCE):
        value = 0.0123
        assert within(value, value * (1 + tolerance) * (1 - 1e-9), tolerance)
        assert not within(value, value * (1 + tolerance) * (1 + 1e-9), tolerance)
        assert within(value, value * (1 - tolerance) * (1 + 1e-9), tolerance)
        assert not within(value, value * (1 - tolerance) * (1 - 1e-9), tolerance)
        assert not within(value, 2 * value, tolerance)
        assert not within(value, value / 2, tolerance)
        assert not within(0.0, 0.0, tolerance)


def test_report_shows_the_ratio():
    text = format_rows([constraint_row("setup_rising", "fall", 0.11e-9, 0.105e-9, True, False)])
    assert "0.11000" in text and "0.10500" in text and "0.955" in text and "agrees" in text


# STIMULUS
EDGE = [[0.0, 0.0], [0.5, 0.2], [1.0, 0.5], [1.5, 0.8], [3.0, 1.0]]


def crossing_of(times, values, share):
    return float(np.interp(share * VDD, values, times))


@pytest.mark.parametrize("level", [1, 0])
def test_edge_has_the_index_slew_from_20_to_80_percent(level, tmp_path):
    config = tmp_path / "ivmon.toml"
    config.write_text(f"[models]\nwaveform = {EDGE}\n")
    slew = 0.3e-9
    text = pwl(1 - level, [(1e-9, level)], slew, driver_edge(config))
    points = [float(item) for item in text[4:-1].split()]
    times, values = np.array(points[0::2]), np.array(points[1::2])
    if not level:
        values = VDD - values
    assert crossing_of(times, values, 0.8) - crossing_of(times, values, 0.2) == pytest.approx(slew)
    assert crossing_of(times, values, 0.5) == pytest.approx(1e-9)


def test_garbled_waveform_fails(tmp_path):
    config = tmp_path / "ivmon.toml"
    config.write_text("[models]\nwaveform = [[0, 0], [1, 0.7], [0.5, 1]]\n")
    with pytest.raises(SecondFailure, match="does not rise"):
        driver_edge(config)
    config.write_text("[library]\n")
    with pytest.raises(SecondFailure, match="no models waveform"):
        driver_edge(config)


# SECOND SIMULATION
@pytest.mark.bench
def test_edff_1_tt_against_second_simulation(capsys):
    for path, writer in ((LIBERTY, "make views"), (NETLIST, "make")):
        if not path.is_file():
            pytest.fail(f"{path} is missing; it is written by {writer}")
    try:
        figures, rows = second_simulation(LIBERTY, NETLIST, RUN)
    except SecondFailure as error:
        pytest.fail(f"second simulation of edff_1 at tt_025C_1v28: {error}")
    report = describe(figures) + "\n" + format_rows(rows)
    (RUN / "edff_1_tt.txt").write_text(report + "\n")
    with capsys.disabled():
        print("\n" + report)
    differing = [row.figure for row in rows if not row.agrees]
    assert not differing, f"the Liberty and the second simulation differ on {differing}\n{report}"
