from pathlib import Path

import pytest

from ivmon import plansearch
from ivmon.netlist import read_cell
from ivmon.place import PlanError, read_plan

CASES = Path(__file__).parent / "cases"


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
    columns = plansearch._columns(devices, first[1])
    plan = tmp_path / "two_inverters.toml"
    plan.write_text(plansearch.plan_text("two_inverters", columns, {}, "a test"))
    placement = read_plan(plan, CASES / "two_inverters.cdl")
    assert sorted(f.device.name for f in placement.fingers.values()) == ["MN1", "MN2", "MP1", "MP1", "MP2", "MP2"]


def test_three_finger_pfet_is_refused(tmp_path):
    cdl = tmp_path / "wide.cdl"
    cdl.write_text(".SUBCKT wide A Y VGND VNB VPB VPWR\nMP1 Y A VPWR VPB pfet_01v8_hvt w=1.05 l=0.15 m=3\n.ENDS\n")
    with pytest.raises(PlanError, match="MP1"):
        plansearch.Devices(read_cell(cdl))
