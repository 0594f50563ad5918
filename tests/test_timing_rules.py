import os
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches" / "sta"))

from rules import CONFIG, RULES, SDC, RulesFailure, describe, parse, problems, run  # noqa: E402

RESULTS = Path(os.environ.get("IVMON_BLOCK_RESULTS", ROOT / "build/block/results/sky130hd/pipe_err/base"))
PLATFORM = Path(os.environ.get("IVMON_BLOCK_PLATFORM", ROOT / "build/block/platform"))
NETLIST = RESULTS / "6_final.v"
SPEF = RESULTS / "6_final.spef"
KIT_TT_MISSING = ("the kit cells of block/kit_cells.txt have no tt_025C_1v28 Liberty in the repository yet, "
                  "and the block cannot be timed at tt_025C_1v28 without it")

# Liberty files of each corner, each with what writes it
CORNERS = {
    "ss_n40C_1v28": [(PLATFORM / "lib" / "ivmon_kit__ss_n40C_1v28.lib", "it is written by make block"),
                     (ROOT / "lib" / "ivmon__ss_n40C_1v28.lib", "it is written by make views")],
    "tt_025C_1v28": [(ROOT / "lib" / "ivmon_kit__tt_025C_1v28.lib", KIT_TT_MISSING),
                     (ROOT / "lib" / "ivmon__tt_025C_1v28.lib", "it is written by make views")],
}
BLOCK = [(NETLIST, "it is written by make block"), (SPEF, "it is written by make block")]


def liberty_of(corner):
    for path, writer in CORNERS[corner] + BLOCK:
        if not path.is_file():
            pytest.fail(f"{path} is missing; {writer}")
    return [path for path, _ in CORNERS[corner]]


def timed(corner, workdir, netlist=NETLIST, sdc=SDC, config=CONFIG, extra=()):
    liberty = liberty_of(corner)
    try:
        ends, log = run(liberty, netlist, SPEF, workdir, config=config, sdc=sdc, extra=extra)
    except RulesFailure as error:
        pytest.fail(f"timing of the routed block at {corner}: {error}")
    print(f"\n{corner}, {Path(netlist).name}\n{describe(ends)}")
    return ends, log


# PARSING
REPORT = """\
ivmon_sta all max 1.3196 input_collector/E1 max_delay rise
ivmon_sta edff_shadow max 13.8704 sum_flop_3/D setup fall
ivmon_sta edff_flop max 9.1351 sum_flop_3/D setup rise
ivmon_sta tdff max 12.8715 mix_flop_3/D setup rise
ivmon_sta d_to_err max none
ivmon_sta all min 0.0705 mix_flop_0/D hold rise
ivmon_sta edff_shadow min 0.1079 sum_flop_0/D hold fall
ivmon_sta edff_flop min 5.2187 sum_flop_0/D hold rise
ivmon_sta tdff min 0.0705 mix_flop_0/D hold rise
ivmon_sta d_to_err min none
ivmon_sta err_route max 1.3196 input_collector/E1 max_delay rise
ivmon_sta end
"""


def test_report_parses():
    ends = parse("Warning: a line of the tool\n" + REPORT)
    assert set(ends) == set(RULES)
    assert ends["d_to_err", "max"] is None
    shadow = ends["edff_shadow", "min"]
    assert (shadow.slack, shadow.endpoint, shadow.check, shadow.edge) == (0.1079, "sum_flop_0/D", "hold", "fall")


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("tdff min 0.0705", "tdff min 0,0705"), "unparsed line"),
    (lambda text: text.replace("hold fall", "hold falling"), "unparsed line"),
    (lambda text: text.replace("ivmon_sta err_route max 1.3196 input_collector/E1 max_delay rise\n", ""),
     "no line for err_route max"),
    (lambda text: text.replace("ivmon_sta end\n", ""), "no end line"),
    (lambda text: text.replace("d_to_err min none", "d_to_err max none"), "printed twice"),
    (lambda text: text.replace("ivmon_sta all min", "ivmon_sta every min"), "unknown rule"),
], ids=["comma", "edge word", "missing line", "no end", "twice", "unknown rule"])
def test_report_it_cannot_read_fails(change, message):
    text = change(REPORT)
    assert text != REPORT
    with pytest.raises(RulesFailure, match=message):
        parse(text)


def test_problems_name_each_failed_rule():
    assert problems(parse(REPORT)) == []
    text = REPORT.replace("ivmon_sta tdff min 0.0705 mix_flop_0/D hold rise", "ivmon_sta tdff min none")
    text = text.replace("d_to_err max none", "d_to_err max 2.0000 sum_collector/E3 max_delay rise")
    text = text.replace("edff_shadow min 0.1079", "edff_shadow min -0.1079")
    assert problems(parse(text)) == [
        "d_to_err max is timed, 2.0000 ns at sum_collector/E3",
        "edff_shadow min fails by 0.1079 ns at sum_flop_0/D (hold, fall)",
        "tdff min has no constrained path",
    ]


# ROUTED BLOCK AS BUILT
@pytest.mark.bench
@pytest.mark.parametrize("corner", CORNERS)
def test_block_meets_the_rules(corner, tmp_path):
    ends, log = timed(corner, tmp_path)
    assert not re.search(r"warning|error", log, re.I), f"the run warns:\n{log}"
    found = problems(ends)
    assert not found, f"the routed block fails at {corner}:\n" + "\n".join(found)
    assert ends["edff_shadow", "max"].edge == ends["edff_shadow", "min"].edge == "fall"
    assert ends["edff_flop", "min"].edge == ends["tdff", "min"].edge == "rise"
    assert ends["err_route", "max"].check == "max_delay"


# PLANTED CASES
INSTANCE = re.compile(r"^\s*(\w+)\s+(\\\S+ |\S+)\s*\((.*?)\);", re.M | re.S)
CONNECTION = re.compile(r"\.(\w+)\((\\\S+ |[^()\s]*)\)")
OUTPUTS = {"X", "Y", "Q", "ERR", "LO", "HI"}


def instances_of(text):
    instances = {}
    for match in INSTANCE.finditer(text):
        pins = dict(CONNECTION.findall(match.group(3)))
        if pins:
            instances[match.group(2)] = (match.group(1), pins)
    return instances


def bypass_hold_padding(text, endpoint):
    """Deliberate test bug: takes the hold padding off the short paths into one endpoint.

    The fan-in of the endpoint is followed back to the first chain of the flow's hold buffers
    (hold*, sky130_fd_sc_hd__buf_1) on each branch, and the pin that chain drives is connected to
    the net before it. The buffers stay in the netlist and drive nothing.
    """
    instances = instances_of(text)
    drivers = {net: name for name, (_, pins) in instances.items() for pin, net in pins.items() if pin in OUTPUTS}
    edits, seen = [], set()

    def is_hold(name):
        return name.startswith("hold") and instances[name][0] == "sky130_fd_sc_hd__buf_1"

    def follow(instance, pin):
        if (instance, pin) in seen:
            return
        seen.add((instance, pin))
        net = start = instances[instance][1][pin]
        while net in drivers and is_hold(drivers[net]):
            net = instances[drivers[net]][1]["A"]
        if net != start:
            edits.append((instance, pin, start, net))
            return
        driver = drivers.get(net)
        if driver is None or "CLK" in instances[driver][1]:
            return
        for input_pin in instances[driver][1]:
            if input_pin not in OUTPUTS:
                follow(driver, input_pin)

    follow(*endpoint.split("/"))
    assert edits, f"no hold buffer in the fan-in of {endpoint}"
    for instance, pin, old, new in edits:
        block = re.search(rf"^\s*\S+\s+{re.escape(instance)}\s*\(.*?\);", text, re.M | re.S)
        connection = f".{pin}({old})"
        assert block.group(0).count(connection) == 1, f"{instance} has no single {connection}"
        text = text[:block.start()] + block.group(0).replace(connection, f".{pin}({new})") + text[block.end():]
    return text


def planted_netlist(tmp_path, endpoint):
    if not NETLIST.is_file():
        pytest.fail(f"{NETLIST} is missing; it is written by make block")
    netlist = tmp_path / "6_final_planted.v"
    netlist.write_text(bypass_hold_padding(NETLIST.read_text(), endpoint))
    return netlist


@pytest.mark.bench
def test_edff_without_hold_padding_fails_its_falling_edge_hold(tmp_path):
    # without its padding the path still meets the falling-edge hold at ss_n40C_1v28
    ends, _ = timed("tt_025C_1v28", tmp_path, netlist=planted_netlist(tmp_path, "sum_flop_1/D"))
    worst, shadow, flop = ends["all", "min"], ends["edff_shadow", "min"], ends["edff_flop", "min"]
    assert (worst.endpoint, worst.check, worst.edge) == ("sum_flop_1/D", "hold", "fall")
    assert shadow.endpoint == "sum_flop_1/D" and shadow.slack < 0
    assert flop.slack >= 0, "the rising edge's hold fails as well"


@pytest.mark.bench
def test_tdff_without_hold_padding_fails_its_window_hold(tmp_path):
    ends, _ = timed("ss_n40C_1v28", tmp_path, netlist=planted_netlist(tmp_path, "mix_flop_0/D"))
    worst, window = ends["all", "min"], ends["tdff", "min"]
    assert (worst.endpoint, worst.check, worst.edge) == ("mix_flop_0/D", "hold", "rise")
    assert window.endpoint == "mix_flop_0/D" and window.slack < 0
    assert ends["edff_shadow", "min"].slack >= 0


@pytest.mark.bench
def test_long_err_route_fails_its_bound(tmp_path):
    ends, _ = timed("ss_n40C_1v28", tmp_path, extra=[CASES / "sta_err_route_long.tcl"])
    route = ends["err_route", "max"]
    assert (route.endpoint, route.check) == ("sum_collector/E1", "max_delay")
    assert route.slack < 0
    assert ends["all", "max"] == route


@pytest.mark.bench
def test_d_to_err_without_the_false_path_is_timed(tmp_path):
    text = SDC.read_text()
    cut = "    set_false_path -through $ivmon_detector_d -through $ivmon_detector_err\n"
    assert text.count(cut) == 1
    sdc = tmp_path / "ivmon.sdc"
    sdc.write_text("# Deliberate test bug: the D to ERR false path is taken out.\n" + text.replace(cut, ""))
    ends, _ = timed("ss_n40C_1v28", tmp_path, sdc=sdc)
    assert ends["d_to_err", "max"] is not None and ends["d_to_err", "max"].slack < 0


@pytest.mark.bench
def test_cell_without_liberty_stops_the_run(tmp_path):
    kit = liberty_of("ss_n40C_1v28")[:1]
    with pytest.raises(RulesFailure, match=r"no Liberty cell for \S+ \((cnff|edff|errsticky4|tdff)_1\)"):
        run(kit, NETLIST, SPEF, tmp_path)


# SETTINGS
@pytest.mark.bench
@pytest.mark.parametrize("setting", ["IVMON_CLOCK_PORT", "IVMON_CLOCK_PERIOD", "IVMON_CLOCK_HIGH",
                                     "IVMON_ERR_MAX_DELAY"])
def test_missing_setting_stops_the_sdc(setting, tmp_path, monkeypatch):
    monkeypatch.setenv(setting, "1.0")
    text = CONFIG.read_text()
    config = tmp_path / "config.mk"
    config.write_text(re.sub(rf"^export {setting} = .*\n", "", text, flags=re.M))
    assert config.read_text() != text
    liberty = liberty_of("ss_n40C_1v28")
    with pytest.raises(RulesFailure, match=f"ivmon.sdc: set {setting.lower()} or {setting}"):
        run(liberty, NETLIST, SPEF, tmp_path, config=config)
