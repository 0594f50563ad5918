import re
import subprocess
import sys
from pathlib import Path

import pytest

from ivmon.pinaccess import LefError, crossings, parse_lef, pin_access, read_lef, worst

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def run_cli(*paths):
    command = [sys.executable, "-m", "ivmon.pinaccess", *map(str, paths)]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True)


def test_long_bar_passes_at_every_phase():
    path = CASES / "pinaccess_good.lef"
    macro = read_lef(path).macros["pa_good"]
    assert crossings(macro, "A", 0, "N") == [(850, 850), (1190, 850)]
    assert crossings(macro, "A", 0, "FS") == [(850, 4590), (1190, 4590)]

    access = pin_access(macro)
    assert sorted(access) == ["A", "Q"]
    for result in access.values():
        assert len(result.counts) == 34
        assert min(result.counts.values()) >= 2 and result.passed
    assert run_cli(path).returncode == 0


def test_one_short_phase_fails():
    # The bar spans x 0.515 to 1.345, so an mcon centre can sit from 600 to 1260 nm.
    # Inside the cell the vertical tracks start at (170 - 460 s) mod 340. For s = 5 that
    # is 250, giving 250, 590, 930, 1270 and a single usable track (930). Every other
    # phase keeps two, s = 0 for instance has 850 and 1190.
    path = CASES / "pinaccess_one_phase_short.lef"
    access = pin_access(read_lef(path).macros["pa_short"])["A"]
    assert access.counts[(0, "N")] == 2
    assert (access.phase, access.count) == ((5, "N"), 1)
    assert [key for key, count in access.counts.items() if count < 2] == [(5, "N"), (5, "FS")]

    result = run_cli(path)
    assert result.returncode == 1
    assert re.search(r"pa_short\s+A\s+1\s+5\s+N\s+FAIL", result.stdout)


@pytest.mark.parametrize("name, message", [
    ("pinaccess_missing.lef", r"pinaccess_missing\.lef: cannot read LEF: No such file"),
    ("pinaccess_garbled.lef", r"pinaccess_garbled\.lef:28: malformed RECT"),
    ("pinaccess_no_end.lef", r"pinaccess_no_end\.lef:22: end of file, missing END pa_good"),
])
def test_unreadable_lef_stops(name, message):
    with pytest.raises(LefError, match=message):
        read_lef(CASES / name)

    # The good file goes first and must not be reported either.
    result = run_cli(CASES / "pinaccess_good.lef", CASES / name)
    assert result.returncode == 2
    assert re.search(message, result.stderr)
    assert result.stdout == ""


@pytest.mark.parametrize("results", [
    [((3, "N"), 4), ((7, "FS"), 1)],
    [((7, "FS"), 1), ((3, "N"), 4)],
])
def test_worst_takes_lower_count_in_either_order(results):
    assert worst(results) == ((7, "FS"), 1)


# The bar is centred on the track at y = 0.85. The flat pad (0.29 x 0.23) reaches 0.965 and
# the turned one 0.995, so an obstacle from 1.105 up is exactly 0.14 from the flat pad.
@pytest.mark.parametrize("macro, expected", [
    ("pa_met1_130", 0),
    ("pa_met1_140", 2),
    ("pa_li1_160", 0),      # mcon top at 0.935, li1 obstacle from 1.095
    ("pa_li1_170", 2),
    ("pa_rail", 0),         # pad on the y = 0.17 track overlaps the VGND rail
])
def test_spacing_limits(macro, expected):
    library = read_lef(CASES / "pinaccess_spacing.lef")
    assert pin_access(library.macros[macro])["A"].count == expected


X_SPACING_LEF = """VERSION 5.8 ;
MACRO pa_x
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.840 BY 5.440 ;
  SITE ivmon_dbl ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.470 0.765 1.370 0.935 ;
    END
  END A
  OBS
      LAYER met1 ;
        RECT {x0} 0.700 1.700 1.000 ;
  END
END pa_x
END LIBRARY
"""


@pytest.mark.parametrize("x0, count", [("1.444", 1), ("1.445", 2)])
def test_met1_obstacle_beside_the_pad_in_x(x0, count):
    # At phase 0 the crossings are at x = 0.85 and 1.19. The narrower pad of the second one
    # reaches 1.19 + 0.115 = 1.305, so met1 spacing needs the obstacle at 1.445 or beyond.
    macro = parse_lef(X_SPACING_LEF.format(x0=x0)).macros["pa_x"]
    assert len(crossings(macro, "A", 0, "N")) == count
