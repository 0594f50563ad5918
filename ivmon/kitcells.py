import argparse
import itertools
import json
import os
import re
import shutil
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from ivmon import liberty
from ivmon.characterise import (HIGH, KIT_LIB, LOW, REPO, TABLE_DIVISION, TABLE_RELTOL, Bench, Cell,
                                charge, crossing, energy, kit_subckt, models_edge)
from ivmon.spice import VDD, Failure

CELL_LIST = REPO / "block" / "kit_cells.txt"
CORNER = "tt_025C_1v28"
PROCESS, TEMPERATURE = "tt", 25.0
LIBRARY = f"ivmon_kit__{CORNER}"
TARGET = REPO / "build" / "lib" / f"{LIBRARY}.lib"
COMMAND = "python -m ivmon.kitcells characterise"

SETTLED = 0.02              # share of the supply an output may lie off its rail at the end of a slot
INDEX_TOLERANCE = 1e-5      # relative, between the indices of one cell's tables
SLOT_MARGIN = 0.1e-9
RETRIES = 2                 # a point whose outputs have not settled runs again with twice the slot
LEAKAGE_STOP = 0.2e-9
# A leakage run sees every pn junction shunted by gmin, 1e-12 S by default, which at 1.28 V is more
# than a small cell's whole leakage at tt_025C_1v28. The leakage runs lower it to this value.
LEAKAGE_GMIN = 1e-18
DEFAULT_GMIN = 1e-12

TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power")
COPIED = {"area", "cell_footprint", "pg_type", "related_bias_pin", "voltage_name", "physical_connection",
          "direction", "function", "clock", "max_transition", "max_capacitance", "power_down_function",
          "related_ground_pin", "related_power_pin", "related_pin", "timing_sense", "timing_type", "when",
          "index_1", "index_2"}
WRITTEN = {"values", "value", "capacitance", "rise_capacitance", "fall_capacitance", "cell_leakage_power"}
# the kit's ramp driver waveform describes its own runs, not ours
DROPPED = {"driver_waveform_rise", "driver_waveform_fall"}
GROUPS = {"cell", "leakage_power", "pg_pin", "pin", "timing", "internal_power"} | set(TABLES)
RAILS = ("VPWR", "VGND", "VPB", "VNB")


# LIBERTY TEXT
TOKEN = re.compile(r'(?P<space>\s+|\\\r?\n|/\*.*?\*/)|(?P<string>"(?:[^"\\\n]|\\.)*")'
                   r'|(?P<word>[-+]?[\w.]+)|(?P<mark>[{}();:,])|(?P<bad>.)', re.S)


@dataclass
class Node:
    """One statement: a group (`children` a list), a simple attribute (`value`) or a complex one (`args`)."""
    name: str
    start: int
    end: int
    args: str = ""
    value: str = ""
    children: list = None

    def groups(self, name):
        return [child for child in self.children if child.children is not None and child.name == name]

    def attributes(self, name):
        return [child for child in self.children if child.children is None and child.name == name]

    def attribute(self, name, default=None):
        found = self.attributes(name)
        return found[0].value.strip('"') if found else default

    @property
    def title(self):
        return self.args.strip().strip('"')


def tokens(text, where):
    for match in TOKEN.finditer(text):
        kind = match.lastgroup
        if kind == "bad":
            raise Failure(f"{where} is garbled: {match.group()!r} at line {line_of(text, match.start())}")
        if kind != "space":
            yield kind, match.group(), match.start(), match.end()


def line_of(text, offset):
    return text.count("\n", 0, offset) + 1


def parse_text(text, where):
    """The statements of a Liberty text, with their spans; every brace, parenthesis and semicolon
    must close."""
    stream = list(tokens(text, where))
    position = 0

    def fail(message, index):
        offset = stream[index][2] if index < len(stream) else len(text)
        raise Failure(f"{where} is garbled: {message} at line {line_of(text, offset)}")

    def statements(opener):
        nonlocal position
        found = []
        while True:
            if position >= len(stream):
                if opener is not None:
                    fail(f"group {opener[0]} from line {line_of(text, opener[1])} does not close", position)
                return found
            kind, value, start, _ = stream[position]
            if value == "}" and kind == "mark":
                if opener is None:
                    fail("a brace closes no group", position)
                return found
            if kind != "word":
                fail(f"{value!r} where a statement begins", position)
            position += 1
            if position >= len(stream):
                fail(f"{value} ends the file", position)
            mark = stream[position][1]
            if mark == ":":
                position += 1
                first = position
                while position < len(stream) and stream[position][1] not in (";", "{", "}"):
                    position += 1
                if position >= len(stream) or stream[position][1] != ";" or position == first:
                    fail(f"attribute {value} does not end in a value and a semicolon", position)
                found.append(Node(value, start, stream[position][3],
                                  value=text[stream[first][2]:stream[position - 1][3]]))
                position += 1
            elif mark == "(":
                depth, open_at = 1, position
                position += 1
                while position < len(stream) and depth:
                    kind, mark = stream[position][:2]
                    if kind == "mark" and mark in "{};":
                        fail(f"{value} ( does not close", position)
                    if kind == "mark":
                        depth += {"(": 1, ")": -1}.get(mark, 0)
                    position += 1
                if depth:
                    fail(f"{value} ( does not close", open_at)
                args = text[stream[open_at][3]:stream[position - 1][2]]
                if position < len(stream) and stream[position][1] == "{":
                    position += 1
                    children = statements((value, start))
                    found.append(Node(value, start, stream[position][3], args=args, children=children))
                    position += 1
                elif position < len(stream) and stream[position][1] == ";":
                    found.append(Node(value, start, stream[position][3], args=args))
                    position += 1
                else:
                    fail(f"{value} (...) is followed by neither a group nor a semicolon", position)
            else:
                fail(f"{value} is followed by {mark!r}", position)

    return statements(None)


def read_library(path):
    """The library group of a Liberty file and the file's text."""
    if not path.is_file():
        raise Failure(f"no Liberty {path}")
    text = path.read_text()
    top = parse_text(text, str(path))
    if len(top) != 1 or top[0].name != "library" or top[0].children is None:
        raise Failure(f"{path} is garbled: it holds no single library group")
    return top[0], text


def library_cells(library):
    return {cell.title: cell for cell in library.groups("cell")}


def read_cell_list(path=CELL_LIST):
    if not path.is_file():
        raise Failure(f"no cell list {path}")
    names = [line.strip() for line in path.read_text().splitlines() if line.strip()]
    for name in names:
        if not re.fullmatch(r"\w+", name):
            raise Failure(f"{path}: {name!r} is not a cell name")
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated or not names:
        raise Failure(f"{path}: {'names ' + ', '.join(repeated) + ' twice' if repeated else 'no cell'}")
    return names


def listed_cells(library, path, names):
    """The listed cells in the kit's order."""
    cells = library_cells(library)
    missing = [name for name in names if name not in cells]
    if missing:
        raise Failure(f"{path} has no cell {', '.join(missing)}")
    return [cell for cell in library.groups("cell") if cell.title in names]


def check_cells(library, names, where):
    written = sorted(library_cells(library))
    if written != sorted(names):
        raise Failure(f"{where}: written with cells {written}, expected {sorted(names)}")


def shown(path):
    path = path.resolve()
    return path.relative_to(REPO) if path.is_relative_to(REPO) else path


def line_start(text, offset):
    return text.rfind("\n", 0, offset) + 1


def line_end(text, offset):
    end = text.find("\n", offset)
    return len(text) if end < 0 else end + 1


# PRUNED KIT LIBERTY
def prune(kit, cell_list, target):
    """The kit's Liberty with only the listed cells, its header, templates and units as they are."""
    names = read_cell_list(cell_list)
    library, text = read_library(kit)
    listed_cells(library, kit, names)
    first = min(cell.start for cell in library.groups("cell"))
    pieces = [f"/* {library.title} with only the cells of {shown(cell_list)}, written by "
              f"python -m ivmon.kitcells prune */\n", text[:line_start(text, first)]]
    for node in library.children:
        if node.start >= first and (node.name != "cell" or node.title in names):
            pieces.append(text[line_start(text, node.start):line_end(text, node.end)] + "\n")
    pieces.append("}\n")
    result = "".join(pieces)
    check_cells(parse_text(result, str(target))[0], names, target)
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(result)
    return names


# FUNCTIONS
def evaluate(function, levels):
    """Value of a Liberty boolean function (! ' & * ^ | + and parentheses, 0 and 1) at the pin levels."""
    parts = re.findall(r"\s*([\w]+|[!'&*^|+()]|\S)", function)
    position = 0

    def peek():
        return parts[position] if position < len(parts) else None

    def take():
        nonlocal position
        position += 1
        return parts[position - 1]

    def term():
        part = take() if peek() is not None else None
        if part == "!":
            value = 1 - term()
        elif part == "(":
            value = either()
            if peek() != ")":
                raise Failure(f"function {function!r}: unbalanced parenthesis")
            take()
        elif part in ("0", "1"):
            value = int(part)
        elif part in levels:
            value = levels[part]
        else:
            raise Failure(f"function {function!r}: cannot read {part!r}")
        while peek() == "'":
            take()
            value = 1 - value
        return value

    def both():
        value = term()
        while peek() in ("&", "*"):
            take()
            value &= term()
        return value

    def differ():
        value = both()
        while peek() == "^":
            take()
            value ^= both()
        return value

    def either():
        value = differ()
        while peek() in ("|", "+"):
            take()
            value |= differ()
        return value

    result = either()
    if position != len(parts):
        raise Failure(f"function {function!r}: cannot read {parts[position]!r}")
    return result


def state_of(when, inputs):
    """Levels of a `when` of literals joined by &, which must name every input."""
    levels = {}
    for literal in when.split("&"):
        literal = literal.strip().strip("()")
        name = literal.lstrip("!").strip()
        if name not in inputs or name in levels:
            raise Failure(f"when {when!r}: {name!r} is not an input or is named twice")
        levels[name] = int(not literal.startswith("!"))
    if set(levels) != set(inputs):
        raise Failure(f"when {when!r} does not name every input of {inputs}")
    return levels


def matches(when, levels, related):
    """Whether the side levels (every input but the related pin) meet a partial `when`."""
    if not when:
        return True
    for literal in when.split("&"):
        literal = literal.strip().strip("()")
        name = literal.lstrip("!").strip()
        if name == related:
            continue
        if name not in levels:
            raise Failure(f"when {when!r}: {name!r} is not an input")
        if levels[name] != int(not literal.startswith("!")):
            return False
    return True


def state_key(levels):
    return liberty.when(dict(sorted(levels.items())))


# CELL STRUCTURE
@dataclass
class Table:
    node: Node
    kind: str
    slews: list
    loads: list


@dataclass
class Arc:
    """One timing or output internal_power group and the tables it holds."""
    output: str
    related: str
    sense: str
    when: str
    tables: list


@dataclass
class KitCell:
    name: str
    node: Node
    inputs: list
    outputs: list
    functions: dict
    timings: list = field(default_factory=list)
    powers: list = field(default_factory=list)
    pin_powers: dict = field(default_factory=dict)      # input -> [Table]
    leakage: list = field(default_factory=list)         # (node of value, state)

    def tables(self):
        return [table for arc in self.timings + self.powers for table in arc.tables] + \
            [table for tables in self.pin_powers.values() for table in tables]


def floats(args, where):
    try:
        return [float(value) for value in args.strip().strip('"').split(",")]
    except ValueError:
        raise Failure(f"{where}: unreadable index {args!r}") from None


def table_of(node, cell_name):
    where = f"{cell_name} {node.name}"
    first, second = node.attributes("index_1"), node.attributes("index_2")
    if len(first) != 1 or len(second) > 1 or len(node.attributes("values")) != 1:
        raise Failure(f"{where}: a table needs one index_1, at most one index_2 and one values")
    return Table(node, node.name, floats(first[0].args, where), floats(second[0].args, where) if second else None)


def check_nodes(node, cell_name):
    for child in node.children:
        if child.children is not None:
            if child.name not in GROUPS:
                raise Failure(f"{cell_name}: group {child.name} is not written at {CORNER}")
            check_nodes(child, cell_name)
        elif child.name not in COPIED | WRITTEN | DROPPED:
            raise Failure(f"{cell_name}: attribute {child.name} is not written at {CORNER}")


def read_kit_cell(node):
    name = node.title
    check_nodes(node, name)
    pins = node.groups("pin")
    inputs = [pin.title for pin in pins if pin.attribute("direction") == "input"]
    outputs = [pin.title for pin in pins if pin.attribute("direction") == "output"]
    if len(inputs) + len(outputs) != len(pins):
        raise Failure(f"{name}: a pin is neither an input nor an output")
    cell = KitCell(name, node, inputs, outputs, {})
    for pin in pins:
        if pin.title in outputs:
            function = pin.attribute("function")
            if function is None:
                raise Failure(f"{name}: output {pin.title} has no function")
            cell.functions[pin.title] = function
            for timing in pin.groups("timing"):
                kind = timing.attribute("timing_type", "combinational")
                if kind != "combinational":
                    raise Failure(f"{name}: timing_type {kind} is not written at {CORNER}")
                cell.timings.append(Arc(pin.title, timing.attribute("related_pin"), timing.attribute("timing_sense"),
                                        timing.attribute("when"), [table_of(group, name) for group in timing.children
                                                                   if group.name in TABLES]))
            for power in pin.groups("internal_power"):
                cell.powers.append(Arc(pin.title, power.attribute("related_pin"), "non_unate", power.attribute("when"),
                                       [table_of(group, name) for group in power.children if group.name in TABLES]))
        else:
            for power in pin.groups("internal_power"):
                if power.attribute("when") or power.attribute("related_pin"):
                    raise Failure(f"{name}: input power of {pin.title} with a when or related pin")
                cell.pin_powers.setdefault(pin.title, []).extend(
                    table_of(group, name) for group in power.children if group.name in TABLES)
    for arc in cell.timings + cell.powers:
        if arc.related not in inputs:
            raise Failure(f"{name}: {arc.output} is related to {arc.related}, which is not an input")
        if arc.sense not in ("positive_unate", "negative_unate", "non_unate"):
            raise Failure(f"{name}: timing_sense {arc.sense} of {arc.related} to {arc.output}")
    for group in node.groups("leakage_power"):
        values = group.attributes("value")
        if len(values) != 1:
            raise Failure(f"{name}: a leakage_power group without one value")
        cell.leakage.append((values[0], state_of(group.attribute("when", ""), inputs) if inputs else {}))
    for pin in node.groups("pg_pin"):
        if pin.attribute("voltage_name") not in RAILS:
            raise Failure(f"{name}: pg_pin {pin.title} on {pin.attribute('voltage_name')}")
    for function in cell.functions.values():
        evaluate(function, {pin: 0 for pin in inputs})
    return cell


def grid(cell):
    """Slew and load points of every table of the cell, which must agree within INDEX_TOLERANCE."""
    tables = cell.tables()
    two = [table for table in tables if table.loads]
    if not tables:
        return [], []
    if not two:
        raise Failure(f"{cell.name}: no table with a load index")
    slews, loads = two[0].slews, two[0].loads
    for table in tables:
        for mine, reference in ((table.slews, slews), (table.loads or loads, loads)):
            if len(mine) != len(reference) or not np.allclose(mine, reference, rtol=INDEX_TOLERANCE, atol=0):
                raise Failure(f"{cell.name}: {table.kind} has an index {mine} other than {reference}")
    return [value * 1e-9 for value in slews], [value * 1e-12 for value in loads]


# EVENTS
def sensitised(cell, related, output, sense):
    """Side states (every input but `related`) in which the related pin moves the output with this sense."""
    sides = [pin for pin in cell.inputs if pin != related]
    found = []
    for values in itertools.product((0, 1), repeat=len(sides)):
        side = dict(zip(sides, values))
        low = evaluate(cell.functions[output], {**side, related: 0})
        high = evaluate(cell.functions[output], {**side, related: 1})
        if low == high:
            continue
        if sense == "non_unate" or (sense == "positive_unate") == (high == 1):
            found.append(side)
    return found


def quiet_sides(cell, related):
    sides = [pin for pin in cell.inputs if pin != related]
    found = []
    for values in itertools.product((0, 1), repeat=len(sides)):
        side = dict(zip(sides, values))
        if all(evaluate(function, {**side, related: 0}) == evaluate(function, {**side, related: 1})
               for function in cell.functions.values()):
            found.append(side)
    return found


def walk(cell):
    """Start levels and single-input edges that take every related pin both ways in each side state
    that a table needs: the sensitising ones of every arc, and for an input with its own power the
    ones that move no output."""
    tasks = []
    for arc in cell.timings + cell.powers:
        sides = [side for side in sensitised(cell, arc.related, arc.output, arc.sense)
                 if matches(arc.when, side, arc.related)]
        if not sides:
            raise Failure(f"{cell.name}: no side state moves {arc.output} from {arc.related} "
                          f"as {arc.sense}{' when ' + arc.when if arc.when else ''}")
        tasks += [(arc.related, side) for side in sides]
    for pin in cell.pin_powers:
        sides = quiet_sides(cell, pin)
        if not sides:
            raise Failure(f"{cell.name}: input {pin} has its own power but moves an output in every side state")
        tasks += [(pin, side) for side in sides]
    if not tasks:
        return {}, []
    levels = {**tasks[0][1], tasks[0][0]: 0}
    start, edges, seen = dict(levels), [], set()
    for pin, side in tasks:
        key = (pin, state_key(side))
        if key in seen:
            continue
        for other, level in side.items():
            if levels[other] != level:
                edges.append((other, level))
                levels[other] = level
        for _ in range(2):
            levels[pin] = 1 - levels[pin]
            edges.append((pin, levels[pin]))
        seen.add(key)
    return start, edges


# MEASUREMENT
@dataclass
class Event:
    pin: str
    rising: bool
    side: dict
    moves: dict                 # output -> (rising, delay, transition)
    energy: float
    charge: float


def rail(waves, node, moment):
    value = float(np.interp(moment, waves["time"], waves[node]))
    if value <= SETTLED * VDD:
        return 0
    if value >= (1 - SETTLED) * VDD:
        return 1
    return None


class KitCharacteriser:
    def __init__(self, cell, run):
        self.cell = cell
        self.slews, self.loads = grid(cell)
        ports = re.match(r"\.subckt\s+\S+\s+(.*)", kit_subckt(cell.name)).group(1).split()
        for pin in cell.inputs + cell.outputs:
            if pin not in ports:
                raise Failure(f"{cell.name}: pin {pin} is not a port of the kit netlist")
        run.mkdir(parents=True, exist_ok=True)
        netlist = run / "kit.spice"
        netlist.write_text(kit_subckt(cell.name))
        self.edge = models_edge()
        self.lead, self.trail = -self.edge[0][0], self.edge[-1][0]
        description = Cell(cell.name, "kit", None, list(cell.inputs), list(cell.outputs), None, {}, {}, ports)
        self.bench = Bench(description, CORNER, run, netlist, self.edge)
        self.power = {}             # input state -> leakage power
        self.points = {}

    def drive(self, slew):
        return {pin: (None, {0: slew, 1: slew}) for pin in self.cell.inputs}

    def outputs_at(self, levels):
        return {output: evaluate(function, levels) for output, function in self.cell.functions.items()}

    # LEAKAGE
    def leakage(self):
        """Supply power in every input state, at the least load."""
        self.bench.session.command([f"option gmin={LEAKAGE_GMIN:g}"], "setting gmin")
        states = [dict(zip(self.cell.inputs, values))
                  for values in itertools.product((0, 1), repeat=len(self.cell.inputs))]
        load = self.loads[0] if self.loads else 1e-18
        for levels in states:
            self.bench.levels = dict(levels)
            waves = self.bench.simulate(f"leak_{state_key(levels) or 'rest'}".replace("!", "n").replace("&", "_"),
                                        {}, LEAKAGE_STOP, {}, self.drive(1e-9), load, LEAKAGE_STOP / 10)
            for output, expected in self.outputs_at(levels).items():
                if rail(waves, output.lower(), 0.0) != expected:
                    raise Failure(f"{self.cell.name}: {output} is not at {expected} with {state_key(levels)}")
            self.power[state_key(levels)] = float(-waves["i(vdut)"][0]) * VDD
        self.bench.session.command([f"option gmin={DEFAULT_GMIN:g}"], "setting gmin")

    # TABLE RUNS
    def kit_settling(self, i, j):
        """The kit's slowest output at ss_n40C_1v28 at this point: delay and three transitions."""
        slowest = 0.0
        for arc in self.cell.timings:
            delays = {table.kind: values_of(table.node) for table in arc.tables}
            for direction in ("rise", "fall"):
                delay, transition = delays.get(f"cell_{direction}"), delays.get(f"{direction}_transition")
                if delay and transition:
                    slowest = max(slowest, delay[i][j] + 3 * transition[i][j])
        return slowest * 1e-9

    def point(self, i, j, start, edges):
        slew = self.slews[i]
        slot = self.lead * slew + max(self.trail * slew, self.kit_settling(i, j)) + SLOT_MARGIN
        for attempt in range(RETRIES + 1):
            try:
                return self.run_point(i, j, start, edges, slot)
            except Failure as error:
                if "has not settled" not in str(error) or attempt == RETRIES:
                    raise
                slot *= 2
        raise AssertionError("unreachable")

    def run_point(self, i, j, start, edges, slot):
        slew, load = self.slews[i], self.loads[j]
        first = self.lead * slew + SLOT_MARGIN
        times = [first + index * slot for index in range(len(edges))]
        events = {}
        for moment, (pin, level) in zip(times, edges):
            events.setdefault(pin, []).append((moment, level))
        stop = times[-1] - self.lead * slew + slot
        self.bench.levels = dict(start)
        waves = self.bench.simulate(f"point_{i}_{j}", events, stop, {}, self.drive(slew), load,
                                    max(2e-12, slot / TABLE_DIVISION), reltol=TABLE_RELTOL)
        levels = dict(start)
        found = []
        for moment, (pin, level) in zip(times, edges):
            begin = moment - self.lead * slew
            end = min(begin + slot, float(waves["time"][-1]))
            before = dict(levels)
            levels[pin] = level
            expected = self.outputs_at(levels)
            rising = level == 1
            middle = crossing(waves, pin.lower(), rising, begin, end)
            moves, spent = {}, energy(waves, begin, end)
            spent -= 0.5 * (self.power[state_key(before)] + self.power[state_key(levels)]) * (end - begin)
            for output in self.cell.outputs:
                node = output.lower()
                was, now = rail(waves, node, begin), rail(waves, node, end - 1e-12)
                if now is None or was is None:
                    raise Failure(f"{self.cell.name}: {output} has not settled at slew point {i}, load point {j} "
                                  f"around the {pin} edge at {moment * 1e9:.3f} ns")
                if (was, now) != (self.outputs_at(before)[output], expected[output]):
                    raise Failure(f"{self.cell.name}: {output} goes from {was} to {now} as {pin} goes to {level} "
                                  f"from {state_key(before)}, against its function")
                if was != now:
                    out_rising = now == 1
                    low = crossing(waves, node, out_rising, begin, end, (LOW if out_rising else HIGH) * VDD)
                    half = crossing(waves, node, out_rising, begin, end)
                    high = crossing(waves, node, out_rising, low, end, (HIGH if out_rising else LOW) * VDD)
                    moves[output] = (out_rising, half - middle, high - low)
                    spent -= 0.5 * load * VDD ** 2
            side = {name: value for name, value in before.items() if name != pin}
            found.append(Event(pin, rising, side, moves, spent, charge(waves, pin, begin, moment + self.trail * slew)))
        return found

    def run(self):
        self.leakage()
        start, edges = walk(self.cell)
        for i in range(len(self.slews)):
            for j in range(len(self.loads)):
                self.points[(i, j)] = self.point(i, j, start, edges)
        return self.results()

    # REDUCTION
    def results(self):
        cell = self.cell
        shape = (len(self.slews), len(self.loads))
        own = {}
        for pin in cell.pin_powers:
            for rising in (True, False):
                own[(pin, rising)] = np.full(shape, np.nan)
                for (i, j), events in self.points.items():
                    quiet = [event.energy for event in events if event.pin == pin and event.rising == rising
                             and not event.moves]
                    if not quiet:
                        raise Failure(f"{cell.name}: no run shows {pin} {'rising' if rising else 'falling'} "
                                      "with the outputs standing")
                    own[(pin, rising)][i, j] = np.mean(quiet)
        tables = {}
        for arc in cell.timings:
            for table in arc.tables:
                direction = table.kind.split("_")[-1] if table.kind.startswith("cell") else table.kind.split("_")[0]
                values = np.full(shape, np.nan)
                for (i, j), events in self.points.items():
                    chosen = None
                    for event in self.arc_events(arc, events, direction == "rise"):
                        figure = event.moves[arc.output]
                        if chosen is None or figure[1] > chosen[1]:
                            chosen = figure
                    if chosen is None:
                        raise Failure(f"{cell.name}: no run shows {arc.related} to {arc.output} {direction} "
                                      f"as {arc.sense}")
                    values[i, j] = chosen[1] if table.kind.startswith("cell") else chosen[2]
                tables[table.node.start] = (values * 1e9).tolist()
        for arc in cell.powers:
            for table in arc.tables:
                rising = table.kind == "rise_power"
                values = np.full(shape, np.nan)
                for (i, j), events in self.points.items():
                    spent = [event.energy - (own[(event.pin, event.rising)][i, j] if (event.pin, event.rising) in own
                                             else 0.0) for event in self.arc_events(arc, events, rising)]
                    if not spent:
                        raise Failure(f"{cell.name}: no run shows {arc.related} moving {arc.output} "
                                      f"{'up' if rising else 'down'}")
                    values[i, j] = np.mean(spent)
                tables[table.node.start] = (values * 1e12).tolist()
        for pin, pin_tables in cell.pin_powers.items():
            for table in pin_tables:
                tables[table.node.start] = (np.mean(own[(pin, table.kind == "rise_power")], axis=1) * 1e12).tolist()
        capacitance = {}
        for pin in cell.inputs:
            for rising in (True, False):
                charges = [abs(event.charge) for events in self.points.values() for event in events
                           if event.pin == pin and event.rising == rising]
                capacitance.setdefault(pin, {})["rise" if rising else "fall"] = float(np.mean(charges)) / VDD * 1e12
        leakage = {str(node.start): self.power[state_key(levels)] * 1e9 for node, levels in cell.leakage}
        return {"cell": cell.name, "tables": {str(key): value for key, value in tables.items()},
                "capacitance": capacitance, "leakage": leakage,
                "cell_leakage": float(np.mean(list(self.power.values()))) * 1e9,
                "transients": self.bench.transients, "seconds": self.bench.seconds}

    def arc_events(self, arc, events, output_rising):
        for event in events:
            move = event.moves.get(arc.output)
            if event.pin != arc.related or move is None or move[0] != output_rising:
                continue
            if arc.sense != "non_unate" and (event.rising == move[0]) != (arc.sense == "positive_unate"):
                continue
            if matches(arc.when, event.side, arc.related):
                yield event

    def close(self):
        self.bench.close()


def values_of(node):
    [values] = node.attributes("values")
    rows = re.findall(r'"([^"]*)"', values.args)
    return [[float(value) for value in row.split(",")] for row in rows]


# WRITING
def number(value):
    if not np.isfinite(value):
        raise Failure("a figure that was not measured")
    return f"{value:.10f}" if value == 0 or abs(value) >= 1e-3 else f"{value:.6e}"


def values_text(rows, indent):
    pad = " " * indent
    lines = [f'"{", ".join(number(value) for value in row)}"' for row in rows]
    return "values(" + f", \\\n{pad}    ".join(lines) + ");"


def cell_text(cell, text, result):
    """The kit cell's text with our figures in place of its own."""
    edits = []
    base = line_start(text, cell.node.start)

    def replace(node, new):
        edits.append((node.start, node.end, new))

    for node in [child for child in walk_nodes(cell.node) if child.children is None]:
        if node.name in DROPPED:
            edits.append((line_start(text, node.start), line_end(text, node.end), ""))
        elif node.name == "cell_leakage_power":
            replace(node, f"cell_leakage_power : {number(result['cell_leakage'])};")
    for node, _ in cell.leakage:
        replace(node, f"value : {number(result['leakage'][str(node.start)])};")
    if not cell.leakage and not cell.node.attributes("cell_leakage_power"):
        raise Failure(f"{cell.name}: no leakage to write")
    for table in cell.tables():
        [values] = table.node.attributes("values")
        rows = result["tables"][str(table.node.start)]
        rows = rows if table.loads else [rows]
        replace(values, values_text(rows, values.start - line_start(text, values.start)))
    for pin in cell.node.groups("pin"):
        if pin.title not in cell.inputs:
            continue
        figures = result["capacitance"][pin.title]
        new = {"capacitance": 0.5 * (figures["rise"] + figures["fall"]), "rise_capacitance": figures["rise"],
               "fall_capacitance": figures["fall"]}
        for name, value in new.items():
            nodes = pin.attributes(name)
            if len(nodes) != 1:
                raise Failure(f"{cell.name}: pin {pin.title} has {len(nodes)} {name}")
            replace(nodes[0], f"{name} : {number(value)};")
    edits.sort()
    pieces, position = [], base
    for start, end, new in edits:
        if start < position:
            raise Failure(f"{cell.name}: overlapping edits")
        pieces += [text[position:start], new]
        position = end
    pieces.append(text[position:line_end(text, cell.node.end)])
    return "".join(pieces)


def walk_nodes(node):
    for child in node.children:
        yield child
        if child.children is not None:
            yield from walk_nodes(child)


def header(library, text, cells, cell_list):
    used = {table.node.args.strip().strip('"') for cell in cells for table in cell.tables()}
    templates = [node for node in library.children if node.children is not None
                 and node.name in ("lu_table_template", "power_lut_template") and node.title in used]
    missing = used - {node.title for node in templates}
    if missing:
        raise Failure(f"the kit Liberty has no template {', '.join(sorted(missing))}")
    copied = "".join(text[line_start(text, node.start):line_end(text, node.end)] for node in templates)
    voltage = f"{VDD:.2f}"
    return f"""/* The kit cells of {cell_list} at {CORNER} ({PROCESS}, {voltage} V, {TEMPERATURE:g} C), written by
   {COMMAND}. Cells, pins, functions, areas, limits and every table's indices are those
   of the kit's ss_n40C_1v28 Liberty. Delays and slews 50 % and 20 to 80 % of the supply, with the
   models waveform at the input and a capacitor on the output. Energies are drawn from the supply
   less the leakage and half the CV2 of the load on every output edge, and an output's energy leaves
   out the related input's own energy where that input has one. Pin capacitances are the charge
   an input draws during its own edge over the supply, and leakage is taken with gmin at {LEAKAGE_GMIN:g} S. */
library ("{LIBRARY}") {{
    technology ("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1nW";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit (1.0, "pf");
    nom_process : 1.0;
    nom_temperature : {TEMPERATURE:.1f};
    nom_voltage : {voltage};
    default_operating_conditions : "{CORNER}";
    operating_conditions ("{CORNER}") {{
        voltage : {voltage};
        process : 1.0;
        temperature : {TEMPERATURE:.1f};
        tree_type : "balanced_tree";
    }}
    voltage_map ("VPWR", {voltage});
    voltage_map ("VGND", 0.0);
    voltage_map ("VPB", {voltage});
    voltage_map ("VNB", 0.0);
{liberty.THRESHOLDS}    default_max_transition : {library.attribute("default_max_transition", "5.0")};
    default_input_pin_cap : 0.0;
    default_output_pin_cap : 0.0;
    default_inout_pin_cap : 0.0;
    default_fanout_load : 1.0;
    default_cell_leakage_power : 0.0;
    default_leakage_power_density : 0.0;

{copied}"""


# JOBS
def cell_job(name, text, run):
    """Characterise one kit cell, the group in `text`, in its own ngspice session."""
    cell = read_kit_cell(parse_text(text, name)[0])
    shutil.rmtree(run, ignore_errors=True)
    begin = time.monotonic()
    try:
        characteriser = KitCharacteriser(cell, run)
        try:
            result = characteriser.run()
        finally:
            characteriser.close()
    except Failure as error:
        raise Failure(str(error) if str(error).startswith(name) else f"{name}: {error}") from None
    result["wall"] = time.monotonic() - begin
    (run / "result.json").write_text(json.dumps(result, indent=1))
    return result


def characterise(kit, cell_list, target, run_dir, jobs):
    begin = time.monotonic()
    names = read_cell_list(cell_list)
    library, text = read_library(kit)
    nodes = listed_cells(library, kit, names)
    cells = [read_kit_cell(node) for node in nodes]
    pieces = {node.title: text[line_start(text, node.start):line_end(text, node.end)] for node in nodes}
    # the cells with the most tables go first, so the last jobs are short
    order = [cell.name for cell in sorted(cells, key=lambda cell: -len(cell.tables()))]
    results = {}
    with ProcessPoolExecutor(max_workers=max(1, jobs)) as pool:
        futures = {name: pool.submit(cell_job, name, pieces[name], run_dir / name) for name in order}
        for name in order:
            result = futures[name].result()
            results[name] = result
            print(f"{name}: {result['transients']} transients, {result['seconds']:.1f} s in ngspice, "
                  f"{result['wall']:.1f} s", flush=True)
    body = ""
    for cell in cells:
        piece = pieces[cell.name]
        own = read_kit_cell(parse_text(piece, cell.name)[0])
        body += "\n" + cell_text(own, piece, results[cell.name])
    output = header(library, text, cells, shown(cell_list)) + body + "}\n"
    check_cells(parse_text(output, str(target))[0], names, target)
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(output)
    transients = sum(result["transients"] for result in results.values())
    print(f"wrote {target}: {len(names)} cells, {transients} transients in {time.monotonic() - begin:.0f} s "
          f"on {jobs} jobs")
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(description="the kit cells of the block: a pruned copy of the kit's "
                                                 "ss_n40C_1v28 Liberty, or our own tt_025C_1v28 Liberty of them")
    commands = parser.add_subparsers(dest="command", required=True)
    pruning = commands.add_parser("prune", help="write the kit's ss_n40C_1v28 Liberty with only the listed cells")
    pruning.add_argument("out", type=Path)
    running = commands.add_parser("characterise", help=f"simulate the listed cells at {CORNER}")
    running.add_argument("--out", type=Path, default=TARGET)
    running.add_argument("--jobs", type=int, default=os.cpu_count())
    running.add_argument("--run-dir", type=Path, default=REPO / "build" / "char" / f"kit_{CORNER}")
    for command in (pruning, running):
        command.add_argument("--cells", type=Path, default=CELL_LIST)
        command.add_argument("--kit", type=Path, default=KIT_LIB)
    args = parser.parse_args(argv)
    try:
        if args.command == "prune":
            names = prune(args.kit, args.cells, args.out)
            print(f"wrote {args.out}: {len(names)} cells of {args.kit.name}")
        else:
            characterise(args.kit, args.cells, args.out, args.run_dir, args.jobs)
    except Failure as error:
        print(f"kit cells failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
