from dataclasses import dataclass, field
from pathlib import Path

import networkx as nx

from ivmon.tech import DEVICES


class NetlistError(Exception):
    pass


@dataclass
class Device:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    width: int                  # nm, one finger
    length: int                 # nm
    fingers: int = 1

    @property
    def is_pmos(self):
        return self.model.startswith("pfet")


@dataclass
class Subckt:
    name: str
    ports: list
    devices: dict = field(default_factory=dict)
    graph: nx.MultiGraph = None

    def nets(self):
        found = set(self.ports)
        for device in self.devices.values():
            found.update((device.drain, device.gate, device.source, device.bulk))
        return found


def _length(text, where):
    text = text.lower()
    scale = 1.0
    for suffix, factor in (("um", 1.0), ("u", 1.0), ("n", 1e-3)):
        if text.endswith(suffix):
            text, scale = text[: -len(suffix)], factor
            break
    try:
        microns = float(text) * scale
    except ValueError:
        raise NetlistError(f"{where}: cannot read length '{text}'") from None
    return round(microns * 1000)


def _logical_lines(path):
    """Join '+' continuations, keeping the number of the first physical line."""
    try:
        raw = Path(path).read_text().splitlines()
    except OSError as error:
        raise NetlistError(f"{path}: cannot read ({error.strerror})") from None
    lines = []
    for number, text in enumerate(raw, start=1):
        stripped = text.strip()
        if stripped.startswith("+"):
            if not lines:
                raise NetlistError(f"{path}:{number}: continuation with nothing before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + stripped[1:])
        else:
            lines.append((number, stripped))
    return lines


def _device(tokens, where):
    if len(tokens) < 6:
        raise NetlistError(f"{where}: a MOS line needs name, four nets and a model")
    name, drain, gate, source, bulk, model = tokens[:6]
    params = {}
    for token in tokens[6:]:
        if "=" not in token:
            raise NetlistError(f"{where}: cannot read parameter '{token}'")
        key, value = token.split("=", 1)
        params[key.lower()] = value
    if model.startswith("sky130_fd_pr__"):
        model = model[len("sky130_fd_pr__"):]
    if model not in DEVICES:
        raise NetlistError(f"{where}: device model '{model}' is not one of {', '.join(DEVICES)}")
    if "w" not in params or "l" not in params:
        raise NetlistError(f"{where}: {name} has no w or l")
    try:
        fingers = int(params.get("m", "1"))
    except ValueError:
        raise NetlistError(f"{where}: cannot read m='{params['m']}'") from None
    if fingers < 1:
        raise NetlistError(f"{where}: m must be at least 1")
    return Device(name, drain, gate, source, bulk, model,
                  _length(params["w"], where), _length(params["l"], where), fingers)


def read_cdl(path):
    """Read every .SUBCKT of a CDL file. A line that cannot be read stops with file and line."""
    subckts = {}
    current = None
    for number, text in _logical_lines(path):
        where = f"{path}:{number}"
        if not text or text.startswith("*"):
            continue
        tokens = text.split()
        keyword = tokens[0].upper()
        if keyword == ".SUBCKT":
            if current is not None:
                raise NetlistError(f"{where}: .SUBCKT inside {current.name}")
            if len(tokens) < 2:
                raise NetlistError(f"{where}: .SUBCKT without a name")
            current = Subckt(tokens[1], tokens[2:])
        elif keyword == ".ENDS":
            if current is None:
                raise NetlistError(f"{where}: .ENDS without .SUBCKT")
            current.graph = _graph(current)
            subckts[current.name] = current
            current = None
        elif keyword[0] == "M":
            if current is None:
                raise NetlistError(f"{where}: device outside a .SUBCKT")
            device = _device(tokens, where)
            if device.name in current.devices:
                raise NetlistError(f"{where}: device {device.name} appears twice")
            current.devices[device.name] = device
        else:
            raise NetlistError(f"{where}: cannot read '{text}'")
    if current is not None:
        raise NetlistError(f"{path}: .SUBCKT {current.name} has no .ENDS")
    if not subckts:
        raise NetlistError(f"{path}: no .SUBCKT found")
    return subckts


def _graph(subckt):
    """Bipartite graph: net nodes and device nodes, edges labelled by terminal."""
    graph = nx.MultiGraph()
    for net in subckt.nets():
        graph.add_node(("net", net))
    for device in subckt.devices.values():
        graph.add_node(("device", device.name), device=device)
        for terminal in ("drain", "gate", "source", "bulk"):
            graph.add_edge(("device", device.name), ("net", getattr(device, terminal)), terminal=terminal)
    return graph


def read_cell(path, name=None):
    subckts = read_cdl(path)
    if name is None:
        name = Path(path).stem
    if name not in subckts:
        raise NetlistError(f"{path}: no .SUBCKT {name}")
    return subckts[name]
