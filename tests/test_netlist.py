from pathlib import Path

import pytest

from ivmon.netlist import NetlistError, read_cdl, read_cell

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent


def test_inverter_reads_with_continuation():
    cell = read_cell(CASES / "inv.cdl")
    assert cell.ports == ["A", "Y", "VGND", "VNB", "VPB", "VPWR"]
    pmos = cell.devices["MP1"]
    assert (pmos.width, pmos.length, pmos.fingers) == (1050, 150, 2)
    assert pmos.is_pmos and not cell.devices["MN1"].is_pmos
    assert cell.graph.number_of_nodes() == len(cell.nets()) + 2


def test_garbled_line_names_file_and_line():
    with pytest.raises(NetlistError, match=r"garbled\.cdl:4: cannot read parameter 'l0\.15'"):
        read_cdl(CASES / "garbled.cdl")


def test_unknown_model_fails():
    with pytest.raises(NetlistError, match=r"nokit\.cdl:3: device model 'nokit_nfet'"):
        read_cdl(CASES / "nokit.cdl")


def test_missing_file_fails():
    with pytest.raises(NetlistError, match="cannot read"):
        read_cdl(CASES / "absent.cdl")


def test_edff_1_has_its_ports_in_order():
    cell = read_cell(ROOT / "cells" / "edff_1.cdl")
    assert cell.ports == ["CLK", "D", "VGND", "VNB", "VPB", "VPWR", "Q", "ERR"]
