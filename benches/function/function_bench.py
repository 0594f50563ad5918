import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ivmon.spice import (MODELS, OUTPUT, SPICEINIT, VDD, Failure, Session, check_log, crossing,  # noqa: F401
                         load_waves, sample)

REPO = Path(__file__).resolve().parents[2]

RAMP = 50e-12               # 0 to 100 %, on every input
LOAD = 5e-15                # on every output
SETUP = 200e-12             # outputs are sampled this long before a rising CLK edge
HIGH, LOW = 0.8 * VDD, 0.2 * VDD
CORNERS = {"tt_025C_1v28": ("tt", 25), "ss_n40C_1v28": ("ss", -40)}


# NETLIST
def convert(cdl, target):
    """Write the CDL's M devices as instances of the kit subcircuits."""
    lines = []
    for text in cdl.read_text().splitlines():
        fields = text.split()
        if not fields or fields[0].startswith("*"):
            continue
        keyword = fields[0].upper()
        if keyword in (".SUBCKT", ".ENDS"):
            lines.append(text.strip())
            continue
        if keyword[0] != "M" or len(fields) < 6:
            raise Failure(f"{cdl}: cannot convert '{text.strip()}'")
        name, drain, gate, source, bulk, model, *params = fields
        try:
            values = dict(param.lower().split("=", 1) for param in params)
            width, length, count = float(values["w"]), float(values["l"]), int(values.get("m", "1"))
        except (KeyError, ValueError):
            raise Failure(f"{cdl}: {name} needs plain w, l (microns) and an integer m") from None

        # The kit subcircuits take m as the finger count and default the junctions to zero, so
        # each finger gets 0.29 um of diffusion on both sides, as the extracted fingers have.
        area, perimeter = width * 0.29, 2 * (width + 0.29)
        lines.append(f"x{name} {drain} {gate} {source} {bulk} sky130_fd_pr__{model} w={width:g} l={length:g} "
                     f"ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g} m={count}")
    target.write_text("\n".join(lines) + "\n")


def prepare(run, cell, ports, netlist=None, cdl=None):
    """Fill the run folder with the .spiceinit and CELL.spice, from the extracted netlist or the CDL."""
    run.mkdir(parents=True, exist_ok=True)
    (run / ".spiceinit").write_text(SPICEINIT)
    target = run / f"{cell}.spice"
    if cdl is not None:
        if not cdl.is_file():
            raise Failure(f"no schematic {cdl}")
        convert(cdl, target)
    else:
        if not netlist.is_file():
            raise Failure(f"no netlist {netlist}")
        target.write_text(netlist.read_text())
    header = re.search(r"^\.subckt\s+(\S+)\s+(.*)$", target.read_text(), re.I | re.M)
    if not header or header.group(1) != cell:
        raise Failure(f"{netlist or cdl} has no .subckt {cell}")
    if header.group(2).split() != list(ports):
        raise Failure(f"{netlist or cdl}: ports {header.group(2).split()}, expected {list(ports)}")
    return target


# STIMULUS
def pwl(start, events):
    """Source text for a logic input that starts at `start` and takes each (50 % time, level)."""
    level = start
    points = [(0.0, level)]
    for time, new in sorted(events):
        if time - RAMP / 2 <= points[-1][0]:
            raise Failure(f"input events at {time * 1e9:.3f} ns overlap")
        if new != level:
            points += [(time - RAMP / 2, level), (time + RAMP / 2, new)]
            level = new
    return "pwl(" + " ".join(f"{time:.12g} {value * VDD:g}" for time, value in points) + ")"


@dataclass
class Bench:
    cell: str
    corner: str
    run: Path
    pins: tuple                 # instance pins in port order
    outputs: tuple              # pins that get the load
    step: float
    max_step: float
    runs: int = 0
    session: Session = None
    sources: tuple = ()

    def deck(self, name, sources, stop, probes):
        process, temperature = CORNERS[self.corner]
        circuit = [f"* {self.cell} function bench, {name}, {self.corner}",
                   f".lib {MODELS} {process}", f".include {self.cell}.spice", f".temp {temperature}",
                   f"vpwr vpwr 0 {VDD}", "vgnd vgnd 0 0",
                   f"xdut {' '.join(self.pins)} {self.cell}"]
        circuit += [f"v{pin} {pin} 0 {pwl(*events)}" for pin, events in sources.items()]
        circuit += [f"c{pin} {pin} 0 {LOAD:g}" for pin in self.outputs]
        control = [".control"] + OUTPUT + [self.analysis(stop), self.write(name, probes), ".endc"]
        return circuit, control

    def analysis(self, stop):
        return f"tran {self.step:g} {stop:.12g} 0 {self.max_step:g}"

    def write(self, name, probes):
        return f"wrdata {name}.txt " + " ".join(f"v({probe})" for probe in probes)

    def simulate(self, name, sources, stop, probes, fresh=False):
        """One transient with ideal logic sources, as {"time": ..., probe: ...} up to `stop`.

        Runs share the session's ngspice, whose sources are altered from run to run. A fresh run
        starts its own ngspice in batch mode. Either way the run's deck is left as NAME.sp.
        """
        self.runs += 1
        circuit, control = self.deck(name, sources, stop, probes)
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
            return load_waves(output, probes, stop)

        if self.session is None:
            (self.run / "session.sp").write_text("\n".join(circuit + [".end"]) + "\n")
            self.session, self.sources = Session(self.run, "session.sp"), tuple(sources)
        elif tuple(sources) != self.sources:
            raise Failure(f"{name} drives {tuple(sources)}, the session {self.sources}")
        alter = [f"alter @v{pin}[pwl] = [ {pwl(*events)[4:-1]} ]" for pin, events in sources.items()]
        self.session.command(alter + [self.analysis(stop), self.write(name, probes), "destroy all"], name)
        return load_waves(output, probes, stop)

    def close(self):
        if self.session is not None:
            returncode = self.session.close()
            self.session = None
            if returncode != 0:
                raise Failure(f"ngspice quit with {returncode}, see {self.run / 'session.log'}")


# MEASUREMENT
def level(waves, node, time):
    """Logic level of `node` at `time`, None between 20 and 80 % of VDD."""
    value = sample(waves, node, time)
    if value >= HIGH:
        return 1
    if value <= LOW:
        return 0
    return None


def logic(waves, node, time):
    """Logic level of `node` at `time`; a value between 20 and 80 % of VDD fails."""
    value = level(waves, node, time)
    if value is None:
        raise Failure(f"{node} is {sample(waves, node, time):.3f} V at {time * 1e9:.3f} ns, neither high nor low")
    return value


def span(waves, node, start, end):
    """Least and greatest value of `node` from `start` to `end`, both ends included."""
    inside = (waves["time"] > start) & (waves["time"] < end)
    values = np.concatenate(([sample(waves, node, start)], waves[node][inside], [sample(waves, node, end)]))
    return float(values.min()), float(values.max())


def rising_edges(waves, count, node="clk"):
    edges = []
    for _ in range(count):
        edges.append(crossing(waves, node, True, edges[-1] if edges else 0.0))
    return edges


# SEARCH
def bisect(detect, caught, missed, steps):
    """Last caught and first missed offset after `steps` halvings of the bracket (caught, missed).

    The ends may come in either order. detect(offset) returns (caught, measured offset), and both
    ends are simulated first, so a bracket that does not contain the edge fails.
    """
    if steps < 1 or caught == missed:
        raise Failure(f"bisection needs a bracket of two offsets and at least one step")
    caught_run, missed_run = detect(caught), detect(missed)
    if not caught_run[0] or missed_run[0]:
        raise Failure(f"the edge is outside the bracket: {'caught' if caught_run[0] else 'missed'} at "
                      f"{caught * 1e12:+.1f} ps, {'caught' if missed_run[0] else 'missed'} at {missed * 1e12:+.1f} ps")
    for _ in range(steps):
        middle = (caught + missed) / 2
        run = detect(middle)
        if run[0]:
            caught, caught_run = middle, run
        else:
            missed, missed_run = middle, run
    return (caught, caught_run[1]), (missed, missed_run[1])


def confirm(detect, inside, outside):
    """Fresh runs just inside and just outside an edge must be caught and missed."""
    caught, missed = detect(inside)[0], detect(outside)[0]
    if not caught or missed:
        raise Failure(f"confirmation disagrees: {'caught' if caught else 'missed'} at {inside * 1e12:+.1f} ps "
                      f"inside the edge, {'caught' if missed else 'missed'} at {outside * 1e12:+.1f} ps outside")
