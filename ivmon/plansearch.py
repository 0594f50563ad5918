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


def _terms(table, name, flipped):
    _, a, b = table[name][:3]
    return (b, a) if flipped else (a, b)


def evaluate(devices, state, columns, capacity, detail=False):
    """Score a state: {(kind, device): [column, flipped, half]}."""
    P, N = devices.pmos, devices.nmos
    illegal = 0
    grid = {s: [None] * columns for s in ("NL", "PL", "PU", "NU")}
    for (kind, name), (column, flipped, half) in state.items():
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
    used = [c for c in range(columns) if any(grid[s][c] for s in grid)]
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


def anneal(devices, columns, capacity, iterations, seed, restarts):
    """Simulated annealing over columns, flips and halves, by a fixed count of moves."""
    rng = random.Random(seed)
    keys = [("P", n) for n in devices.pmos] + [("N", n) for n in devices.nmos]
    best = None
    for _ in range(restarts):
        state = {k: [rng.randrange(columns), rng.random() < 0.5, rng.choice("LU")] for k in keys}
        score = evaluate(devices, state, columns, capacity)
        temperature = 300.0
        for _ in range(iterations):
            trial = {k: list(v) for k, v in state.items()}
            move, key = rng.random(), rng.choice(keys)
            if move < 0.3:
                trial[key][0] = rng.randrange(columns)
            elif move < 0.5:
                trial[key][1] = not trial[key][1]
            elif move < 0.62:
                trial[key][2] = "L" if trial[key][2] == "U" else "U"
            elif move < 0.85:
                other = rng.choice(keys)
                trial[key][0], trial[other][0] = trial[other][0], trial[key][0]
            else:
                start, end = trial[key][0], rng.randrange(columns)
                low, high = min(start, end), max(start, end)
                for k in keys:
                    x = trial[k][0]
                    if x == start:
                        trial[k][0] = end
                    elif low <= x <= high:
                        trial[k][0] = x - 1 if start < end else x + 1
            trial_score = evaluate(devices, trial, columns, capacity)
            if trial_score <= score or rng.random() < math.exp((score - trial_score) / temperature):
                state, score = trial, trial_score
            temperature = max(0.2, temperature * (1 - 5.0 / iterations))
            if best is None or score < best[0]:
                best = (score, {k: list(v) for k, v in state.items()})
    return best


# PLAN TEXT

def _columns(devices, state):
    names = {"PL": "p_lower", "PU": "p_upper", "NL": "n_lower", "NU": "n_upper"}
    table = {"P": devices.pmos, "N": devices.nmos}
    slots = defaultdict(dict)
    for (kind, name), (column, flipped, half) in state.items():
        left = _terms(table[kind], name, flipped)[0]
        if kind == "P":
            strips = ["PL", "PU"] if devices.pmos[name][3] == "wide" else ["P" + half]
        else:
            strips = ["N" + half]
        for strip in strips:
            slots[column][names[strip]] = f"{name}:{left}"
    used = sorted(slots)
    return [slots.get(c, {}) for c in range(used[0], used[-1] + 1)]


def plan_text(cell_name, columns, pins, command):
    sites = sites_for(len(columns))
    lines = [f"# Generated by {command}; not edited by hand.", f'cell = "{cell_name}"', f"sites = {sites}"]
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


def place_pins(cell_name, columns, cdl, folder):
    """Greedy: each pin takes the free met1 track nearest its own net's li1."""
    draft = folder / f"{cell_name}.toml"
    draft.write_text(plan_text(cell_name, columns, {}, "draft"))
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
                if any(s.net != pin and s.too_close(bar, R["li.space"]) for s in li1):
                    continue
                distance = min(max(s.x0 - bar.x1, bar.x0 - s.x1, 0) + max(s.y0 - bar.y1, bar.y0 - s.y1, 0)
                               for s in own)
                options.append((distance // T.GATE_PITCH, PIN_PREFERENCE[y], y, x0))
        for _, _, y, x0 in sorted(options)[:60]:
            if any(keep_out(y, x0).too_close(keep_out(*taken), 0) for taken in chosen.values()):
                continue
            trial = dict(chosen, **{pin: (y, x0)})
            draft.write_text(plan_text(cell_name, columns, trial, "draft"))
            if _routable_alone(read_plan(draft, cdl)):
                chosen = trial
                break
        else:
            raise PlanError(f"{cell_name}: no room for pin {pin}")
    return chosen


# ROUTING CHECK

def _hottest_column(placement):
    """Build the plan; None when it routes, else the gate column where most conflicts sit."""
    try:
        cell.build(placement)
        return None
    except router.RouteError:
        pass
    make_grid, problem, order = cell.routing_problem(cell.draw(placement))
    grid, negotiation, conflicts = router._negotiate(make_grid, problem, order, 120)
    count = Counter()
    for points in conflicts.values():
        for _, i, _ in points:
            count[int((grid.xs[i] - T.FIRST_GATE + T.GATE_PITCH // 2) // T.GATE_PITCH)] += 1
    return max(count, key=count.get)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ivmon.plansearch")
    parser.add_argument("cell")
    parser.add_argument("--columns", type=int, default=26, help="columns the search may use")
    parser.add_argument("--capacity", type=int, default=3, help="nets a channel point carries without cost")
    parser.add_argument("--iterations", type=int, default=250000)
    parser.add_argument("--restarts", type=int, default=3)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--spread", type=int, default=4, help="empty columns the router may ask for")
    parser.add_argument("--out", type=Path, help="where to write the plan (default cells/CELL.toml)")
    args = parser.parse_args(argv)
    command = (f"python -m ivmon.plansearch {args.cell} --columns {args.columns} --capacity {args.capacity} "
               f"--iterations {args.iterations} --restarts {args.restarts} --seed {args.seed} "
               f"--spread {args.spread}")
    cdl = ROOT / "cells" / f"{args.cell}.cdl"
    devices = Devices(read_cell(cdl, args.cell))
    score, state = anneal(devices, args.columns, args.capacity, args.iterations, args.seed, args.restarts)
    figures, _ = evaluate(devices, state, args.columns, args.capacity, detail=True)
    print(f"{args.cell}: search score {score:.1f}, {figures}")
    if figures["illegal"]:
        print(f"{args.cell}: the search found no legal placement", file=sys.stderr)
        return 1
    columns = _columns(devices, state)

    with tempfile.TemporaryDirectory() as folder:
        folder = Path(folder)
        for _ in range(args.spread + 1):
            pins = place_pins(args.cell, columns, cdl, folder)
            text = plan_text(args.cell, columns, pins, command)
            draft = folder / f"{args.cell}.toml"
            draft.write_text(text)
            placement = read_plan(draft, cdl)
            if placement.sites > T.MAX_SITES:
                break
            hot = _hottest_column(placement)
            if hot is None:
                (args.out or ROOT / "cells" / f"{args.cell}.toml").write_text(text)
                print(f"{args.cell}: {len(columns)} columns, {placement.sites} sites, routed")
                return 0
            print(f"{args.cell}: conflicts near column {hot}, adding an empty column there")
            columns.insert(hot, {})
    print(f"{args.cell}: no plan within {T.MAX_SITES} sites routes", file=sys.stderr)
    return 1


if __name__ == "__main__":
    sys.exit(main())
