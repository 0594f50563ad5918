import argparse
import os
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from liberty.parser import parse_liberty

REPO = Path(__file__).resolve().parents[2]
LIBERTY = REPO / "lib" / "ivmon__tt_025C_1v28.lib"
NETLIST = REPO / "build" / "extracted" / "edff_1.spice"
RUN = REPO / "build" / "second"
CONFIG = REPO / "signoff" / "ivmon.toml"
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"

CELL = "edff_1"
PROCESS, TEMPERATURE, VDD = "tt", 25, 1.28
CHECKS = ("setup_rising", "hold_rising")
LEAKAGE_STATE = {"CLK": 0, "D": 0, "Q": 0, "ERR": 0}
STORAGE = {"s": 0.0, "h": VDD}  # slave and shadow latch in that state, Q = s, h = !D
ERR_LOAD = 2e-15

# A reference D must not move before Q has settled. At CLK and D slews of 0.82 ns Q crosses
# half the supply 1.74 ns after the edge, and in the characteriser's runs a D edge centred 2 ns
# after it, which begins 0.58 ns earlier, made Q 13 ps faster than a D 4.9 ns away.
EARLY = 4e-9                    # D's distance from the edge in the reference runs
PUSH_OUT = 0.10
MARGIN_SHARE, MARGIN_FLOOR = 0.10, 15e-12
QUIET = 0.5                     # share of the supply a captured Q may move afterwards
ENERGY_TOLERANCE = 0.30
LEAKAGE_TOLERANCE = 0.20
COARSE, FINE = 14, 10           # sweep points of each constraint
STAGES = 3
# The energy window runs until Q is within SETTLED of the rail, because the leakage that is taken
# off is read at its end.
ENERGY_TAIL, ENERGY_TAIL_PER_FARAD = 3e-9, 80e3
SETTLED = 0.002
OFFSETS = (-1.2e-9, 1.5e-9)     # D's edge from the CLK edge, the bench's own limits
MAX_STEP = 20e-12
LOG_ERRORS = re.compile(r"error|aborted|too small|singular|could not find|no such|cannot|fatal", re.I)


class SecondFailure(Exception):
    pass


# LIBERTY
@dataclass
class Figures:
    clock_slew: float           # s, middle of the constraint tables
    data_slew: float
    energy_slew: float          # s, middle of the 7x7 energy table
    load: float                 # F, its middle load
    light_load: float           # F, its first load
    constraints: dict           # (timing type, "rise" or "fall") -> s
    q_rise_energy: float        # J
    clock_rise_energy: float    # J
    leakage: float              # W
    when: str


def text_of(value):
    return str(getattr(value, "value", value)).strip('"')


def floats(text):
    try:
        return [float(item) for item in re.split(r"[,\s]+", text.strip()) if item]
    except ValueError:
        raise SecondFailure(f"'{text}' is not a list of numbers") from None


def table(group, templates, where):
    """Values of a table group with its index_1 and index_2, its own or its template's."""
    name = text_of(group.args[0]) if group.args else ""
    template = templates.get(name)
    indices = []
    for key in ("index_1", "index_2"):
        source = group if group.get(key) is not None else template
        if source is None or source.get(key) is None:
            break
        indices.append(floats(" ".join(text_of(item) for item in source[key])))
    if group.get("values") is None or not indices:
        raise SecondFailure(f"{where}: no values or no index")
    rows = [floats(text_of(item)) for item in group["values"]]
    shape = tuple(len(index) for index in indices)
    if len(indices) == 1 and len(rows) == 1 and len(rows[0]) == shape[0]:
        return indices, np.array(rows[0])
    if len(indices) == 2 and len(rows) == shape[0] and all(len(row) == shape[1] for row in rows):
        return indices, np.array(rows)
    raise SecondFailure(f"{where}: {len(rows)} rows of {[len(row) for row in rows]} values against "
                        f"an index of {'x'.join(str(size) for size in shape)}")


def middle(index, where):
    if len(index) % 2 == 0:
        raise SecondFailure(f"{where}: an index of {len(index)} points has no middle")
    return len(index) // 2


def only(groups, where):
    if len(groups) != 1:
        raise SecondFailure(f"{where}: {len(groups)} groups, expected one")
    return groups[0]


def state_of(when):
    levels = {}
    for term in when.split("&"):
        match = re.fullmatch(r"\s*(!?)\s*(\w+)\s*", term)
        if not match:
            return None
        levels[match.group(2)] = 0 if match.group(1) else 1
    return levels


def load_liberty(path):
    if not Path(path).is_file():
        raise SecondFailure(f"no Liberty {path}; it is written by python -m ivmon.characterise")
    try:
        return parse_liberty(Path(path).read_text())
    except Exception as error:
        raise SecondFailure(f"{path} is garbled ({type(error).__name__}: {str(error)[:200]})") from None


def read_liberty(path=LIBERTY, cell=CELL):
    library = load_liberty(path)
    units = {"time_unit": "1ns", "leakage_power_unit": "1nW"}
    for key, expected in units.items():
        if text_of(library.get(key)).lower() != expected.lower():
            raise SecondFailure(f"{path}: {key} is {text_of(library.get(key))}, expected {expected}")
    load_unit = library.get("capacitive_load_unit")
    if load_unit is None or [text_of(item).lower() for item in load_unit] not in (["1", "pf"], ["1.0", "pf"]):
        raise SecondFailure(f"{path}: capacitive_load_unit is {load_unit}, expected 1 pF")
    templates = {text_of(group.args[0]): group for kind in ("lu_table_template", "power_lut_template")
                 for group in library.get_groups(kind) if group.args}
    groups = [group for group in library.get_groups("cell") if group.args and text_of(group.args[0]) == cell]
    found = only(groups, f"{path}: cell {cell}")

    def pin(name):
        return only([group for group in found.get_groups("pin") if group.args and text_of(group.args[0]) == name],
                    f"{cell} pin {name}")

    # constraints of D
    constraints, slews = {}, set()
    for kind in CHECKS:
        timing = only([group for group in pin("D").get_groups("timing")
                       if text_of(group.get("timing_type")) == kind and text_of(group.get("related_pin")) == "CLK"],
                      f"{cell} D {kind}")
        for direction in ("rise", "fall"):
            where = f"{cell} D {kind} {direction}_constraint"
            (clock_index, data_index), values = table(only(timing.get_groups(f"{direction}_constraint"), where),
                                                      templates, where)
            i, j = middle(clock_index, where), middle(data_index, where)
            constraints[(kind, direction)] = float(values[i, j]) * 1e-9
            slews.add((clock_index[i], data_index[j]))
    if len(slews) != 1:
        raise SecondFailure(f"{cell}: the constraint tables have different middle slews {sorted(slews)}")
    clock_slew, data_slew = slews.pop()

    # Q rise energy of the CLK arc
    where = f"{cell} Q internal_power CLK rise_power"
    power = only([group for group in pin("Q").get_groups("internal_power")
                  if text_of(group.get("related_pin")) == "CLK"], where)
    (slew_index, load_index), values = table(only(power.get_groups("rise_power"), where), templates, where)
    i, j = middle(slew_index, where), middle(load_index, where)
    energy_slew, load, light_load = slew_index[i], load_index[j], min(load_index)
    q_rise = float(values[i, j])

    # CLK's own rise energy at that slew
    where = f"{cell} CLK internal_power rise_power"
    own = only([group for group in pin("CLK").get_groups("internal_power")
                if group.get("related_pin") is None and group.get_groups("rise_power")], where)
    (own_index,), own_values = table(only(own.get_groups("rise_power"), where), templates, where)
    if not min(own_index) <= energy_slew <= max(own_index):
        raise SecondFailure(f"{where}: slew {energy_slew} ns is outside its index")
    clock_rise = float(np.interp(energy_slew, own_index, own_values))

    # leakage in the quiet state
    states = [(text_of(group.get("when")), group) for group in found.get_groups("leakage_power")]
    matches = [(when, group) for when, group in states if state_of(when) == LEAKAGE_STATE]
    when, group = only(matches, f"{cell} leakage_power with {LEAKAGE_STATE} (found {[when for when, _ in states]})")
    try:
        leakage = float(text_of(group.get("value")))
    except ValueError:
        raise SecondFailure(f"{cell} leakage_power {when}: value {group.get('value')} is not a number") from None

    figures = Figures(clock_slew * 1e-9, data_slew * 1e-9, energy_slew * 1e-9, load * 1e-12, light_load * 1e-12,
                      constraints, q_rise * 1e-12, clock_rise * 1e-12, leakage * 1e-9, when)
    for name in ("clock_slew", "data_slew", "energy_slew", "load", "light_load"):
        if not getattr(figures, name) > 0:
            raise SecondFailure(f"{cell}: {name} {getattr(figures, name)} is not positive")
    return figures


# COMPARISON
def margin(value):
    return MARGIN_SHARE * abs(value) + MARGIN_FLOOR


def constraint_window(value):
    """The measured constraint must lie in (low, high]: the cell works at the Liberty value and
    fails at the Liberty value less the margin."""
    return value - margin(value), value


def constraint_agrees(value, measured):
    low, high = constraint_window(value)
    return measured is not None and low < measured <= high


def within(value, measured, tolerance):
    return value != 0 and abs(measured - value) <= tolerance * abs(value)


def ratio(value, measured):
    return measured / value if value and measured is not None else float("nan")


@dataclass
class Row:
    figure: str
    unit: str
    liberty: float
    second: float
    bound: str
    agrees: bool
    note: str = ""


def constraint_row(kind, direction, value, measured, works_at_value, works_at_margin, scale=1e9):
    """Row of one constraint: the runs at the Liberty value and at it less the margin decide, the
    swept boundary is shown with them."""
    low, high = constraint_window(value)
    agrees = works_at_value and not works_at_margin
    notes = []
    if not works_at_value:
        notes.append("fails at the Liberty value")
    if works_at_margin:
        notes.append("works at the Liberty value less the margin")
    if agrees and measured is not None and not constraint_agrees(value, measured):
        notes.append("swept boundary outside the window")
    return Row(f"{kind} {direction}_constraint", "ns", value * scale, None if measured is None else measured * scale,
               f"({low * scale:.4f}, {high * scale:.4f}]", agrees, ", ".join(notes))


def ratio_row(figure, unit, value, measured, tolerance, scale):
    return Row(figure, unit, value * scale, measured * scale, f"+-{tolerance * 100:.0f} %",
               within(value, measured, tolerance))


def format_rows(rows):
    lines = [f"{'figure':34} {'unit':>4} {'Liberty':>11} {'second':>11} {'ratio':>7}  {'bound':>20}  verdict"]
    for row in rows:
        second = "-" if row.second is None else f"{row.second:11.5f}"
        lines.append(f"{row.figure:34} {row.unit:>4} {row.liberty:11.5f} {second:>11} "
                     f"{ratio(row.liberty, row.second):7.3f}  {row.bound:>20}  "
                     f"{'agrees' if row.agrees else 'DIFFERS'}{'  ' + row.note if row.note else ''}")
    return "\n".join(lines)


# STIMULUS
def ramp(slew):
    """Whole length of a driver edge whose 20 to 80 % time is `slew`."""
    edge = driver_edge()
    return (edge[-1][0] - edge[0][0]) * slew


def driver_edge(config=CONFIG):
    """The library's driver waveform from the signoff configuration, as (time in slews from the 50 %
    point, share of the swing); signoff applies the same edge in its own runs."""
    try:
        points = tomllib.loads(config.read_text())["models"]["waveform"]
    except (OSError, KeyError, tomllib.TOMLDecodeError) as error:
        raise SecondFailure(f"{config}: no models waveform ({error})") from None
    times, shares = np.array([point[0] for point in points], float), np.array([point[1] for point in points], float)
    if len(points) < 3 or np.any(np.diff(times) <= 0) or np.any(np.diff(shares) < 0):
        raise SecondFailure(f"{config}: the models waveform does not rise with time")
    low, high = np.interp([0.2, 0.8], shares, times)
    middle = float(np.interp(0.5, shares, times))
    return [((time - middle) / (high - low), share) for time, share in zip(times, shares)]


def pwl(start, events, slew, edge=None):
    """Source text for a pin that starts at `start` and takes each (50 % time, level), every edge
    the driver waveform scaled to `slew` from 20 to 80 %."""
    edge = edge or driver_edge()
    level, points = start, [(0.0, start)]
    for moment, new in sorted(events):
        if new == level:
            continue
        shape = [(moment + time * slew, share if new else 1 - share) for time, share in edge]
        if shape[0][0] <= points[-1][0]:
            raise SecondFailure(f"edges at {moment * 1e9:.3f} ns overlap")
        points += shape
        level = new
    return "pwl(" + " ".join(f"{moment:.13g} {value * VDD:g}" for moment, value in points) + ")"


@dataclass
class Timeline:
    """Two settling CLK pulses, then the edge under test. D takes its settling level from the start
    and any other level it needs between the last settling edge and the test edge."""
    slew: float
    tail: float = EARLY + 1.5e-9    # after the test edge's ramp

    @property
    def gap(self):
        return 0.6e-9 + ramp(self.slew)

    @property
    def settle(self):
        first = 0.2e-9 + ramp(self.slew)
        return [(first + index * self.gap, 1 - index % 2) for index in range(4)]

    @property
    def preset(self):
        return self.settle[-1][0] + self.gap / 2

    @property
    def edge(self):
        return self.settle[-1][0] + EARLY + ramp(self.slew) + 0.3e-9

    @property
    def stop(self):
        return self.edge + ramp(self.slew) + self.tail

    def clock(self):
        return self.settle + [(self.edge, 1)]


# DECKS
def subckt_ports(netlist):
    if not Path(netlist).is_file():
        raise SecondFailure(f"no extracted netlist {netlist}; it is written by make")
    header = re.search(rf"^\.subckt\s+{CELL}\s+(.*)$", Path(netlist).read_text(), re.I | re.M)
    if not header:
        raise SecondFailure(f"{netlist} has no .subckt {CELL}")
    ports = header.group(1).split()
    if sorted(ports) != sorted(["CLK", "D", "VGND", "VNB", "VPB", "VPWR", "Q", "ERR"]):
        raise SecondFailure(f"{netlist}: ports {ports}")
    return ports


def instance(name, ports, clock, data, load):
    """One copy of the cell on its own supply, with a plain capacitor on each output."""
    nets = {"CLK": clock, "D": data, "VGND": "0", "VNB": "0", "VPB": f"vdd_{name}", "VPWR": f"vdd_{name}",
            "Q": f"q_{name}", "ERR": f"err_{name}"}
    return [f"vdd_{name} vdd_{name} 0 {VDD}", f"x{name} {' '.join(nets[port] for port in ports)} {CELL}",
            f"cq_{name} q_{name} 0 {load:.6g}", f"cerr_{name} err_{name} 0 {ERR_LOAD:.6g}"]


def deck(title, netlist, lines, vectors, stop, max_step, operating=None):
    control = [".control", "set wr_singlescale", "set wr_vecnames", "set numdgt=14"]
    if operating:
        control += ["op", f"wrdata {title}_op.txt {' '.join(operating)}"]
    control += [f"tran {max_step / 4:.4g} {stop:.13g} 0 {max_step:.4g}", f"wrdata {title}.txt {' '.join(vectors)}",
                ".endc"]
    return "\n".join([f"* {CELL} second simulation, {title}", f".lib {MODELS} {PROCESS}", f".include {netlist}",
                      f".temp {TEMPERATURE}"] + lines + control + [".end"]) + "\n"


def simulate(run, title, text):
    """Run one deck in ngspice batch mode; the columns of its wrdata files by vector name."""
    (run / f"{title}.sp").write_text(text)
    for suffix in (".txt", "_op.txt"):
        (run / f"{title}{suffix}").unlink(missing_ok=True)
    try:
        result = subprocess.run(["ngspice", "-b", f"{title}.sp"], cwd=run, capture_output=True, text=True)
    except FileNotFoundError:
        raise SecondFailure("ngspice is not installed") from None
    log = run / f"{title}.log"
    log.write_text(result.stdout + result.stderr)
    problems = [line.strip() for line in (result.stdout + result.stderr).splitlines() if LOG_ERRORS.search(line)]
    if result.returncode != 0 or problems:
        raise SecondFailure(f"ngspice failed on {title} (exit {result.returncode}"
                            f"{', ' + problems[0] if problems else ''}), see {log}")
    return {suffix: read_columns(run / f"{title}{suffix}") for suffix in (".txt", "_op.txt")
            if (run / f"{title}{suffix}").is_file()}


def read_columns(path):
    lines = path.read_text().splitlines()
    try:
        data = np.array([[float(item) for item in line.split()] for line in lines[1:]], ndmin=2)
    except ValueError as error:
        raise SecondFailure(f"{path}: unreadable line ({error})") from None
    names = lines[0].split() if lines else []
    if not data.size or data.shape[1] != len(names) or not np.isfinite(data).all():
        raise SecondFailure(f"{path}: no data, or columns that do not match {names}")
    columns = {name: data[:, index] for index, name in enumerate(names)}
    columns["time"] = data[:, 0]
    return columns


# MEASUREMENT
def crossing(time, values, rising, after, level=VDD / 2):
    """First time after `after` that `values` pass `level` in the given direction, or None."""
    shifted = values - level
    step = (shifted[:-1] < 0) & (shifted[1:] >= 0) if rising else (shifted[:-1] > 0) & (shifted[1:] <= 0)
    for index in np.flatnonzero(step & (time[1:] > after)):
        moment = time[index] - shifted[index] * (time[index + 1] - time[index]) / (shifted[index + 1] - shifted[index])
        if moment > after:
            return float(moment)
    return None


def logic(time, values, moment):
    value = float(np.interp(moment, time, values))
    return 1 if value >= 0.9 * VDD else 0 if value <= 0.1 * VDD else None


@dataclass
class Capture:
    works: bool
    delay: float = None
    why: str = ""


def capture(time, clock, q, edge, expect, stop, reference=None):
    """Whether Q went to `expect` after the CLK edge near `edge`, within the push-out of `reference`,
    and stayed there."""
    clock_time = crossing(time, clock, True, edge - EARLY / 2)
    if clock_time is None:
        raise SecondFailure(f"CLK does not rise near {edge * 1e9:.3f} ns")
    before = logic(time, q, clock_time - 1e-12)
    if before != 1 - expect:
        raise SecondFailure(f"Q is {before} before the edge at {clock_time * 1e9:.3f} ns, so the settling failed")
    if logic(time, q, stop - 1e-12) != expect:
        return Capture(False, None, "no capture")
    moment = crossing(time, q, expect == 1, clock_time)
    delay = moment - clock_time
    if reference is not None and delay > (1 + PUSH_OUT) * reference:
        return Capture(False, delay, "pushed out")
    after = (time >= moment + 1e-12) & (time <= stop)
    excursion = (q[after].max() if expect == 0 else VDD - q[after].min()) / VDD
    if excursion > QUIET:
        return Capture(False, delay, "disturbed")
    return Capture(True, delay)


# CONSTRAINT RUNS
@dataclass(eq=False)
class Check:
    kind: str
    direction: str              # D's edge
    value: float                # Liberty figure
    results: dict = field(default_factory=dict)     # offset -> Capture
    reference: float = None
    refined: bool = False

    @property
    def setup(self):
        return self.kind.startswith("setup")

    @property
    def title(self):
        return f"{self.kind}_{self.direction}"

    @property
    def arrives(self):
        return 1 if self.direction == "rise" else 0

    @property
    def captured(self):
        """Q after the edge when the check is met: D's new level for setup, the old one for hold."""
        return self.arrives if self.setup else 1 - self.arrives

    def data_events(self, timeline, offset):
        if self.setup:
            return 1 - self.arrives, [(timeline.edge - offset, self.arrives)]
        return 1 - self.captured, [(timeline.preset, self.captured), (timeline.edge + offset, self.arrives)]

    def boundary(self):
        """Least offset that works above the greatest that fails, among the swept runs."""
        failing = [offset for offset, result in self.results.items() if not result.works]
        if not failing:
            return None
        passing = [offset for offset, result in self.results.items() if result.works and offset > max(failing)]
        return min(passing) if passing else None

    def bracket(self):
        failing = [offset for offset, result in self.results.items() if not result.works]
        if not failing:
            return None
        passing = [offset for offset, result in self.results.items() if result.works and offset > max(failing)]
        return (max(failing), min(passing)) if passing else None


def constraint_deck(check, offsets, figures, ports, netlist, title):
    timeline = Timeline(max(figures.clock_slew, figures.data_slew))
    clock_line = f"vclk clk 0 {pwl(0, timeline.clock(), figures.clock_slew)}"
    lines, vectors = [clock_line], ["v(clk)"]
    for index, offset in enumerate(offsets):
        name = f"k{index}"
        start, events = check.data_events(timeline, offset)
        lines += [f"vd_{name} d_{name} 0 {pwl(start, events, figures.data_slew)}"]
        lines += instance(name, ports, "clk", f"d_{name}", figures.light_load)
        vectors.append(f"v(q_{name})")
    max_step = min(MAX_STEP, ramp(min(figures.clock_slew, figures.data_slew)) / 20)
    return deck(title, netlist, lines, vectors, timeline.stop, max_step), timeline


def run_offsets(check, offsets, figures, ports, netlist, run, stage):
    offsets = [EARLY] + [float(offset) for offset in offsets]
    title = f"{check.title}_{stage}"
    text, timeline = constraint_deck(check, offsets, figures, ports, netlist, title)
    waves = simulate(run, title, text)[".txt"]
    time, clock = waves["time"], waves["v(clk)"]
    reference = capture(time, clock, waves["v(q_k0)"], timeline.edge, check.captured, timeline.stop)
    if not reference.works:
        raise SecondFailure(f"{check.title}: the cell does not capture with D {EARLY * 1e9:g} ns from the edge "
                            f"({reference.why})")
    check.reference = reference.delay
    for index, offset in enumerate(offsets[1:], start=1):
        check.results[offset] = capture(time, clock, waves[f"v(q_k{index})"], timeline.edge, check.captured,
                                        timeline.stop, check.reference)


def coarse_offsets(value):
    width = max(0.3e-9, abs(value))
    sweep = np.linspace(value - width, value + width, COARSE)
    return sorted({value, value - margin(value), *np.clip(sweep, *OFFSETS)})


def next_offsets(check):
    """Offsets of the next stage: a fine sweep inside the bracket once it is found, else a wider
    sweep on the side that the boundary must lie. None when nothing is left to run."""
    bracket = check.bracket()
    if bracket:
        if check.refined:
            return None
        check.refined = True
        return np.linspace(*bracket, FINE + 2)[1:-1]
    tried = sorted(check.results)
    width = 3 * (tried[-1] - tried[0])
    if all(check.results[offset].works for offset in tried):
        low = max(OFFSETS[0], tried[0] - width)
        return np.linspace(low, tried[0], COARSE + 1)[:-1] if tried[0] - low > 1e-12 else None
    high = min(OFFSETS[1], tried[-1] + width)
    return np.linspace(tried[-1], high, COARSE + 1)[1:] if high - tried[-1] > 1e-12 else None


# ENERGY AND LEAKAGE
def power_deck(figures, ports, netlist):
    """One instance takes D = 1 with Q = 0 at a rising CLK edge; another sits in the leakage state
    for the operating point."""
    timeline = Timeline(figures.energy_slew, ENERGY_TAIL + ENERGY_TAIL_PER_FARAD * figures.load)
    lines = [f"vclk clk 0 {pwl(0, timeline.clock(), figures.energy_slew)}",
             f"vd_e d_e 0 {pwl(0, [(timeline.preset, 1)], figures.energy_slew)}"]
    lines += instance("e", ports, "clk", "d_e", figures.load)
    levels = {pin: level * VDD for pin, level in LEAKAGE_STATE.items() if pin in ("CLK", "D")}
    lines += [f"vclk_l clk_l 0 {levels['CLK']:g}", f"vd_l d_l 0 {levels['D']:g}"]
    lines += instance("l", ports, "clk_l", "d_l", figures.light_load)
    # The flop's loops are bistable, so the operating point is steered into the stated state.
    lines.append(".nodeset " + " ".join(f"v(xl.{net})={value:g}" for net, value in STORAGE.items()))
    vectors = ["v(clk)", "v(d_e)", "v(q_e)", "v(err_e)", "i(vdd_e)"]
    operating = ["v(q_l)", "v(err_l)", "i(vdd_l)"]
    max_step = min(MAX_STEP, ramp(figures.energy_slew) / 20)
    return deck("power", netlist, lines, vectors, timeline.stop, max_step, operating), timeline


def integrate(time, values, start, end):
    inside = (time > start) & (time < end)
    times = np.concatenate(([start], time[inside], [end]))
    return float(np.trapezoid(np.interp(times, time, values), times))


def event_energy(waves, timeline, slew, load):
    """Energy from the cell's supply over the CLK edge, less leakage and the CV2 of Q rising."""
    time, supply = waves["time"], -waves["i(vdd_e)"] * VDD
    clock_time = crossing(time, waves["v(clk)"], True, timeline.edge - EARLY / 2)
    if clock_time is None:
        raise SecondFailure("CLK does not rise at the energy edge")
    if logic(time, waves["v(q_e)"], clock_time - 1e-12) != 0 or logic(time, waves["v(q_e)"], timeline.stop) != 1:
        raise SecondFailure("Q does not go from 0 to 1 at the energy edge")
    for moment in (clock_time - 1e-12, timeline.stop):
        if logic(time, waves["v(err_e)"], moment) != 0:
            raise SecondFailure(f"ERR is not low at {moment * 1e9:.3f} ns around the energy edge")
    start, end = clock_time - slew, timeline.stop
    tail = time >= end - 0.3e-9
    if logic(time, waves["v(q_e)"], end - 0.3e-9) != 1 or float(np.min(waves["v(q_e)"][tail])) < (1 - SETTLED) * VDD:
        raise SecondFailure(f"Q is still rising at the end of the energy window, {end * 1e9:.3f} ns")
    leak = float(np.mean(supply[tail]))
    return integrate(time, supply, start, end) - leak * (end - start) - load * VDD ** 2


def leakage_power(operating):
    q, err, current = (float(operating[name][-1]) for name in ("v(q_l)", "v(err_l)", "i(vdd_l)"))
    if q > 0.1 * VDD or err > 0.1 * VDD:
        raise SecondFailure(f"the leakage instance settled with Q {q:.3f} V and ERR {err:.3f} V, not both low")
    return -current * VDD


# RUN
def second_simulation(liberty=LIBERTY, netlist=NETLIST, run=RUN):
    """Every figure as a Row, the Liberty against the second simulation."""
    figures = read_liberty(liberty)
    ports = subckt_ports(netlist)
    run = Path(run)
    run.mkdir(parents=True, exist_ok=True)
    (run / ".spiceinit").write_text(SPICEINIT)
    netlist = Path(netlist).resolve()
    checks = [Check(kind, direction, figures.constraints[(kind, direction)])
              for kind in CHECKS for direction in ("rise", "fall")]

    # sweeps and the power deck, side by side
    with ThreadPoolExecutor(max_workers=len(checks) + 1) as pool:
        text, power_timeline = power_deck(figures, ports, netlist)
        power = pool.submit(simulate, run, "power", text)
        stage = {check: coarse_offsets(check.value) for check in checks}
        for number in range(1, STAGES + 1):
            sweeps = [pool.submit(run_offsets, check, offsets, figures, ports, netlist, run, f"stage{number}")
                      for check, offsets in stage.items()]
            for sweep in sweeps:
                sweep.result()
            stage = {check: offsets for check in checks if (offsets := next_offsets(check)) is not None}
            if not stage:
                break
        waves = power.result()

    rows = []
    for check in checks:
        rows.append(constraint_row(check.kind, check.direction, check.value, check.boundary(),
                                   check.results[check.value].works,
                                   check.results[check.value - margin(check.value)].works))
    energy = event_energy(waves[".txt"], power_timeline, figures.energy_slew, figures.load)
    rows.append(ratio_row("CLK rise, Q rise energy (Q + CLK)", "pJ", figures.q_rise_energy + figures.clock_rise_energy,
                          energy, ENERGY_TOLERANCE, 1e12))
    rows.append(ratio_row(f"leakage {figures.when}", "nW", figures.leakage, leakage_power(waves["_op.txt"]),
                          LEAKAGE_TOLERANCE, 1e9))
    return figures, rows


def describe(figures):
    return (f"{CELL} tt_025C_1v28: CLK slew {figures.clock_slew * 1e9:.4f} ns, D slew {figures.data_slew * 1e9:.4f} ns "
            f"(constraints); slew {figures.energy_slew * 1e9:.4f} ns, Q load {figures.load * 1e12:.5f} pF (energy); "
            f"Q rise {figures.q_rise_energy * 1e12:.6f} pJ + CLK rise {figures.clock_rise_energy * 1e12:.6f} pJ")


def main(argv=None):
    parser = argparse.ArgumentParser(description=f"second simulation of {CELL} at tt_025C_1v28 against its Liberty")
    parser.add_argument("--liberty", type=Path, default=LIBERTY)
    parser.add_argument("--netlist", type=Path, default=NETLIST)
    parser.add_argument("--run-dir", type=Path, default=RUN)
    args = parser.parse_args(argv)
    try:
        figures, rows = second_simulation(args.liberty, args.netlist, args.run_dir)
    except SecondFailure as error:
        print(f"second simulation failed: {error}", file=sys.stderr)
        return 1
    report = describe(figures) + "\n" + format_rows(rows)
    print(report)
    (args.run_dir / "edff_1_tt.txt").write_text(report + "\n")
    return 0 if all(row.agrees for row in rows) else 1


if __name__ == "__main__":
    sys.exit(main())
