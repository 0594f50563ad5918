import argparse
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from edff_1_tt import REPO, SecondFailure, load_liberty, only, table, text_of
from ivmon.characterise import CORNERS, kit_subckt
from ivmon.spice import MODELS, OUTPUT, SPICEINIT, VDD, Failure, Session, check_log, crossing, load_waves, sample

RUN = REPO / "build" / "second" / "kit_driven"
EXTRACTED = REPO / "build" / "extracted"
COLLECTOR = "errsticky4_1"
CLOCK_CHAIN = ("sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__inv_2", "sky130_fd_sc_hd__buf_4")
DATA_CHAIN = ("sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__buf_1")
Q_LOAD = "sky130_fd_sc_hd__xor2_1"      # two of them, Q on input A
WIRE = 5e-15                            # on every net between cells
SOURCE_EDGE = 100e-12                   # 0 to 100 %, the ideal sources in front of the chains
PERIOD, HIGH_PHASE = 10e-9, 5e-9
FIRST_EDGE = 1e-9                       # first rising edge of the clock source
SAMPLE_AFTER = 4e-9                     # the collector is read this long after the judged edge
MAX_STEP = 10e-12
RELTOL = 1e-4
HIGH, LOW = 0.8 * VDD, 0.2 * VDD
SLEW_LOW, SLEW_HIGH = 0.2, 0.8          # the Liberty's slew thresholds
TOLERANCE, FLOOR = 0.05, 2e-12
CLOSE_STEPS = 11                        # halvings of the shadow's closing bracket
CLOSE_BRACKET = (-3e-9, 1e-9)           # D source from the falling clock source edge: taken, missed
PORTS = ("CLK", "D", "VGND", "VNB", "VPB", "VPWR", "Q", "ERR")


# CIRCUIT
def chain(name, cells, source, output):
    nets = [source] + [f"{name}{index}" for index in range(1, len(cells))] + [output]
    return [f"x{name}{index} {nets[index]} vgnd vgnd vpwr vpwr {nets[index + 1]} {cell}"
            for index, cell in enumerate(cells)], nets[1:]


def source(start, events):
    """pwl text of an ideal source from `start`, with (middle time, level) edges of SOURCE_EDGE."""
    level, points = start, [(0.0, start)]
    for moment, new in sorted(events):
        if moment - SOURCE_EDGE / 2 <= points[-1][0]:
            raise Failure(f"source edges at {moment * 1e9:.3f} ns overlap")
        if new != level:
            points += [(moment - SOURCE_EDGE / 2, level), (moment + SOURCE_EDGE / 2, new)]
            level = new
    return "pwl(" + " ".join(f"{moment:.13g} {value * VDD:g}" for moment, value in points) + ")"


def clock_edges(count=3):
    """Rising and falling edges of the clock source."""
    rises = [FIRST_EDGE + index * PERIOD for index in range(count)]
    return rises, [rise + HIGH_PHASE for rise in rises]


def netlist_of(cell):
    path = EXTRACTED / f"{cell}.spice"
    if not path.is_file():
        raise Failure(f"no extracted netlist {path}; it is written by make")
    return path


def check_ports(path, cell, ports):
    text = path.read_text(errors="replace")
    header = next((line.split() for line in text.splitlines() if line.lower().startswith(f".subckt {cell} ")), None)
    if header is None or tuple(header[2:]) != tuple(ports):
        raise Failure(f"{path}: expected .subckt {cell} {' '.join(ports)}")


@dataclass
class Bench:
    """The cell between kit drivers and kit loads, its ERR into the collector on the same clock.

    CLK and D are driven through CLOCK_CHAIN and DATA_CHAIN from ideal sources, Q drives input A of
    two Q_LOAD cells, and the collector is cleared until the high phase before the judged edge.
    """
    cell: str
    corner: str
    run: Path
    probes: tuple = ("clk", "d", "q", "err", "col")
    runs: int = 0
    session: Session = None
    stop: float = field(init=False)

    def __post_init__(self):
        if self.corner not in CORNERS:
            raise Failure(f"unknown corner {self.corner}")
        rises, _ = clock_edges()
        self.stop = rises[2] + SAMPLE_AFTER + 1e-9
        self.run.mkdir(parents=True, exist_ok=True)
        (self.run / ".spiceinit").write_text(SPICEINIT)
        dut, collector = netlist_of(self.cell), netlist_of(COLLECTOR)
        check_ports(dut, self.cell, PORTS)
        check_ports(collector, COLLECTOR, ("CLK", "E0", "E1", "E2", "E3", "RESET_B", "VGND", "VNB", "VPB",
                                           "VPWR", "ERR"))
        kit = sorted(set(CLOCK_CHAIN + DATA_CHAIN + (Q_LOAD,)))
        (self.run / "kit.spice").write_text("".join(kit_subckt(name) for name in kit))
        self.netlists = (dut.resolve(), collector.resolve())

    def deck(self, d_start, d_events):
        process, temperature = CORNERS[self.corner]
        rises, falls = clock_edges()
        clock_lines, clock_nets = chain("c", CLOCK_CHAIN, "clk_src", "clk")
        data_lines, data_nets = chain("d", DATA_CHAIN, "d_src", "d")
        release = rises[1] + PERIOD / 4
        lines = [f"* {self.cell} between kit drivers and loads, {self.corner}", f".lib {MODELS} {process}",
                 ".include kit.spice"] + [f".include {path}" for path in self.netlists] + [
                 f".temp {temperature}", f".option reltol={RELTOL:g}", f"vpwr vpwr 0 {VDD}", "vgnd vgnd 0 0",
                 f"vclk clk_src 0 {source(0, [(rise, 1) for rise in rises] + [(fall, 0) for fall in falls])}",
                 f"vd d_src 0 {source(d_start, d_events)}",
                 f"vreset reset_b 0 {source(0, [(release, 1)])}"]
        lines += clock_lines + data_lines
        lines += [f"xdut clk d vgnd vgnd vpwr vpwr q err {self.cell}"]
        lines += [f"xq{index} q vgnd vgnd vgnd vpwr vpwr q{index} {Q_LOAD}" for index in (1, 2)]
        lines += [f"xcol clk err vgnd vgnd vgnd reset_b vgnd vgnd vpwr vpwr col {COLLECTOR}"]
        wired = clock_nets + data_nets + ["q", "err", "q1", "q2", "col"]
        lines += [f"cw_{net} {net} 0 {WIRE:g}" for net in wired]
        return lines

    def analysis(self):
        return f"tran {MAX_STEP / 5:g} {self.stop:.13g} 0 {MAX_STEP:g}"

    def write(self, name):
        return f"wrdata {name}.txt " + " ".join(f"v({probe})" for probe in self.probes)

    def simulate(self, d_start, d_events, fresh=False):
        """One transient; a fresh one runs its own ngspice in batch mode, the others share a session."""
        self.runs += 1
        name = f"{'fresh' if fresh else 'run'}_{self.runs:03d}"
        circuit = self.deck(d_start, d_events)
        control = [".control"] + OUTPUT + [self.analysis(), self.write(name), ".endc"]
        (self.run / f"{name}.sp").write_text("\n".join(circuit + control + [".end"]) + "\n")
        output = self.run / f"{name}.txt"
        output.unlink(missing_ok=True)
        if fresh:
            try:
                result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=self.run, capture_output=True, text=True)
            except FileNotFoundError:
                raise Failure("ngspice is not installed") from None
            log = self.run / f"{name}.log"
            log.write_text(result.stdout + result.stderr)
            check_log(result.returncode, result.stdout + result.stderr, log)
        else:
            if self.session is None:
                (self.run / "session.sp").write_text("\n".join(circuit + [".end"]) + "\n")
                self.session = Session(self.run, "session.sp")
            text = source(d_start, d_events)[4:-1]
            self.session.command([f"alter @vd[pwl] = [ {text} ]", self.analysis(), self.write(name), "destroy all"],
                                 name)
        return name, load_waves(output, self.probes, self.stop)

    def close(self):
        if self.session is not None:
            returncode, self.session = self.session.close(), None
            if returncode != 0:
                raise Failure(f"ngspice quit with {returncode}, see {self.run / 'session.log'}")


# MEASUREMENT
def slew(waves, node, rising, after):
    """20 to 80 % time of the first edge of `node` after `after`."""
    low, high = SLEW_LOW * VDD, SLEW_HIGH * VDD
    first = crossing(waves, node, rising, after, level=low if rising else high)
    return crossing(waves, node, rising, first, level=high if rising else low) - first


def level(waves, node, moment):
    """1 or 0, or None between 20 and 80 % of VDD."""
    value = sample(waves, node, moment)
    return 1 if value >= HIGH else 0 if value <= LOW else None


@dataclass
class Trial:
    name: str
    offset: float               # s, D's middle at the pin before CLK's falling middle at the pin
    clock_slew: float           # s, CLK's falling edge at the pin
    data_slew: float            # s, D's edge at the pin
    q: int                      # Q's level before the next rising edge, None between 20 and 80 %
    collector: int              # the collector's ERR after the next rising edge
    volts: tuple                # Q and the collector's ERR at those moments


def close_trial(bench, rising, before_fall, fresh=False):
    """D moves once in the high phase after a rising edge that stores the old level, its source edge
    `before_fall` ahead of the falling clock source edge; the collector reads ERR at the next edge."""
    rises, falls = clock_edges()
    old = 0 if rising else 1
    name, waves = bench.simulate(old, [(falls[1] - before_fall, 1 - old)], fresh)
    edge = crossing(waves, "clk", True, rises[1] - PERIOD / 4)
    fall = crossing(waves, "clk", False, edge)
    moved = crossing(waves, "d", rising, edge)
    following = crossing(waves, "clk", True, fall)
    moment, later = following - 0.2e-9, following + SAMPLE_AFTER
    return Trial(name, fall - moved, slew(waves, "clk", False, edge), slew(waves, "d", rising, edge),
                 level(waves, "q", moment), level(waves, "col", later),
                 (sample(waves, "q", moment), sample(waves, "col", later)))


def shadow_close(trial, steps=CLOSE_STEPS, bracket=CLOSE_BRACKET):
    """The last D that the shadow latch takes and the first it misses, by bisection of the D source's
    time from the falling clock source edge, both ends run again fresh.

    trial(before_fall, fresh) returns a Trial. A trial is taken when the collector holds ERR high after
    the next edge; an undecided collector counts as missed.
    """
    taken_at, missed_at = -bracket[0], -bracket[1]

    def taken(run):
        return run.collector == 1

    taken_trial, missed_trial = trial(taken_at, False), trial(missed_at, False)
    if not taken(taken_trial) or taken(missed_trial):
        raise Failure(f"the close is outside the bracket: D {taken_trial.offset * 1e9:+.3f} ns before the fall "
                      f"{'taken' if taken(taken_trial) else 'missed'}, {missed_trial.offset * 1e9:+.3f} ns "
                      f"{'taken' if taken(missed_trial) else 'missed'}")
    for _ in range(steps):
        middle = (taken_at + missed_at) / 2
        run = trial(middle, False)
        if taken(run):
            taken_at, taken_trial = middle, run
        else:
            missed_at, missed_trial = middle, run
    if not taken(trial(taken_at, True)) or taken(trial(missed_at, True)):
        raise Failure(f"fresh runs disagree with the search at {taken_trial.offset * 1e12:+.1f} and "
                      f"{missed_trial.offset * 1e12:+.1f} ps before the fall")
    if not taken_trial.offset > missed_trial.offset:
        raise Failure(f"the last D taken ({taken_trial.offset * 1e12:+.1f} ps before the fall) is not earlier "
                      f"than the first missed ({missed_trial.offset * 1e12:+.1f} ps)")
    return taken_trial, missed_trial


# LIBERTY
def lookup(first_index, second_index, values, first, second):
    """Bilinear interpolation of a table, extrapolated linearly past its ends as OpenSTA does."""
    def bracket(index, value):
        position = int(np.clip(np.searchsorted(index, value) - 1, 0, len(index) - 2))
        low, high = index[position], index[position + 1]
        return position, (value - low) / (high - low)
    if len(first_index) < 2 or len(second_index) < 2:
        raise SecondFailure("a table of fewer than two points a side")
    i, x = bracket(first_index, first)
    j, y = bracket(second_index, second)
    corners = values[i:i + 2, j:j + 2]
    return float((1 - x) * (1 - y) * corners[0, 0] + x * (1 - y) * corners[1, 0]
                 + (1 - x) * y * corners[0, 1] + x * y * corners[1, 1])


def setup_falling(path, cell, rising, clock_slew, data_slew):
    """The Liberty's setup_falling of D at the given CLK and D slews, in seconds."""
    library = load_liberty(path)
    if text_of(library.get("time_unit")).lower() != "1ns":
        raise SecondFailure(f"{path}: time_unit is {text_of(library.get('time_unit'))}, expected 1ns")
    templates = {text_of(group.args[0]): group for group in library.get_groups("lu_table_template") if group.args}
    found = only([group for group in library.get_groups("cell") if group.args and text_of(group.args[0]) == cell],
                 f"{path}: cell {cell}")
    pin = only([group for group in found.get_groups("pin") if group.args and text_of(group.args[0]) == "D"],
               f"{cell} pin D")
    timing = only([group for group in pin.get_groups("timing") if text_of(group.get("related_pin")) == "CLK"
                   and text_of(group.get("timing_type")) == "setup_falling"], f"{cell} D setup_falling")
    where = f"{cell} D setup_falling {'rise' if rising else 'fall'}_constraint"
    group = only(timing.get_groups(f"{'rise' if rising else 'fall'}_constraint"), where)
    template = templates.get(text_of(group.args[0]) if group.args else "")
    variables = [text_of(template.get(key)) if template is not None else None for key in ("variable_1", "variable_2")]
    (first_index, second_index), values = table(group, templates, where)
    if variables == ["related_pin_transition", "constrained_pin_transition"]:
        value = lookup(first_index, second_index, values, clock_slew * 1e9, data_slew * 1e9)
    elif variables == ["constrained_pin_transition", "related_pin_transition"]:
        value = lookup(first_index, second_index, values, data_slew * 1e9, clock_slew * 1e9)
    else:
        raise SecondFailure(f"{where}: template variables {variables}")
    return value * 1e-9


def holds(needed, promised):
    """The Liberty may promise a close no later than the cell gives, within 5 % or 2 ps."""
    return needed <= promised + max(TOLERANCE * abs(needed), FLOOR)


# REPORT
@dataclass
class Row:
    corner: str
    rising: bool
    needed: float
    promised: float
    taken: Trial
    missed: Trial

    def text(self):
        return (f"{self.corner} D {'rise' if self.rising else 'fall'}: CLK fall {self.taken.clock_slew * 1e9:.3f} ns "
                f"and D {self.taken.data_slew * 1e9:.3f} ns at the pins, the shadow takes D "
                f"{self.needed * 1e9:.3f} ns before the fall and misses it "
                f"{self.missed.offset * 1e9:.3f} ns before, Liberty's setup_falling {self.promised * 1e9:.3f} ns: "
                f"{'holds' if holds(self.needed, self.promised) else 'PROMISES A LATER CLOSE'}")


def edff_close(cell, corner, rising, liberty=None, run=RUN):
    liberty = Path(liberty or REPO / "lib" / f"ivmon__{corner}.lib")
    bench = Bench(cell, corner, Path(run) / f"{cell}_{corner}_{'rise' if rising else 'fall'}")
    try:
        taken, missed = shadow_close(lambda before_fall, fresh: close_trial(bench, rising, before_fall, fresh))
    finally:
        bench.close()
    promised = setup_falling(liberty, cell, rising, taken.clock_slew, taken.data_slew)
    return Row(corner, rising, taken.offset, promised, taken, missed)


def main(argv=None):
    parser = argparse.ArgumentParser(description="edff's shadow close with kit drivers against setup_falling")
    parser.add_argument("--cell", default="edff_1")
    parser.add_argument("--corner", choices=sorted(CORNERS), action="append")
    parser.add_argument("--run-dir", type=Path, default=RUN)
    args = parser.parse_args(argv)
    status = 0
    for corner in args.corner or sorted(CORNERS):
        for rising in (True, False):
            try:
                row = edff_close(args.cell, corner, rising, run=args.run_dir)
            except (Failure, SecondFailure) as error:
                print(f"{args.cell} {corner}: {error}", file=sys.stderr)
                return 2
            print(f"{args.cell} {row.text()}")
            status |= not holds(row.needed, row.promised)
    return status


if __name__ == "__main__":
    sys.exit(main())
