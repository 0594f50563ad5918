import argparse
import math
import random
import sys
import tempfile
from collections import Counter, defaultdict
from pathlib import Path

from ivmon import cell, router, template as T
from ivmon.netlist import read_cell
from ivmon.place import PlanError, read_plan, sites_for
from ivmon.primitives import Rect
from ivmon.tech import RULES as R

ROOT = Path(__file__).resolve().parent.parent
SUPPLIES = ("VGND", "VPWR")
PIN_LENGTH = 860             # two met1 crossings at every x phase need 0.83 um
PIN_TRACKS = (510, 850, 1190, 4250, 4590, 4930)
PIN_PREFERENCE = {510: 0, 4930: 0, 850: 1, 4590: 1, 1190: 2, 4250: 2}

# SEARCH WEIGHTS
# A column costs about as much as 30 half-columns of wiring; a channel point crossed by more
# than `capacity` nets, and a net that must cross the VPWR rail with no free contact column
# for it, cost more than any saving.
WEIGHTS = {"illegal": 1000, "width": 15, "wiring": 0.5, "pads": 2, "overflow": 10,
           "no_crossing": 300, "density": 4, "crossings": 3}


class Devices:
    """The fingers a plan must place, read from the CDL."""

    def __init__(self, subckt):
        self.pmos, self.nmos = {}, {}
        for name, device in subckt.devices.items():
            entry = (device.gate, device.drain, device.source)
            if device.is_pmos and device.fingers == 2:
                self.pmos[name] = entry + ("wide",)
            elif device.is_pmos and device.fingers == 1:
                self.pmos[name] = entry + ("keeper",)
            elif not device.is_pmos and device.fingers == 1:
                self.nmos[name] = entry
            else:
                raise PlanError(f"{name}: the search places pfets of one or two fingers and nfets of one")
        gates = {d.gate for d in subckt.devices.values()}
        count = Counter(n for d in subckt.devices.values() for n in (d.drain, d.source))
        self.internal = {net for net in count if net not in gates and net not in subckt.ports}
        self.pins = [p for p in subckt.ports if p not in SUPPLIES + ("VNB", "VPB")]


def _terms(table, name, flipped):
    _, a, b = table[name][:3]
    return (b, a) if flipped else (a, b)


def evaluate(devices, state, columns, capacity, detail=False):
    """Score a state: {(kind, device): [column, flipped, half]}.

    A pin ("T", port) holds [column, on the diffusion track, half]. Its li1 bar spans two
    columns: over the n-diffusion contacts either side of the gate column, or across
    the channel at two gate columns, where no other net may have a poly contact.
    """
    P, N = devices.pmos, devices.nmos
    illegal = 0
    grid = {s: [None] * columns for s in ("NL", "PL", "PU", "NU")}
    pins = {}
    for (kind, name), (column, flipped, half) in state.items():
        if kind == "T":
            pins[name] = (column, flipped, half)
            if column + 1 >= columns:
                illegal += 1
            continue
        if kind == "P":
            strips = ["PL", "PU"] if P[name][3] == "wide" else ["P" + half]
        else:
            strips = ["N" + half]
        for strip in strips:
            if grid[strip][column] is not None:
                illegal += 1
            else:
                grid[strip][column] = (kind, name, flipped)

    # one poly contact per channel and column
    pads = {"L": [0] * columns, "U": [0] * columns}
    gates = []
    for column in range(columns):
        nl, nu = grid["NL"][column], grid["NU"][column]
        pl, pu = grid["PL"][column], grid["PU"][column]
        if nl:
            pads["L"][column] = 1
            gates.append((N[nl[1]][0], column, "L"))
        if nu:
            pads["U"][column] = 1
            gates.append((N[nu[1]][0], column, "U"))
        groups = []
        if pl and pu and P[pl[1]][0] == P[pu[1]][0]:
            groups.append((P[pl[1]][0], "LU"))
        else:
            groups += [(P[e[1]][0], h) for e, h in ((pl, "L"), (pu, "U")) if e]
        for net, halves in groups:
            if any((nl if h == "L" else nu) and N[(nl if h == "L" else nu)[1]][0] == net for h in halves):
                continue
            free = [h for h in halves if not pads[h][column]]
            if free:
                pads[free[0]][column] = 1
                gates.append((net, column, free[0]))
            else:
                illegal += 1

    # diffusion sharing
    contacts = {}
    for strip, slots in grid.items():
        left, right = [None] * columns, [None] * columns
        for column, entry in enumerate(slots):
            if entry:
                left[column], right[column] = _terms(P if entry[0] == "P" else N, entry[1], entry[2])
        nets = [None] * (columns + 1)
        for index in range(columns + 1):
            a = right[index - 1] if index > 0 else None
            b = left[index] if index < columns else None
            if a and b and a != b:
                illegal += 1
            nets[index] = a or b
        contacts[strip] = nets

    # wiring estimate per half, in half-columns
    seen = defaultdict(list)
    for strip, nets in contacts.items():
        for index, net in enumerate(nets):
            if net:
                seen[net].append((2 * index, strip[1]))
    for net, column, half in gates:
        seen[net].append((2 * column + 1, half))
    local = {n for n, v in seen.items() if len(v) == 1}

    # pins
    # A pin's bar lies on its own net's n-diffusion contact or poly contact, so it needs no
    # wire of its own, and the other place under it is free.
    contact_gates = {(column, half): net for net, column, half in gates}
    padless = local - set(SUPPLIES)
    for name, (column, on_diffusion, half) in pins.items():
        span = (column, column + 1)
        if on_diffusion:
            under = [contacts["N" + half][k] if k <= columns else None for k in span]
            illegal += sum(1 for net in under if net not in (None, name, *padless))
            seen[name].append((2 * column + 1, half))
        else:
            under = [contact_gates.get((k, half)) for k in span]
            illegal += sum(1 for net in under if net not in (None, name))
            seen[name].append((2 * column + 2, half))
        if name not in under:
            illegal += 1
        for other, (column_b, on_diffusion_b, half_b) in pins.items():
            if other < name and half_b == half and on_diffusion_b == on_diffusion and abs(column_b - column) < 3:
                illegal += 1
    free = [k for k in range(columns + 1)
            if contacts["PL"][k] in (None, *local) and contacts["PU"][k] in (None, *local)]
    density = {"L": [0] * (2 * columns + 2), "U": [0] * (2 * columns + 2)}
    wiring = crossings = no_crossing = 0
    used_free = set()
    for net, points in seen.items():
        if net in SUPPLIES or net in local:
            continue
        xs = {"L": [x for x, h in points if h == "L"], "U": [x for x, h in points if h == "U"]}
        joined = any(contacts["PL"][k] == net and contacts["PU"][k] == net for k in range(columns + 1))
        if xs["L"] and xs["U"] and not joined:
            middle = sum(xs["L"] + xs["U"]) // len(xs["L"] + xs["U"])
            options = [2 * k for k in free if k not in used_free]
            if options:
                crossing = min(options, key=lambda q: abs(q - middle))
                used_free.add(crossing // 2)
            else:
                no_crossing += 1
                crossing = middle
            xs["L"].append(crossing)
            xs["U"].append(crossing)
            crossings += 1
        for half in "LU":
            if len(xs[half]) > 1:
                low, high = min(xs[half]), max(xs[half])
                wiring += high - low
                for q in range(low, high):
                    density[half][q] += 1
    used = sorted({c for c in range(columns) if any(grid[s][c] for s in grid)} |
                  {c + k for c, _, _ in pins.values() for k in (0, 1)})
    figures = {
        "illegal": illegal,
        "width": used[-1] - used[0] + 1 if used else 0,
        "wiring": wiring,
        "pads": sum(pads["L"]) + sum(pads["U"]),
        "overflow": sum(max(0, d - capacity) for h in "LU" for d in density[h]),
        "no_crossing": no_crossing,
        "density": max(max(density["L"]), max(density["U"])),
        "crossings": crossings,
    }
    if detail:
        return figures, grid
    return sum(WEIGHTS[k] * v for k, v in figures.items())


def _partners(devices):
    """For each finger, the fingers of its own polarity that it can share diffusion with, and the net."""
    terminals = {("P", n): e[1:3] for n, e in devices.pmos.items()}
    terminals.update({("N", n): e[1:3] for n, e in devices.nmos.items()})
    partners = defaultdict(list)
    for key, nets in terminals.items():
        for other, other_nets in terminals.items():
            if other != key and other[0] == key[0]:
                partners[key] += [(other, net) for net in sorted(set(nets) & set(other_nets))]
    return partners


def anneal(devices, columns, capacity, iterations, seed, restarts):
    """Simulated annealing over columns, flips and halves, by a fixed count of moves.

    Besides random moves, a finger is often put beside another one that shares a net with
    it, turned so that the net faces it, because at this density almost every random
    column is taken."""
    rng = random.Random(seed)
    keys = [("P", n) for n in devices.pmos] + [("N", n) for n in devices.nmos] + [("T", n) for n in devices.pins]
    partners = _partners(devices)
    table = {"P": devices.pmos, "N": devices.nmos}
    best = None
    for _ in range(restarts):
        state = {k: [rng.randrange(columns), rng.random() < 0.5, rng.choice("LU")] for k in keys}
        score = evaluate(devices, state, columns, capacity)
        temperature = 300.0
        for _ in range(iterations):
            move, key = rng.random(), rng.choice(keys)
            if move < 0.2 and partners.get(key):
                other, net = rng.choice(partners[key])
                changed = [key, other]
            elif move >= 0.85:
                changed = keys
            elif 0.62 <= move < 0.85:
                other = rng.choice(keys)
                changed = [key, other]
            else:
                changed = [key]
            saved = [(k, list(state[k])) for k in changed]

            if move < 0.2 and partners.get(key):
                right = rng.random() < 0.5
                gate, drain, source = table[key[0]][key[1]][:3]
                _, other_drain, other_source = table[other[0]][other[1]][:3]
                state[key][0] = state[other][0] + (1 if right else -1)
                state[key][1] = drain != net if right else source != net
                state[other][1] = other_source != net if right else other_drain != net
                state[key][2] = state[other][2]
            elif move < 0.3:
                state[key][0] = rng.randrange(columns)
            elif move < 0.5:
                state[key][1] = not state[key][1]
            elif move < 0.62:
                state[key][2] = "L" if state[key][2] == "U" else "U"
            elif move < 0.85:
                state[key][0], state[other][0] = state[other][0], state[key][0]
            else:
                start, end = state[key][0], rng.randrange(columns)
                low, high = min(start, end), max(start, end)
                for k in keys:
                    x = state[k][0]
                    if x == start:
                        state[k][0] = end
                    elif low <= x <= high:
                        state[k][0] = x - 1 if start < end else x + 1

            if not 0 <= state[key][0] < columns:
                trial_score = math.inf
            else:
                trial_score = evaluate(devices, state, columns, capacity)
            if trial_score <= score or rng.random() < math.exp((score - trial_score) / temperature):
                score = trial_score
            else:
                for k, value in saved:
                    state[k] = value
            temperature = max(0.2, temperature * (1 - 5.0 / iterations))
            if best is None or score < best[0]:
                best = (score, {k: list(v) for k, v in state.items()})
    return best


# PLAN TEXT

def _columns(devices, state):
    """The plan's gate columns, and each pin's place as (column, on the diffusion track, half)."""
    names = {"PL": "p_lower", "PU": "p_upper", "NL": "n_lower", "NU": "n_upper"}
    table = {"P": devices.pmos, "N": devices.nmos}
    slots = defaultdict(dict)
    pins = {}
    for (kind, name), (column, flipped, half) in state.items():
        if kind == "T":
            pins[name] = (column, flipped, half)
            continue
        left = _terms(table[kind], name, flipped)[0]
        if kind == "P":
            strips = ["PL", "PU"] if devices.pmos[name][3] == "wide" else ["P" + half]
        else:
            strips = ["N" + half]
        for strip in strips:
            slots[column][names[strip]] = f"{name}:{left}"
    used = sorted(set(slots) | {c + k for c, _, _ in pins.values() for k in (0, 1)})
    first = used[0]
    hints = {name: (column - first, flipped, half) for name, (column, flipped, half) in pins.items()}
    return [slots.get(c, {}) for c in range(first, used[-1] + 1)], hints


def plan_text(cell_name, columns, pins, command, passages=(), route_order=None):
    sites = sites_for(len(columns), len(passages))
    lines = [f"# Generated by {command}; not edited by hand.", f'cell = "{cell_name}"', f"sites = {sites}"]
    if passages:
        lines.append(f"passages = [{', '.join(str(index) for index in sorted(passages))}]")
    if route_order is not None:
        lines.append(f"route_order = {route_order}")
    for name, (y, x0) in pins.items():
        lines += ["", f"[pin.{name}]", f"x = [{x0 / 1000:.3f}, {(x0 + PIN_LENGTH) / 1000:.3f}]",
                  f"y = {y / 1000:.3f}"]
    for column in columns:
        lines += ["", "[[column]]"]
        for strip in ("n_upper", "p_upper", "p_lower", "n_lower"):
            if strip in column:
                lines.append(f'{strip} = "{column[strip]}"')
    return "\n".join(lines) + "\n"


# PINS

def _routable_alone(placement):
    make_grid, problem, _ = cell.routing_problem(cell.draw(placement))
    for net in problem:
        grid = make_grid()
        try:
            router._route_negotiated(grid, router.Negotiation(grid, problem), net, 0.0)
        except router.RouteError:
            return False
    return True


def _hinted(placement, hint, y, x0):
    """Gate pitches from the place the search gave a pin, with three more off its tracks."""
    column, on_diffusion, half = hint
    centre = placement.gate_x(column) if on_diffusion else placement.contact_x(column + 1)
    lower = [510] if on_diffusion else [850, 1190]
    tracks = lower if half == "L" else [T.HEIGHT - track for track in lower]
    return abs(x0 + PIN_LENGTH // 2 - centre) // T.GATE_PITCH + (0 if y in tracks else 3)


def _joins(bar, shape):
    """True when a pin bar and li1 of its own net merge without a neck narrower than li1 width."""
    overlap_x = min(bar.x1, shape.x1) - max(bar.x0, shape.x0)
    overlap_y = min(bar.y1, shape.y1) - max(bar.y0, shape.y0)
    width = R["li.width"]
    return (overlap_x >= width and overlap_y >= 0) or (overlap_y >= width and overlap_x >= 0)


def place_pins(cell_name, columns, cdl, folder, hints=None, banned=None, passages=()):
    """Greedy: each pin takes the free met1 track nearest its own net's li1 and the place
    the search gave it, away from the places in banned[pin]."""
    draft = folder / f"{cell_name}.toml"
    draft.write_text(plan_text(cell_name, columns, {}, "draft", passages))
    placement = read_plan(draft, cdl)
    layout = cell.draw(placement)
    li1 = [s for s in layout.shapes if s.layer == "li1"]
    width = placement.width
    edge = R["li.space"] // 2

    def keep_out(y, x0):
        # two pins' via room keeps met1 spacing apart
        room = cell.pin_keepout(x0, x0 + PIN_LENGTH, y)
        space = R["m1.space"]
        return Rect("met1", room.x0 - space, room.y0 - space, room.x1 + space, room.y1 + space)

    signals = [p for p in placement.subckt.ports if p not in SUPPLIES + ("VNB", "VPB")]
    chosen = {}
    for pin in signals:
        own = [s for s in li1 if s.net == pin]
        options = []
        for y in PIN_TRACKS:
            for x0 in range(edge, width - edge - PIN_LENGTH + 1, 40):
                bar = Rect("li1", x0, y - R["li.width"] // 2, x0 + PIN_LENGTH, y + R["li.width"] // 2, pin)
                if any(s.too_close(bar, R["li.space"]) and (s.net != pin or not _joins(bar, s)) for s in li1):
                    continue
                if banned and any(y == y_banned and abs(x0 - x_banned) < T.GATE_PITCH
                                  for y_banned, x_banned in banned.get(pin, ())):
                    continue
                distance = min(max(s.x0 - bar.x1, bar.x0 - s.x1, 0) + max(s.y0 - bar.y1, bar.y0 - s.y1, 0)
                               for s in own) // T.GATE_PITCH
                if hints and pin in hints:
                    distance += _hinted(placement, hints[pin], y, x0)
                options.append((distance, PIN_PREFERENCE[y], y, x0))
        # Places that clash with a pin already chosen go before the cut to 60, or a pin
        # whose own net lies beside an earlier pin finds no room at all.
        free = [option for option in sorted(options)
                if not any(keep_out(*option[2:]).too_close(keep_out(*taken), 0) for taken in chosen.values())]
        for _, _, y, x0 in free[:60]:
            trial = dict(chosen, **{pin: (y, x0)})
            draft.write_text(plan_text(cell_name, columns, trial, "draft", passages))
            if _routable_alone(read_plan(draft, cdl)):
                chosen = trial
                break
        else:
            raise PlanError(f"{cell_name}: no room for pin {pin}")
    return chosen


# ROUTING CHECK

def _column_at(placement, x):
    """The gate column nearest x."""
    return min(range(placement.columns), key=lambda column: abs(placement.gate_x(column) - x))


def passages_for(placement):
    """Contact indices where an n and a p contact of one net face each other across a channel,
    most such pairs first, then from left to right."""
    pairs = Counter()
    for (strip, index), contact in placement.contacts.items():
        if strip.startswith("n") and contact.net not in SUPPLIES and 0 < index < placement.columns:
            p_strip = "p_" + strip.split("_")[1]
            other = placement.contacts.get((p_strip, index))
            if other is not None and other.net == contact.net:
                pairs[index] += 1
    return sorted(pairs, key=lambda index: (-pairs[index], index))


def _hottest_column(placement):
    """Build the plan: (None, the net order that settled) when it routes, else (the gate column
    where most conflicts sit, None)."""
    try:
        return None, cell.build(placement).route_order
    except router.Unsettled as error:
        grid, conflicts = error.grid, error.conflicts
    count = Counter()
    for points in conflicts.values():
        for _, i, _ in points:
            count[_column_at(placement, grid.xs[i])] += 1
    return max(count, key=count.get), None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ivmon.plansearch")
    parser.add_argument("cell")
    parser.add_argument("--columns", type=int, default=26, help="columns the search may use")
    parser.add_argument("--capacity", type=int, default=3, help="nets a channel point carries without cost")
    parser.add_argument("--iterations", type=int, default=250000)
    parser.add_argument("--restarts", type=int, default=3)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--spread", type=int, default=4, help="empty columns the router may ask for")
    parser.add_argument("--pin-moves", type=int, default=3,
                        help="times a pin beside the worst conflicts is moved before a column is added")
    parser.add_argument("--passages", type=int, default=8,
                        help="contact columns that may be widened, one after each failed routing, for an li1 "
                             "strap across the channel")
    parser.add_argument("--out", type=Path, help="where to write the plan (default cells/CELL.toml)")
    args = parser.parse_args(argv)
    command = (f"python -m ivmon.plansearch {args.cell} --columns {args.columns} --capacity {args.capacity} "
               f"--iterations {args.iterations} --restarts {args.restarts} --seed {args.seed} "
               f"--spread {args.spread} --pin-moves {args.pin_moves} --passages {args.passages}")
    cdl = ROOT / "cells" / f"{args.cell}.cdl"
    devices = Devices(read_cell(cdl, args.cell))
    score, state = anneal(devices, args.columns, args.capacity, args.iterations, args.seed, args.restarts)
    figures, _ = evaluate(devices, state, args.columns, args.capacity, detail=True)
    print(f"{args.cell}: search score {score:.1f}, {figures}")
    if figures["illegal"]:
        print(f"{args.cell}: the search found no legal placement", file=sys.stderr)
        return 1
    columns, hints = _columns(devices, state)

    with tempfile.TemporaryDirectory() as folder:
        folder = Path(folder)
        draft = folder / f"{args.cell}.toml"

        # PINS, PASSAGES AND ROUTING
        # Each failed routing moves a pin beside the worst conflicts, widens a contact column
        # there into a passage, or adds an empty column there, the narrowest remedy first.
        passages = []
        refused = set()             # passages that took a pin's only room
        banned = defaultdict(set)
        moves = 0
        for _ in range(args.spread + args.pin_moves + args.passages + 1):
            if sites_for(len(columns), len(passages)) > T.MAX_SITES:
                break
            try:
                pins = place_pins(args.cell, columns, cdl, folder, hints, banned, passages)
            except PlanError as error:
                # a strap across the channel can take a pin's only room
                if not passages:
                    print(f"{error}, no plan", file=sys.stderr)
                    return 1
                print(f"{args.cell}: {error}, dropping passage {passages[-1]}")
                refused.add(passages[-1])
                passages = passages[:-1]
                continue
            text = plan_text(args.cell, columns, pins, command, passages)
            draft.write_text(text)
            placement = read_plan(draft, cdl)
            hot, settled = _hottest_column(placement)
            if hot is None:
                text = plan_text(args.cell, columns, pins, command, passages, settled)
                (args.out or ROOT / "cells" / f"{args.cell}.toml").write_text(text)
                print(f"{args.cell}: {len(columns)} columns, {len(passages)} passages, {placement.sites} sites, "
                      f"routed")
                return 0

            # a pin within two columns of the conflicts moves first, the nearest one
            where = {name: _column_at(placement, x0 + PIN_LENGTH // 2) for name, (y, x0) in pins.items()}
            near = sorted((abs(column - hot), name) for name, column in where.items() if abs(column - hot) <= 2)
            if near and moves < args.pin_moves:
                moves += 1
                name = near[0][1]
                banned[name].add(pins[name])
                print(f"{args.cell}: conflicts near column {hot}, moving pin {name}")
                continue

            # then a passage within two columns, where an n and a p contact of one net face each other
            room = sites_for(len(columns), len(passages) + 1) <= T.MAX_SITES
            open_pairs = [index for index in passages_for(placement)
                          if index not in passages and index not in refused and abs(2 * index - 2 * hot - 1) <= 5]
            if open_pairs and room and len(passages) < args.passages:
                index = min(open_pairs, key=lambda k: abs(2 * k - 2 * hot - 1))
                passages = passages + [index]
                print(f"{args.cell}: conflicts near column {hot}, widening contact column {index} into a passage")
                continue

            print(f"{args.cell}: conflicts near column {hot}, adding an empty column there")
            columns.insert(hot, {})
            passages = [index if index <= hot else index + 1 for index in passages]
            refused = {index if index <= hot else index + 1 for index in refused}
            hints = {pin: (column + (column >= hot), on_diffusion, half)
                     for pin, (column, on_diffusion, half) in hints.items()}
            shifted = defaultdict(set)
            for name, places in banned.items():
                for y, x0 in places:
                    right = _column_at(placement, x0 + PIN_LENGTH // 2) >= hot
                    shifted[name].add((y, x0 + T.GATE_PITCH * right))
            banned = shifted
    print(f"{args.cell}: no plan within {T.MAX_SITES} sites routes", file=sys.stderr)
    return 1


if __name__ == "__main__":
    sys.exit(main())
