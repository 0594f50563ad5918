import argparse
import itertools
import math
import os
import re
import shutil
import subprocess
import sys
import traceback
import xml.etree.ElementTree as ElementTree
from collections import defaultdict
from pathlib import Path

import gdstk

from ivmon import template as T
from ivmon.place import plan_names
from ivmon.tech import LAYERS

ROOT = Path(__file__).resolve().parent.parent

TOP = "ivmon_abutment"
TAP = "sky130_fd_sc_hd__tapvpwrvgnd_1"
NEIGHBOURS = ("sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__nand2_1", "sky130_fd_sc_hd__dfxtp_1")
ORIENTATIONS = ("N", "FS", "FN", "S")
HEIGHT = T.HEIGHT / 1000
ROW = T.ROW / 1000
OVERHANG = T.WELL_OVERHANG / 1000
SHOWN = 5                    # locations printed per rule
TIMEOUT = 1800               # seconds per deck
MAGIC_END = "IVMON_MAGIC_END"


class AbutError(Exception):
    pass


# KIT FILES

def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise AbutError("PDK_ROOT is not set")
    return Path(root) / "sky130A"


def kit_file(*parts):
    path = pdk_root().joinpath(*parts)
    if not path.is_file():
        raise AbutError(f"kit file {path} not found")
    return path


def kit_gds():
    return kit_file("libs.ref", "sky130_fd_sc_hd", "gds", "sky130_fd_sc_hd.gds")


# ARRAY

def read_cell(path, name):
    if not path.is_file():
        raise AbutError(f"{name}: {path} not found (run make gds)")
    library = gdstk.read_gds(str(path), unit=1e-6)
    for cell in library.cells:
        if cell.name == name:
            return cell
    raise AbutError(f"{name}: {path} holds no cell named {name}")


def read_kit_cells(path, names):
    if not path.is_file():
        raise AbutError(f"kit GDS {path} not found")
    library = gdstk.read_gds(str(path), unit=1e-6)
    cells = {cell.name: cell for cell in library.cells if cell.name in names}
    for name in names:
        if name not in cells:
            raise AbutError(f"{name}: kit GDS {path} holds no cell of that name")
    return cells


def outline(cell, height):
    """Width of a cell from its areaid.sc box, or from the n-well less its overhang."""
    def boxes_on(layer):
        number, datatype = LAYERS[layer]
        return [polygon.bounding_box() for polygon in cell.get_polygons(layer=number, datatype=datatype)]

    boxes = boxes_on("areaid.sc")
    overhang = 0.0
    if not boxes:
        boxes = boxes_on("nwell")
        overhang = OVERHANG
    if not boxes:
        raise AbutError(f"{cell.name}: no areaid.sc or n-well to take the outline from")
    x0 = min(box[0][0] for box in boxes) + overhang
    x1 = max(box[1][0] for box in boxes) - overhang
    if overhang == 0.0:
        y0 = min(box[0][1] for box in boxes)
        y1 = max(box[1][1] for box in boxes)
        if abs(x0) > 1e-6 or abs(y0) > 1e-6 or abs(y1 - height) > 1e-6:
            raise AbutError(f"{cell.name}: outline ({x0:.3f}, {y0:.3f}) to ({x1:.3f}, {y1:.3f}), "
                            f"expected a box from the origin {height:.2f} um tall")
    return round(x1 - x0, 3)


def place(cell, orientation, x, y, width, height):
    """A reference whose outline covers x to x + width and y to y + height."""
    if orientation == "N":
        return gdstk.Reference(cell, (x, y))
    if orientation == "FS":
        return gdstk.Reference(cell, (x, round(y + height, 3)), x_reflection=True)
    if orientation == "FN":
        return gdstk.Reference(cell, (round(x + width, 3), y), rotation=math.pi, x_reflection=True)
    if orientation == "S":
        return gdstk.Reference(cell, (round(x + width, 3), round(y + height, 3)), rotation=math.pi)
    raise ValueError(orientation)


def build_array(names, gds_dir, kit_gds, neighbours=NEIGHBOURS):
    """Every pair of cells in every pair of orientations, and every cell between stacks of each kit neighbour."""
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    kit_names = list(dict.fromkeys([TAP, *neighbours]))
    kit_cells = read_kit_cells(kit_gds, kit_names)

    def add(cell, owner):
        for dependency in [cell, *cell.dependencies(True)]:
            if dependency.name in {other.name for other in library.cells}:
                if library[dependency.name] is dependency:
                    continue
                raise AbutError(f"{owner}: cell name {dependency.name} is used twice")
            library.add(dependency)

    kit = {}
    for name in kit_names:
        add(kit_cells[name], name)
        kit[name] = (kit_cells[name], outline(kit_cells[name], ROW))

    cells = {}
    for name in names:
        cell = read_cell(gds_dir / f"{name}.gds", name)
        cells[name] = (cell, outline(cell, HEIGHT))
        add(cell, name)

    top = library.new_cell(TOP)

    def stack(name, x, y):
        cell, width = kit[name]
        top.add(place(cell, "N", x, y, width, ROW))
        top.add(place(cell, "FS", x, round(y + ROW, 3), width, ROW))
        return round(x + width, 3)

    # PAIR ROWS
    # One row per cell pair and left orientation, holding the four right orientations.
    y = 0.0
    for left, right in itertools.combinations_with_replacement(names, 2):
        for left_orientation in ORIENTATIONS:
            x = stack(TAP, 0.0, y)
            for right_orientation in ORIENTATIONS:
                for name, orientation in ((left, left_orientation), (right, right_orientation)):
                    cell, width = cells[name]
                    top.add(place(cell, orientation, x, y, width, HEIGHT))
                    x = round(x + width, 3)
                x = stack(TAP, x, y)
            y = round(y + HEIGHT, 3)

    # KIT NEIGHBOUR ROWS
    # One row per cell and kit cell, the cell in each orientation with a stack of the kit cell at both sides.
    # Taps frame every such block, so the far diffusion of a 29-site cell beside dfxtp_1 stays
    # inside the 15 um latch-up reach of a tap.
    for name in names:
        cell, width = cells[name]
        for neighbour in neighbours:
            x = stack(TAP, 0.0, y)
            for orientation in ORIENTATIONS:
                x = stack(neighbour, x, y)
                top.add(place(cell, orientation, x, y, width, HEIGHT))
                x = stack(neighbour, round(x + width, 3), y)
                x = stack(TAP, x, y)
            y = round(y + HEIGHT, 3)
    return library


# KLAYOUT

def klayout_command(gds, report):
    deck = kit_file("libs.tech", "klayout", "drc", "sky130A_mr.drc")
    return ["klayout", "-b", "-r", str(deck),
            "-rd", f"input={gds}", "-rd", f"report={report}",
            "-rd", "feol=true", "-rd", "beol=true", "-rd", f"top_cell={TOP}"]


def centre(text):
    """Centre of the points in a report value such as 'edge-pair: (x,y;x,y)|(x,y;x,y)'."""
    numbers = [float(value) for value in re.findall(r"-?\d+(?:\.\d+)?(?:e-?\d+)?", text.split(":", 1)[-1])]
    if len(numbers) < 2:
        return None
    xs, ys = numbers[0::2], numbers[1::2]
    return (min(xs) + max(xs)) / 2, (min(ys) + max(ys)) / 2


def read_klayout_report(path):
    if not path.is_file():
        raise AbutError(f"klayout wrote no report {path}")
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise AbutError(f"klayout report {path} is unreadable: {error}") from None
    if root.tag != "report-database" or root.find("categories") is None or root.find("items") is None:
        raise AbutError(f"klayout report {path} is not a report database")
    if len(root.find("categories")) == 0:
        raise AbutError(f"klayout report {path} lists no rule, so the deck did not run")

    errors = defaultdict(list)
    for item in root.find("items"):
        rule = (item.findtext("category") or "").strip().strip("'")
        cell = (item.findtext("cell") or "").strip().strip("'")
        values = [value.text or "" for value in item.iter("value")]
        point = centre(values[0]) if values else None
        errors[rule or "(no rule)"].append((point, "" if cell == TOP else cell))
    return errors


# MAGIC

MAGIC_SCRIPT = """\
gds read {{{gds}}}
if {{[lsearch -exact [cellname list allcells] {top}] < 0}} {{
    puts "IVMON_MAGIC_NO_TOP"
    quit -noprompt
}}
load {top}
select top cell
set outline [box values]

# Flatten before checking, because a hierarchical check keeps every subcell's own
# errors, and our cells alone miss their taps.
flatten {top}_flat
load {top}_flat
select top cell
if {{[box values] ne $outline || [lindex $outline 2] <= [lindex $outline 0]}} {{
    puts "IVMON_MAGIC_FLATTEN_FAILED $outline"
    quit -noprompt
}}
drc style drc(full)
if {{[drc list style] ne "drc(full)"}} {{
    puts "IVMON_MAGIC_NO_FULL_STYLE"
    quit -noprompt
}}
drc euclidean on
drc check
drc catchup

puts "IVMON_MAGIC_SCALE [cif scale out]"
puts "IVMON_MAGIC_COUNT [drc list count total]"
foreach {{why boxes}} [drc listall why] {{
    foreach box $boxes {{
        puts "IVMON_MAGIC_ERROR [join $box {{ }}]\\t$why"
    }}
}}
puts "{end}"
quit -noprompt
"""


def magic_command(script):
    rcfile = kit_file("libs.tech", "magic", "sky130A.magicrc")
    return ["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), str(script)]


def rule_of(why):
    match = re.search(r"\(([^()]+)\)\s*$", why)
    return match.group(1) if match else why.strip()


def read_magic_log(path):
    text = path.read_text(errors="replace") if path.is_file() else ""
    lines = text.splitlines()
    if MAGIC_END not in lines:
        tail = "\n".join(lines[-5:])
        raise AbutError(f"magic stopped before its end marker, see {path}\n{tail}")

    scale = count = None
    errors = defaultdict(list)
    for line in lines:
        if line.startswith("IVMON_MAGIC_SCALE "):
            scale = float(line.split()[1])
        elif line.startswith("IVMON_MAGIC_COUNT "):
            count = int(line.split()[1])
        elif line.startswith("IVMON_MAGIC_ERROR "):
            box, _, why = line[len("IVMON_MAGIC_ERROR "):].partition("\t")
            x0, y0, x1, y1 = (int(value) * scale for value in box.split())
            errors[rule_of(why)].append((((x0 + x1) / 2, (y0 + y1) / 2), ""))
    if scale is None or count is None:
        raise AbutError(f"magic printed no scale or error count, see {path}")

    # An error count without listed boxes still fails the check.
    listed = sum(len(where) for where in errors.values())
    if count > listed:
        errors["(counted, not listed)"].extend([(None, "")] * (count - listed))
    return errors


# RUN

def run_decks(gds, run_dir):
    """Run both decks at once, and return the errors of each deck that ran to the end."""
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    report = run_dir / "klayout.lyrdb"
    script = run_dir / "magic.tcl"
    script.write_text(MAGIC_SCRIPT.format(gds=gds.resolve(), top=TOP, end=MAGIC_END))

    jobs = {"klayout": (klayout_command(gds.resolve(), report.resolve()), run_dir / "klayout.log"),
            "magic": (magic_command(script.resolve()), run_dir / "magic.log")}
    running = {}
    failures = []
    for deck, (command, log) in jobs.items():
        try:
            with open(log, "w") as stream:
                running[deck] = subprocess.Popen(command, cwd=run_dir, stdin=subprocess.DEVNULL,
                                                 stdout=stream, stderr=subprocess.STDOUT)
        except OSError as error:
            failures.append(f"{deck}: could not start {command[0]}: {error}")

    results = {}
    for deck, process in running.items():
        log = jobs[deck][1]
        try:
            code = process.wait(timeout=TIMEOUT)
        except subprocess.TimeoutExpired:
            process.kill()
            process.wait()
            failures.append(f"{deck}: no result after {TIMEOUT} s, see {log}")
            continue
        try:
            if deck == "klayout":
                if code != 0:
                    raise AbutError(f"klayout exited with {code}, see {log}")
                results[deck] = read_klayout_report(report)
            else:
                results[deck] = read_magic_log(log)
        except AbutError as error:
            failures.append(f"{deck}: {error}")
    return results, failures


def describe(location):
    point, cell = location
    text = f"({point[0]:.3f}, {point[1]:.3f})" if point else "(no location)"
    return f"{text} in {cell}" if cell else text


def print_errors(deck, errors):
    """Per rule, the count and the first few locations, in um from the array origin or the named cell."""
    total = sum(len(where) for where in errors.values())
    print(f"{deck}: {total} errors" if total else f"{deck}: clean")
    for rule in sorted(errors):
        where = sorted(errors[rule], key=lambda location: (location[1], location[0] or (0, 0)))
        more = f" and {len(where) - SHOWN} more" if len(where) > SHOWN else ""
        print(f"  {rule}: {len(where)} at {', '.join(map(describe, where[:SHOWN]))}{more}")
    return total


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ivmon.abut")
    parser.add_argument("cells", nargs="*", help="cells to check (default: every cells/*.toml)")
    parser.add_argument("--gds-dir", default=str(ROOT / "build" / "gds"))
    parser.add_argument("--out", default=str(ROOT / "build" / "abutment"))
    args = parser.parse_args(argv)
    names = sorted(set(args.cells)) or plan_names(ROOT / "cells")
    if not names:
        print("abut: no cells to check", file=sys.stderr)
        return 2
    tag = "-".join(names) if args.cells else "all"
    out = Path(args.out)

    try:
        library = build_array(names, Path(args.gds_dir), kit_gds())
        out.mkdir(parents=True, exist_ok=True)
        gds = out / f"{tag}.gds"
        library.write_gds(str(gds))
    except AbutError as error:
        print(f"abut: {error}", file=sys.stderr)
        return 2
    top = library[TOP]
    print(f"abut: {len(top.references)} instances in {gds}")

    results, failures = run_decks(gds, out / tag)
    total = 0
    for deck in ("klayout", "magic"):
        if deck in results:
            total += print_errors(deck, results[deck])
    for failure in failures:
        print(f"abut: {failure}", file=sys.stderr)
    if failures:
        return 2
    return 1 if total else 0


if __name__ == "__main__":
    # A crash must not read as exit 1, errors found.
    try:
        sys.exit(main())
    except Exception:
        traceback.print_exc()
        sys.exit(2)
