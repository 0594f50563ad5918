import os
import re
import subprocess
import tomllib
from pathlib import Path

import numpy as np
import pytest
from liberty.parser import parse_liberty

from ivmon.kitcells import Arc, KitCell, evaluate, main, read_cell_list, sensitised, walk
from ivmon.spice import Failure

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
CELL_LIST = ROOT / "block" / "kit_cells.txt"
TT = ROOT / "lib" / "ivmon_kit__tt_025C_1v28.lib"
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"
MODELS = PDK / "libs.tech" / "combined" / "sky130.lib.spice"
KIT_SPICE = PDK / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"
VDD = 1.28
SECOND_TOLERANCE = 0.02
SECOND_ENERGY_TOLERANCE = 0.10
# Where the kit's ss transition is shorter than the input slew, the output follows the input
# edge, and the gentler transfer curve at tt_025C_1v28 makes it up to 1.4 times slower than
# ss_n40C_1v28 (with the same linear ramp in both, inv_1 at 5 ns and 0.5 fF gives 0.66 against
# 0.49 ns). There only a bound is checked.
FOLLOWING_BOUND = 1.5
TIMEOUT = 120


def names_of(library):
    return sorted(str(cell.args[0]).strip('"') for cell in library.get_groups("cell"))


def committed(path):
    assert path.is_file(), f"no {path}; run python -m ivmon.kitcells characterise and make views"
    return path


def run_tool(command, cwd):
    try:
        return subprocess.run(command, cwd=cwd, capture_output=True, text=True, timeout=TIMEOUT)
    except FileNotFoundError:
        pytest.fail(f"{command[0]} is not installed")


@pytest.fixture(scope="module")
def pruned(tmp_path_factory):
    path = tmp_path_factory.mktemp("kit") / "sky130_fd_sc_hd__ss_n40C_1v28.lib"
    assert main(["prune", str(path)]) == 0
    return path


@pytest.fixture(scope="module")
def libraries(pruned):
    return parse_liberty(pruned.read_text()), parse_liberty(committed(TT).read_text())


# CELL LISTS
def test_both_corners_name_exactly_the_listed_cells(libraries):
    ss, tt = libraries
    listed = sorted(read_cell_list(CELL_LIST))
    assert names_of(ss) == listed
    assert names_of(tt) == listed


def test_pruned_liberty_keeps_the_kit_header(libraries):
    ss, _ = libraries
    assert str(ss["time_unit"]).strip('"') == "1ns" and float(ss["nom_temperature"]) == -40.0
    templates = {str(group.args[0]).strip('"') for group in ss.get_groups("lu_table_template")}
    assert "del_1_7_7" in templates


@pytest.mark.parametrize("command", [["prune", "OUT"], ["characterise", "--out", "OUT"]])
def test_a_listed_cell_the_kit_lacks_fails_by_name(tmp_path, capsys, command):
    out = tmp_path / "kit.lib"
    argv = [str(out) if part == "OUT" else part for part in command]
    assert main(argv + ["--kit", str(CASES / "kit_small.lib"), "--cells", str(CASES / "kit_cells_nokit.txt")]) == 1
    assert "has no cell nokit_cell" in capsys.readouterr().err
    assert not out.exists()


def test_the_small_kit_liberty_prunes_to_its_listed_cell(tmp_path):
    out = tmp_path / "kit.lib"
    assert main(["prune", str(out), "--kit", str(CASES / "kit_small.lib"),
                 "--cells", str(CASES / "kit_cells_stub.txt")]) == 0
    assert names_of(parse_liberty(out.read_text())) == ["stub_inv"]


@pytest.mark.parametrize("change, message", [
    (None, "group library from line 2 does not close"),
    (lambda text: text.replace('area : 3.7536;', 'area : 3.7536', 1), "attribute area does not end"),
    (lambda text: text.replace('"(!A)";', '"(!A)";\n        }', 1), "a brace closes no group"),
    (lambda text: text.replace('index_1 ("1.0, 2.0");', 'index_1 ("1.0, 2.0";', 1), "index_1 \\( does not close"),
], ids=["open group", "no semicolon", "extra brace", "open parenthesis"])
def test_a_garbled_liberty_fails(tmp_path, capsys, change, message):
    kit = CASES / "kit_garbled.lib"
    if change:
        kit = tmp_path / "garbled.lib"
        text = (CASES / "kit_small.lib").read_text()
        assert change(text) != text
        kit.write_text(change(text))
    assert main(["prune", str(tmp_path / "out.lib"), "--kit", str(kit),
                 "--cells", str(CASES / "kit_cells_stub.txt")]) == 1
    assert re.search(f"garbled: {message}", capsys.readouterr().err)


def test_a_missing_cell_list_fails(tmp_path):
    with pytest.raises(Failure, match="no cell list"):
        read_cell_list(tmp_path / "absent.txt")


# SIDE STATES
def test_xor_side_states_follow_the_sense():
    cell = KitCell("xor", None, ["A", "B"], ["X"], {"X": "(A&!B) | (!A&B)"})
    assert sensitised(cell, "A", "X", "positive_unate") == [{"B": 0}]
    assert sensitised(cell, "A", "X", "negative_unate") == [{"B": 1}]
    assert [evaluate(cell.functions["X"], {"A": a, "B": b}) for a in (0, 1) for b in (0, 1)] == [0, 1, 1, 0]


def test_walk_toggles_each_pin_both_ways_in_each_needed_state():
    cell = KitCell("nand", None, ["A", "B"], ["Y"], {"Y": "(!A) | (!B)"},
                   timings=[Arc("Y", "A", "negative_unate", None, []), Arc("Y", "B", "negative_unate", None, [])],
                   pin_powers={"A": [], "B": []})
    start, edges = walk(cell)
    levels, seen = dict(start), set()
    for pin, level in edges:
        side = tuple(sorted((name, value) for name, value in levels.items() if name != pin))
        seen.add((pin, side, level))
        levels[pin] = level
    for pin, other in (("A", "B"), ("B", "A")):
        for side in (0, 1):
            assert {(pin, ((other, side),), level) for level in (0, 1)} <= seen


# PLAUSIBILITY
def tables(tt, ss, kinds):
    for cell in tt.get_groups("cell"):
        kit = ss.get_group("cell", cell.args[0])
        for pin in cell.get_groups("pin"):
            kit_pin = kit.get_group("pin", pin.args[0])
            ours, theirs = pin.get_groups("timing"), kit_pin.get_groups("timing")
            assert len(ours) == len(theirs)
            for timing, kit_timing in zip(ours, theirs):
                assert (timing["related_pin"], timing["timing_sense"]) == \
                    (kit_timing["related_pin"], kit_timing["timing_sense"])
                for kind in kinds:
                    group, kit_group = timing.get_group(kind), kit_timing.get_group(kind)
                    assert np.allclose(group.get_array("index_1"), kit_group.get_array("index_1"), rtol=1e-9)
                    assert np.allclose(group.get_array("index_2"), kit_group.get_array("index_2"), rtol=1e-9)
                    where = f"{cell.args[0]} {timing['related_pin']} {timing['timing_sense']} {kind}"
                    yield where, group.get_array("values"), kit_group.get_array("values"), \
                        kit_group.get_array("index_1")[0]


def test_tt_delays_are_faster_than_the_kit_ss_at_every_point(libraries):
    ss, tt = libraries
    count = 0
    for where, ours, kit, _ in tables(tt, ss, ("cell_rise", "cell_fall")):
        assert ours.shape == kit.shape == (7, 7), where
        assert np.all(ours > 0) and np.all(ours < kit), where
        count += 1
    groups = sum(len(pin.get_groups("timing")) for cell in ss.get_groups("cell") for pin in cell.get_groups("pin"))
    assert count == 2 * groups > 0


def test_tt_transitions_are_faster_where_the_load_sets_them(libraries):
    ss, tt = libraries
    load_set = 0
    for where, ours, kit, slews in tables(tt, ss, ("rise_transition", "fall_transition")):
        assert np.all(ours > 0) and np.all(ours < FOLLOWING_BOUND * kit), where
        mask = kit > slews[:, None]
        assert np.all(ours[mask] < kit[mask]), where
        load_set += int(mask.sum())
    assert load_set > 1000


# SECOND SIMULATION
def inv_1_edges(run, slew):
    """A falling then a rising edge of the models waveform for A of the kit's inv_1, and a run folder."""
    points = tomllib.loads((ROOT / "signoff" / "ivmon.toml").read_text())["models"]["waveform"]
    times, shares = np.array([point[0] for point in points]), np.array([point[1] for point in points])
    times = (times - np.interp(0.5, shares, times)) * slew
    fall_at, rise_at = 1e-9 + 3 * slew, 4e-9 + 8 * slew
    source = [(0.0, VDD)] + [(fall_at + time, VDD * (1 - share)) for time, share in zip(times, shares)] + \
        [(rise_at + time, VDD * share) for time, share in zip(times, shares)]
    subckt = re.search(r"^\.subckt sky130_fd_sc_hd__inv_1 .*?^\.ends", KIT_SPICE.read_text(), re.M | re.S).group(0)
    run.mkdir(parents=True, exist_ok=True)
    (run / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    return fall_at, rise_at, source, subckt


def second_inv_1(run, slew, load):
    """cell_rise, cell_fall, rise_transition and fall_transition of inv_1 from a deck of its own:
    the models waveform of signoff/ivmon.toml at the pin, a capacitor on Y, .meas in batch mode."""
    fall_at, rise_at, source, subckt = inv_1_edges(run, slew)
    (run / "inv_1.sp").write_text(f"""* inv_1 second simulation at tt_025C_1v28
.lib {MODELS} tt
{subckt}
.temp 25
vdd vdd 0 {VDD}
va a 0 pwl({' '.join(f'{time:.6e} {value:.6f}' for time, value in source)})
x1 a 0 0 vdd vdd y sky130_fd_sc_hd__inv_1
cload y 0 {load:.6e}
.option reltol=1e-4
.tran 0.5p {rise_at + 3 * slew + 6e-9:.6e} 0 1p
.meas tran cell_rise trig v(a) val={VDD / 2} fall=1 targ v(y) val={VDD / 2} rise=1
.meas tran cell_fall trig v(a) val={VDD / 2} rise=1 targ v(y) val={VDD / 2} fall=1
.meas tran rise_transition trig v(y) val={0.2 * VDD} rise=1 targ v(y) val={0.8 * VDD} rise=1
.meas tran fall_transition trig v(y) val={0.8 * VDD} fall=1 targ v(y) val={0.2 * VDD} fall=1
.end
""")
    result = run_tool(["ngspice", "-b", "inv_1.sp"], run)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    found = dict(re.findall(r"^(cell_rise|cell_fall|rise_transition|fall_transition)\s*=\s*(\S+)",
                            result.stdout, re.M))
    assert len(found) == 4, f"measurements missing from ngspice's output: {found}"
    return {name: float(value) * 1e9 for name, value in found.items()}


def test_inv_1_middle_point_agrees_with_a_second_simulation(libraries, tmp_path):
    _, tt = libraries
    [timing] = tt.get_group("cell", "sky130_fd_sc_hd__inv_1").get_group("pin", "Y").get_groups("timing")
    slew, load = timing.get_group("cell_rise").get_array("index_1")[0][3], \
        timing.get_group("cell_rise").get_array("index_2")[0][3]
    second = second_inv_1(tmp_path, slew * 1e-9, load * 1e-12)
    for kind, value in second.items():
        table = timing.get_group(kind).get_array("values")[3][3]
        print(f"inv_1 {kind} at {slew:.4f} ns, {load:.5f} pF: {table:.4f} ns, second {value:.4f} ns")
        assert table == pytest.approx(value, rel=SECOND_TOLERANCE), kind


def second_inv_1_power(run, slew, load):
    """Supply energy of each output edge, the input's charge on its rising edge and the leakage in
    both states of inv_1, from decks of their own. The edges are those of second_inv_1."""
    fall_at, rise_at, source, subckt = inv_1_edges(run, slew)
    stop = rise_at + 3 * slew + 6e-9
    (run / "inv_1_power.sp").write_text(f"""* inv_1 energy and input charge at tt_025C_1v28
.lib {MODELS} tt
{subckt}
.temp 25
vdd vdd 0 {VDD}
va a 0 pwl({' '.join(f'{time:.6e} {value:.6f}' for time, value in source)})
x1 a 0 0 vdd vdd y sky130_fd_sc_hd__inv_1
cload y 0 {load:.6e}
.option reltol=1e-4
.tran 0.5p {stop:.6e} 0 1p
.meas tran supply_rise integ i(vdd) from={fall_at - 2 * slew:.6e} to={rise_at - 2 * slew:.6e}
.meas tran supply_fall integ i(vdd) from={rise_at - 2 * slew:.6e} to={stop:.6e}
.meas tran input_rise integ i(va) from={rise_at - 2 * slew:.6e} to={rise_at + 3 * slew:.6e}
.end
""")
    result = run_tool(["ngspice", "-b", "inv_1_power.sp"], run)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    found = {name: float(value) for name, value in
             re.findall(r"^(supply_rise|supply_fall|input_rise)\s*=\s*(\S+)", result.stdout, re.M)}
    assert len(found) == 3, f"measurements missing from ngspice's output: {found}"
    # the source delivers the current that flows out of its positive node
    figures = {"rise_power": -found["supply_rise"] * VDD - 0.5 * load * VDD ** 2,
               "fall_power": -found["supply_fall"] * VDD - 0.5 * load * VDD ** 2,
               "rise_capacitance": -found["input_rise"] / VDD}

    # leakage in both states, at the characteriser's gmin and an absolute tolerance below the currents
    for level, when in ((1, "A"), (0, "!A")):
        (run / f"inv_1_leak{level}.sp").write_text(f"""* inv_1 leakage at tt_025C_1v28
.lib {MODELS} tt
{subckt}
.temp 25
.option gmin=1e-18 abstol=1e-18
vdd vdd 0 {VDD}
va a 0 {VDD * level}
x1 a 0 0 vdd vdd y sky130_fd_sc_hd__inv_1
.control
op
print i(vdd)
.endc
.end
""")
        result = run_tool(["ngspice", "-b", f"inv_1_leak{level}.sp"], run)
        current = re.findall(r"^i\(vdd\)\s*=\s*(\S+)", result.stdout, re.M)
        assert result.returncode == 0 and len(current) == 1, result.stdout[-2000:] + result.stderr[-2000:]
        figures[f"leakage {when}"] = -float(current[0]) * VDD
    return figures


def test_inv_1_energy_capacitance_and_leakage_agree_with_a_second_simulation(libraries, tmp_path):
    _, tt = libraries
    cell = tt.get_group("cell", "sky130_fd_sc_hd__inv_1")
    [power] = cell.get_group("pin", "Y").get_groups("internal_power")
    slew, load = power.get_group("rise_power").get_array("index_1")[0][3], \
        power.get_group("rise_power").get_array("index_2")[0][3]
    second = second_inv_1_power(tmp_path, slew * 1e-9, load * 1e-12)
    table = {"rise_power": power.get_group("rise_power").get_array("values")[3][3] * 1e-12,
             "fall_power": power.get_group("fall_power").get_array("values")[3][3] * 1e-12,
             "rise_capacitance": float(cell.get_group("pin", "A")["rise_capacitance"]) * 1e-12}
    for group in cell.get_groups("leakage_power"):
        table[f"leakage {str(group['when']).strip(chr(34))}"] = float(group["value"]) * 1e-9
    assert set(table) == set(second), f"Liberty gives {sorted(table)}, the second simulation {sorted(second)}"
    for kind, value in second.items():
        print(f"inv_1 {kind} at {slew:.4f} ns, {load:.5f} pF: {table[kind]:.4e}, second {value:.4e}")
        # the fall energy is about minus half CV2, so its bound is taken on the rise's scale
        scale = max(abs(value), abs(second["rise_power"])) if kind.endswith("power") else abs(value)
        assert abs(table[kind] - value) <= SECOND_ENERGY_TOLERANCE * scale, kind


# TOOLS
def netlist(library):
    """One instance of every cell, its inputs on the ports a and b and each output on a port of its own."""
    ports, lines = ["a", "b"], []
    for index, cell in enumerate(library.get_groups("cell")):
        pins = []
        for pin in cell.get_groups("pin"):
            name = str(pin.args[0]).strip('"')
            if str(pin["direction"]).strip('"') == "input":
                pins.append(f".{name}({'ab'[len(pins) % 2]})")
            else:
                ports.append(f"y{index}_{name.lower()}")
                pins.append(f".{name}({ports[-1]})")
        lines.append(f"  {str(cell.args[0]).strip(chr(34))} u{index} ({', '.join(pins)});")
    outputs = ports[2:]
    return (f"module kit_all ({', '.join(ports)});\n  input a, b;\n  output {', '.join(outputs)};\n"
            + "\n".join(lines) + "\nendmodule\n"), outputs


def test_opensta_times_both_corners(libraries, pruned, tmp_path):
    _, tt = libraries
    text, outputs = netlist(tt)
    (tmp_path / "kit_all.v").write_text(text)
    (tmp_path / "time.tcl").write_text(f"""define_corners ss tt
read_liberty -corner ss {pruned}
read_liberty -corner tt {committed(TT)}
read_verilog kit_all.v
link_design kit_all
set_input_delay 0 [all_inputs]
set_output_delay 0 [all_outputs]
set_load 0.005 [all_outputs]
set_input_transition 0.1 [all_inputs]
foreach corner {{ss tt}} {{
  puts "corner $corner"
  report_checks -unconstrained -corner $corner -group_path_count 100 -format end
}}
""")
    result = run_tool(["sta", "-no_init", "-no_splash", "-exit", "time.tcl"], tmp_path)
    output = result.stdout + result.stderr
    assert result.returncode == 0 and not re.search(r"error|warning", output, re.I), output
    reports = output.split("corner tt")
    assert len(reports) == 2, output
    for report in reports:
        timed = re.findall(r"^(y\d+_\w+) \(output\)\s+INF\s+(\S+)", report, re.M)
        assert len(timed) == len(outputs) - 2 and all(float(delay) > 0 for _, delay in timed), report


@pytest.mark.parametrize("which", ["ss", "tt"])
def test_yosys_reads_each_liberty(pruned, tmp_path, which):
    path = pruned if which == "ss" else committed(TT)
    result = run_tool(["yosys", "-p", f"read_liberty -lib {path}"], tmp_path)
    output = result.stdout + result.stderr
    assert result.returncode == 0 and not re.search(r"error|warning", output, re.I), output
    assert f"Imported {len(read_cell_list(CELL_LIST))} cell types" in output, output

