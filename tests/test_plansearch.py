import os
import subprocess
import sys
from pathlib import Path

import pytest

from ivmon import plansearch
from ivmon.netlist import read_cell
from ivmon.place import PlanError, read_plan
from ivmon.primitives import Rect

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def _devices():
    return plansearch.Devices(read_cell(CASES / "two_inverters.cdl"))


def test_fingers_are_sorted_by_kind():
    devices = _devices()
    assert devices.pmos["MP1"][3] == "wide"
    assert set(devices.nmos) == {"MN1", "MN2"}


def test_shared_source_is_legal_and_a_clash_is_not():
    devices = _devices()
    # VGND and VPWR face each other between the columns
    shared = {("P", "MP1"): [0, False, "L"], ("N", "MN1"): [0, False, "L"],
              ("P", "MP2"): [1, True, "L"], ("N", "MN2"): [1, True, "L"]}
    figures, _ = plansearch.evaluate(devices, shared, 2, 3, detail=True)
    assert figures["illegal"] == 0
    clash = dict(shared)
    clash[("N", "MN2")] = [1, False, "L"]    # Y would face VGND
    figures, _ = plansearch.evaluate(devices, clash, 2, 3, detail=True)
    assert figures["illegal"] == 1


def test_search_is_repeatable_and_its_plan_reads_back(tmp_path):
    devices = _devices()
    first = plansearch.anneal(devices, 4, 3, 3000, 7, 1)
    second = plansearch.anneal(devices, 4, 3, 3000, 7, 1)
    assert first == second
    columns, _ = plansearch._columns(devices, first[1])
    plan = tmp_path / "two_inverters.toml"
    plan.write_text(plansearch.plan_text("two_inverters", columns, {}, "a test"))
    placement = read_plan(plan, CASES / "two_inverters.cdl")
    assert sorted(f.device.name for f in placement.fingers.values()) == ["MN1", "MN2", "MP1", "MP1", "MP2", "MP2"]


def test_three_finger_pfet_is_refused(tmp_path):
    cdl = tmp_path / "wide.cdl"
    cdl.write_text(".SUBCKT wide A Y VGND VNB VPB VPWR\nMP1 Y A VPWR VPB pfet_01v8_hvt w=1.05 l=0.15 m=3\n.ENDS\n")
    with pytest.raises(PlanError, match="MP1"):
        plansearch.Devices(read_cell(cdl))


# PINS

def _with_pins(*pins):
    # A drives the gates of column 1 in the lower half, m those of column 2; the n contacts
    # from left to right are m, VGND and Y.
    shared = {("P", "MP1"): [1, False, "L"], ("N", "MN1"): [1, False, "L"],
              ("P", "MP2"): [2, True, "L"], ("N", "MN2"): [2, True, "L"]}
    shared.update({("T", name): list(place) for name, place in pins})
    figures, _ = plansearch.evaluate(_devices(), shared, 6, 3, detail=True)
    return figures["illegal"]


@pytest.mark.parametrize("place, illegal", [
    ((0, False, "L"), 0),       # over A's own poly contact and a free gate column
    ((1, False, "L"), 1),       # over A's poly contact and m's beside it
    ((3, False, "L"), 1),       # two free gate columns, but none of A's own
    ((0, False, "U"), 1),       # the upper channel holds no poly contact of A
])
def test_pin_across_the_channel_sits_on_its_own_gate(place, illegal):
    assert _with_pins(("A", place)) == illegal


@pytest.mark.parametrize("place, illegal", [
    ((3, True, "L"), 0),        # over Y's own contact and an empty one
    ((2, True, "L"), 1),        # over Y's contact and the VGND contact that MN1 and MN2 share
    ((4, True, "L"), 1),        # two empty contacts, none of them Y's
])
def test_pin_on_the_diffusion_track_sits_on_its_own_contact(place, illegal):
    assert _with_pins(("Y", place)) == illegal


@pytest.mark.parametrize("second, illegal", [
    ((2, False, "L"), 1),       # two columns from the pin of A, on the same track kind
    ((3, False, "L"), 0),       # three columns away
    ((0, True, "L"), 0),        # under the pin of A, but on the diffusion track
])
def test_pins_of_one_kind_keep_three_columns_apart(second, illegal):
    # A drives column 1 and m column 3; m's n contact is the one left of column 1
    devices = _devices()
    devices.pins = ["A", "m"]
    state = {("P", "MP1"): [1, False, "L"], ("N", "MN1"): [1, False, "L"],
             ("P", "MP2"): [3, True, "L"], ("N", "MN2"): [3, True, "L"],
             ("T", "A"): [0, False, "L"], ("T", "m"): list(second)}
    figures, _ = plansearch.evaluate(devices, state, 6, 3, detail=True)
    assert figures["illegal"] == illegal


def test_pin_past_the_last_column_is_illegal():
    assert _with_pins(("Y", (5, True, "L"))) == 2
    assert _with_pins(("Y", (3, True, "L"))) == 0


def test_search_does_not_depend_on_string_hashing():
    # parallel fingers share both nets, so a set of nets could decide the order of the moves
    script = ("from ivmon import plansearch; from ivmon.netlist import read_cell; "
              "print(sorted(plansearch._partners(plansearch.Devices(read_cell('cells/errsticky4_1.cdl'))).items()))")
    runs = [subprocess.run([sys.executable, "-c", script], cwd=ROOT, capture_output=True, text=True,
                           env={**os.environ, "PYTHONHASHSEED": seed}) for seed in ("1", "2", "3", "4")]
    assert all(run.returncode == 0 for run in runs), "".join(run.stderr for run in runs)
    assert len({run.stdout for run in runs}) == 1


@pytest.mark.parametrize("shape, joins", [
    (Rect("li1", 1000, 1105, 1170, 1445, "A"), True),     # on the bar, a whole li1 width
    (Rect("li1", 929, 1105, 1099, 1445, "A"), False),     # hangs 1 nm past the bar's end
    (Rect("li1", 930, 1105, 1100, 1445, "A"), True),      # ends with the bar
    (Rect("li1", 1000, 1276, 1170, 1445, "A"), False),    # 1 nm above the bar, not touching
    (Rect("li1", 1790, 935, 1960, 1275, "A"), True),      # beside the bar's end, a whole li1 width
])
def test_pin_bar_joins_its_own_li1_only_without_a_neck(shape, joins):
    bar = Rect("li1", 930, 935, 1790, 1105, "A")
    assert plansearch._joins(bar, shape) == joins
