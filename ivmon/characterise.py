import argparse
import functools
import itertools
import json
import os
import re
import shutil
import sys
import time
import tomllib
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from ivmon import liberty
from ivmon.spice import MODELS, SPICEINIT, VDD, Failure, Session, crossing, load_waves

REPO = Path(__file__).resolve().parents[1]
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd"
KIT_SPICE = KIT / "spice" / "sky130_fd_sc_hd.spice"
DRIVER = "sky130_fd_sc_hd__inv_2"
CORNERS = {"tt_025C_1v28": ("tt", 25.0), "ss_n40C_1v28": ("ss", -40.0)}

# The kit publishes no Liberty at tt_025C_1v28, so both corners take their index ranges from
# its ss_n40C_1v28 file, the one corner it has at this supply.
KIT_LIB = KIT / "lib" / "sky130_fd_sc_hd__ss_n40C_1v28.lib"
KIT_FLOP = "sky130_fd_sc_hd__dfxtp_1"

POINTS = 7                  # delay and power tables
CHECK_POINTS = (0, 3, 6)    # slew points of the 3x3 constraints and the pulse widths
COPIES = 4
LOW, HIGH = 0.2, 0.8        # slew thresholds, share of VDD
PUSH_OUT = 0.10             # main flop setup and hold
QUIET = 0.5                 # share of the swing an output that should stand may move
SEARCH_STEPS = 6
WAVEFORM_TOLERANCE = 0.002  # slews, the rounding of the configured waveform
# An ideal source gives each table run's edges their index point exactly; the largest deviation of
# each cell and corner is still printed, and past this bound the run stops.
SLEW_TOLERANCE = 0.5
SOURCE_RAMP = 20e-12
PULSE_FLOOR = 1.0           # least CLK pulse searched, in slews
TRIAL_DIVISION = 30         # least time steps a constraint or pulse run
TABLE_DIVISION = 25         # least time steps a slot of a table run
TABLE_RELTOL = 1e-4
FORCE_TIME = 2e-12          # the state nets are released after this


# DESCRIPTION
@dataclass
class Cell:
    name: str
    family: str
    clock: str
    inputs: list
    outputs: list
    load: str
    state: dict             # net -> expression of the Liberty state variables
    liberty: dict
    ports: list
    late: dict = field(default_factory=dict)
    clear: str = None
    calibrate: dict = field(default_factory=dict)   # rest levels while the chains are calibrated
    rest: dict = field(default_factory=dict)        # nets held as well for the leakage, by state

    @property
    def data(self):
        return [pin for pin in self.inputs if pin not in (self.clock, self.clear)]


def read_cell(name, netlist, description):
    """The cell's description and the ports of its netlist's .subckt line."""
    if not description.is_file():
        raise Failure(f"{name}: no description {description}")
    try:
        spec = tomllib.loads(description.read_text())
    except tomllib.TOMLDecodeError as error:
        raise Failure(f"{name}: {description} is garbled ({error})") from None
    ports = subckt_ports(netlist, name)
    try:
        cell = Cell(name, spec["family"], spec["clock"], list(spec["inputs"]), list(spec["outputs"]),
                    spec["load"], dict(spec["state"]), dict(spec["liberty"]), ports,
                    dict(spec.get("late", {})), spec.get("clear"), dict(spec.get("calibrate", {})),
                    dict(spec.get("rest", {})))
    except KeyError as error:
        raise Failure(f"{name}: {description} has no {error}") from None
    if cell.family not in ("edff", "tdff", "cnff", "flop", "sticky"):
        raise Failure(f"{name}: unknown family {cell.family}")
    for pin in cell.inputs + cell.outputs:
        if pin not in ports:
            raise Failure(f"{name}: pin {pin} is not a port of {netlist}")
    if cell.load not in cell.inputs:
        raise Failure(f"{name}: the load pin {cell.load} is not an input")
    return cell


def subckt_ports(netlist, name):
    if not netlist.is_file():
        raise Failure(f"{name}: no netlist {netlist}")
    text = netlist.read_text(errors="replace")
    header = re.search(rf"^\.subckt\s+{re.escape(name)}\s+(.*)$", text, re.I | re.M)
    if not header or not re.search(r"^\.ends", text, re.I | re.M):
        raise Failure(f"{name}: {netlist} holds no .subckt {name} ... .ends")
    return header.group(1).split()


def state_value(expression, state):
    """Evaluate `!X` or `X` for a state variable."""
    negated = expression.startswith("!")
    variable = expression.lstrip("!")
    if variable not in state:
        raise Failure(f"state variable {variable} has no value")
    return int(state[variable]) ^ negated


# INDICES
def geometric(first, last, count=POINTS):
    if not 0 < first < last:
        raise Failure(f"an index from {first:g} to {last:g} does not increase")
    return [float(value) for value in np.geomspace(first, last, count)]


def check_index(values, what):
    """Indices must increase strictly; a repeated point stops the run."""
    for index, (low, high) in enumerate(zip(values, values[1:])):
        if not high > low:
            raise Failure(f"{what}: point {index + 1} ({high:g}) does not exceed point {index} ({low:g})")
    return values


def kit_ranges(path=KIT_LIB, flop=KIT_FLOP):
    """The kit's largest slew index in the library and its largest load index for the flop."""
    if not path.is_file():
        raise Failure(f"no kit Liberty {path}")
    text = path.read_text()
    # the templates' own indices are placeholders, so only the cells' tables count
    cells = text[text.find('cell ("'):]
    slews = [float(value) for group in re.findall(r'index_1\s*\("([^"]*)"\)', cells) for value in group.split(",")]
    start = text.find(f'cell ("{flop}")')
    if start < 0 or not slews:
        raise Failure(f"{path} has no cell {flop} or no index_1")
    end = text.find('cell ("', start + 10)
    loads = [float(value) for group in re.findall(r'cell_rise\s*\("[^"]*"\)\s*\{\s*index_1\s*\("[^"]*"\);\s*'
                                                   r'index_2\s*\("([^"]*)"\)', text[start:end])
             for value in group.split(",")]
    if not loads:
        raise Failure(f"{path}: {flop} has no load index")
    return max(slews) * 1e-9, max(loads) * 1e-12


def slew_index(bare, kit_slew):
    return check_index(geometric(bare, kit_slew), "slew index")


def load_index(four_copies, kit_load):
    return check_index(geometric(four_copies, max(10 * four_copies, kit_load)), "load index")


# NETLISTS
def kit_subckt(name, path=KIT_SPICE):
    if not path.is_file():
        raise Failure(f"no kit netlist {path}")
    match = re.search(rf"^\.subckt {re.escape(name)} .*?^\.ends", path.read_text(), re.M | re.S)
    if not match:
        raise Failure(f"{path} has no .subckt {name}")
    return match.group(0) + "\n"


def probe_subckt(text, name, nets):
    """The cell with its storage nets as extra ports, named NAME_probe."""
    header = re.compile(rf"^\.subckt\s+{re.escape(name)}\s+(.*)$", re.I | re.M)
    return header.sub(lambda match: f".subckt {name}_probe {match.group(1)} {' '.join(nets)}", text, count=1)


# BENCH
def edge_times(waves, node, rising, after=0.0, before=np.inf):
    """Times of the 20, 50 and 80 % crossings of one edge of `node` after `after`."""
    levels = (LOW, 0.5, HIGH) if rising else (HIGH, 0.5, LOW)
    first = crossing(waves, node, rising, after, before, levels[0] * VDD)
    middle = crossing(waves, node, rising, first - 1e-15, before, 0.5 * VDD)
    last = crossing(waves, node, rising, middle - 1e-15, before, levels[2] * VDD)
    return first, middle, last


def slew_of(waves, node, rising, after=0.0, before=np.inf):
    first, _, last = edge_times(waves, node, rising, after, before)
    return last - first


def middle_of(waves, node, rising, after=0.0, before=np.inf):
    return crossing(waves, node, rising, after, before)


def energy(waves, start, end):
    """Charge drawn from the cell's supply between two times, times VDD, in joules."""
    time_axis, current = waves["time"], -waves["i(vdut)"]
    inside = (time_axis >= start) & (time_axis <= end)
    times = np.concatenate(([start], time_axis[inside], [end]))
    values = np.interp(times, time_axis, current)
    return float(np.trapezoid(values, times)) * VDD


def charge(waves, pin, start, end):
    time_axis = waves["time"]
    inside = (time_axis >= start) & (time_axis <= end)
    times = np.concatenate(([start], time_axis[inside], [end]))
    values = np.interp(times, time_axis, waves[f"i(vamm_{pin.lower()})"])
    return float(np.trapezoid(values, times))


class Bench:
    """One ngspice session with the cell and a capacitor on every output. Every input is driven
    either by a kit inv_2 chain (`edge` None), which sets the slew index's first point and the
    driver waveform, or by an ideal source of that waveform at the pin (`edge`, time in slews from
    its 50 % point), which is how Liberty's tables are defined. Runs change the sources,
    capacitors and forced state with `alter` and never reset."""

    def __init__(self, cell, corner, run, netlist, edge=None):
        self.cell, self.corner, self.run, self.edge = cell, corner, run, edge
        self.transients, self.seconds = 0, 0.0
        run.mkdir(parents=True, exist_ok=True)
        (run / ".spiceinit").write_text(SPICEINIT)
        text = netlist.read_text()
        nets = list(cell.state) + list(cell.rest)
        (run / "cell.spice").write_text(probe_subckt(text, cell.name, nets))
        (run / "driver.spice").write_text(kit_subckt(DRIVER))
        self.levels = {pin: 0 for pin in cell.inputs}
        self.vectors = ["time"] + [f"v({pin.lower()})" for pin in cell.inputs + cell.outputs] + \
            ["i(vdut)"] + [f"i(vamm_{pin.lower()})" for pin in cell.inputs] + [f"i(vforce_{net})" for net in nets]
        (run / "bench.sp").write_text(self.deck())
        self.session = Session(run, "bench.sp")

    def deck(self):
        cell = self.cell
        process, temperature = CORNERS[self.corner]
        lines = [f"* {cell.name} characterisation bench, {self.corner}", f".lib {MODELS} {process}",
                 ".include cell.spice", ".include driver.spice", f".temp {temperature:g}",
                 f"vdut vdut 0 {VDD}", f"vaux vaux 0 {VDD}",
                 # a tighter truncation error lets the steps stay long where nothing moves
                 ".option trtol=1",
                 ".model force sw vt=0.5 vh=0.1 ron=10 roff=1e13",
                 "vctl ctl 0 pwl(0 1 {0:g} 0)".format(FORCE_TIME), "vrest rest 0 0"]
        # Each input's chain ends in a capacitor for its rising and one for its falling edges. A switch
        # on the source joins the one that the next edge needs, and holds the other at the rail that
        # the pin will sit at when it is joined again, so no charge is shared.
        lines += [".model pick_rise sw vt=-0.64 vh=0.01 ron=1 roff=1e13",
                  ".model pick_fall sw vt=0.64 vh=0.01 ron=1 roff=1e13",
                  f"vtie vtie 0 {VDD}"]
        for pin in cell.inputs:
            name = pin.lower()
            if self.edge:
                lines += [f"vsrc_{name} drive_{name} 0 {VDD}", f"vamm_{name} drive_{name} {name} 0"]
                continue
            lines += [f"vsrc_{name} src_{name} 0 {VDD}",
                      f"xa_{name} src_{name} 0 0 vaux vaux na_{name} {DRIVER}",
                      f"xb_{name} na_{name} 0 0 vaux vaux nb_{name} {DRIVER}",
                      f"xc_{name} nb_{name} 0 0 vaux vaux drive_{name} {DRIVER}",
                      f"cslew_{name}_rise rise_{name} 0 1e-18", f"cslew_{name}_fall fall_{name} 0 1e-18",
                      f"sjoin_{name}_rise drive_{name} rise_{name} 0 src_{name} pick_rise",
                      f"shold_{name}_rise rise_{name} 0 src_{name} 0 pick_fall",
                      f"sjoin_{name}_fall drive_{name} fall_{name} src_{name} 0 pick_fall",
                      f"shold_{name}_fall fall_{name} vtie 0 src_{name} pick_rise",
                      f"vamm_{name} drive_{name} {name} 0"]
        rails = {"VGND": "0", "VNB": "0", "VPB": "vdut", "VPWR": "vdut"}
        pins = [pin.lower() if pin in cell.inputs + cell.outputs else rails.get(pin, pin) for pin in cell.ports]
        lines.append(f"xdut {' '.join(pins)} {' '.join(list(cell.state) + list(cell.rest))} {cell.name}_probe")
        for net in cell.state:
            lines += [f"vforce_{net} force_{net} 0 0", f"sforce_{net} {net} force_{net} ctl 0 force"]
        # the rest nets (a latch that CLK closes) are held only for the leakage
        for net in cell.rest:
            lines += [f"vforce_{net} force_{net} 0 0", f"sforce_{net} {net} force_{net} rest 0 force"]
        for output in cell.outputs:
            lines.append(f"cload_{output.lower()} {output.lower()} 0 1e-18")
        return "\n".join(lines + [".end"]) + "\n"

    def simulate(self, name, events, stop, state, slews, load, max_step, hold=False, reltol=1e-3):
        """One transient. `events` maps each input to its (pin time, level) list, `slews` each input
        to its chain capacitors and delays by the level its edge goes to, `load` is the capacitor on
        every output. With `edge`, `slews` gives each input its slew by level in place of the delays."""
        commands = []
        for pin in self.cell.inputs:
            capacitors, delay = slews[pin]
            if not self.edge:
                for level, edge in ((1, "rise"), (0, "fall")):
                    commands.append(f"alter cslew_{pin.lower()}_{edge} = {max(capacitors[level], 1e-18):.6g}")
            commands.append(f"alter @vsrc_{pin.lower()}[pwl] = [ {self.source(pin, events.get(pin, []), delay)} ]")
        for output in self.cell.outputs:
            commands.append(f"alter cload_{output.lower()} = {max(load, 1e-18):.6g}")
        for net, expression in {**self.cell.state, **(self.cell.rest if hold else {})}.items():
            commands.append(f"alter vforce_{net} dc = {state_value(expression, state) * VDD:g}")
        commands.append(f"alter @vctl[pwl] = [ {'0 1 1 1' if hold else f'0 1 {FORCE_TIME:g} 0'} ]")
        commands.append(f"alter vrest dc = {1 if hold else 0}")
        output = self.run / f"{name}.txt"
        output.unlink(missing_ok=True)
        stop = float(f"{stop:.6g}")
        commands += [f"option reltol={reltol:g}", f"tran {max_step / 4:.4g} {stop:.6g} 0 {max_step:.4g}",
                     f"wrdata {name}.txt " + " ".join(self.vectors[1:]), "destroy all"]
        begin = time.monotonic()
        self.session.command(commands, name)
        self.seconds += time.monotonic() - begin
        self.transients += 1
        keys = [vector[2:-1] if vector.startswith("v(") else vector for vector in self.vectors[1:]]
        return load_waves(output, keys, stop, self.vectors[1:])

    def source(self, pin, events, delay):
        """PWL of the chain's source for the pin's (time, level) list; three inverting stages."""
        if self.edge:
            return self.ideal_source(pin, events, delay)
        level = self.levels[pin]
        points = [(0.0, 1 - level)]
        for moment, new in events:
            start = moment - delay[new] - SOURCE_RAMP / 2
            if start <= points[-1][0]:
                raise Failure(f"{self.cell.name} {self.corner}: {pin} events at {moment * 1e9:.3f} ns overlap")
            points += [(start, 1 - level), (start + SOURCE_RAMP, 1 - new)]
            level = new
        return " ".join(f"{moment:.12g} {value * VDD:g}" for moment, value in points)

    def ideal_source(self, pin, events, slews):
        """PWL at the pin: every edge is the models waveform at the pin's slew, centred on its time.
        Edges that overlap in a narrow pulse are added, as a linear driver would give them."""
        times = [time for time, _ in self.edge]
        shares = [share for _, share in self.edge]
        level, edges = self.levels[pin], []
        for moment, new in events:
            edges.append(([moment + time * slews[new] for time in times], new - level))
            level = new
        grid = sorted({0.0} | {time for points, _ in edges for time in points if time > 0})
        values = np.full(len(grid), float(self.levels[pin]))
        for points, sign in edges:
            values += sign * np.interp(grid, points, shares)
        return " ".join(f"{moment:.12g} {value * VDD:.6g}" for moment, value in zip(grid, values))

    def close(self):
        return self.session.close()


# RESULTS
def worst(candidates, key=lambda item: item[0]):
    """The slowest of several side states: the candidate with the largest key, first on a tie."""
    if not candidates:
        raise Failure("no side state to pick from")
    best = candidates[0]
    for candidate in candidates[1:]:
        if key(candidate) > key(best):
            best = candidate
    return best


def bisect(passes, good, bad, steps=SEARCH_STEPS, open_ends=False):
    """Last passing and first failing value after `steps` halvings of the bracket (good, bad). The
    ends are simulated first, or with `open_ends` only an end that every step moved towards; a
    bracket that does not hold the change stops the run."""
    if steps < 1 or good == bad:
        raise Failure("a search needs a bracket of two values and at least one step")
    ends = good, bad
    if not open_ends:
        if not passes(good):
            raise Failure(f"the bracket's passing end {good * 1e12:+.1f} ps fails")
        if passes(bad):
            raise Failure(f"the bracket's failing end {bad * 1e12:+.1f} ps passes")
    for _ in range(steps):
        middle = (good + bad) / 2
        if passes(middle):
            good = middle
        else:
            bad = middle
    if open_ends:
        if good == ends[0] and not passes(good):
            raise Failure(f"the bracket's passing end {good * 1e12:+.1f} ps fails")
        if bad == ends[1] and passes(bad):
            raise Failure(f"the bracket's failing end {bad * 1e12:+.1f} ps passes")
    return good, bad


def bracket(table, row, column, slews, wide, sibling=None):
    """Centre, half width and step count of a constraint's search at a CLK slew `row` and a pin slew
    `column` of the 3x3 table, from the points of the table found so far or from another data pin's
    table."""
    if sibling is not None:
        return sibling[row][column], 0.03e-9 + 0.1 * max(slews[row], slews[column]), SEARCH_STEPS - 1
    if row == 0 and column == 0:
        return 0.0, wide, SEARCH_STEPS + 2
    # A slower edge moves the constraint by up to about half its slew. Inside the table the row
    # above gives the change along a row.
    if row == 0:
        return table[0][column - 1], 0.06e-9 + 0.75 * (slews[column] - slews[column - 1]), SEARCH_STEPS
    if column == 0:
        return table[row - 1][0], 0.06e-9 + 0.75 * (slews[row] - slews[row - 1]), SEARCH_STEPS
    centre = table[row][column - 1] + table[row - 1][column] - table[row - 1][column - 1]
    return centre, 0.06e-9 + 0.25 * max(slews[row], slews[column]), SEARCH_STEPS


# EVENTS
@dataclass
class Event:
    time: float
    pin: str
    level: int
    tag: str = ""


class Sequence:
    """Input events one slot apart, from a start state."""

    def __init__(self, cell, state, levels, slot, start=None):
        self.cell, self.state, self.slot = cell, dict(state), slot
        self.levels = dict(levels)
        self.events = []
        self.time = start if start is not None else slot

    def step(self, pin, level, tag="", offset=0.0, advance=True):
        self.events.append(Event(self.time + offset, pin, level, tag))
        if advance:
            self.time += self.slot
        return self

    def sources(self):
        events = {}
        for event in sorted(self.events, key=lambda item: item.time):
            events.setdefault(event.pin, []).append((event.time, event.level))
        return events


def settled(waves, node, moment):
    """Level of `node` at `moment`: 0 or 1 within 10 % of a rail, else None."""
    value = float(np.interp(moment, waves["time"], waves[node]))
    return 1 if value >= 0.9 * VDD else 0 if value <= 0.1 * VDD else None


def excursion(waves, node, start, end, level):
    """Largest move of `node` away from the rail `level` between two times, as a share of VDD."""
    last = waves["time"][-1]
    end = last if last < end <= last * (1 + 1e-6) else end
    if not waves["time"][0] <= start <= end <= last:
        raise Failure(f"{node} has no data between {start * 1e9:.3f} and {end * 1e9:.3f} ns "
                      f"(it runs from {waves['time'][0] * 1e9:.3f} to {last * 1e9:.3f} ns)")
    inside = (waves["time"] > start) & (waves["time"] < end)
    ends = np.interp([start, end], waves["time"], waves[node])
    values = np.concatenate((ends, waves[node][inside]))
    return float((values.max() if level == 0 else VDD - values.min()) / VDD)


@dataclass
class Move:
    """What one input event did to one output."""
    output: str
    before: int
    after: int
    delay: float = None     # 50 % of the input to 50 % of the output
    slew: float = None
    glitch: float = None    # first 50 % crossing of an output that returned, after the input


def moves(waves, cell, events, end):
    """For every event, the outputs that moved and how, judged on settled levels one slot apart."""
    ordered = sorted(events, key=lambda item: item.time)
    result = []
    for index, event in enumerate(ordered):
        node = event.pin.lower()
        rising = event.level == 1
        # the pin's own last event bounds the search, since another pin's may lie a few ps away
        own = [other.time for other in ordered[:index] if other.pin == event.pin]
        start = middle_of(waves, node, rising, (event.time + own[-1]) / 2 if own else 0.0)
        stop = ordered[index + 1].time if index + 1 < len(ordered) else end
        guard = start - 0.45 * (start - (ordered[index - 1].time if index else 0.0))
        found = []
        for output in cell.outputs:
            name = output.lower()
            before, after = settled(waves, name, guard), settled(waves, name, stop - 1e-12)
            if before is None or after is None:
                raise Failure(f"{output} has not settled around the {event.pin} event at {event.time * 1e9:.3f} ns "
                              f"({float(np.interp(stop - 1e-12, waves['time'], waves[name])):.3f} V at its end)")
            move = Move(output, before, after)
            if before != after:
                first, middle, last = edge_times(waves, name, after == 1, guard, stop)
                if middle < start:
                    # a slow answer to the last event that had not begun by the end of its slot
                    raise Failure(f"{output} has not settled before the {event.pin} event at "
                                  f"{event.time * 1e9:.3f} ns: it crosses half the supply before the input")
                move.delay, move.slew = middle - start, last - first
            elif excursion(waves, name, start, stop, before) > 0.5:
                move.glitch = middle_of(waves, name, before == 0, start, stop) - start
            found.append(move)
        result.append((event, start, stop, found))
    return result


# CHARACTERISER
class Characteriser:
    def __init__(self, cell, corner, run, netlist, edge=None):
        self.cell, self.corner = cell, corner
        self.bench = Bench(cell, corner, run, netlist, edge)
        self.defaults = {pin: int(pin == cell.clear) for pin in cell.inputs}
        self.bench.levels = dict(self.defaults)
        self.zero = {variable: 0 for variable in self.variables()}
        self.curves = {}            # (pin, level) -> [(capacitor, slew, delay, charge)]
        self.drive = {}             # (pin, slew point) -> ({level: capacitor}, {level: delay})
        self.count = 0
        self.references = {}
        self.shift = 0.0             # of the late D offsets, with the CLK slew
        self.leak = 0.0              # mean leakage power, taken off every energy
        self.deviation = 0.0
        self.settling = []           # CLK to output delay and twice its slew at the least load, by slew point
        self.detecting = []          # edff's D to ERR delay and twice its slew at the least load, by slew point

    def variables(self):
        names = set()
        for expression in self.cell.state.values():
            names.add(expression.lstrip("!"))
        return sorted(names)

    def where(self, text):
        return f"{self.cell.name} {self.corner}: {text}"

    def simulate(self, sequence, load, max_step, name=None, drive=None, hold=False, reltol=1e-3):
        self.count += 1
        slews = {pin: (drive or {}).get(pin, ({0: 1e-18, 1: 1e-18}, {0: 0.0, 1: 0.0})) for pin in self.cell.inputs}
        self.bench.levels = dict(sequence.levels)
        stop = sequence.time + sequence.slot
        try:
            waves = self.bench.simulate(name or f"run{self.count:04d}", sequence.sources(), stop, sequence.state,
                                        slews, load, max_step, hold, reltol)
            # the bench rounds the stop time it gives ngspice
            return waves, min(stop, float(waves["time"][-1]))
        except Failure as error:
            raise Failure(self.where(str(error))) from None

    # DRIVER CHAIN
    def chain(self, capacitors, levels=None):
        """One pulse on every input in turn, each through its chain capacitors (by the level its edge
        goes to): slew, delay from the source's middle and charge of every edge, by (pin, level)."""
        levels = dict(levels or {**self.defaults, **self.cell.calibrate})
        slowest = max(self.estimate(pin, capacitors[pin][level], level) for pin in self.cell.inputs for level in (0, 1))
        sequence = Sequence(self.cell, self.zero, levels, max(1.5e-9, 3 * slowest))
        for pin in self.cell.inputs:
            sequence.step(pin, 1 - levels[pin]).step(pin, levels[pin])
        if self.bench.edge is None:
            drive = {pin: (capacitors[pin], {0: 0.0, 1: 0.0}) for pin in self.cell.inputs}
        else:
            drive = self.ramps({pin: 0 for pin in self.cell.inputs})
        waves, stop = self.simulate(sequence, 1e-18, max(1e-12, slowest / 10), drive=drive)
        result = {}
        times = [event.time for event in sequence.events] + [stop]
        for event, next_time in zip(sequence.events, times[1:]):
            rising = event.level == 1
            # an ideal edge is centred on its event, a chain's starts there
            lead = SOURCE_RAMP if self.bench.edge is None else 2 * self.slews[0]
            begin = event.time - lead
            first, middle, last = edge_times(waves, event.pin.lower(), rising, begin, next_time)
            flow = charge(waves, event.pin, begin, next_time - lead - 1e-12)
            result[(event.pin, event.level)] = (last - first, middle - event.time, abs(flow) / VDD)
        return result

    def estimate(self, pin, capacitor, level):
        curve = sorted(self.curves.get((pin, level), []))
        if len(curve) < 2:
            return (100e-12 + capacitor * 8e3) * (3 if self.corner.startswith("ss") else 1)
        slope = (curve[-1][1] - curve[-2][1]) / (curve[-1][0] - curve[-2][0])
        return curve[-1][1] + slope * (capacitor - curve[-1][0])

    def sample(self, capacitors):
        for (pin, level), (slew, delay, flow) in self.chain(capacitors).items():
            self.curves.setdefault((pin, level), []).append((capacitors[pin][level], slew, delay, flow))

    def calibrate(self, targets):
        """Chain capacitors and delays of every target slew on every input, for rising and falling
        edges. A target faster than the bare chain's edge stops the run."""
        pins = self.cell.inputs
        self.sample({pin: {0: 1e-18, 1: 1e-18} for pin in pins})
        for index, target in enumerate(targets):
            for pin in pins:
                for level in (1, 0):
                    bare = self.curves[(pin, level)][0][1]
                    if target < bare * (1 - 2e-3):
                        raise Failure(self.where(f"{pin}, slew point {index}: {target * 1e12:.1f} ps is faster than "
                                                 f"the bare chain's {'rising' if level else 'falling'} edge, "
                                                 f"{bare * 1e12:.1f} ps"))
        self.sample({pin: {0: 30e-15, 1: 30e-15} for pin in pins})
        for index in list(range(len(targets) - 1, -1, -1)) + list(range(len(targets))):
            self.sample({pin: {level: self.capacitor(pin, targets[index], level) for level in (0, 1)} for pin in pins})
        for index, target in enumerate(targets):
            capacitors = {pin: {level: self.capacitor(pin, target, level) for level in (0, 1)} for pin in pins}
            for pin in pins:
                delays = {level: self.interpolate(pin, level, capacitors[pin][level], 2) for level in (0, 1)}
                self.drive[(pin, index)] = capacitors[pin], delays

    def capacitor(self, pin, target, level):
        """Capacitor for a target slew, interpolated on the samples, extrapolated past the last two."""
        curve = sorted(self.curves[(pin, level)])
        capacitors = np.array([point[0] for point in curve])
        slews = np.maximum.accumulate([point[1] for point in curve])
        if target <= slews[-1]:
            return float(np.interp(target, slews, capacitors))
        slope = (capacitors[-1] - capacitors[-2]) / max(slews[-1] - slews[-2], 1e-15)
        return float(capacitors[-1] + slope * (target - slews[-1]))

    def interpolate(self, pin, level, capacitor, column):
        curve = sorted(self.curves[(pin, level)])
        return float(np.interp(capacitor, [point[0] for point in curve], [point[column] for point in curve]))

    def ramps(self, indices):
        """Ideal-source drive: every input's slew point for both of its edges."""
        return {pin: (None, {0: self.slews[index], 1: self.slews[index]}) for pin, index in indices.items()}

    def index_slews(self, slews):
        """Ideal sources at every slew point of the index."""
        if self.bench.edge is None:
            raise Failure(self.where("the slew points need the ideal-source bench"))
        self.slews = slews
        for index in range(len(slews)):
            self.drive.update({(pin, index): drive for pin, drive in self.ramps({pin: index for pin in self.cell.inputs}).items()})

    def close(self):
        self.bench.close()

    def driving(self, index, pins=None):
        """Each input's chain capacitors and delays at slew point `index`."""
        result = {}
        for pin in pins or self.cell.inputs:
            result[pin] = self.drive[(pin, index)]
        return result

    def simulate_edge(self, pin, index):
        """The pin's rising edge at slew point `index`, normalised."""
        sequence = Sequence(self.cell, self.zero, self.defaults, 3 * self.slews[index] + 0.5e-9)
        sequence.step(pin, 1 - self.defaults[pin])
        waves, stop = self.simulate(sequence, 1e-18, self.slews[index] / 40, drive=self.driving(index))
        return waveform(waves, pin.lower(), sequence.events[0].time - 2 * self.slews[index] - 0.2e-9, stop)

    # TABLE RUNS
    def table_sequence(self, slot, side=None):
        """Input events of one table run, with each event's tag. All arcs that a run shows are
        taken from it; see the families below."""
        cell, family = self.cell, self.cell.family
        clock = cell.clock
        if family == "sticky":
            pin = side or cell.data[0]
            state = {variable: 0 for variable in self.variables()}
            levels = dict(self.defaults)
            sequence = Sequence(cell, state, levels, slot)
            (sequence.step(pin, 1, "data").step(clock, 1, "capture").step(clock, 0, "clock")
             .step(pin, 0, "data").step(cell.clear, 0, "clear").step(cell.clear, 1, "release")
             .step(pin, 1, "data").step(clock, 1, "capture"))
            others = [other for other in cell.data if other != pin]
            for other in others:
                sequence.step(other, 1, "data")
            sequence.step(cell.clear, 0, "clear").step(cell.clear, 1, "release")
            for other in others:
                sequence.step(other, 0, "data")
            (sequence.step(clock, 0, "clock").step(pin, 0, "data")
             .step(clock, 1, "idle").step(clock, 0, "clock"))
            return sequence
        data = cell.data[0]
        state = {variable: 0 for variable in self.variables()}
        levels = {**self.defaults, data: 1}
        if family == "tdff":
            # the run starts with the detector set and Q low, so the first edge clears ERR
            # through the detector while Q stands, as after a power-up or a D that came back
            state = {variable: int(variable != "IQ") for variable in self.variables()}
            levels[data] = 0
        if family == "cnff":
            # The run starts with the canary set, Q low and D high, so the first edge clears ERR
            # through Q while the canary stands, as after a power-up. The late D's clear it
            # through the canary.
            state = {variable: int(variable != "IQ") for variable in self.variables()}
        sequence = Sequence(cell, state, levels, slot)
        if family == "tdff":
            sequence.step(clock, 1, "capture").step(clock, 0, "clock").step(data, 1, "data")
        if family in ("edff",):
            # Each level is also stored with the shadow alone holding the other, from a D that came
            # back in the low phase, so ERR falls through the shadow while Q stands.
            (sequence.step(clock, 1, "capture").step(data, 0, "data").step(data, 1, "data").step(data, 0, "data")
             .step(clock, 0, "clock").step(data, 1, "data").step(clock, 1, "capture").step(data, 0, "data")
             .step(clock, 0, "clock").step(clock, 1, "capture").step(data, 1, "data").step(data, 0, "data")
             .step(data, 1, "data").step(clock, 0, "clock").step(data, 0, "data").step(clock, 1, "capture")
             .step(data, 1, "data").step(clock, 0, "clock").step(clock, 1, "capture").step(clock, 0, "clock"))
        elif family in ("tdff", "cnff"):
            late = cell.late.get(self.corner)
            if not late:
                raise Failure(self.where("the description gives no late D offsets for this corner"))
            sequence.step(clock, 1, "capture").step(clock, 0, "clock")
            for level in (0, 1):
                offset = late["rise" if level else "fall"] * 1e-9 + self.shift
                sequence.step(data, level, "late", offset=offset, advance=False)
                sequence.step(clock, 1, "capture").step(clock, 0, "clock")
                sequence.step(clock, 1, "capture").step(clock, 0, "clock")
        else:
            sequence.step(clock, 1, "capture").step(clock, 0, "clock")
        (sequence.step(data, 0, "data").step(clock, 1, "capture").step(clock, 0, "clock")
         .step(clock, 1, "idle").step(clock, 0, "clock").step(data, 1, "data"))
        return sequence

    def table_point(self, index, load, slot, side=None):
        """Simulate one table point; returns the moves of every event and the waves."""
        sequence = self.table_sequence(slot, side)
        # a pin that indexes no table of the family keeps the first slew point, so a late D lands
        # where the description says at every CLK slew
        drive = {pin: self.drive[(pin, index if pin in self.indexed() else 0)] for pin in self.cell.inputs}
        # The outputs' own edges need short steps where the inputs are slow. A tighter relative
        # tolerance shortens them only where something moves: 25 steps a slot at 1e-4 kept delays
        # and slews within 1.8 % and energies within 2 % or 0.1 fJ of 1000 steps a slot at both
        # corners, where 250 steps at the default 1e-3 were 2.5 % off in energy and took more than
        # twice as long.
        max_step = max(2e-12, slot / TABLE_DIVISION)
        for attempt in range(3):
            try:
                waves, stop = self.simulate(sequence, load, max_step, drive=drive, reltol=TABLE_RELTOL)
                return sequence, moves(waves, self.cell, sequence.events, stop), waves
            except Failure as error:
                if "has not settled" not in str(error) or attempt == 2:
                    raise
                slot *= 2
                sequence = self.table_sequence(slot, side)
        raise AssertionError("unreachable")

    def point_figures(self, events, waves, load, slew):
        """Arc delays, slews and energies of one table run, by arc key, with every side state that
        the run shows. `load` is the whole load on each output, `slew` the inputs' slew."""
        cell = self.cell
        delays, glitches, energies, quiet = {}, {}, {}, {}
        ordered = sorted(events, key=lambda item: item[0].time)
        starts = [item[1] for item in ordered]
        bounds = [start - slew for start in starts] + [ordered[-1][2]]
        for index, (event, start, stop, found) in enumerate(ordered):
            # energy up to the next event, less the rest states' leakage
            begin, end = bounds[index], bounds[index + 1]
            spent = energy(waves, begin, end) - self.leak * (end - begin)
            moved = [move for move in found if move.delay is not None]
            spent -= sum(load * VDD ** 2 for move in moved if move.after == 1)
            direction = "rise" if event.level else "fall"
            reference = event.pin
            if event.tag == "late" and any(item[0].pin == cell.clock and item[0].level == 1 and item[1] < start
                                           for item in ordered):
                # ERR follows a D change past the edge (always in tdff, in cnff where a slow CLK edge
                # moves the window past it); count it from that edge
                edge = max(item[1] for item in ordered if item[0].pin == cell.clock and item[0].level == 1
                           and item[1] < start)
                for move in moved:
                    delays.setdefault((cell.clock, move.output, "rise" if move.after else "fall"), []).append(
                        (move.delay + start - edge, move.slew, "late"))
                continue
            # A late D comes a fraction of a slot after its CLK edge, while the pulsed latch or the
            # canary is still switching, so that edge's energy is cut short and is not used.
            cut = index + 1 < len(ordered) and ordered[index + 1][0].tag == "late"
            if not moved and not cut:
                # an input's own energy depends on what its edge moves inside the cell, so it is kept by
                # the side state it was taken in, which Liberty states as the group's `when`
                side = {pin: settled(waves, pin.lower(), begin) for pin in cell.inputs if pin != reference}
                side.update({move.output: move.before for move in found})
                quiet.setdefault((reference, direction, liberty.when(side)), []).append(spent)
            for move in found:
                if move.glitch is not None:
                    glitches.setdefault((reference, move.output), []).append(move.glitch)
            for move in moved:
                key = (reference, move.output, "rise" if move.after else "fall")
                delays.setdefault(key, []).append((move.delay, move.slew, event.tag))
            if not cut:
                energies.setdefault((reference, direction), []).append(([move.output for move in moved],
                                                                      [move.after for move in moved], spent))
        return delays, glitches, energies, quiet

    # TABLES
    def tables(self, slews, loads):
        """7x7 delay, slew and energy tables of every arc, and every input's own energy."""
        cell = self.cell
        arcs, pin_power = {}, {}
        sides = [None]
        if cell.family == "sticky":
            sides = [self.slowest_side(slews, loads)]
        slot, clock_to_q = None, {}
        for i, slew in enumerate(slews):
            for j, load in enumerate(loads):
                if slot is None or j == 0:
                    slot = self.first_slot(slew, load)
                sequence, found, waves = self.table_point(i, load, slot, sides[0])
                delays, glitches, energies, quiet = self.point_figures(found, waves, load, slew)
                if cell.late:
                    # A slow CLK edge moves the flops' sampling point, and the window with it, by as
                    # much as it moves CLK to Q. A run whose late D missed the window is run again
                    # with the offsets moved by that much.
                    rising = (cell.clock, cell.outputs[0], "rise")
                    here = max(entry[0] for entry in delays[rising])
                    clock_to_q.setdefault(j, here)
                    late = (cell.clock, "ERR", "rise") in delays
                    if not late or abs(here - clock_to_q[j] - self.shift) > 0.25 * abs(here - clock_to_q[j]) + 20e-12:
                        if not 0 <= here - clock_to_q[j] <= slew:
                            raise Failure(self.where(f"CLK to Q moves by {(here - clock_to_q[j]) * 1e12:.0f} ps "
                                                     f"at slew point {i}, load point {j}"))
                        moved = here - clock_to_q[j]
                        # CLK to Q moves a little more than the window, so a miss is tried again
                        # with a fixed list of smaller and larger moves
                        for factor in ((1.0, 0.8, 1.2, 0.6, 1.4) if not late else (1.0,)):
                            if late:
                                self.shift = moved
                                break
                            self.shift = factor * moved
                            sequence, found, waves = self.table_point(i, load, slot, sides[0])
                            delays, glitches, energies, quiet = self.point_figures(found, waves, load, slew)
                            if (cell.clock, "ERR", "rise") in delays:
                                break
                self.check_slews(waves, found, i)
                for key, entries in delays.items():
                    arcs.setdefault(key, {}).setdefault("entries", {})[(i, j)] = entries
                for key, entries in glitches.items():
                    arcs.setdefault((key[0], key[1], "glitch"), {}).setdefault("entries", {})[(i, j)] = entries
                self.energy_point(arcs, pin_power, energies, quiet, i, j)
                longest = max(entry[0] + 1.5 * entry[1] for entries in delays.values() for entry in entries)
                slot = max(1.3 * longest * loads[min(j + 1, len(loads) - 1)] / load + 2.5 * slew, 3 * self.late_span())
        reduced = self.reduce(arcs, slews, loads)
        self.settling = [max(table["delay"][i][0] + 2 * table["slew"][i][0] for (pin, _, _), table in reduced.items()
                             if pin == cell.clock and not np.isnan(table["delay"][i][0])) for i in range(len(slews))]
        if cell.family == "edff":
            self.detecting = [max(table["delay"][i][0] + 2 * table["slew"][i][0] for (pin, output, _), table
                                  in reduced.items() if pin in cell.data and output == "ERR") for i in range(len(slews))]
        return reduced, pin_power

    def indexed(self):
        """Inputs whose slew indexes a delay table."""
        return {self.cell.clock, self.cell.clear} | ({self.cell.data[0]} if self.cell.family == "edff" else set())

    def late_span(self):
        return max([abs(value) * 1e-9 for late in self.cell.late.values() for value in late.values()] or [0.0])

    def first_slot(self, slew, load):
        slow = self.corner.startswith("ss")
        return max(3 * self.late_span(), 2.5 * slew + (5e-9 if slow else 2e-9) + load * (60e3 if slow else 20e3))

    def check_slews(self, waves, events, index):
        """Every input edge that moves an output must have the slew of its index point."""
        for event, start, stop, found in events:
            if not any(move.delay is not None for move in found):
                continue
            target = self.slews[index if event.pin in self.indexed() else 0]
            node = event.pin.lower()
            measured = slew_of(waves, node, event.level == 1, event.time - 2 * target - 0.2e-9, event.time + 2 * target + 0.2e-9)
            self.deviation = max(self.deviation, abs(measured - target) / target)
            if abs(measured - target) > SLEW_TOLERANCE * target:
                raise Failure(self.where(f"{event.pin} slew point {index}: {measured * 1e12:.1f} ps against "
                                         f"{target * 1e12:.1f} ps"))

    def slowest_side(self, slews, loads):
        """The data input whose capture is slowest, at the middle table point."""
        middle = len(slews) // 2
        candidates = []
        for pin in self.cell.data:
            sequence, found, waves = self.table_point(middle, loads[middle],
                                                      self.first_slot(slews[middle], loads[middle]), pin)
            delays = self.point_figures(found, waves, loads[middle], slews[middle])[0]
            candidates.append((max(entry[0] for entry in delays[(self.cell.clock, self.cell.outputs[0], "rise")]), pin))
        return worst(candidates)[1]

    def energy_point(self, arcs, pin_power, energies, quiet, i, j):
        for key, values in quiet.items():
            pin_power.setdefault(key, {})[(i, j)] = float(np.mean(values))
        # what an arc's energy leaves out of the input's own: that of its quiet edges in any side state
        own = {}
        for (pin, direction, _), values in quiet.items():
            own.setdefault((pin, direction), []).extend(values)
        own = {key: float(np.mean(values)) for key, values in own.items()}
        single = {}
        for (pin, direction), entries in energies.items():
            base = own.get((pin, direction), 0.0)
            for outputs, afters, spent in entries:
                if len(outputs) == 1:
                    key = (pin, outputs[0], "rise" if afters[0] else "fall")
                    single.setdefault(key, []).append(spent - base)
        for key, values in single.items():
            arcs.setdefault(key, {}).setdefault("energy", {})[(i, j)] = float(np.mean(values))
        for (pin, direction), entries in energies.items():
            base = own.get((pin, direction), 0.0)
            for outputs, afters, spent in entries:
                if len(outputs) == 2:
                    first = (pin, outputs[0], "rise" if afters[0] else "fall")
                    second = (pin, outputs[1], "rise" if afters[1] else "fall")
                    share = spent - base - arcs.get(first, {}).get("energy", {}).get((i, j), 0.0)
                    arcs.setdefault(second, {}).setdefault("energy", {}).setdefault((i, j), share)

    def reduce(self, arcs, slews, loads):
        """Tables of each arc: the slowest side state's delay and its slew, and the energy. A rising
        CLK to ERR arc takes the earliest ERR movement, the ERR glitch where it crosses half the
        supply."""
        cell = self.cell
        result = {}
        shape = (len(slews), len(loads))
        for key, data in arcs.items():
            pin, output, direction = key
            if direction == "glitch" or "entries" not in data:
                continue
            delay, slew, power = np.full(shape, np.nan), np.full(shape, np.nan), np.full(shape, np.nan)
            for (i, j), entries in data["entries"].items():
                chosen = worst(entries)
                if (pin, output) == (cell.clock, "ERR") and direction == "rise":
                    glitch = arcs.get((pin, output, "glitch"), {}).get("entries", {}).get((i, j))
                    if glitch and min(glitch) < chosen[0]:
                        chosen = (min(glitch), chosen[1], "glitch")
                delay[i, j], slew[i, j] = chosen[0], chosen[1]
                power[i, j] = data.get("energy", {}).get((i, j), np.nan)
            if np.isnan(delay).any():
                missing = [(int(i), int(j)) for i, j in zip(*np.nonzero(np.isnan(delay)))]
                raise Failure(self.where(f"{pin} to {output} {direction}: no run shows it at table points {missing[:4]}"))
            result[key] = {"delay": delay.tolist(), "slew": slew.tolist(), "energy": power.tolist()}
        glitch_only = (cell.clock, "ERR", "glitch") in arcs and (cell.clock, "ERR", "rise") not in result
        if cell.family == "edff" and (cell.clock, "ERR", "fall") in result:
            # edff's ERR rises after a CLK edge only as the glitch; where it does not cross half the
            # supply, the earliest ERR fall of the same edge stands in, with ERR's rising slew from D
            fall = result[(cell.clock, "ERR", "fall")]
            glitch = arcs.get((cell.clock, "ERR", "glitch"), {}).get("entries", {})
            rise = result.get(("D", "ERR", "rise"))
            delay = np.array(fall["delay"])
            for (i, j), entries in arcs[(cell.clock, "ERR", "fall")]["entries"].items():
                delay[i, j] = min(entry[0] for entry in entries)
            for (i, j), entries in glitch.items():
                delay[i, j] = min(delay[i, j], min(entries))
            result[(cell.clock, "ERR", "rise")] = {"delay": delay.tolist(), "slew": rise["slew"] if rise else fall["slew"],
                                                   "energy": np.zeros(shape).tolist()}
        elif glitch_only:
            raise Failure(self.where("ERR never rises after a CLK edge but as a glitch"))
        return result

    # CONSTRAINTS
    def trial(self, kind, pin, level, offset, clock_index, pin_index, reference=None, crossed=False):
        """One run of a constraint: `pin` goes to `level` `offset` before (setup, recovery) or after
        (hold, removal) the clock edge, rising or (for *_falling) falling. Returns whether the cell
        works as the check defines it, the measured offset and the output delay."""
        cell = self.cell
        clock = cell.clock
        slew = max(self.slews[clock_index], self.slews[pin_index])
        span = abs(offset) + 2.5 * slew + 0.5e-9
        settle = (reference or 3e-9) * 2 + 2 * slew
        state = {variable: 0 for variable in self.variables()}
        levels = dict(self.defaults)
        before = kind.startswith(("setup", "recovery"))
        falling = kind.endswith("falling")
        watch, expect = cell.outputs[0], None
        preset = False
        if cell.family == "sticky":
            data = cell.data[0]
            if pin == cell.clear:
                levels[pin], levels[data] = 0, 1
                expect = 1 if before else 0
            else:
                levels[pin] = 1 - level
                expect = 1 if (level == 1) == before else 0
        elif falling:
            # crossed: the shadow holds the other level from Q when D moves, so ERR is high and must
            # fall (setup) or stand (hold)
            start = level if crossed else 1 - level
            for variable in state:
                state[variable] = start
            levels[pin] = start
            watch = "ERR"
            expect = int(before) ^ int(crossed)
        else:
            old = 1 - level
            for variable in state:
                state[variable] = 1 - old if not before else old
            # A hold's D comes to the level that the edge takes through an edge of its own, a fixed
            # time before it, as in a real cycle. From the forced operating point alone Q came 30 to
            # 40 ps earlier at the edge of the hold.
            preset = not before
            levels[pin] = level if preset else old
            expect = level if before else old
        high = abs(offset) + 2.5 * slew + 2.5 * self.slews[clock_index] + 1.5e-9
        if falling:
            # a crossed D must have reached ERR through the shadow before the constrained change
            high += self.detecting[pin_index]
        lead = 2.5 * slew + 1.5e-9 + max(0.0, -offset)
        if cell.family == "cnff":
            # the canary's window lies before the edge, about twice its late offset wide, and the
            # preset must come before it
            lead += 2 * self.late_span()
        edge = span + (high if falling else lead if preset else 0)
        sequence = Sequence(cell, state, levels, settle, start=edge)
        if falling:
            sequence.step(clock, 1, "rise", offset=-high, advance=False)
            if crossed:
                # after the CLK edge has settled, so the main flop does not take it
                sequence.step(pin, 1 - level, "cross", offset=-high + 2.5 * self.slews[clock_index] + 0.3e-9,
                              advance=False)
            sequence.step(clock, 0, "edge", advance=False)
        else:
            if preset:
                sequence.step(pin, 1 - level, "preset", offset=-lead, advance=False)
            sequence.step(clock, 1, "edge", advance=False)
        sequence.step(pin, level, "constrained", offset=-offset if before else offset, advance=False)
        sequence.time = edge + max(abs(offset), 0) + settle
        sequence.slot = settle
        indices = {**{other: 0 for other in cell.inputs}, clock: clock_index, pin: pin_index}
        # the push-out is judged with the least load of the tables, four load pins
        waves, stop = self.simulate(sequence, self.loads[0], max(2e-12, sequence.time / TRIAL_DIVISION),
                                    drive=self.ramps(indices))
        clock_time = middle_of(waves, clock.lower(), not falling, edge - 2 * slew - 0.1e-9)
        pin_time = middle_of(waves, pin.lower(), level == 1, edge - abs(offset) - 2 * slew - 0.1e-9)
        measured = clock_time - pin_time if before else pin_time - clock_time
        # the reference is a D to ERR delay of the uncrossed run
        reference = None if crossed else reference
        return self.judge(waves, kind, watch, expect, clock_time, pin_time, stop, reference), measured

    def judge(self, waves, kind, watch, expect, clock_time, pin_time, stop, reference):
        """Works: the watched output ends at `expect`; if it moves, it does so within the push-out of
        `reference`, and once there it stands. Other outputs that the function keeps must stand."""
        cell = self.cell
        node = watch.lower()
        start_level = settled(waves, node, min(clock_time, pin_time) - 1e-12)
        end_level = settled(waves, node, stop - 1e-12)
        if end_level != expect:
            return False, None
        if kind.endswith("falling"):
            # The shadow latch is open until the edge, so ERR may move before it. A shadow that closes
            # on a D still moving regenerates slowly at ss_n40C_1v28, for several ns, so ERR must
            # follow D within the push-out of its reference, as Q follows CLK for the rising checks.
            if start_level == expect:
                return excursion(waves, node, pin_time, stop, expect) <= QUIET, None
            delay = middle_of(waves, node, expect == 1, pin_time - 1e-12) - pin_time
            return reference is None or delay <= (1 + PUSH_OUT) * reference, delay
        delay = None
        if start_level != expect:
            delay = middle_of(waves, node, expect == 1, clock_time - 1e-12) - clock_time
            if reference is not None and delay > (1 + PUSH_OUT) * reference:
                return False, delay
            if excursion(waves, node, clock_time + delay + 1e-12, stop, expect) > QUIET:
                return False, delay
        elif excursion(waves, node, clock_time, stop, expect) > QUIET:
            return False, None
        # Outputs that must stand through a rising check, each with the share of its swing that it
        # may move by on the way (None: judged only at its end). ERR of tdff and cnff must not be
        # set, judged where the collector samples it: it may glitch while Q and the detector change
        # at the edge. A pulse judges the detector's ERR in pulse_trial. edff's shadow opens at the
        # edge and takes the D that the main flop took before it, so ERR stands through a setup: a
        # slave that follows a slowly resolving master late lets the compare glitch, and no more
        # than QUIET of the swing is allowed. A D after the edge (a hold) is one that the shadow flags.
        quiet_outputs = {}
        if kind.endswith("rising") and watch != "ERR":
            if cell.family in ("cnff", "tdff") and not kind.startswith("pulse"):
                quiet_outputs["ERR"] = None
            elif cell.family == "edff" and kind == "setup_rising":
                quiet_outputs["ERR"] = QUIET
        for output, bound in quiet_outputs.items():
            net = output.lower()
            level = settled(waves, net, clock_time - 1e-12)
            if level is None or settled(waves, net, stop - 1e-12) != level:
                return False, delay
            if bound is not None and excursion(waves, net, clock_time, stop, level) > bound:
                return False, delay
        return True, delay

    def search(self, kind, pin, level, clock_index, pin_index, guess, width, steps):
        """Bisection of one constraint in a bracket around `guess`. The ends are simulated only when
        every step went one way; a bracket that does not hold the change is widened, twice at most."""
        # the pin's slew does not move the output once its edge lies far from the clock's
        key = (kind, pin, level, clock_index)
        if kind.endswith("falling"):
            # the falling checks' reference is a D to ERR delay, which the pin's slew sets
            key += (pin_index,)
        if key not in self.references:
            # A change after the edge that comes before the output has settled moves it, and a slow
            # pin is still moving well past its middle, so the reference lies at least the table's
            # CLK to output time and two slews from the edge.
            far = max(guess + 2 * width,
                      self.settling[clock_index] + 2 * max(self.slews[clock_index], self.slews[pin_index]))
            works, measured = self.trial(kind, pin, level, far, clock_index, pin_index)
            if not works[0]:
                raise Failure(self.where(f"{kind} {pin} {'rise' if level else 'fall'}: the cell does not work "
                                         f"with the pin {far * 1e12:.0f} ps from the edge"))
            self.references[key] = works[1]
        reference = self.references[key]
        runs = {}

        def passes(offset):
            works, measured = self.trial(kind, pin, level, offset, clock_index, pin_index, reference)
            runs[offset] = measured
            if works[0] and kind.endswith("falling"):
                # the shadow must store either level
                works, _ = self.trial(kind, pin, level, offset, clock_index, pin_index, reference, crossed=True)
            return works[0]

        for attempt in range(3):
            try:
                good, bad = bisect(passes, guess + width, guess - width, steps, open_ends=True)
                return runs[good], runs[bad]
            except Failure as error:
                if attempt == 2:
                    raise Failure(self.where(f"{kind} {pin} {'rise' if level else 'fall'} at slew points "
                                             f"{clock_index}, {pin_index}: {error}")) from None
                width *= 3

    def constraints(self):
        """3x3 setup, hold, recovery and removal tables, by (pin, timing type) and pin direction."""
        cell = self.cell
        wide = 2.5e-9 if self.corner.startswith("tt") else 6e-9
        checks = []
        for pin in cell.data:
            checks += [(pin, "setup_rising", level) for level in (1, 0)]
            checks += [(pin, "hold_rising", level) for level in (1, 0)]
            if cell.family == "edff":
                checks += [(pin, "setup_falling", level) for level in (1, 0)]
                checks += [(pin, "hold_falling", level) for level in (1, 0)]
        if cell.clear:
            checks += [(cell.clear, "recovery_rising", 1), (cell.clear, "removal_rising", 1)]
        slews = [self.slews[index] for index in CHECK_POINTS]
        result = {}
        for pin, kind, level in checks:
            table = [[None] * len(CHECK_POINTS) for _ in CHECK_POINTS]
            # the collector's data pins differ only in their place in the stack
            sibling = next((tables[direction] for (other, other_kind), tables in result.items()
                            for direction in tables if other_kind == kind and direction == ("rise" if level else "fall")
                            and other in cell.data), None)
            for a, clock_index in enumerate(CHECK_POINTS):
                for b, pin_index in enumerate(CHECK_POINTS):
                    guess, width, steps = bracket(table, a, b, slews, wide, sibling)
                    table[a][b] = self.search(kind, pin, level, clock_index, pin_index, guess, width, steps)[0]
            result.setdefault((pin, kind), {})["rise" if level else "fall"] = table
        return result

    # PULSE WIDTHS
    def pulse_trial(self, high, width, index, reference=None, level=1, state=None, quiet_err=False):
        """A CLK pulse of `width`, high or low, through which the cell must still take a D (E0 for
        the collector) of `level` into every flop that `state` (by default the other level) holds,
        Q with no more than the push-out, and with `quiet_err` leave ERR low. Returns whether it
        works, Q's delay, and for a detector whether ERR was left low (None where Q failed)."""
        cell = self.cell
        clock, data = cell.clock, cell.data[0]
        slew = self.slews[index]
        settle = (reference or 3e-9) * 2 + 2 * slew
        state = dict(state or {variable: 1 - level for variable in self.variables()})
        levels = {**self.defaults, data: level if high else 1 - level}
        start = 2.5 * slew + 0.5e-9
        sequence = Sequence(cell, state, levels, settle, start=start)
        if high:
            sequence.step(clock, 1, "edge", advance=False)
            sequence.step(clock, 0, "end", offset=width, advance=False)
            edge = start
        else:
            # tdff's D comes after its pulsed latch has closed, so that only the edge after the pulse
            # can give the latch D
            after = 4 * self.late_span() if cell.family == "tdff" else 0.0
            sequence.step(clock, 1, "open", advance=False)
            sequence.step(data, level, "data", offset=width / 2 + 2 * slew + 0.5e-9 + after, advance=False)
            sequence.step(clock, 0, "close", offset=width + 4 * slew + 1e-9 + after, advance=False)
            edge = start + 2 * width + 4 * slew + 1e-9 + after
            sequence.step(clock, 1, "edge", offset=edge - start, advance=False)
        sequence.time = edge + width + settle
        indices = {pin: index if pin == clock else 0 for pin in cell.inputs}
        waves, stop = self.simulate(sequence, self.loads[0], max(2e-12, sequence.time / TRIAL_DIVISION),
                                    drive=self.ramps(indices))
        clock_time = [middle_of(waves, clock.lower(), True, edge - 2 * slew - 0.1e-9)][0]
        works, delay = self.judge(waves, "pulse_rising", cell.outputs[0], level, clock_time, clock_time, stop,
                                  reference)
        quiet = None
        if works and cell.family in ("cnff", "tdff"):
            # the flop and the detector both hold D now, so ERR ends low and stands if it was low
            quiet = self.judge(waves, "pulse_rising", "ERR", 0, clock_time, clock_time, stop, None)[0]
        if cell.family == "cnff" or quiet_err:
            works = works and bool(quiet)
        return works, delay, quiet

    def pulse_widths(self):
        """Least high and low CLK pulse at three slew points, through which a flop takes either level."""
        result = {"high": [], "low": []}
        # A flop's pulse takes each D level from every state of its storage that does not hold it
        # already, so that the main flop and the detector each flip with the other standing. A
        # sticky collector only sets its ERR, so it is pulsed with E0 high from a clear state.
        variables = self.variables()
        starts = [(1, None)] if self.cell.family == "sticky" else \
            [(level, dict(zip(variables, values))) for level in (1, 0)
             for values in itertools.product((0, 1), repeat=len(variables)) if set(values) != {level}]
        for high in (True, False):
            name = "high" if high else "low"
            # the opening edge of a low pulse stores the other level whatever the start
            runs = starts if high else [(level, None) for level in dict.fromkeys(level for level, _ in starts)]
            guess, width = 1e-9, 1e-9
            for index in CHECK_POINTS:
                slew = self.slews[index]
                wide = 2 * guess + 2 * slew + 2e-9
                # tdff's pulse generator must re-arm within a low pulse and its pulsed latch take D,
                # which ERR shows wherever a wide pulse leaves it low; a slow CLK edge does not open
                # the pulsed latch, and there Q alone is judged
                trials = [self.pulse_trial(high, wide, index, level=level, state=state) for level, state in runs]
                quiet_err = self.cell.family == "tdff" and all(quiet for _, _, quiet in trials)
                if not all(works for works, _, _ in trials):
                    raise Failure(self.where(f"CLK {name} pulse of {wide * 1e12:.0f} ps does not work"))
                references = [delay for _, delay, _ in trials]

                order = list(range(len(runs)))

                def passes(value):
                    # the start that failed last is tried first
                    for position, number in enumerate(order):
                        (level, state), reference = runs[number], references[number]
                        if not self.pulse_trial(high, value, index, reference, level, state, quiet_err)[0]:
                            order.insert(0, order.pop(position))
                            return False
                    return True

                # a narrower pulse of the models waveform reaches less than two thirds of the supply
                lower = max(PULSE_FLOOR * slew, guess - width)
                try:
                    good, bad = bisect(lambda value: not passes(value), lower, wide, SEARCH_STEPS + 2, open_ends=True)
                except Failure as error:
                    if "failing end" in str(error) or "passing end" in str(error):
                        good, bad = lower, lower
                        if passes(lower):
                            result[name].append(lower)
                            continue
                    raise Failure(self.where(f"CLK {name} pulse at slew point {index}: {error}")) from None
                result[name].append(bad)
                guess, width = bad, 0.5 * bad + 0.2e-9
        return result

    # LEAKAGE AND CAPACITANCE
    def leakage(self):
        """Supply power with every input at rest, in the states of the description's family."""
        cell = self.cell
        states = []
        variables = self.variables()
        if cell.family == "sticky":
            base = {pin: 0 for pin in cell.inputs}
            states = [({**base, cell.clear: 1}, 0), ({**base, cell.clear: 1}, 1),
                      ({**base, cell.clear: 1, cell.clock: 1, cell.data[0]: 1}, 1), ({**base, cell.clear: 0}, 0)]
        else:
            data = cell.data[0]
            states = [({cell.clock: 0, data: 0}, 0), ({cell.clock: 0, data: 1}, 1),
                      ({cell.clock: 1, data: 1}, 1), ({cell.clock: 1, data: 0}, 0)]
        result = []
        for levels, stored in states:
            state = {variable: stored for variable in variables}
            # the master of a flop holds its own state while CLK is high, so such a state is reached
            # through a rising edge rather than forced
            # Every storage net is held at its level by the forcing switches for the whole run, so
            # the operating point at the start is the rest state.
            if levels[cell.clock] and not cell.rest:
                raise Failure(self.where("a rest state with CLK high needs the description's rest nets"))
            sequence = Sequence(cell, state, levels, 1e-9, start=0.5e-9)
            waves, stop = self.simulate(sequence, 1e-18, 0.1e-9, hold=True)
            # A held net at VDD draws its leakage from its forcing source rather than through the
            # cell's pull-up, so that current is added to the supply's.
            power = float(-waves["i(vdut)"][0]) * VDD
            for net, expression in {**cell.state, **cell.rest}.items():
                power -= state_value(expression, state) * VDD * float(waves[f"i(vforce_{net})"][0])
            outputs = {output: settled(waves, output.lower(), stop - 1e-12) for output in cell.outputs}
            if None in outputs.values():
                raise Failure(self.where(f"outputs between the rails at rest: {outputs}"))
            result.append(({**levels, **outputs}, power))
        return result

    def capacitances(self):
        """Charge over swing of every input, rising and falling, in every rest state of the others that
        the family cares about (CLK low and high for the data pins)."""
        cell = self.cell
        result = {}
        bare = {pin: {0: 1e-18, 1: 1e-18} for pin in cell.inputs}
        for levels in ([self.defaults] + ([{**self.defaults, cell.clock: 1}] if cell.family != "sticky" else [])):
            for (pin, level), (slew, delay, flow) in self.chain(bare, levels).items():
                if pin == cell.clock and levels is not self.defaults:
                    continue
                result.setdefault(pin, {}).setdefault("rise" if level else "fall", []).append(flow)
        return result


# DRIVER WAVEFORM
SHARES = (0.0, 0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.95, 1.0)


def waveform(waves, node, after, before):
    """A rising edge of `node` as (time, share of swing) points, the time in units of its 20 to 80 %
    slew from its 20 % crossing; the ends are its 1 % and 99 % crossings."""
    times = {}
    for share in SHARES:
        level = min(max(share, 0.01), 0.99) * VDD
        times[share] = crossing(waves, node, True, after, before, level)
    unit = times[HIGH] - times[LOW]
    return [[round((times[share] - times[LOW]) / unit, 4), share] for share in SHARES]


# JOBS
def description_of(name):
    return REPO / "cells" / f"{name}.pins.toml"


def netlist_of(name):
    return REPO / "build" / "extracted" / f"{name}.spice"


def located(job):
    """Failures of a job name its cell and corner."""
    @functools.wraps(job)
    def wrapper(name, corner, *args):
        try:
            return job(name, corner, *args)
        except Failure as error:
            text = str(error)
            raise Failure(text if text.startswith(f"{name} {corner}") else f"{name} {corner}: {text}") from None
    return wrapper


@located
def bare_job(name, corner, run, netlist=None):
    """The bare chain's slowest edge into each input."""
    netlist = netlist or netlist_of(name)
    cell = read_cell(name, netlist, description_of(name))
    shutil.rmtree(run, ignore_errors=True)
    characteriser = Characteriser(cell, corner, run, netlist)
    try:
        bare = {pin: {0: 1e-18, 1: 1e-18} for pin in cell.inputs}
        edges = [characteriser.chain(bare, levels) for levels in
                 (characteriser.defaults, {**characteriser.defaults, **cell.calibrate})]
        slews = {pin: max(edge[(pin, level)][0] for edge in edges for level in (0, 1)) for pin in cell.inputs}
        return slews, characteriser.count, characteriser.bench.seconds
    finally:
        characteriser.bench.close()


@located
def waveform_job(name, corner, run, slews, netlist=None):
    """The chain's rising edge into the cell's CLK at the middle slew point, normalised."""
    netlist = netlist or netlist_of(name)
    cell = read_cell(name, netlist, description_of(name))
    shutil.rmtree(run, ignore_errors=True)
    characteriser = Characteriser(cell, corner, run, netlist)
    try:
        characteriser.slews = slews
        characteriser.calibrate(slews)
        return characteriser.simulate_edge(cell.clock, len(slews) // 2)
    finally:
        characteriser.bench.close()


@located
def full_job(name, corner, run, slews, kit_load, netlist=None):
    netlist = netlist or netlist_of(name)
    cell = read_cell(name, netlist, description_of(name))
    shutil.rmtree(run, ignore_errors=True)
    begin = time.monotonic()
    characteriser = Characteriser(cell, corner, run, netlist, models_edge())
    try:
        characteriser.index_slews(slews)
        rest = characteriser.chain({pin: {0: 1e-18, 1: 1e-18} for pin in cell.inputs}, characteriser.defaults)
        copy = np.mean([rest[(cell.load, level)][2] for level in (0, 1)])
        loads = load_index(COPIES * copy, kit_load)
        characteriser.loads = loads
        leakage = characteriser.leakage()
        characteriser.leak = float(np.mean([power for _, power in leakage]))
        arcs, pin_power = characteriser.tables(slews, loads)
        constraints = characteriser.constraints()
        pulse = characteriser.pulse_widths()
        capacitance = characteriser.capacitances()
    finally:
        characteriser.close()
    result = {
        "cell": name, "corner": corner, "slews": slews, "loads": loads,
        "check_slews": [slews[index] for index in CHECK_POINTS],
        "arcs": {">".join(key): value for key, value in arcs.items()},
        # a side state that some slew points do not show (a slow CLK edge leaves tdff's pulsed latch
        # shut, so the rest of the run goes on with ERR high) is left out
        "pin_power": {f"{pin}>{direction}>{when}": [float(np.mean([values[(i, j)] for j in range(len(loads))
                                                                     if (i, j) in values])) for i in range(len(slews))]
                      for (pin, direction, when), values in pin_power.items()
                      if {i for i, _ in values} == set(range(len(slews)))},
        "constraints": {f"{pin}>{kind}": tables for (pin, kind), tables in constraints.items()},
        "pulse": pulse, "leakage": leakage, "capacitance": capacitance,
        "transients": characteriser.bench.transients, "seconds": characteriser.bench.seconds,
        "wall": time.monotonic() - begin, "slew_deviation": characteriser.deviation,
    }
    (run / "result.json").write_text(json.dumps(result, indent=1))
    return result


def area_of(name):
    lef = REPO / "lef" / f"{name}.lef"
    match = re.search(r"SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", lef.read_text()) if lef.is_file() else None
    if not match:
        raise Failure(f"{name}: no SIZE in {lef}")
    return float(match.group(1)) * float(match.group(2))


def write_library(corner, results, target):
    process, temperature = CORNERS[corner]
    slews = results[0]["slews"]
    text = liberty.header(f"ivmon__{corner}", corner, process, temperature, slews, results[0]["check_slews"],
                          "python -m ivmon.characterise")
    for result in results:
        text += liberty.templates(result["cell"], result["slews"], result["loads"])
    for result in results:
        description = tomllib.loads(description_of(result["cell"]).read_text())
        text += "\n" + liberty.cell_text(result, description, area_of(result["cell"]))
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(text + "}\n")


def configured_waveform(config=REPO / "signoff" / "ivmon.toml"):
    try:
        points = tomllib.loads(config.read_text())["models"]["waveform"]
        if len(points) < 3 or any(len(point) != 2 for point in points):
            raise ValueError("not a list of (time, share) points")
        return [[float(time), float(share)] for time, share in points]
    except (OSError, KeyError, ValueError, TypeError, tomllib.TOMLDecodeError) as error:
        raise Failure(f"{config}: no driver waveform under [models] ({error})") from None


def same_waveform(measured, configured, tolerance=WAVEFORM_TOLERANCE):
    """The tables are taken with the configured waveform, so a chain that now gives another edge
    stops the run until the configuration takes the new one."""
    if [share for _, share in measured] != [share for _, share in configured]:
        raise Failure("the driver waveform's shares differ from the configured ones")
    worst_gap = max(abs(a[0] - b[0]) for a, b in zip(measured, configured))
    if worst_gap > tolerance:
        raise Failure(f"the driver chain's edge differs from [models] waveform by {worst_gap:.4f} slews; "
                      "copy build/lib/waveform.toml into signoff/ivmon.toml and characterise again")


def models_edge(config=REPO / "signoff" / "ivmon.toml"):
    """The signoff configuration's driver waveform, time in slews from its 50 % point."""
    points = configured_waveform(config)
    times, shares = [point[0] for point in points], [point[1] for point in points]
    low, middle, high = np.interp([LOW, 0.5, HIGH], shares, times)
    return [(float((time - middle) / (high - low)), share) for time, share in points]


def library_cells():
    config = tomllib.loads((REPO / "signoff" / "ivmon.toml").read_text())
    return config["library"]["cells"]


def main(argv=None):
    parser = argparse.ArgumentParser(description="characterise the extracted cells and write their Liberty")
    parser.add_argument("--cell", action="append", help="default: library.cells of signoff/ivmon.toml")
    parser.add_argument("--corner", action="append", choices=sorted(CORNERS))
    parser.add_argument("--jobs", type=int, default=os.cpu_count())
    parser.add_argument("--run-dir", type=Path, default=REPO / "build" / "char")
    parser.add_argument("--out", type=Path, default=REPO / "build" / "lib")
    parser.add_argument("--from-results", action="store_true",
                        help="write the Liberty from the results of an earlier run in the run folder")
    args = parser.parse_args(argv)
    cells = args.cell or library_cells()
    corners = args.corner or list(CORNERS)
    begin = time.monotonic()
    if args.from_results:
        try:
            for corner in corners:
                results = []
                for cell in cells:
                    path = args.run_dir / corner / cell / "result.json"
                    if not path.is_file():
                        raise Failure(f"{cell} {corner}: no result {path}")
                    results.append(json.loads(path.read_text()))
                write_library(corner, results, args.out / f"ivmon__{corner}.lib")
                print(f"wrote {args.out / f'ivmon__{corner}.lib'} from {args.run_dir}")
        except (Failure, liberty.LibertyError, json.JSONDecodeError) as error:
            print(f"characterisation failed: {error}", file=sys.stderr)
            return 1
        return 0
    try:
        kit_slew, kit_load = kit_ranges()
        jobs = [(cell, corner) for corner in corners for cell in cells]
        with ProcessPoolExecutor(max_workers=max(1, args.jobs)) as pool:
            bare = {job: pool.submit(bare_job, *job, args.run_dir / job[1] / job[0] / "bare") for job in jobs}
            edges = {job: future.result() for job, future in bare.items()}
            indices = {}
            for corner in corners:
                heaviest = max((slew, pin, cell) for (cell, job_corner), (slews, _, _) in edges.items()
                               if job_corner == corner for pin, slew in slews.items())
                indices[corner] = slew_index(heaviest[0], kit_slew)
                print(f"{corner}: slew index from {heaviest[0] * 1e12:.1f} ps, the bare chain into "
                      f"{heaviest[2]} {heaviest[1]}, to {kit_slew * 1e9:g} ns", flush=True)
            driver = pool.submit(waveform_job, cells[0], corners[0], args.run_dir / corners[0] / "waveform",
                                 indices[corners[0]])
            futures = {job: pool.submit(full_job, *job, args.run_dir / job[1] / job[0], indices[job[1]], kit_load)
                       for job in jobs}
            edge = driver.result()
            results = {}
            for job, future in futures.items():
                result = future.result()
                results[job] = result
                extra = edges[job][1]
                print(f"{job[0]} {job[1]}: {result['transients'] + extra} transients, "
                      f"{(result['seconds'] + edges[job][2]) / (result['transients'] + extra):.3f} s a transient, "
                      f"{result['wall']:.0f} s, input edges up to {result['slew_deviation'] * 100:.0f} % off "
                      "their slew points", flush=True)
        (args.out).mkdir(parents=True, exist_ok=True)
        (args.out / "waveform.toml").write_text(
            f"# {corners[0]}: the driver chain's rising edge into {cells[0]} CLK at slew "
            f"point {len(indices[corners[0]]) // 2}, written by python -m ivmon.characterise\n"
            f"waveform = {json.dumps(edge)}\n")
        same_waveform(edge, configured_waveform())
        for corner in corners:
            write_library(corner, [results[(cell, corner)] for cell in cells], args.out / f"ivmon__{corner}.lib")
            print(f"wrote {args.out / f'ivmon__{corner}.lib'}")
    except (Failure, liberty.LibertyError) as error:
        print(f"characterisation failed: {error}", file=sys.stderr)
        return 1
    total = sum(result["transients"] for result in results.values())
    print(f"characterisation: {len(results)} cell corners, {total} transients in {time.monotonic() - begin:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
