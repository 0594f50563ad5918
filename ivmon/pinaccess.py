import argparse
import sys
from dataclasses import dataclass, field
from pathlib import Path
from typing import NamedTuple

from ivmon.tech import RULES
from ivmon.template import HEIGHT, MAX_SITES, MET1_OFFSET, MET1_PITCH, SITE, SITE_WIDTH, X_PHASES

# L1M1_PR VIA OF THE PLATFORM
MCON_HALF = 85
PAD_HALVES = ((145, 115), (115, 145))   # met1 pad, as drawn and turned

LI1_SPACE = RULES["li.space"]
MET1_SPACE = RULES["m1.space"]
MIN_CROSSINGS = 2
ORIENTATIONS = ("N", "FS")


class LefError(Exception):
    pass


class CellError(ValueError):
    pass


@dataclass
class Pin:
    name: str
    direction: str = ""
    use: str = "SIGNAL"
    shape: str = ""
    ports: list = field(default_factory=list)      # (layer, rect)

    def rects(self, layer):
        return [rect for port_layer, rect in self.ports if port_layer == layer]

    @property
    def checked(self):
        return self.use not in ("POWER", "GROUND") and bool(self.rects("li1"))


@dataclass
class Macro:
    name: str
    cls: str = ""
    foreign: str = ""
    origin: tuple = (0, 0)
    size: tuple = None
    symmetry: tuple = ()
    site: str = ""
    pins: dict = field(default_factory=dict)
    obs: list = field(default_factory=list)        # (layer, rect)


@dataclass
class Library:
    path: str
    version: str = ""
    database: int = None
    sites: dict = field(default_factory=dict)      # name -> size
    macros: dict = field(default_factory=dict)


class Access(NamedTuple):
    counts: dict                                   # (phase, orientation) -> crossings
    phase: tuple
    count: int

    @property
    def passed(self):
        return self.count >= MIN_CROSSINGS


# LEF READER
def _statements(lines):
    """Split lines into (line, words, terminated); a line may hold several ';' statements."""
    for number, line in enumerate(lines, 1):
        words = []
        for word in line.split("#", 1)[0].split():
            if word == ";":
                yield number, words, True
                words = []
            elif word.endswith(";"):
                yield number, words + [word[:-1]], True
                words = []
            else:
                words.append(word)
        if words:
            yield number, words, False


class _Parser:
    def __init__(self, path, lines):
        self.path = path
        self.statements = list(_statements(lines))
        self.end_line = max(len(lines), 1)
        self.index = 0

    def fail(self, line, message):
        raise LefError(f"{self.path}:{line}: {message}")

    def next(self, context):
        if self.index == len(self.statements):
            self.fail(self.end_line, f"end of file, missing END {context}")
        statement = self.statements[self.index]
        self.index += 1
        if not statement[1]:
            self.fail(statement[0], "empty statement")
        return statement

    def expect(self, statement, count, terminated=True):
        line, words, ended = statement
        if len(words) != count or ended != terminated:
            form = " ".join(words) + (" ;" if ended else "")
            self.fail(line, f"malformed {words[0]} statement: {form}")
        return words[1:]

    def nm(self, line, word):
        try:
            value = float(word) * 1000
        except ValueError:
            self.fail(line, f"not a number: {word}")
        if abs(value - round(value)) > 1e-6:
            self.fail(line, f"{word} is off the 1 nm grid")
        return round(value)

    def end(self, statement, name):
        line, words, ended = statement
        if words != ["END", name] or ended:
            self.fail(line, f"expected END {name}, found {' '.join(words)}")

    def library(self):
        library = Library(self.path)
        while True:
            line, words, ended = statement = self.next("LIBRARY")
            keyword = words[0]
            if keyword == "VERSION":
                library.version = self.expect(statement, 2)[0]
            elif keyword in ("BUSBITCHARS", "DIVIDERCHAR"):
                self.expect(statement, 2)
            elif keyword == "UNITS":
                self.expect(statement, 1, False)
                library.database = self.units()
            elif keyword == "SITE":
                name = self.expect(statement, 2, False)[0]
                library.sites[name] = self.site(name)
            elif keyword == "MACRO":
                name = self.expect(statement, 2, False)[0]
                if name in library.macros:
                    self.fail(line, f"MACRO {name} defined twice")
                library.macros[name] = self.macro(name, line)
            elif words == ["END", "LIBRARY"] and not ended:
                break
            else:
                self.fail(line, f"unexpected statement: {' '.join(words)}")

        if self.index < len(self.statements):
            self.fail(self.statements[self.index][0], "text after END LIBRARY")
        return library

    def units(self):
        database = None
        while True:
            line, words, ended = statement = self.next("UNITS")
            if words[:2] == ["DATABASE", "MICRONS"]:
                value = self.expect(statement, 3)[1]
                if not value.isdigit():
                    self.fail(line, f"DATABASE MICRONS needs an integer, found {value}")
                database = int(value)
            else:
                self.end(statement, "UNITS")
                return database

    def site(self, name):
        size = None
        while True:
            line, words, ended = statement = self.next(name)
            if words[0] == "CLASS":
                self.expect(statement, 2)
            elif words[0] == "SYMMETRY":
                self.symmetry(statement)
            elif words[0] == "SIZE":
                size = self.size(statement)
            else:
                self.end(statement, name)
                return size

    def size(self, statement):
        line = statement[0]
        width, by, height = self.expect(statement, 4)
        if by != "BY":
            self.fail(line, "SIZE must read SIZE w BY h ;")
        return self.nm(line, width), self.nm(line, height)

    def symmetry(self, statement):
        line, words, ended = statement
        if not ended or len(words) < 2 or not set(words[1:]) <= {"X", "Y", "R90"}:
            self.fail(line, f"malformed SYMMETRY statement: {' '.join(words)}")
        return tuple(words[1:])

    def macro(self, name, first_line):
        macro = Macro(name)
        while True:
            line, words, ended = statement = self.next(name)
            keyword = words[0]
            if keyword == "CLASS" and ended and len(words) in (2, 3):
                macro.cls = " ".join(words[1:])
            elif keyword == "FOREIGN" and ended and len(words) in (2, 4):
                macro.foreign = words[1]
            elif keyword == "ORIGIN":
                macro.origin = tuple(self.nm(line, word) for word in self.expect(statement, 3))
            elif keyword == "SIZE":
                macro.size = self.size(statement)
            elif keyword == "SYMMETRY":
                macro.symmetry = self.symmetry(statement)
            elif keyword == "SITE":
                macro.site = self.expect(statement, 2)[0]
            elif keyword == "PIN":
                pin = self.pin(self.expect(statement, 2, False)[0])
                if pin.name in macro.pins:
                    self.fail(line, f"PIN {pin.name} defined twice in {name}")
                macro.pins[pin.name] = pin
            elif keyword == "OBS":
                self.expect(statement, 1, False)
                macro.obs += self.geometry("OBS")
            elif keyword == "END":
                self.end(statement, name)
                break
            else:
                self.fail(line, f"unexpected statement in MACRO {name}: {' '.join(words)}")

        if macro.size is None:
            self.fail(first_line, f"MACRO {name} has no SIZE")

        # Geometry is kept relative to the placement corner, which is the LEF origin moved by ORIGIN.
        macro.obs = _shift(macro.obs, macro.origin)
        for pin in macro.pins.values():
            pin.ports = _shift(pin.ports, macro.origin)
        return macro

    def pin(self, name):
        pin = Pin(name)
        while True:
            line, words, ended = statement = self.next(name)
            keyword = words[0]
            if keyword == "DIRECTION":
                pin.direction = self.expect(statement, 2)[0]
            elif keyword == "USE":
                pin.use = self.expect(statement, 2)[0]
            elif keyword == "SHAPE":
                pin.shape = self.expect(statement, 2)[0]
            elif keyword == "PORT":
                self.expect(statement, 1, False)
                pin.ports += self.geometry("PORT")
            elif keyword == "END":
                self.end(statement, name)
                return pin
            else:
                self.fail(line, f"unexpected statement in PIN {name}: {' '.join(words)}")

    def geometry(self, block):
        shapes = []
        layer = None
        while True:
            line, words, ended = statement = self.next(block)
            keyword = words[0]
            if keyword == "LAYER":
                layer = self.expect(statement, 2)[0]
            elif keyword == "RECT":
                x1, y1, x2, y2 = (self.nm(line, word) for word in self.expect(statement, 5))
                if layer is None:
                    self.fail(line, f"RECT before any LAYER in {block}")
                if x1 == x2 or y1 == y2:
                    self.fail(line, "RECT has no area")
                shapes.append((layer, (min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))))
            elif words == ["END"] and not ended:
                return shapes
            else:
                self.fail(line, f"unexpected statement in {block}: {' '.join(words)}")


def _shift(shapes, offset):
    dx, dy = offset
    return [(layer, (x1 + dx, y1 + dy, x2 + dx, y2 + dy)) for layer, (x1, y1, x2, y2) in shapes]


def read_lef(path):
    path = Path(path)
    try:
        data = path.read_bytes()
    except OSError as error:
        raise LefError(f"{path}: cannot read LEF: {error.strerror}") from None
    try:
        text = data.decode("utf-8")
    except UnicodeDecodeError as error:
        line = data[:error.start].count(b"\n") + 1
        raise LefError(f"{path}:{line}: not a text file") from None
    return parse_lef(text, path)


def parse_lef(text, path="<string>"):
    return _Parser(str(path), text.splitlines()).library()


# GEOMETRY
def _mirror(rect, height):
    x1, y1, x2, y2 = rect
    return x1, height - y2, x2, height - y1


def _spaced(a, b, space):
    gap_x = max(a[0] - b[2], b[0] - a[2])
    gap_y = max(a[1] - b[3], b[1] - a[3])
    return gap_x >= space or gap_y >= space


def _inside(inner, outer):
    return outer[0] <= inner[0] and outer[1] <= inner[1] and inner[2] <= outer[2] and inner[3] <= outer[3]


def _covered(target, rects):
    """True if the union of rects contains target."""
    parts = [r for r in rects if r[0] < target[2] and target[0] < r[2] and r[1] < target[3] and target[1] < r[3]]
    xs = sorted({target[0], target[2]} | {min(max(v, target[0]), target[2]) for r in parts for v in (r[0], r[2])})
    ys = sorted({target[1], target[3]} | {min(max(v, target[1]), target[3]) for r in parts for v in (r[1], r[3])})
    for left, right in zip(xs, xs[1:]):
        for bottom, top in zip(ys, ys[1:]):
            if not any(_inside((left, bottom, right, top), r) for r in parts):
                return False
    return True


# PIN ACCESS
def crossings(macro, pin_name, phase, orientation="N"):
    """Track crossings where the router can drop an L1M1_PR onto the pin."""
    if orientation not in ORIENTATIONS:
        raise ValueError(f"orientation {orientation} is not one of {ORIENTATIONS}")
    width, height = macro.size

    def place(rect):
        return _mirror(rect, height) if orientation == "FS" else rect

    own = [place(rect) for rect in macro.pins[pin_name].rects("li1")]
    li1_blocks = [place(rect) for layer, rect in macro.obs if layer == "li1"]
    met1_blocks = [place(rect) for layer, rect in macro.obs if layer == "met1"]
    for other in macro.pins.values():
        if other.name != pin_name:
            li1_blocks += [place(rect) for rect in other.rects("li1")]
            met1_blocks += [place(rect) for rect in other.rects("met1")]
    outline = (0, 0, width, height)

    found = []
    first_x = (MET1_OFFSET - phase * SITE_WIDTH) % MET1_PITCH
    for x in range(first_x, width, MET1_PITCH):
        for y in range(MET1_OFFSET, height, MET1_PITCH):
            cut = (x - MCON_HALF, y - MCON_HALF, x + MCON_HALF, y + MCON_HALF)
            if not (_inside(cut, outline) and _covered(cut, own)):
                continue
            if not all(_spaced(cut, block, LI1_SPACE) for block in li1_blocks):
                continue
            for half_x, half_y in PAD_HALVES:
                pad = (x - half_x, y - half_y, x + half_x, y + half_y)
                if _inside(pad, outline) and all(_spaced(pad, block, MET1_SPACE) for block in met1_blocks):
                    found.append((x, y))
                    break
    return found


def count_crossings(macro, pin_name, phase, orientation="N"):
    return len(crossings(macro, pin_name, phase, orientation))


def worst(results):
    """The (phase, count) pair with the lowest count; the first one wins a tie."""
    results = list(results)
    if not results:
        raise ValueError("no pin-access results to choose from")
    return min(results, key=lambda result: result[1])


def pin_access(macro):
    access = {}
    for pin in macro.pins.values():
        if not pin.checked:
            continue
        counts = {(phase, orientation): count_crossings(macro, pin.name, phase, orientation)
                  for phase in range(X_PHASES) for orientation in ORIENTATIONS}
        phase, count = worst(counts.items())
        access[pin.name] = Access(counts, phase, count)
    return access


# WIDTH
def check_width(macro):
    problems = []
    width, height = macro.size
    if width <= 0 or width % SITE_WIDTH:
        problems.append(f"width {width / 1000:.3f} um is not a positive multiple of {SITE_WIDTH / 1000} um")
    elif width // SITE_WIDTH > MAX_SITES:
        problems.append(f"width is {width // SITE_WIDTH} sites, more than {MAX_SITES}")
    if height != HEIGHT:
        problems.append(f"height {height / 1000:.3f} um is not {HEIGHT / 1000} um")
    if macro.site != SITE:
        problems.append(f"SITE is '{macro.site}', not {SITE}")
    if problems:
        raise CellError(f"{macro.name}: " + "; ".join(problems))


# COMMAND LINE
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ivmon.pinaccess",
                                     description="Check cell width and pin access on the met1 grid.")
    parser.add_argument("lef", nargs="+")
    arguments = parser.parse_args(argv)

    # Read every file before printing, so that nothing is reported for a run that will stop.
    libraries = []
    try:
        for path in arguments.lef:
            library = read_lef(path)
            if not library.macros:
                raise LefError(f"{path}: no MACRO to check")
            libraries.append(library)
    except LefError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    failed = False
    row = "{:<28} {:<10} {:>5}  {:>5}  {:<4}  {}"
    print(row.format("macro", "pin", "worst", "phase", "ori", "result"))
    for library in libraries:
        for macro in library.macros.values():
            try:
                check_width(macro)
                print(row.format(macro.name, "(width)", "", "", "", f"pass, {macro.size[0] // SITE_WIDTH} sites"))
            except CellError as error:
                failed = True
                print(row.format(macro.name, "(width)", "", "", "", f"FAIL, {error}"))
            for name, access in pin_access(macro).items():
                phase, orientation = access.phase
                failed |= not access.passed
                result = "pass" if access.passed else "FAIL"
                print(row.format(macro.name, name, access.count, phase, orientation, result))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
