from pathlib import Path

import pytest

from ivmon.pinaccess import CellError, Macro, check_width, pin_access, read_lef
from ivmon.template import HEIGHT, SITE, SITE_WIDTH

ROOT = Path(__file__).resolve().parent.parent
CELL_LEFS = sorted(path for path in (ROOT / "lef").glob("*.lef") if path.name != "ivmon_site.lef")


def cell(width, height=HEIGHT, site=SITE):
    return Macro("cell", size=(width, height), site=site)


def test_29_sites_pass():
    check_width(cell(29 * SITE_WIDTH))


@pytest.mark.parametrize("macro, message", [
    (cell(30 * SITE_WIDTH), "30 sites, more than 29"),
    (cell(4 * SITE_WIDTH + 230), "not a positive multiple"),
    (cell(0), "not a positive multiple"),
    (cell(4 * SITE_WIDTH, height=2720), "height 2.720"),
    (cell(4 * SITE_WIDTH, site="unithd"), "SITE is 'unithd'"),
])
def test_bad_outline_fails(macro, message):
    with pytest.raises(CellError, match=message):
        check_width(macro)


# An empty lef/ must fail here rather than collect nothing.
@pytest.mark.parametrize("path", CELL_LEFS or [None], ids=lambda path: path.name if path else "no-cell-lef")
def test_cell_lef(path):
    assert path is not None, "lef/ holds no cell LEF besides ivmon_site.lef"
    library = read_lef(path)
    assert library.macros, f"{path} has no MACRO"
    for macro in library.macros.values():
        check_width(macro)
        short = {name: (access.phase, access.count) for name, access in pin_access(macro).items()
                 if not access.passed}
        assert not short, f"{macro.name}: pins with fewer than 2 crossings {short}"
