import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from ivmon import template as T
from ivmon.netlist import read_cell
from ivmon.router import ORDERS

STRIPS = ("n_lower", "p_lower", "p_upper", "n_upper")


class PlanError(Exception):
    pass


@dataclass
class Finger:
    device: object
    strip: str
    column: int
    left: str = None            # net on the left diffusion
    right: str = None

    @property
    def gate(self):
        return self.device.gate


@dataclass
class Contact:
    strip: str
    index: int                  # contact column, 0 is left of gate column 0
    net: str
    pull: int = 0               # -1 or +1: licon pulled toward the gate on that side


@dataclass
class GatePiece:
    column: int
    net: str
    strips: tuple               # strips the poly crosses
    channel: str                # "lower" or "upper", where its poly contact sits


@dataclass
class Pin:
    name: str
    x: tuple                    # nm, li1 bar from x[0] to x[1]
    y: int                      # nm, centre on a met1 track


@dataclass
class Placement:
    cell: str
    sites: int
    columns: int
    fingers: dict = field(default_factory=dict)     # (strip, column) -> Finger
    contacts: dict = field(default_factory=dict)    # (strip, index) -> Contact
    bridges: list = field(default_factory=list)     # (strip, index) of empty slots crossed by diffusion
    pieces: list = field(default_factory=list)
    pins: dict = field(default_factory=dict)
    passages: tuple = ()        # contact indices widened so that li1 crosses the channels there
    route_order: int = 0        # the router's net order to try first
    subckt: object = None

    @property
    def width(self):
        return T.width_of(self.sites)

    def gate_x(self, column):
        wider = sum(1 for index in self.passages if index <= column)
        return T.FIRST_GATE + column * T.GATE_PITCH + wider * T.PASSAGE

    def contact_x(self, index):
        wider = sum(1 for passage in self.passages if passage < index)
        middle = T.PASSAGE // 2 if index in self.passages else 0
        return T.FIRST_GATE + index * T.GATE_PITCH - T.GATE_PITCH // 2 + wider * T.PASSAGE + middle


def _orient(slots, strip, plan_path):
    """Choose each finger's orientation so that neighbours share a net."""
    count = len(slots)
    options = []
    for finger in slots:
        if finger is None:
            options.append([None])
            continue
        device = finger.device
        pairs = [(device.drain, device.source), (device.source, device.drain)]
        if finger.left is not None:
            pairs = [p for p in pairs if p[0] == finger.left]
            if not pairs:
                raise PlanError(f"{plan_path}: {device.name} has no terminal {finger.left}")
        options.append(pairs[:1] if pairs[0][0] == pairs[0][1] else pairs)

    # best[c][k]: can slots 0..c be oriented with choice k at c
    reach = [[False] * len(options[c]) for c in range(count)]
    back = [[None] * len(options[c]) for c in range(count)]
    for c in range(count):
        for k, pair in enumerate(options[c]):
            if c == 0:
                reach[c][k] = True
                continue
            for prev, prev_pair in enumerate(options[c - 1]):
                if not reach[c - 1][prev]:
                    continue
                if pair is not None and prev_pair is not None and prev_pair[1] != pair[0]:
                    continue
                reach[c][k] = True
                back[c][k] = prev
                break
    if not any(reach[-1]):
        for c in range(1, count):
            if slots[c] is not None and slots[c - 1] is not None:
                a, b = slots[c - 1].device, slots[c].device
                if not ({a.drain, a.source} & {b.drain, b.source}):
                    raise PlanError(f"{plan_path}: {strip} columns {c - 1} and {c}: "
                                    f"{a.name} and {b.name} share no net")
        raise PlanError(f"{plan_path}: {strip} cannot be ordered so that neighbours share diffusion")
    k = reach[-1].index(True)
    for c in range(count - 1, -1, -1):
        if slots[c] is not None:
            slots[c].left, slots[c].right = options[c][k]
        if c:
            k = back[c][k] if back[c][k] is not None else 0


def sites_for(columns, passages=0):
    """Fewest sites that hold this many gate columns and passages, diffusion keeping clear of both edges."""
    last = T.FIRST_GATE + columns * T.GATE_PITCH - T.GATE_PITCH // 2 + passages * T.PASSAGE + 125
    return -(-(last + T.EDGE_KEEP) // T.SITE_WIDTH)


def plan_names(folder):
    """Cells that have a placement plan in `folder`; the characteriser's CELL.pins.toml beside them
    is no plan."""
    return sorted(path.stem for path in Path(folder).glob("*.toml") if not path.name.endswith(".pins.toml"))


def read_plan(plan_path, cdl_path=None):
    """Read a plan: gate columns from left to right, each naming the device in n_lower,
    p_lower, p_upper and n_upper (a pfet of two fingers fills both p strips), and the pins."""
    plan_path = Path(plan_path)
    try:
        plan = tomllib.loads(plan_path.read_text())
    except OSError as error:
        raise PlanError(f"{plan_path}: cannot read ({error.strerror})") from None
    except tomllib.TOMLDecodeError as error:
        raise PlanError(f"{plan_path}: {error}") from None
    cell = plan.get("cell", plan_path.stem)
    cdl_path = Path(cdl_path or plan_path.with_suffix(".cdl"))
    subckt = read_cell(cdl_path, cell)
    columns = plan.get("column", [])
    if not columns:
        raise PlanError(f"{plan_path}: no [[column]] entries")
    placement = Placement(cell, int(plan["sites"]), len(columns), subckt=subckt)
    passages = plan.get("passages", [])
    if (not isinstance(passages, list) or not all(isinstance(k, int) and 0 < k < len(columns) for k in passages)
            or len(set(passages)) != len(passages)):
        raise PlanError(f"{plan_path}: passages must be distinct contact indices between 1 and {len(columns) - 1}")
    placement.passages = tuple(sorted(passages))
    route_order = plan.get("route_order", 0)
    if not isinstance(route_order, int) or isinstance(route_order, bool) or not 0 <= route_order < ORDERS:
        raise PlanError(f"{plan_path}: route_order must be a net order from 0 to {ORDERS - 1}")
    placement.route_order = route_order

    # FINGERS
    used = {}
    for column, entry in enumerate(columns):
        for key, value in entry.items():
            if key not in STRIPS:
                raise PlanError(f"{plan_path}: column {column}: unknown key '{key}'")
            name, _, left = value.partition(":")
            device = subckt.devices.get(name)
            if device is None:
                raise PlanError(f"{plan_path}: column {column}: no device {name} in {cdl_path}")
            if device.is_pmos != key.startswith("p"):
                raise PlanError(f"{plan_path}: column {column}: {name} is in the wrong strip")
            placement.fingers[(key, column)] = Finger(device, key, column, left or None)
            used[name] = used.get(name, 0) + 1
    for name, device in subckt.devices.items():
        if used.get(name, 0) != device.fingers:
            raise PlanError(f"{plan_path}: {name} has m={device.fingers} but {used.get(name, 0)} "
                            f"fingers in the plan")

    # ORIENTATION AND CONTACTS
    for strip in STRIPS:
        slots = [placement.fingers.get((strip, c)) for c in range(len(columns))]
        if any(slots):
            _orient(slots, strip, plan_path)
        for index in range(len(columns) + 1):
            left = slots[index - 1] if index > 0 else None
            right = slots[index] if index < len(columns) else None
            net = (left.right if left else None) or (right.left if right else None)
            if net is not None:
                placement.contacts[(strip, index)] = Contact(strip, index, net)
        for column in range(len(columns)):
            if slots[column] is not None:
                continue
            before = placement.contacts.get((strip, column))
            after = placement.contacts.get((strip, column + 1))
            if before and after:
                if before.net == after.net:
                    placement.bridges.append((strip, column))
                else:
                    before.pull, after.pull = -1, +1

    # GATE PIECES
    for column in range(len(columns)):
        _pieces(placement, column, plan_path)

    # PINS
    for name, spec in plan.get("pin", {}).items():
        if name not in subckt.ports:
            raise PlanError(f"{plan_path}: pin {name} is not a port of {cell}")
        x0, x1 = (round(v * 1000) for v in spec["x"])
        placement.pins[name] = Pin(name, (x0, x1), round(spec["y"] * 1000))

    if placement.sites > T.MAX_SITES:
        raise PlanError(f"{plan_path}: {placement.sites} sites is over the limit of {T.MAX_SITES}")
    if placement.sites < sites_for(len(columns), len(placement.passages)):
        raise PlanError(f"{plan_path}: {len(columns)} columns and {len(placement.passages)} passages need more "
                        f"than {placement.sites} sites")
    return placement


def _pieces(placement, column, plan_path):
    finger = {s: placement.fingers.get((s, column)) for s in STRIPS}
    n_low, p_low, p_up, n_up = (finger[s] for s in STRIPS)
    pieces = []
    lower_taken = n_low is not None
    upper_taken = n_up is not None
    if n_low:
        pieces.append(GatePiece(column, n_low.gate, ("n_lower",), "lower"))
    if n_up:
        pieces.append(GatePiece(column, n_up.gate, ("n_upper",), "upper"))

    groups = []
    if p_low and p_up and p_low.gate == p_up.gate:
        groups.append((p_low.gate, ("p_lower", "p_upper")))
    else:
        if p_low:
            groups.append((p_low.gate, ("p_lower",)))
        if p_up:
            groups.append((p_up.gate, ("p_upper",)))

    for net, strips in groups:
        merged = False
        if "p_lower" in strips and n_low and n_low.gate == net:
            pieces[0] = GatePiece(column, net, ("n_lower",) + strips, "lower")
            merged = True
        elif "p_upper" in strips and n_up and n_up.gate == net:
            index = 1 if n_low else 0
            pieces[index] = GatePiece(column, net, strips + ("n_upper",), "upper")
            merged = True
        if merged:
            continue
        if "p_lower" in strips and not lower_taken:
            pieces.append(GatePiece(column, net, strips, "lower"))
            lower_taken = True
        elif "p_upper" in strips and not upper_taken:
            pieces.append(GatePiece(column, net, strips, "upper"))
            upper_taken = True
        else:
            raise PlanError(f"{plan_path}: column {column}: no channel left for the poly contact "
                            f"of {net}")
    placement.pieces.extend(pieces)
