import argparse
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from liberty.parser import LibertyParserError, parse_liberty
from liberty.tokenized import UnexpectedEndOfFile, UnexpectedToken

POWER_PORTS = ("VPWR", "VGND", "VPB", "VNB")
DELAY_ARCS = ("rising_edge", "falling_edge", "combinational", "clear", "preset")
CHECKS = ("setup_rising", "hold_rising", "setup_falling", "hold_falling", "recovery_rising", "removal_rising",
          "recovery_falling", "removal_falling", "min_pulse_width")
PAIRS = {"setup": "hold", "recovery": "removal"}
PAIRED = {"setup": "setuphold", "recovery": "recrem"}
TIME_UNITS = {"ps": 1e-3, "ns": 1.0, "us": 1e3}
CAPACITANCE_UNITS = {"ff": 1e-3, "pf": 1.0, "nf": 1e3}

# KNOWN CELL FAMILIES
# description, then the reg name and comment lines of each Liberty state variable
FAMILIES = {
    "edff": ("Error-detecting flip-flop: Q is D at the rising CLK edge, ERR flags a D change while CLK is high.",
             {"IQ": ("main_state", ["main flop"]),
              "IS": ("shadow_state", ["shadow latch, open while CLK is high"])}),
    "tdff": ("Transition-detector flip-flop: Q is D at the rising CLK edge, ERR is Q xor a pulsed latch.",
             {"IQ": ("main_state", ["main flop"]),
              "ITN": ("pulse_state_n", ["The pulsed latch, held inverted, closes a fixed time after the edge (the",
                                        "window), so without timing it holds what the main flop took and ERR stays low."])}),
    "cnff": ("Canary flip-flop: Q is D at the rising CLK edge, ERR is Q xor a canary flop that takes D through "
             "a delay line.",
             {"IQ": ("main_state", ["main flop"]),
              "ICN": ("canary_state_n", ["The canary, held inverted, samples D one delay-line length earlier, so",
                                         "without timing it holds what the main flop took and ERR stays low."])}),
    "errsticky4": ("Sticky error collector: ERR gathers E0 to E3 at each rising CLK edge until RESET_B clears it.",
                   {"IQ": ("sticky_state", [])}),
}


class VerilogError(Exception):
    pass


def text(value):
    return str(getattr(value, "value", value))


def family(cell):
    return re.sub(r"_\d+[a-z]*$", "", cell)


def power_up(cell):
    """The state that a cell's description gives its state variables at power-up, or None."""
    description = Path(__file__).resolve().parents[1] / "cells" / f"{cell}.pins.toml"
    if not description.is_file():
        return None
    try:
        value = tomllib.loads(description.read_text()).get("liberty", {}).get("power_up")
    except tomllib.TOMLDecodeError as error:
        raise VerilogError(f"{description}: {error}") from None
    if value not in (None, 0, 1):
        raise VerilogError(f"{description}: power_up must be 0 or 1")
    return value


# LIBERTY FUNCTIONS
def parse_function(source):
    """Tree of a Liberty boolean function: ("name", pin), ("const", 0 or 1), ("not", node) or
    (operator, [nodes]) with operator one of | & ^. Inversion binds first, then ^, then & and *
    (or a space), then | and +."""
    tokens = re.findall(r"[A-Za-z_][\w\[\]]*|[01]|\S", source)
    position = 0

    def peek():
        return tokens[position] if position < len(tokens) else None

    def take():
        nonlocal position
        if position == len(tokens):
            raise ValueError(f"'{source}' ends early")
        position += 1
        return tokens[position - 1]

    def starts_operand(token):
        return token is not None and (token in ("(", "!") or token[0].isalnum() or token[0] == "_")

    def chain(operators, operand, operator, implicit=False):
        items = [operand()]
        while peek() in operators or (implicit and starts_operand(peek())):
            if peek() in operators:
                take()
            items.append(operand())
        return items[0] if len(items) == 1 else (operator, items)

    def unary():
        token = take()
        if token == "!":
            return ("not", unary())
        if token == "(":
            node = any_or()
            if take() != ")":
                raise ValueError(f"'{source}' misses a closing parenthesis")
        elif token in ("0", "1"):
            node = ("const", int(token))
        elif token[0].isalpha() or token[0] == "_":
            node = ("name", token)
        else:
            raise ValueError(f"'{source}' has '{token}' where an operand should be")
        while peek() == "'":
            take()
            node = ("not", node)
        return node

    def any_xor():
        return chain(("^",), unary, "^")

    def any_and():
        return chain(("&", "*"), any_xor, "&", implicit=True)

    def any_or():
        return chain(("|", "+"), any_and, "|")

    tree = any_or()
    if peek() is not None:
        raise ValueError(f"'{source}' has '{peek()}' after the end of the expression")
    return tree


def variables(node):
    if node[0] == "name":
        return [node[1]]
    if node[0] == "const":
        return []
    children = [node[1]] if node[0] == "not" else node[1]
    return [name for child in children for name in variables(child)]


def render(node, names, invert="~"):
    kind = node[0]
    if kind == "name":
        return names[node[1]]
    if kind == "const":
        return f"1'b{node[1]}"
    if kind == "not":
        inner = render(node[1], names, invert)
        return invert + (inner if node[1][0] in ("name", "const", "not") else f"({inner})")

    # Verilog ranks & above ^, Liberty the other way round, so every mixed operand is bracketed.
    parts = []
    for child in node[1]:
        part = render(child, names, invert)
        parts.append(part if child[0] in ("name", "const", "not", kind) else f"({part})")
    return f" {kind} ".join(parts)


def single_pin(node):
    """Pin and active level of an expression that is one pin, maybe inverted, or None."""
    if node[0] == "name":
        return node[1], 1
    if node[0] == "not" and node[1][0] == "name":
        return node[1][1], 0
    return None


# LOOK-UP TABLES
def middle(count):
    """Position of the middle point of an index of `count` points, 0-based. An even count has no
    middle point, so the lower of the two central points is taken (point 0 of 2, 3 of 8)."""
    return (count - 1) // 2


@dataclass
class Point:
    value: float
    axes: dict            # variable name, index value in library units


class Library:
    def __init__(self, path, group):
        self.path = Path(path)
        self.group = group
        self.templates = {text(template.args[0]): template
                          for template in group.get_groups("lu_table_template") if template.args}
        self.time_scale = self.unit(group.get("time_unit"), TIME_UNITS, "1ns", "time_unit")
        load_unit = group.get("capacitive_load_unit")
        self.load_scale = 1.0
        if load_unit is not None:
            try:
                factor, unit = load_unit
                factor = float(factor)
            except (TypeError, ValueError):
                raise VerilogError(f"{self.path}: capacitive_load_unit {load_unit} is not understood") from None
            self.load_scale = factor * self.unit(f"1{text(unit)}", CAPACITANCE_UNITS, "", "capacitive_load_unit")

    def unit(self, value, units, default, attribute):
        match = re.fullmatch(r"\s*([\d.]+)\s*([a-zA-Z]+)\s*", text(value) if value is not None else default)
        if not match or match[2].lower() not in units:
            raise VerilogError(f"{self.path}: {attribute} '{text(value)}' is not understood")
        return float(match[1]) * units[match[2].lower()]

    def table(self, timing, kind, where):
        """Value of table `kind` of a timing group at its middle point, or None without one."""
        groups = timing.get_groups(kind)
        if not groups:
            return None
        if len(groups) > 1:
            raise VerilogError(f"{where}: {len(groups)} {kind} tables")
        table = groups[0]
        name = text(table.args[0]) if table.args else "scalar"
        template = self.templates.get(name)
        if template is None and name != "scalar" and table.get("index_1") is None:
            raise VerilogError(f"{where}: {kind} uses template {name}, which the library does not define")

        try:
            values = table.get_array("values")
            axes = []
            for number in (1, 2, 3):
                key = f"index_{number}"
                source = table if table.get(key) is not None else template
                if source is None or source.get(key) is None:
                    continue
                index = source.get_array(key).ravel()
                variable = text(template.get(f"variable_{number}", key)) if template is not None else key
                axes.append((variable, index))
        except (AttributeError, TypeError, ValueError) as error:
            raise VerilogError(f"{where}: {kind} is not readable ({error})") from None
        if len(axes) > 2:
            raise VerilogError(f"{where}: {kind} has three indices, only two are supported")

        shape = tuple(len(index) for _, index in axes)
        if len(axes) == 2 and values.shape != shape or len(axes) < 2 and values.size != max(1, *shape, 1):
            raise VerilogError(f"{where}: {kind} holds {values.size} values for an index of {shape}")
        positions = [middle(len(index)) for _, index in axes]
        value = values[tuple(positions)] if len(axes) == 2 else values.ravel()[positions[0] if axes else 0]
        return Point(float(value), {variable: float(index[position])
                                    for (variable, index), position in zip(axes, positions)})


# CELL MODEL
@dataclass
class State:
    name: str
    inverted: str
    kind: str             # ff or latch
    trigger: tuple        # clocked_on or enable
    data: tuple           # next_state or data_in
    clear: tuple = None
    preset: tuple = None


class Cell:
    def __init__(self, library, group):
        self.library = library
        self.name = text(group.args[0])
        self.where = f"{library.path}: cell {self.name}"
        description, known = FAMILIES.get(family(self.name), (None, {}))
        self.description = description or f"Logic model of {self.name} from its Liberty cell."

        self.pins = []
        for pin in group.get_groups("pin"):
            for argument in pin.args:
                direction = text(pin.get("direction", ""))
                if direction not in ("input", "output", "inout"):
                    raise VerilogError(f"{self.where}: pin {text(argument)} has direction '{direction}'")
                self.pins.append((text(argument), direction, pin))
        if group.get_groups("bus") or group.get_groups("bundle"):
            raise VerilogError(f"{self.where}: bus and bundle pins are not supported")
        self.inputs = [name for name, direction, _ in self.pins if direction != "output"]

        self.states = []
        for kind, trigger, data in (("ff", "clocked_on", "next_state"), ("latch", "enable", "data_in")):
            for state in group.get_groups(kind):
                names = [text(argument) for argument in state.args]
                if len(names) != 2:
                    raise VerilogError(f"{self.where}: {kind} group with {len(names)} variables, not two")
                where = f"{self.where}: {kind} {names[0]}"
                self.states.append(State(names[0], names[1], kind, self.function(state, trigger, where, True),
                                         self.function(state, data, where, True),
                                         self.function(state, "clear", where), self.function(state, "preset", where)))
        self.names = {name: name for name in self.inputs}
        for state in self.states:
            register = known.get(state.name, (state.name, []))[0]
            self.names[state.name] = register
            self.names[state.inverted] = f"~{register}"
        self.comments = {state.name: known.get(state.name, (None, []))[1] for state in self.states}
        self.power_up = power_up(self.name)

        self.functions = {}
        for name, direction, pin in self.pins:
            if direction != "input":
                function = self.function(pin, "function", f"{self.where}: pin {name}", direction == "output")
                if function is not None:
                    self.functions[name] = function
        for state in self.states:
            for node in (state.trigger, state.data, state.clear, state.preset):
                self.check_names(node, f"{state.kind} {state.name}")
        for name, node in self.functions.items():
            self.check_names(node, f"function of {name}")

    def function(self, group, attribute, where, required=False):
        value = group.get(attribute)
        if value is None:
            if required:
                raise VerilogError(f"{where}: no {attribute}")
            return None
        try:
            return parse_function(text(value))
        except ValueError as error:
            raise VerilogError(f"{where}: {attribute} {error}") from None

    def check_names(self, node, what):
        for name in variables(node) if node else []:
            if name in self.names:
                continue
            if any(pin == name for pin, _, _ in self.pins):
                raise VerilogError(f"{self.where}: {what} reads output {name}")
            raise VerilogError(f"{self.where}: {what} reads {name}, but no pin, ff or latch group of the cell "
                               "declares it")

    # MODULE TEXT
    def module(self):
        ports = [f"    {direction:<6} wire {name}" for name, direction, _ in self.pins]
        lines = [f"// {self.description}",
                 f"// Generated by python -m ivmon.verilog from {self.library.path.name}; do not edit.",
                 "`timescale 1ns / 1ps", "`default_nettype none", "",
                 f"module {self.name} (", "`ifdef USE_POWER_PINS",
                 *[f"    input  wire {name}," for name in POWER_PORTS], "`endif",
                 *[port + ("," if number < len(ports) - 1 else "") for number, port in enumerate(ports)], ");", ""]

        values = {name: f"{name.lower()}_value" for name in self.functions}
        lines += [f"    reg {self.names[state.name]};" for state in self.states]
        if self.power_up is not None:
            lines += ["", "    // power-up state, the one that signoff's start nets give the transistors", "    initial begin"]
            lines += [f"        {self.names[state.name]} = 1'b{self.power_up};" for state in self.states]
            lines += ["    end"]
        lines += [f"    wire {wire};" for wire in values.values()]
        for state in self.states:
            lines += [""] + [f"    // {comment}" for comment in self.comments[state.name]] + self.process(state)
        lines.append("")
        lines += [f"    assign {values[name]} = {render(node, self.names)};" for name, node in self.functions.items()]
        lines += [f"    assign {name} = {wire};" for name, wire in values.items()]

        lines += self.specify()
        lines += ["", "endmodule", "", "`default_nettype wire", ""]
        return "\n".join(lines)

    def process(self, state):
        register = self.names[state.name]
        overrides = [(node, value) for node, value in ((state.clear, 0), (state.preset, 1)) if node is not None]
        conditions = [render(node, self.names, "!") for node, _ in overrides]
        updates = [f"1'b{value}" for _, value in overrides] + [render(state.data, self.names)]
        if state.kind == "latch":
            header, assign = "    always @(*)", "="
            conditions.append(render(state.trigger, self.names, "!"))
        else:
            events = [self.event(state.trigger, state, "clocked_on")]
            events += [self.event(node, state, "clear or preset") for node, _ in overrides]
            header, assign = f"    always @({' or '.join(events)})", "<="
            if not overrides:
                return [header, f"        {register} <= {updates[0]};"]
            conditions.append(None)

        body = [header]
        for number, (condition, update) in enumerate(zip(conditions, updates)):
            keyword = "if" if number == 0 else "else if"
            body.append("        else" if condition is None else f"        {keyword} ({condition})")
            body.append(f"            {register} {assign} {update};")
        return body

    def event(self, node, state, attribute):
        pin = single_pin(node)
        if pin is None or pin[0] not in self.inputs:
            raise VerilogError(f"{self.where}: ff {state.name}: {attribute} is not a single input pin")
        return f"{'posedge' if pin[1] else 'negedge'} {pin[0]}"

    # SPECIFY BLOCK
    def specify(self):
        self.delay_axes = {}
        self.check_axes = ({}, {})
        paths = []
        checks = []
        for name, direction, pin in self.pins:
            for timing in pin.get_groups("timing"):
                kind = text(timing.get("timing_type", "combinational"))
                related = text(timing.get("related_pin", "")).split()
                where = f"{self.where}: pin {name}: {kind} arc from {' '.join(related) or '(no related_pin)'}"
                if not related:
                    raise VerilogError(f"{where}: no related_pin")
                for source in related:
                    if source not in self.inputs:
                        raise VerilogError(f"{where}: {source} is no input pin of the cell")
                if kind in DELAY_ARCS and direction == "input" or kind in CHECKS and direction == "output":
                    raise VerilogError(f"{where}: a {kind} arc cannot end on an {direction} pin")
                if kind in DELAY_ARCS:
                    paths += [self.path(name, source, kind, timing, where) for source in related]
                elif kind in CHECKS:
                    checks += [(name, source, kind, timing, where) for source in related]
                else:
                    raise VerilogError(f"{where}: timing_type {kind} is not supported")
        checks = self.pair(checks)
        if not paths and not checks:
            return []
        lines = ["", f"    // {self.point_comment()}", "    specify"]
        lines += [f"        {line}" for line in paths]
        if paths and checks:
            lines.append("")
        lines += [f"        {line}" for line in checks]
        return lines + ["    endspecify"]

    def delay(self, timing, kind, where):
        point = self.library.table(timing, kind, where)
        if point is None:
            return None
        for variable, index in point.axes.items():
            self.delay_axes.setdefault(variable, set()).add(index)
        return point.value * self.library.time_scale

    def path(self, output, source, kind, timing, where):
        rise, fall = self.delay(timing, "cell_rise", where), self.delay(timing, "cell_fall", where)
        if kind == "clear" and rise is None:
            rise = fall
        if kind == "preset" and fall is None:
            fall = rise
        # an output that a clock edge only sets (the collector's sticky ERR) has one table
        if kind in ("rising_edge", "falling_edge") and (rise is None) != (fall is None):
            rise = fall = rise if fall is None else fall
        for value, table in ((rise, "cell_rise"), (fall, "cell_fall")):
            if value is None:
                raise VerilogError(f"{where}: no {table} table")

        arrow = f"({source} => {output})"
        if kind in ("rising_edge", "falling_edge"):
            data = self.data_inputs(output, source)
            edge = "posedge" if kind == "rising_edge" else "negedge"
            if data:
                sources = data[0] if len(data) == 1 else "{" + ", ".join(data) + "}"
                arrow = f"({edge} {source} => ({output} : {sources}))"
        return f"{arrow} = ({number(rise)}, {number(fall)});"

    def data_inputs(self, output, clock):
        """Inputs that reach `output` through the states that `clock` loads."""
        read = set(variables(self.functions[output])) if output in self.functions else set()
        found = set()
        for state in self.states:
            if {state.name, state.inverted} & read and clock in variables(state.trigger):
                found.update(variables(state.data))
        return [name for name in self.inputs if name in found and name != clock]

    def constraint(self, pin, related, timing, where, directions=("rise", "fall")):
        values = []
        for direction in directions:
            point = self.library.table(timing, f"{direction}_constraint", where)
            if point is None:
                continue
            for variable, index in point.axes.items():
                if variable == "related_pin_transition":
                    self.check_axes[0].setdefault(related, set()).add(index)
                elif variable == "constrained_pin_transition":
                    self.check_axes[1].setdefault(pin, set()).add(index)
            values.append(point.value * self.library.time_scale)
        if not values:
            tables = " or ".join(f"{direction}_constraint" for direction in directions)
            raise VerilogError(f"{where}: no {tables} table")
        return max(values)

    def pair(self, checks):
        found = {(pin, related, kind): (timing, where) for pin, related, kind, timing, where in checks}
        lines = []
        done = set()
        for pin, related, kind, timing, where in checks:
            if (pin, related, kind) in done:
                continue
            done.add((pin, related, kind))
            if kind == "min_pulse_width":
                for direction, edge in (("rise", "posedge"), ("fall", "negedge")):
                    if timing.get_groups(f"{direction}_constraint"):
                        width = self.constraint(pin, related, timing, where, (direction,))
                        lines.append(f"$width({edge} {related}, {number(width)});")
                continue

            check, edge = kind.split("_")
            clock = f"{'posedge' if edge == 'rising' else 'negedge'} {related}"
            first = check if check in PAIRS else next(key for key, value in PAIRS.items() if value == check)
            second = PAIRS[first]
            limits = {}
            for name in (first, second):
                key = (pin, related, f"{name}_{edge}")
                if key in found:
                    done.add(key)
                    limits[name] = self.constraint(pin, related, *found[key])
            if first == "setup":
                reference, data = clock, pin
            else:
                reference, data = f"{self.release(pin, where)} {pin}", clock
            if len(limits) == 2:
                lines.append(f"${PAIRED[first]}({reference}, {data}, {number(limits[first])}, "
                             f"{number(limits[second])});")
            elif "setup" in limits:
                lines.append(f"$setup({pin}, {clock}, {number(limits['setup'])});")
            else:
                name, limit = next(iter(limits.items()))
                lines.append(f"${name}({reference}, {data}, {number(limit)});")
        return lines

    def release(self, pin, where):
        """Edge of `pin` that ends its clear or preset."""
        for state in self.states:
            for node in (state.clear, state.preset):
                found = single_pin(node) if node is not None else None
                if found and found[0] == pin:
                    return "negedge" if found[1] else "posedge"
        raise VerilogError(f"{where}: {pin} is no clear or preset of any ff or latch")

    def point_comment(self):
        def values(indices, scale):
            return " or ".join(f"{index * scale:g}" for index in sorted(indices))

        parts = []
        slews = self.delay_axes.get("input_net_transition")
        loads = self.delay_axes.get("total_output_net_capacitance")
        time, load = self.library.time_scale, self.library.load_scale
        if slews and loads:
            parts.append(f"delays at input slew {values(slews, time)} ns and load {values(loads, load)} pF")
        elif slews or loads:
            parts.append(f"delays at input slew {values(slews, time)} ns" if slews
                         else f"delays at load {values(loads, load)} pF")
        groups = []
        for pins in self.check_axes:
            if pins:
                indices = set().union(*pins.values())
                groups.append(f"{values(indices, time)} ns ({', '.join(pins)})")
        if groups:
            parts.append(f"checks at slew{'s' if len(groups) > 1 else ''} {' and '.join(groups)}")
        return ", ".join(parts + [f"from {self.library.path.name}"])


def number(value):
    formatted = f"{value:.4f}"
    return "0.0000" if formatted == "-0.0000" else formatted


# LIBERTY FILE
def read_library(path, wanted=()):
    path = Path(path)
    named = f" for cell{'s' if len(wanted) > 1 else ''} {', '.join(wanted)}" if wanted else ""
    try:
        source = path.read_text()
    except OSError as error:
        raise VerilogError(f"{path}: cannot read the Liberty file{named}: {error.strerror}") from None

    # The parser counts lines from 0.
    try:
        group = parse_liberty(source)
    except LibertyParserError as error:
        cells = list(wanted) or re.findall(r'\bcell\s*\(\s*"?(\w+)', source)
        line = getattr(error, "line_num", None)
        place = f":{line + 1}" if line is not None else ""
        listed = f"cell {', '.join(cells)}" if cells else "no cell"
        raise VerilogError(f"{path}{place}: garbled Liberty file ({listed}), {parse_problem(error)}") from None
    if group.group_name != "library":
        raise VerilogError(f"{path}: top group is {group.group_name}, not library")
    return Library(path, group)


def parse_problem(error):
    cause = getattr(error, "e", error)
    if isinstance(cause, UnexpectedEndOfFile):
        return "the file ends inside a group"
    if isinstance(cause, UnexpectedToken):
        def tokens(value):
            if value is None:
                return "the end"
            return " or ".join(f"'{token}'" for token in value) if isinstance(value, list) else str(value)
        return f"expected {tokens(cause.expected)}, found {tokens(cause.actual)}"
    return f"{type(cause).__name__} {cause}".strip()


def generate(path, wanted=()):
    """Verilog text of every cell of the Liberty file, or of the `wanted` ones, by cell name."""
    library = read_library(path, wanted)
    groups = {text(cell.args[0]): cell for cell in library.group.get_groups("cell") if cell.args}
    if not groups:
        raise VerilogError(f"{path}: no cell in the Liberty file")
    for name in wanted:
        if name not in groups:
            raise VerilogError(f"{path}: cell {name} is not in the Liberty file")
    names = list(dict.fromkeys(wanted)) or list(groups)

    # The parser asserts that an attribute it is asked for is not given twice.
    modules = {}
    for name in names:
        try:
            modules[name] = Cell(library, groups[name]).module()
        except AssertionError as error:
            raise VerilogError(f"{path}: cell {name}: {error}") from None
    return modules


# COMMAND LINE
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ivmon.verilog",
                                     description="Write the Verilog model of each cell of a Liberty file.")
    parser.add_argument("liberty")
    parser.add_argument("--out", required=True, help="folder for the CELL.v files")
    parser.add_argument("--cell", nargs="+", action="extend", default=[], help="only these cells")
    arguments = parser.parse_args(argv)

    # Every cell is generated before the first file is written, so that a failing run leaves nothing behind.
    try:
        modules = generate(arguments.liberty, arguments.cell)
    except VerilogError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    for name, module in modules.items():
        target = out / f"{name}.v"
        target.write_text(module)
        print(f"wrote {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
