import argparse
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from ivmon.pinaccess import LefError, pin_access, read_lef

KIT_PREFIX = "sky130_fd_sc_hd__"
BLOCK_PINS = "(block pins)"


class ReportError(Exception):
    pass


@dataclass(frozen=True)
class Failure:
    code: str                  # DRT-0073
    instance: str | None       # None for a block pin
    pin: str | None            # None when the router names only the instance
    master: str | None         # as the message names it, if it does
    line: int


@dataclass
class RouteLog:
    path: str
    failures: list
    summary: dict              # "#stdCellPinNoAp" -> count, summed over the sections


@dataclass
class Row:
    master: str
    instances: int | None
    ours: bool
    failed: set = field(default_factory=set)      # (instance, pin)
    access: dict | None = None                     # pin -> Access


# ROUTER MESSAGES
# The texts are those of OpenROAD 26Q2. Pin access runs once per unique instance (master, orientation
# and track offset), so the router names one instance of each class. DRT-0087 is a warning and pin
# access goes on, while DRT-0073 and the other errors stop the run before the router's summary.
TAG = re.compile(r"\[(?P<severity>[A-Z]+) DRT-(?P<number>\d{4})\] ?(?P<text>.*)")
SECTION_START = "[INFO DRT-0165] Start pin access."
SECTION_END = "[INFO DRT-0166] Complete pin access."
SUMMARY = re.compile(r"(?P<key>#stdCellPinNoAp|#macroNoAp)\s*=\s*(?P<count>\d+)")
TERM = r"(?P<instance>\S+)/(?P<pin>[^/\s]+)"
MASTER = r"(?P<master>[^\s()]+)"
MESSAGES = {
    "0073": re.compile(rf"No access point for {TERM} \({MASTER}\)\."),
    "0074": re.compile(r"No access point for PIN/(?P<pin>\S+)\."),
    "0085": re.compile(r"Valid access pattern combination not found for"),
    "0086": re.compile(rf"Term {TERM} \({MASTER}\) does not have any access point\."),
    "0087": re.compile(rf"No valid pattern for unique instance (?P<instance>\S+), master is {MASTER}\."),
    "0090": re.compile(rf"Valid access pattern not found for inst (?P<instance>[^\s(]+)\({MASTER}\)\."),
    "0091": re.compile(rf"{TERM} does not have valid access points\."),
    "1231": re.compile(rf"Pin {TERM} does not have access point"),
}
LOOKS_LIKE = re.compile(r"access (point|pattern)|#stdCellPinNoAp|#macroNoAp", re.IGNORECASE)


def read_text(path, what):
    path = Path(path)
    try:
        data = path.read_bytes()
    except OSError as error:
        raise ReportError(f"{path}: cannot read {what}: {error.strerror}") from None
    try:
        return data.decode("utf-8")
    except UnicodeDecodeError as error:
        line = data[:error.start].count(b"\n") + 1
        raise ReportError(f"{path}:{line}: {what} is not a text file") from None


def read_log(path):
    lines = read_text(path, "router log").splitlines()
    failures = []
    summary = {}
    sections = []                                  # [first line, resolved]
    index = 0

    def fail(message):
        raise ReportError(f"{path}:{number}: {message}: {line}")

    while index < len(lines):
        number = index + 1
        line = lines[index].strip()
        index += 1

        # SECTION MARKERS
        if line == SECTION_START:
            if sections and not sections[-1][1]:
                fail(f"pin access started again, the one of line {sections[-1][0]} neither completed nor failed")
            sections.append([number, False])
            continue
        if line == SECTION_END:
            if not sections:
                fail("pin access completes before it starts")
            sections[-1][1] = True
            continue

        tag = TAG.fullmatch(line)
        candidate = (tag and tag["number"] in MESSAGES) or LOOKS_LIKE.search(line)
        if not candidate:
            continue
        if not sections:
            fail("pin-access message before the start of pin access")

        # ROUTER SUMMARY
        summary_match = SUMMARY.fullmatch(line)
        if summary_match:
            key = summary_match["key"]
            summary[key] = summary.get(key, 0) + int(summary_match["count"])
            continue

        # FAILURES
        if not tag or tag["number"] not in MESSAGES:
            fail("unrecognised pin-access message")
        code = f"DRT-{tag['number']}"
        message = MESSAGES[tag["number"]].fullmatch(tag["text"].strip())
        if not message:
            fail(f"cannot parse {code}")
        fields = message.groupdict()
        if tag["number"] == "0085":
            # The instances of the failed row follow, one a line.
            names = []
            while index < len(lines) and re.fullmatch(r"\S+", lines[index].strip()):
                names.append(lines[index].strip())
                index += 1
            if not names:
                fail(f"{code} names no instance on the lines below")
            failures += [Failure(code, name, None, None, number) for name in names]
        elif tag["number"] == "0074" or fields.get("instance") == "PIN":
            failures.append(Failure(code, None, fields["pin"], None, number))
        else:
            failures.append(Failure(code, fields["instance"], fields.get("pin"), fields.get("master"), number))
        sections[-1][1] = True

    if not sections:
        raise ReportError(f"{path}:{len(lines)}: no pin-access section (no '{SECTION_START}' line)")
    if not sections[-1][1]:
        raise ReportError(f"{path}:{len(lines)}: pin access of line {sections[-1][0]} neither completed "
                          "nor reported a failure, the log is cut short")
    if not failures and any(summary.values()):
        counts = ", ".join(f"{key} = {count}" for key, count in summary.items())
        raise ReportError(f"{path}: the router counts pins without access ({counts}) but names none")
    return RouteLog(str(path), failures, summary)


# NETLIST
DECLARATIONS = {"input", "output", "inout", "wire", "reg", "tri", "supply0", "supply1",
                "assign", "parameter", "localparam", "defparam"}
INSTANCE = re.compile(r"(?P<master>[A-Za-z_][\w$]*)\s+(?:#\s*\(.*\)\s*)?"
                      r"(?P<name>\\\S+|[A-Za-z_][\w$]*)\s*\(.*\)", re.DOTALL)


def _blank(match):
    return re.sub(r"[^\n]", " ", match.group())


def odb_name(name):
    # OpenROAD stores an escaped Verilog name with its brackets and slashes escaped, so the
    # router names \a[0] as a\[0\]. Other characters are kept as written.
    if not name.startswith("\\"):
        return name
    return re.sub(r"([\[\]/])", r"\\\1", name[1:])


def read_netlist(path):
    """Instance name, as OpenROAD spells it, -> master, from a flat gate-level Verilog netlist."""
    text = read_text(path, "netlist")
    text = re.sub(r"/\*.*?\*/|\(\*.*?\*\)", _blank, text, flags=re.DOTALL)
    text = re.sub(r"//[^\n]*|^[ \t]*`[^\n]*", "", text, flags=re.MULTILINE)
    text = re.sub(r"\bendmodule\b", ";", text)

    instances = {}
    modules = 0
    line = 1
    counted = 0
    for chunk in re.finditer(r"([^;]*);", text + ";"):
        statement = chunk.group(1).strip()
        if not statement:
            continue
        start = chunk.start() + len(chunk.group(1)) - len(chunk.group(1).lstrip())
        line += text.count("\n", counted, start)
        counted = start

        word = re.match(r"[^\s(\[#]*", statement).group()
        if word == "module":
            modules += 1
            if modules > 1:
                raise ReportError(f"{path}:{line}: a second module, the report reads a flat netlist only")
            continue
        if not modules:
            raise ReportError(f"{path}:{line}: statement outside a module")
        if word in DECLARATIONS:
            continue

        match = INSTANCE.fullmatch(statement)
        if not match:
            raise ReportError(f"{path}:{line}: cannot read statement: {' '.join(statement.split()[:3])}")
        name = odb_name(match["name"])
        if name in instances:
            raise ReportError(f"{path}:{line}: instance {name} appears twice")
        instances[name] = match["master"]

    if not instances:
        raise ReportError(f"{path}: no cell instance")
    return instances


# REPORT
def build_report(log_path, netlist_path, lef_paths):
    log = read_log(log_path)
    instances = read_netlist(netlist_path)

    macros = {}
    for lef_path in lef_paths:
        try:
            library = read_lef(lef_path)
        except LefError as error:
            raise ReportError(str(error)) from None
        for name, macro in library.macros.items():
            if name in macros:
                raise ReportError(f"{lef_path}: MACRO {name} is in two LEF files")
            macros[name] = macro

    rows = {}
    for master in instances.values():
        if master not in rows:
            if master not in macros and not master.startswith(KIT_PREFIX):
                raise ReportError(f"{netlist_path}: master {master} is neither in the LEF files "
                                  f"nor a kit cell ({KIT_PREFIX}*)")
            rows[master] = Row(master, 0, master in macros)
        rows[master].instances += 1

    # ATTRIBUTION
    for failure in log.failures:
        if failure.instance is None:
            rows.setdefault(BLOCK_PINS, Row(BLOCK_PINS, None, False)).failed.add((None, failure.pin))
            continue
        master = instances.get(failure.instance)
        where = f"{log.path}:{failure.line}: {failure.code}"
        if master is None:
            raise ReportError(f"{where} names instance {failure.instance}, which is not in {netlist_path}")
        if failure.master is not None and failure.master != master:
            raise ReportError(f"{where} gives {failure.instance} as {failure.master}, "
                              f"{netlist_path} as {master}")
        rows[master].failed.add((failure.instance, failure.pin))

    for row in rows.values():
        if row.ours:
            row.access = pin_access(macros[row.master])
            if not row.access:
                raise ReportError(f"MACRO {row.master} has no signal pin on li1 to count")

    order = sorted(rows.values(), key=lambda row: (not row.ours, row.master == BLOCK_PINS, row.master))
    return log, order


def format_report(log, rows):
    layout = "{:<28} {:>9} {:>8}  {:<14} {:<10} {}"
    lines = [layout.format("master", "instances", "failures", "failed pins", "worst pin",
                           "LEF access points per pin (worst phase and orientation)")]
    for row in rows:
        pins = sorted({pin or "(pattern)" for _, pin in row.failed})
        if row.access:
            worst = min(row.access, key=lambda name: row.access[name].count)
            worst_text = f"{worst} {row.access[worst].count}"
            every = ", ".join(f"{name} {access.count}" for name, access in row.access.items())
        else:
            worst_text = every = "n/a"
        instances = "-" if row.instances is None else row.instances
        lines.append(layout.format(row.master, instances, len(row.failed), ", ".join(pins) or "-",
                                   worst_text, every))

    if log.summary:
        counts = ", ".join(f"{key} {count}" for key, count in log.summary.items())
        lines.append(f"router summary: {counts}")
    else:
        last = f", last failure {log.failures[-1].code} at {Path(log.path).name}:{log.failures[-1].line}"
        lines.append(f"router summary: not in the log{last if log.failures else ''}")
    lines.append(f"total pin-access failures: {sum(len(row.failed) for row in rows)}")
    return "\n".join(lines) + "\n"


# COMMAND LINE
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ivmon.blockreport",
                                     description="Pin-access failures of the routed block per cell master.")
    parser.add_argument("--log", required=True, help="the detailed router's log (5_2_route.log)")
    parser.add_argument("--netlist", required=True, help="the final Verilog netlist (6_final.v)")
    parser.add_argument("--lef", nargs="+", required=True, help="our LEF files (lef/*.lef)")
    parser.add_argument("--out", help="also write the report to this file")
    arguments = parser.parse_args(argv)

    try:
        log, rows = build_report(arguments.log, arguments.netlist, arguments.lef)
    except ReportError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    text = format_report(log, rows)
    print(text, end="")
    if arguments.out:
        out = Path(arguments.out)
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_text(text)
    return 1 if log.failures else 0


if __name__ == "__main__":
    sys.exit(main())
