import re
from pathlib import Path

import pytest

from ivmon.blockreport import Failure, ReportError, build_report, main, read_log, read_netlist

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
FIXTURES = ROOT / "tests" / "fixtures"
OUR_LEF = sorted(str(path) for path in (ROOT / "lef").glob("*.lef"))
NETLIST = CASES / "blockreport_block.v"


def run(capsys, log, netlist=NETLIST, *extra):
    status = main(["--log", str(log), "--netlist", str(netlist), "--lef", *OUR_LEF, *map(str, extra)])
    output = capsys.readouterr()
    return status, output.out, output.err


def write_log(tmp_path, *body):
    path = tmp_path / "route.log"
    path.write_text("\n".join(["[INFO DRT-0165] Start pin access.", *body, ""]))
    return path


# FAILURES PER MASTER
@pytest.mark.parametrize("order", ["as written", "swapped"])
def test_failures_go_to_their_masters_in_either_order(tmp_path, capsys, order):
    lines = (CASES / "blockreport_two_failures.log").read_text().splitlines()
    first = lines.index("[INFO DRT-0165] Start pin access.") + 1
    if order == "swapped":
        lines[first], lines[first + 1] = lines[first + 1], lines[first]
    log = tmp_path / "route.log"
    log.write_text("\n".join(lines) + "\n")

    _, rows = build_report(log, NETLIST, OUR_LEF)
    table = {row.master: (row.instances, row.failed) for row in rows}
    assert table == {
        "edff_1": (2, {("sum_flop\\[1\\]", "D")}),
        "sky130_fd_sc_hd__buf_1": (1, set()),
        "sky130_fd_sc_hd__nand2_1": (2, {("_29_", "B")}),
        "sky130_fd_sc_hd__or2_1": (1, set()),
    }

    status, out, _ = run(capsys, log)
    assert status == 1
    assert re.search(r"^edff_1 +2 +1 +D +\w+ \d +CLK \d, D \d, Q \d, ERR \d$", out, re.MULTILINE)
    assert re.search(r"^sky130_fd_sc_hd__nand2_1 +2 +1 +B +n/a +n/a$", out, re.MULTILINE)
    assert out.splitlines()[-1] == "total pin-access failures: 2"


def test_clean_log_reports_zero(tmp_path, capsys):
    out_file = tmp_path / "report" / "block.txt"
    status, out, err = run(capsys, CASES / "blockreport_clean.log", NETLIST, "--out", out_file)
    assert (status, err) == (0, "")
    assert "router summary: #stdCellPinNoAp 0, #macroNoAp 0" in out
    assert out.splitlines()[-1] == "total pin-access failures: 0"
    assert out_file.read_text() == out


# INPUTS THAT STOP THE REPORT
@pytest.mark.parametrize("log, netlist, message", [
    (CASES / "missing.log", NETLIST, r"missing\.log: cannot read router log: No such file"),
    (CASES / "blockreport_clean.log", CASES / "missing.v", r"missing\.v: cannot read netlist: No such file"),
    (CASES / "blockreport_garbled.log", NETLIST, r"blockreport_garbled\.log:12: cannot parse DRT-0073"),
    (CASES / "blockreport_no_pin_access.log", NETLIST, r"pin_access\.log:9: no pin-access section"),
])
def test_unusable_input_stops(tmp_path, capsys, log, netlist, message):
    out_file = tmp_path / "block.txt"
    status, out, err = run(capsys, log, netlist, "--out", out_file)
    assert status == 2
    assert re.search(message, err)
    assert out == ""
    assert not out_file.exists()


NAND_B = "[ERROR DRT-0073] No access point for _29_/B (sky130_fd_sc_hd__nand2_1)."


@pytest.mark.parametrize("body, message", [
    ([], r"route\.log:1: pin access of line 1 neither completed nor reported a failure"),
    ([NAND_B.removeprefix("[ERROR DRT-0073] ")], r"route\.log:2: unrecognised pin-access message"),
    (["#stdCellPinNoAp        = 1", "[INFO DRT-0166] Complete pin access."], r"counts pins without access"),
    ([NAND_B.replace("_29_", "_31_")], r"route\.log:2: DRT-0073 names instance _31_"),
    ([NAND_B.replace("sky130_fd_sc_hd__nand2_1", "edff_1")], r"gives _29_ as edff_1, .* as sky130\w+nand2_1"),
    (["[ERROR DRT-0085] Valid access pattern combination not found for ", "Error: detail_route.tcl, 62 DRT-0085"],
     r"route\.log:2: DRT-0085 names no instance"),
])
def test_log_that_cannot_be_attributed_stops(tmp_path, body, message):
    with pytest.raises(ReportError, match=message):
        build_report(write_log(tmp_path, *body), NETLIST, OUR_LEF)


def test_unreadable_netlist_statement_stops(tmp_path):
    netlist = tmp_path / "block.v"
    netlist.write_text("module pipe_small (clk);\n input clk;\n edff_1 (.CLK(clk));\nendmodule\n")
    with pytest.raises(ReportError, match=r"block\.v:3: cannot read statement"):
        read_netlist(netlist)


# OTHER MESSAGE TEXTS
# These are the texts of the OpenROAD 26Q2 binary; only DRT-0073 has been seen in a run of ours.
@pytest.mark.parametrize("lines, expected", [
    (["[ERROR DRT-0086] Term _28_/A (sky130_fd_sc_hd__nand2_1) does not have any access point."],
     [("DRT-0086", "_28_", "A", "sky130_fd_sc_hd__nand2_1")]),
    (["[WARNING DRT-0087] No valid pattern for unique instance sum_flop_0, master is edff_1."],
     [("DRT-0087", "sum_flop_0", None, "edff_1")]),
    (["[ERROR DRT-0090] Valid access pattern not found for inst _28_(sky130_fd_sc_hd__nand2_1)."],
     [("DRT-0090", "_28_", None, "sky130_fd_sc_hd__nand2_1")]),
    (["[ERROR DRT-0091] sum_flop\\[1\\]/Q does not have valid access points."],
     [("DRT-0091", "sum_flop\\[1\\]", "Q", None)]),
    (["[ERROR DRT-1231] Pin hold20/X does not have access point"], [("DRT-1231", "hold20", "X", None)]),
    (["[ERROR DRT-0074] No access point for PIN/din[0]."], [("DRT-0074", None, "din[0]", None)]),
    (["[ERROR DRT-0085] Valid access pattern combination not found for ", "_28_", "sum_flop_0", "Error: x"],
     [("DRT-0085", "_28_", None, None), ("DRT-0085", "sum_flop_0", None, None)]),
])
def test_each_failure_text_is_read(tmp_path, lines, expected):
    failures = read_log(write_log(tmp_path, *lines)).failures
    assert [(item.code, item.instance, item.pin, item.master) for item in failures] == expected


# RUNS OF OPENROAD
def test_prototype_route_log(capsys):
    # The prototype block's own 5_2_route.log (12.7 kB) and 6_final.v, copied whole.
    status, out, err = run(capsys, FIXTURES / "pipe_err_5_2_route.log", FIXTURES / "pipe_err_6_final.v")
    assert (status, err) == (0, "")
    counts = dict(re.findall(r"^(\S+) +(\d+) +0 ", out, re.MULTILINE))
    assert [counts[name] for name in ("cnff_1", "edff_1", "errsticky4_1", "tdff_1")] == ["4"] * 4
    assert counts["sky130_fd_sc_hd__buf_1"] == "39"
    assert sum(map(int, counts.values())) == 88
    assert out.splitlines()[-1] == "total pin-access failures: 0"


def test_real_no_access_point_error(capsys):
    # Whole output of pin_access in OpenROAD 26Q2 on one nand2_1, one buf_1 and an edff_1 named
    # \flop[0] whose LEF had a met1 obstruction over D. The error stops the run, so the log has no
    # summary, and the router spells the instance flop\[0\].
    assert read_log(FIXTURES / "probe_drt0073.log").failures == [
        Failure("DRT-0073", "flop\\[0\\]", "D", "edff_1", 96)]
    status, out, _ = run(capsys, FIXTURES / "probe_drt0073.log", FIXTURES / "probe_drt0073.v")
    assert status == 1
    assert re.search(r"^edff_1 +1 +1 +D ", out, re.MULTILINE)
    assert "router summary: not in the log, last failure DRT-0073 at probe_drt0073.log:96" in out
    assert out.splitlines()[-1] == "total pin-access failures: 1"
