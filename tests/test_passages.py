from pathlib import Path

import pytest

from ivmon import cell, plansearch, template as T
from ivmon.place import PlanError, read_plan
from ivmon.tech import RULES as R

CASES = Path(__file__).resolve().parent / "cases"
FIRST = '''
[[column]]
n_lower = "MN1:VGND"
p_lower = "MP1:VPWR"
p_upper = "MP1:VPWR"
n_upper = "MN2:VGND"
'''
SECOND = '''
[[column]]
n_lower = "MN3:VGND"
p_lower = "MP3:VPWR"
p_upper = "MP3:VPWR"
'''
EMPTY = "\n[[column]]\n"


def _plan(tmp_path, columns, passages="", sites=7):
    plan = tmp_path / "passage_pairs.toml"
    plan.write_text(f'cell = "passage_pairs"\nsites = {sites}\n{passages}\n' + "".join(columns))
    return read_plan(plan, CASES / "passage_pairs.cdl")


@pytest.mark.parametrize("columns, expected", [
    ((FIRST, EMPTY, SECOND, EMPTY), [1, 3]),    # Y faces across both channels at 1, Z across one at 3
    ((SECOND, EMPTY, FIRST, EMPTY), [3, 1]),
])
def test_passages_go_first_where_both_channels_gain(tmp_path, columns, expected):
    assert plansearch.passages_for(_plan(tmp_path, columns)) == expected


def test_a_passage_widens_its_contact_column(tmp_path):
    plain = _plan(tmp_path, (FIRST, EMPTY, SECOND, EMPTY))
    wide = _plan(tmp_path, (FIRST, EMPTY, SECOND, EMPTY), "passages = [1]")
    assert wide.gate_x(0) == plain.gate_x(0)
    assert wide.contact_x(1) == plain.contact_x(1) + T.PASSAGE // 2
    assert wide.gate_x(1) - wide.gate_x(0) == T.GATE_PITCH + T.PASSAGE
    assert wide.contact_x(3) == plain.contact_x(3) + T.PASSAGE


@pytest.mark.parametrize("passages", ["passages = [0]", "passages = [4]", "passages = [1, 1]",
                                      'passages = ["1"]', "passages = 1"])
def test_garbled_passages_stop(tmp_path, passages):
    with pytest.raises(PlanError, match="passages"):
        _plan(tmp_path, (FIRST, EMPTY, SECOND, EMPTY), passages)


def test_passages_need_their_width(tmp_path):
    columns = (FIRST, EMPTY, SECOND, EMPTY)
    _plan(tmp_path, columns, "passages = [1, 3]", sites=7)
    with pytest.raises(PlanError, match="2 passages need more than 6 sites"):
        _plan(tmp_path, columns, "passages = [1, 3]", sites=6)


def test_strap_joins_the_contacts_clear_of_the_poly_contacts(tmp_path):
    layout = cell.draw(_plan(tmp_path, (FIRST, EMPTY, SECOND, EMPTY), "passages = [1]"))
    # the n contact left of the empty column is pulled toward its gate, and the strap must not follow it
    x = layout.placement.contact_x(1)
    channels = (T.POLY_CONTACT_Y, T.HEIGHT - T.POLY_CONTACT_Y)
    straps = [s for s in layout.shapes if s.layer == "li1" and s.net == "Y" and s.x0 < x < s.x1
              and any(s.y0 < y < s.y1 for y in channels)]
    assert len(straps) == 2                     # one across each channel
    poly_li1 = [s for s in layout.shapes if s.layer == "li1" and s.net == "A" and s.y1 - s.y0 == 340]
    assert poly_li1
    for strap in straps:
        assert strap.x1 - strap.x0 >= R["li.width"]
        assert not any(strap.too_close(other, R["li.space"]) for other in poly_li1)


@pytest.mark.parametrize("order", ["route_order = 3", "route_order = -1", 'route_order = "1"', "route_order = true"])
def test_garbled_route_order_stops(tmp_path, order):
    with pytest.raises(PlanError, match="route_order must be a net order from 0 to 2"):
        _plan(tmp_path, (FIRST, EMPTY, SECOND, EMPTY), order)


def test_route_order_reads_back(tmp_path):
    assert _plan(tmp_path, (FIRST, EMPTY, SECOND, EMPTY), "route_order = 2").route_order == 2
    assert _plan(tmp_path, (FIRST, EMPTY, SECOND, EMPTY)).route_order == 0
