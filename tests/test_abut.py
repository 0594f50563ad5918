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
    assert (len(cells), len(taps)) == (4 * 4 * 2, 4 * 5 * 2)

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
