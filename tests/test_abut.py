import math
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

from ivmon import abut

ROOT = Path(__file__).resolve().parent.parent
PROBE = "abut_probe"
WIDTH = 0.92
KIT_WIDTHS = {"sky130_fd_sc_hd__inv_1": 1.38, "sky130_fd_sc_hd__nand2_1": 1.38, "sky130_fd_sc_hd__dfxtp_1": 7.36}


def write_probe(folder, gap):
    """A two-site cell with the rails, the n-well and one li1 box gap um from its right edge."""
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell(PROBE)
    for y in (0.0, 2.72, 5.44):
        cell.add(gdstk.rectangle((0, y - 0.24), (WIDTH, y + 0.24), layer=68, datatype=20))
    cell.add(gdstk.rectangle((-0.19, 1.305), (WIDTH + 0.19, 4.135), layer=64, datatype=20))
    cell.add(gdstk.rectangle((WIDTH - gap - 0.3, 1.0), (WIDTH - gap, 1.3), layer=67, datatype=20))
    library.write_gds(str(folder / f"{PROBE}.gds"))


def run_cli(folder, *cells):
    command = [sys.executable, "-m", "ivmon.abut", "--gds-dir", str(folder), "--out", str(folder / "out"), *cells]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True)


def rules_by_deck(stdout):
    rules = {}
    for line in stdout.splitlines():
        if line.startswith(("klayout:", "magic:")):
            deck = line.split(":")[0]
            rules[deck] = set()
        elif line.startswith("  ") and ":" in line:
            rules[deck].add(line.split(":")[0].strip())
    return rules


def test_array_rows_are_framed_by_tap_pairs(tmp_path):
    write_probe(tmp_path, 0.3)
    top = abut.build_array([PROBE], tmp_path, abut.kit_gds())[abut.TOP]
    taps = [ref for ref in top.references if ref.cell.name == abut.TAP]
    cells = [ref for ref in top.references if ref.cell.name == PROBE]
    assert (len(cells), len(taps)) == (4 * 4 * 2 + 3 * 4, 4 * 5 * 2 + 3 * 5 * 2)

    def centre(ref):
        (x0, y0), (x1, y1) = ref.bounding_box()
        return (x0 + x1) / 2, (y0 + y1) / 2

    # The drawn tap is centred on its 0.46 x 2.72 um outline, so a centre tells which half row it fills.
    row_width = 5 * 0.46 + 8 * WIDTH
    for row in range(4):
        y = row * 5.44
        for x in (0.0, row_width - 0.46):
            lower, upper = ([ref for ref in taps if centre(ref) == pytest.approx((x + 0.23, y + half + 1.36))]
                            for half in (0.0, 2.72))
            assert len(lower) == len(upper) == 1, f"row {row} at x {x:.2f}"
            assert (*lower[0].origin, lower[0].rotation, lower[0].x_reflection) == pytest.approx((x, y, 0, False))
            assert (*upper[0].origin, upper[0].rotation, upper[0].x_reflection) == \
                pytest.approx((x, y + 5.44, 0, True))


def test_kit_neighbour_rows(tmp_path):
    write_probe(tmp_path, 0.3)
    top = abut.build_array([PROBE], tmp_path, abut.kit_gds())[abut.TOP]

    def key(name, x, y, rotation, reflection):
        return name, round(x, 3), round(y, 3), round(rotation, 3), reflection

    def centre_y(ref):
        (_, y0), (_, y1) = ref.bounding_box()
        return (y0 + y1) / 2

    probe_origins = {"N": (0, 0, 0, False), "FS": (0, 5.44, 0, True),
                     "FN": (WIDTH, 0, math.pi, True), "S": (WIDTH, 5.44, math.pi, False)}

    # Pair rows come first, then one row per kit cell.
    for row, (neighbour, kit_width) in enumerate(KIT_WIDTHS.items(), start=4):
        y = row * 5.44
        expected = []

        def stack(name, x):
            expected.extend([key(name, x, y, 0, False), key(name, x, y + 5.44, 0, True)])

        x = 0.0
        stack(abut.TAP, x)
        x += 0.46
        for dx, dy, rotation, reflection in probe_origins.values():
            stack(neighbour, x)
            expected.append(key(PROBE, x + kit_width + dx, y + dy, rotation, reflection))
            stack(neighbour, x + kit_width + WIDTH)
            stack(abut.TAP, x + 2 * kit_width + WIDTH)
            x += 2 * kit_width + WIDTH + 0.46

        placed = [key(ref.cell.name, *ref.origin, ref.rotation, ref.x_reflection)
                  for ref in top.references if y < centre_y(ref) < y + 5.44]
        assert sorted(placed) == sorted(expected), neighbour


def test_kit_widths_come_from_the_kit_outlines():
    cells = abut.read_kit_cells(abut.kit_gds(), [abut.TAP, *KIT_WIDTHS])
    assert {name: abut.outline(cell, abut.ROW) for name, cell in cells.items()} == {abut.TAP: 0.46, **KIT_WIDTHS}


@pytest.mark.parametrize("box, message", [
    (((0, 0), (1.38, 2.73)), "expected a box"),
    (((0, 0), (1.38, 2.71)), "expected a box"),
    (((0.005, 0), (1.385, 2.72)), "expected a box"),
    (None, "no areaid.sc or n-well"),
])
def test_wrong_kit_outline_stops(box, message):
    cell = gdstk.Cell("sky130_fd_sc_hd__nokit_1")
    if box is not None:
        number, datatype = abut.LAYERS["areaid.sc"]
        cell.add(gdstk.rectangle(*box, layer=number, datatype=datatype))
    with pytest.raises(abut.AbutError, match=message):
        abut.outline(cell, abut.ROW)


def test_missing_kit_cell_stops(tmp_path):
    write_probe(tmp_path, 0.3)
    with pytest.raises(abut.AbutError, match="nokit_1: kit GDS .* no cell"):
        abut.build_array([PROBE], tmp_path, abut.kit_gds(), ["sky130_fd_sc_hd__nokit_1"])
    with pytest.raises(abut.AbutError, match="kit GDS .* not found"):
        abut.read_kit_cells(tmp_path / "absent.gds", [abut.TAP])


@pytest.mark.parametrize("gap, caught", [(0.08, True), (0.085, False)])
def test_li_space_across_the_junction(tmp_path, gap, caught):
    write_probe(tmp_path, gap)
    result = run_cli(tmp_path, PROBE)
    rules = rules_by_deck(result.stdout)
    assert set(rules) == {"klayout", "magic"}, result.stdout + result.stderr
    for deck, found in rules.items():
        assert ("li.3" in found) == caught, f"{deck}: {found}\n{result.stdout}"
    assert result.returncode == (1 if caught else 0), result.stdout + result.stderr


def test_missing_cell_gds_stops(tmp_path):
    result = run_cli(tmp_path, "edff_9")
    assert result.returncode == 2
    assert "edff_9" in result.stderr and "not found" in result.stderr


def test_unread_reports_stop(tmp_path):
    log = tmp_path / "magic.log"
    log.write_text("IVMON_MAGIC_SCALE 0.005\nIVMON_MAGIC_COUNT 0\n")
    with pytest.raises(abut.AbutError, match="end marker"):
        abut.read_magic_log(log)
    report = tmp_path / "klayout.lyrdb"
    report.write_text("<report-database><categories>")
    with pytest.raises(abut.AbutError, match="unreadable"):
        abut.read_klayout_report(report)
