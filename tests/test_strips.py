import pytest

from ivmon import cell, template as T
from ivmon.primitives import poly_contact
from ivmon.tech import RULES as R


def test_narrow_p_finger_hangs_from_the_top():
    assert cell._span("p_lower", 420) == (T.PDIFF_TOP - 420, T.PDIFF_TOP)
    assert cell._span("p_upper", 650) == (T.PDIFF_TOP - 650, T.PDIFF_TOP)


def test_wide_p_finger_stands_on_the_floor():
    assert cell._span("p_lower", 1050) == (T.PDIFF_FLOOR, T.PDIFF_FLOOR + 1050)
    assert T.PDIFF_FLOOR - T.NWELL_Y[0] >= 180         # n-well enclosure of p diffusion


def test_narrow_fingers_keep_poly_spacing_across_the_rail():
    # the end-caps of two narrow gates in p_lower and p_upper of one column
    top = T.PDIFF_TOP + R["poly.endcap"]
    bottom = T.HEIGHT - top
    assert bottom - top >= 210                          # poly.2


@pytest.mark.parametrize("width, rows", [(420, 1), (650, 1), (1050, 2)])
def test_p_contact_rows_fit_their_finger(width, rows):
    found = cell._rows("p_lower", width)
    assert len(found) == rows
    low, high = cell._span("p_lower", width)
    margin = R["licon.size"] // 2 + R["licon.diff_enc_dir"]
    assert all(low <= y - margin and y + margin <= high for y in found)
    assert all(b - a >= R["licon.size"] + 170 for a, b in zip(found, found[1:]))   # licon.2


def test_channel_keeps_one_li1_track_below_every_p_pad():
    poly_li = [r for r in poly_contact(0, T.POLY_CONTACT_Y) if r.layer == "li1"][0]
    lowest_pad = min(cell._rows("p_lower", width)[0] for width in (420, 1050)) - 2 * T.GRID_Y
    assert lowest_pad - poly_li.y1 >= 3 * R["li.width"]
