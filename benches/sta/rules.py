import argparse
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

REPO = Path(__file__).resolve().parents[2]
SCRIPT = Path(__file__).resolve().parent / "rules.tcl"
SDC = REPO / "lib" / "ivmon.sdc"
CONFIG = REPO / "block" / "config.mk"
CPUS = "6,7"

RULES = [(rule, delay) for delay in ("max", "min")
         for rule in ("all", "edff_shadow", "edff_flop", "tdff", "d_to_err")] + [("err_route", "max")]
UNTIMED = {("d_to_err", "max"), ("d_to_err", "min")}         # cut by the false path
LINE = re.compile(r"ivmon_sta (\w+) (min|max) (?:none|(-?\d+\.\d+) (\S+) (\w+) (rise|fall))")


class RulesFailure(Exception):
    pass


@dataclass
class PathEnd:
    slack: float                # ns
    endpoint: str
    check: str                  # hold, setup or max_delay
    edge: str                   # clock edge of the check, rise or fall


# PARSING
def parse(text):
    ends = {}
    finished = False
    for line in text.splitlines():
        if not line.startswith("ivmon_sta"):
            continue
        if line == "ivmon_sta end":
            finished = True
            continue
        match = LINE.fullmatch(line)
        if not match:
            raise RulesFailure(f"unparsed line: {line!r}")
        rule, delay, slack, endpoint, check, edge = match.groups()
        if (rule, delay) not in RULES:
            raise RulesFailure(f"unknown rule {rule} {delay}: {line!r}")
        if (rule, delay) in ends:
            raise RulesFailure(f"{rule} {delay} printed twice")
        ends[rule, delay] = None if slack is None else PathEnd(float(slack), endpoint, check, edge)
    missing = [f"{rule} {delay}" for rule, delay in RULES if (rule, delay) not in ends]
    if missing:
        raise RulesFailure(f"no line for {', '.join(missing)}")
    if not finished:
        raise RulesFailure("no end line, the run stopped early")
    return ends


def describe(ends):
    rows = []
    for (rule, delay), end in ends.items():
        if end is None:
            rows.append(f"{rule:12} {delay}  no constrained path")
        else:
            rows.append(f"{rule:12} {delay}  {end.slack:9.4f} ns  {end.check:9} {end.edge:4} {end.endpoint}")
    return "\n".join(rows)


def problems(ends):
    found = []
    for (rule, delay), end in ends.items():
        if (rule, delay) in UNTIMED:
            if end is not None:
                found.append(f"{rule} {delay} is timed, {end.slack:.4f} ns at {end.endpoint}")
        elif end is None:
            found.append(f"{rule} {delay} has no constrained path")
        elif end.slack < 0:
            found.append(f"{rule} {delay} fails by {-end.slack:.4f} ns at {end.endpoint} ({end.check}, {end.edge})")
    return found


# RUN
def sdc_settings(sdc):
    return [name.upper() for name in re.findall(r"ivmon_setting (\w+)", Path(sdc).read_text())]


def run(liberty, netlist, spef, workdir, config=CONFIG, sdc=SDC, extra=()):
    for path in [*liberty, netlist, spef, config, sdc, *extra]:
        if not Path(path).is_file():
            raise RulesFailure(f"no file {path}")
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)

    # The settings come from the config only, never from the caller's environment.
    environment = {key: value for key, value in os.environ.items() if key not in sdc_settings(sdc)}
    environment.update({
        "IVMON_STA_LIBERTY": " ".join(str(Path(path).resolve()) for path in liberty),
        "IVMON_STA_NETLIST": str(Path(netlist).resolve()),
        "IVMON_STA_SPEF": str(Path(spef).resolve()),
        "IVMON_STA_CONFIG": str(Path(config).resolve()),
        "IVMON_STA_SDC": str(Path(sdc).resolve()),
        "IVMON_STA_EXTRA": " ".join(str(Path(path).resolve()) for path in extra),
    })
    command = ["taskset", "-c", CPUS, "sta", "-no_splash", "-exit", str(SCRIPT)]
    try:
        result = subprocess.run(command, cwd=workdir, env=environment, capture_output=True, text=True,
                                timeout=300)
    except FileNotFoundError as error:
        raise RulesFailure(f"cannot run {command[0]}: {error}") from error
    log = result.stdout + result.stderr
    (workdir / "sta.log").write_text(log)
    if result.returncode != 0:
        tail = "\n".join(log.splitlines()[-10:])
        raise RulesFailure(f"sta exited with {result.returncode}, log {workdir / 'sta.log'}:\n{tail}")
    return parse(result.stdout), log


def main():
    parser = argparse.ArgumentParser(description="Times the routed block with lib/ivmon.sdc.")
    parser.add_argument("--liberty", type=Path, action="append", required=True,
                        help="a Liberty file of the corner, once for each file")
    parser.add_argument("--netlist", type=Path, required=True)
    parser.add_argument("--spef", type=Path, required=True)
    parser.add_argument("--config", type=Path, default=CONFIG)
    parser.add_argument("--sdc", type=Path, default=SDC)
    parser.add_argument("--extra", type=Path, action="append", default=[],
                        help="a Tcl file sourced after the SDC")
    parser.add_argument("--workdir", type=Path, default=REPO / "build" / "sta")
    arguments = parser.parse_args()
    try:
        ends, _ = run(arguments.liberty, arguments.netlist, arguments.spef, arguments.workdir,
                      arguments.config, arguments.sdc, arguments.extra)
    except RulesFailure as error:
        print(f"rules: {error}", file=sys.stderr)
        return 2
    print(describe(ends))
    found = problems(ends)
    for problem in found:
        print(problem, file=sys.stderr)
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main())
