import re
import subprocess

import numpy as np

VDD = 1.28
MODELS = "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice"
MIN_POINTS = 20
LOG_ERRORS = re.compile(r"error|aborted|too small|singular|unknown|could not find|no such|cannot|fatal", re.I)

# The kit expects HSPICE compatibility for its nf and w handling.
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"

# wrdata prints 9 digits by default, which writes the sub-femtosecond steps that ngspice takes
# at a source's corner as equal times.
OUTPUT = ["set wr_singlescale", "set wr_vecnames", "set numdgt=14"]


class Failure(Exception):
    pass


class Session:
    """One ngspice in pipe mode, which keeps the kit models loaded from run to run."""

    def __init__(self, run, deck):
        self.log_path = run / "session.log"
        self.log = self.log_path.open("w")
        try:
            self.process = subprocess.Popen(["ngspice", "-p"], cwd=run, stdin=subprocess.PIPE,
                                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        except FileNotFoundError:
            self.log.close()
            raise Failure("ngspice is not installed") from None
        self.commands = 0
        try:
            self.command([f"source {deck}"] + OUTPUT, f"loading {deck}")
        except Failure:
            self.close()
            raise

    def command(self, lines, what):
        self.commands += 1
        marker = f"ivmon_done_{self.commands}"
        try:
            self.process.stdin.write("\n".join(lines + [f"echo {marker}"]) + "\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            raise Failure(f"ngspice has quit before {what}, see {self.log_path}") from None
        output = []
        for line in self.process.stdout:
            if line.strip() == marker:
                break
            output.append(line)
        else:
            marker = None
        text = "".join(output)
        self.log.write(text)
        self.log.flush()
        check_log(0, text, self.log_path)
        if marker is None:
            raise Failure(f"ngspice quit during {what}, see {self.log_path}")

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.close()
            except BrokenPipeError:
                pass
            self.log.write(self.process.stdout.read())
            self.process.wait()
        self.log.close()
        return self.process.returncode


def check_log(returncode, text, log):
    problems = [line.strip() for line in text.splitlines() if LOG_ERRORS.search(line)]
    if returncode != 0 or problems:
        raise Failure(f"ngspice failed (exit {returncode}{', ' + problems[0] if problems else ''}), see {log}")


def load_waves(path, probes, stop, vectors=None):
    """Columns of a wrdata file as {"time": ..., probe: ...}; `vectors` are the names in its header,
    v(PROBE) by default."""
    if not path.is_file():
        raise Failure(f"no waveform data {path}")
    lines = path.read_text().splitlines()
    expected = ["time"] + list(vectors or [f"v({probe})" for probe in probes])
    if not lines or lines[0].split() != expected:
        raise Failure(f"{path}: header {lines[0].split() if lines else 'missing'}, expected {expected}")
    try:
        data = np.array([[float(field) for field in line.split()] for line in lines[1:]], ndmin=2)
    except ValueError as error:
        raise Failure(f"{path}: unreadable line ({error})") from None
    if len(data) < MIN_POINTS or data.shape[1] != len(expected):
        raise Failure(f"{path}: {len(data)} rows of {data.shape[1] if data.size else 0} columns, "
                      f"expected at least {MIN_POINTS} of {len(expected)}")
    if not np.isfinite(data).all() or np.any(np.diff(data[:, 0]) <= 0):
        raise Failure(f"{path}: values that are not finite or times that do not increase")
    if data[-1, 0] < stop * (1 - 1e-6):
        raise Failure(f"{path}: data ends at {data[-1, 0] * 1e9:.3f} ns, before {stop * 1e9:.3f} ns")
    waves = {probe: data[:, index + 1] for index, probe in enumerate(probes)}
    waves["time"] = data[:, 0]
    return waves



# MEASUREMENT
def crossing(waves, node, rising, after, before=np.inf, level=VDD / 2):
    """First time after `after` and before `before` that `node` passes `level` in the given direction."""
    time, value = waves["time"], waves[node] - level
    step = (value[:-1] < 0) & (value[1:] >= 0) if rising else (value[:-1] > 0) & (value[1:] <= 0)
    for index in np.flatnonzero(step & (time[1:] > after) & (time[:-1] < before)):
        moment = time[index] - value[index] * (time[index + 1] - time[index]) / (value[index + 1] - value[index])
        if after < moment < before:
            return float(moment)
    raise Failure(f"{node} does not {'rise' if rising else 'fall'} through {level:.3f} V "
                  f"between {after * 1e9:.3f} and {min(before, waves['time'][-1]) * 1e9:.3f} ns")


def sample(waves, node, time):
    if not waves["time"][0] <= time <= waves["time"][-1]:
        raise Failure(f"{node} has no data at {time * 1e9:.3f} ns")
    return float(np.interp(time, waves["time"], waves[node]))


