import heapq
import math

import numpy as np

from ivmon.primitives import Rect, mcon, mcon_pad
from ivmon.tech import RULES as R

LI1, MET1 = 0, 1
LAYER_NAME = ("li1", "met1")
HALF = (R["li.width"] // 2, R["m1.width"] // 2)
SPACE = (R["li.space"], R["m1.space"])
FREE, CROWDED = -1, -2
MCON_PITCH = R["mcon.size"] + R["mcon.space"]

# cost per nm along x and along y, for li1 and met1: li1 runs up and down the
# columns and met1 carries the long runs along the cell
COST_PER_NM = ((3.0, 1.0), (1.0, 2.0))
VIA_COST = 500.0
RESERVED_COST = 4000.0


class RouteError(Exception):
    pass


class Unsettled(RouteError):
    """No net order settled; `grid` and `conflicts` are those of the order tried first."""

    def __init__(self, message, grid, conflicts):
        super().__init__(message)
        self.grid, self.conflicts = grid, conflicts


class Grid:
    """Grid points on li1 and met1, and which net may use each.

    A point is open to a net only while the square drawn there keeps the layer's spacing to
    every shape of another net, so routes are spacing-clean by construction. Each point keeps
    the single net whose shapes are near it, or CROWDED when there are several."""

    def __init__(self, xs, ys, bounds):
        # bounds: per layer, (x0, y0, x1, y1) that the wiring stays inside
        self.xs = np.asarray(xs)
        self.ys = np.asarray(ys)
        shape = (len(xs), len(ys))
        self.near = [np.full(shape, FREE, dtype=np.int32) for _ in range(2)]
        self.near_pad = np.full(shape, FREE, dtype=np.int32)
        self.reserved = [np.full(shape, FREE, dtype=np.int32) for _ in range(2)]
        self.mcons = []                             # (x, y)
        self.net_ids = {}

        for layer in (LI1, MET1):
            half = HALF[layer]
            box = bounds[LAYER_NAME[layer]]
            x_ok = (self.xs - half >= box[0]) & (self.xs + half <= box[2])
            y_ok = (self.ys - half >= box[1]) & (self.ys + half <= box[3])
            self.near[layer][~np.outer(x_ok, y_ok)] = CROWDED
        pad = mcon_pad(0, 0)
        box = bounds["met1"]
        x_ok = (self.xs + pad.x0 >= box[0]) & (self.xs + pad.x1 <= box[2])
        y_ok = (self.ys + pad.y0 >= box[1]) & (self.ys + pad.y1 <= box[3])
        self.near_pad[~np.outer(x_ok, y_ok)] = CROWDED

    def net_id(self, net):
        if net not in self.net_ids:
            self.net_ids[net] = len(self.net_ids)
        return self.net_ids[net]

    def _span(self, coords, low, high):
        """Indices whose value lies strictly between low and high."""
        first = int(np.searchsorted(coords, low, side="right"))
        last = int(np.searchsorted(coords, high, side="left"))
        return first, last

    def _mark(self, array, rect, half_x, half_y, space, net_id):
        i0, i1 = self._span(self.xs, rect.x0 - half_x - space, rect.x1 + half_x + space)
        j0, j1 = self._span(self.ys, rect.y0 - half_y - space, rect.y1 + half_y + space)
        if i0 >= i1 or j0 >= j1:
            return
        block = array[i0:i1, j0:j1]
        if net_id is None:
            block[:] = CROWDED
            return
        block[block == FREE] = net_id
        block[(block != net_id) & (block != FREE)] = CROWDED

    def add(self, rect):
        """Record a fixed or routed shape; rect.net None blocks every net."""
        net_id = None if rect.net is None else self.net_id(rect.net)
        if rect.layer == "mcon":
            self.mcons.append(((rect.x0 + rect.x1) // 2, (rect.y0 + rect.y1) // 2))
            return
        layer = LAYER_NAME.index(rect.layer)
        self._mark(self.near[layer], rect, HALF[layer], HALF[layer], SPACE[layer], net_id)
        if layer == MET1:
            pad = mcon_pad(0, 0)
            self._mark(self.near_pad, rect, pad.x1, pad.y1, SPACE[MET1], net_id)

    def keep_out(self, layer_name, rect):
        """Block a region of a layer for every net, as if a shape of no net stood there."""
        self.add(Rect(layer_name, rect.x0, rect.y0, rect.x1, rect.y1, None))

    def reserve(self, net, nodes):
        """Make the grid points around a net's terminals expensive for other nets."""
        net_id = self.net_id(net)
        for layer, i, j in nodes:
            for array in self.reserved:
                block = array[max(i - 1, 0):i + 2, max(j - 2, 0):j + 3]
                block[block == FREE] = net_id
                block[(block != net_id) & (block != FREE)] = CROWDED


def nodes_inside(grid, layer, rect):
    """Grid points whose square lies inside rect."""
    half = HALF[layer]
    i0, i1 = grid._span(grid.xs, rect.x0 + half - 1, rect.x1 - half + 1)
    j0, j1 = grid._span(grid.ys, rect.y0 + half - 1, rect.y1 - half + 1)
    return {(layer, i, j) for i in range(i0, i1) for j in range(j0, j1)}


# NEGOTIATED ROUTING
# Two nets conflict when a grid point of one lies within the spacing reach of a grid
# point of the other. On the 120 by 85 nm grid that is two columns either side and
# three rows above or below. Two vias reach further, because their met1 pads are
# 290 by 230 nm and mcons keep 190 nm apart.
REACH_X, REACH_Y = 2, 3
VIA_REACH_X, VIA_REACH_Y = 3, 4
PRESSURE_GROWTH = 1.3
HISTORY_STEP = 1.0
ORDERS = 3                   # the net order as given, reversed, and rotated by half


class Negotiation:
    def __init__(self, grid, problem):
        self.grid = grid
        self.problem = problem
        shape = (len(grid.xs), len(grid.ys))
        self.count = np.zeros((2,) + shape, dtype=np.int32)     # nets whose reach covers a point
        self.via_count = np.zeros(shape, dtype=np.int32)
        self.history = np.zeros((2,) + shape)
        self.reach = {}
        self.via_reach = {}
        self.paths = {}

    def _reach(self, nodes, vias):
        shape = self.count.shape
        mask = np.zeros(shape, dtype=bool)
        for layer, i, j in nodes:
            mask[layer, max(i - REACH_X, 0):i + REACH_X + 1, max(j - REACH_Y, 0):j + REACH_Y + 1] = True
        via_mask = np.zeros(shape[1:], dtype=bool)
        for i, j in vias:
            via_mask[max(i - VIA_REACH_X, 0):i + VIA_REACH_X + 1, max(j - VIA_REACH_Y, 0):j + VIA_REACH_Y + 1] = True
        return mask, via_mask

    def rip_up(self, net):
        if net in self.reach:
            self.count -= self.reach.pop(net)
            self.via_count -= self.via_reach.pop(net)
            del self.paths[net]

    def commit(self, net, nodes, vias):
        mask, via_mask = self._reach(nodes, vias)
        self.reach[net] = mask.astype(np.int32)
        self.via_reach[net] = via_mask.astype(np.int32)
        self.count += self.reach[net]
        self.via_count += self.via_reach[net]
        self.paths[net] = (nodes, vias)

    def conflicts(self):
        found = {}
        for net, (nodes, vias) in self.paths.items():
            own = self.reach[net]
            bad = [n for n in nodes if self.count[n] - own[n] > 0]
            bad += [(LI1, i, j) for i, j in vias if self.via_count[i, j] - self.via_reach[net][i, j] > 0]
            # two vias of one net also keep the mcon spacing
            bad += [(LI1, i, j) for i, j in vias for a, b in vias
                    if (a, b) != (i, j) and abs(a - i) <= VIA_REACH_X and abs(b - j) <= VIA_REACH_Y]
            if bad:
                found[net] = bad
        return found


def _via_mask(grid, net_id):
    """Grid points where this net may drop a via, as a boolean array."""
    x = grid.xs[:, None]
    y = grid.ys[None, :]
    mask = (grid.near[LI1] == FREE) | (grid.near[LI1] == net_id)
    mask &= (grid.near_pad == FREE) | (grid.near_pad == net_id)
    for mx, my in grid.mcons:
        mask &= ~((np.abs(x - mx) < MCON_PITCH) & (np.abs(y - my) < MCON_PITCH))
    return mask


def _route_negotiated(grid, negotiation, net, pressure):
    """Connect one net's terminals, paying for points that other nets already reach.

    The search runs on flat Python lists: node = (layer * nx + i) * ny + j.
    """
    net_id = grid.net_id(net)
    nx, ny = len(grid.xs), len(grid.ys)
    plane = nx * ny
    own = negotiation.reach.get(net)
    crowd = negotiation.count - (own if own is not None else 0)
    cost = ((1.0 + negotiation.history) * (1.0 + pressure * crowd)).ravel().tolist()
    own_via = negotiation.via_reach.get(net)
    via_crowd = (negotiation.via_count - (own_via if own_via is not None else 0)).ravel().tolist()
    opened = np.stack([(grid.near[layer] == FREE) | (grid.near[layer] == net_id) for layer in (LI1, MET1)])
    opened = opened.ravel().tolist()
    penalty = np.stack([np.where((r == FREE) | (r == net_id), 0.0, RESERVED_COST) for r in grid.reserved])
    penalty = penalty.ravel().tolist()
    via_ok = _via_mask(grid, net_id).ravel().tolist()
    xs = [int(v) for v in grid.xs]
    ys = [int(v) for v in grid.ys]
    step_x = [COST_PER_NM[layer][0] * (xs[1] - xs[0]) for layer in (LI1, MET1)]
    step_y = [COST_PER_NM[layer][1] * (ys[1] - ys[0]) for layer in (LI1, MET1)]
    guess_x = COST_PER_NM[MET1][0]
    guess_y = COST_PER_NM[LI1][1]

    def index(node):
        layer, i, j = node
        return (layer * nx + i) * ny + j

    terminals = []
    for terminal in negotiation.problem[net]:
        flat = {index(n) for n in terminal if opened[index(n)]}
        if not flat:
            raise RouteError(f"net {net}: a terminal has no open grid point")
        terminals.append(flat)
    tree = set(terminals.pop(0))
    nodes, vias = set(tree), set()
    while terminals:
        targets = set().union(*terminals)
        ti = [(t % plane) // ny for t in targets]
        tj = [t % ny for t in targets]
        bx0, bx1 = xs[min(ti)], xs[max(ti)]
        by0, by1 = ys[min(tj)], ys[max(tj)]
        best = dict.fromkeys(tree, 0.0)
        came = dict.fromkeys(tree, -1)
        heap = [(0.0, 0.0, n) for n in tree]
        heapq.heapify(heap)
        found = -1
        while heap:
            _, spent, node = heapq.heappop(heap)
            if spent > best[node]:
                continue
            if node in targets:
                found = node
                break
            layer, rest = divmod(node, plane)
            i, j = divmod(rest, ny)
            moves = []
            if i + 1 < nx:
                moves.append((node + ny, step_x[layer]))
            if i > 0:
                moves.append((node - ny, step_x[layer]))
            if j + 1 < ny:
                moves.append((node + 1, step_y[layer]))
            if j > 0:
                moves.append((node - 1, step_y[layer]))
            for nxt, step in moves:
                if not opened[nxt]:
                    continue
                total = spent + step * cost[nxt] + penalty[nxt]
                if total < best.get(nxt, math.inf):
                    best[nxt] = total
                    came[nxt] = node
                    a, b = divmod(nxt % plane, ny)
                    x, y = xs[a], ys[b]
                    guess = (max(bx0 - x, 0, x - bx1) * guess_x + max(by0 - y, 0, y - by1) * guess_y)
                    heapq.heappush(heap, (total + guess, total, nxt))
            if via_ok[rest]:
                other = rest + (0 if layer else plane)
                if opened[other]:
                    total = spent + VIA_COST * (1.0 + pressure * via_crowd[rest]) * cost[other] + penalty[other]
                    if total < best.get(other, math.inf):
                        best[other] = total
                        came[other] = node
                        heapq.heappush(heap, (total, total, other))
        if found < 0:
            raise RouteError(f"net {net} cannot be routed")
        path = [found]
        while came[path[-1]] >= 0:
            path.append(came[path[-1]])
        for a, b in zip(path, path[1:]):
            if a // plane != b // plane:
                vias.add(a % plane)
        nodes.update(path)
        tree.update(path)
        for terminal in terminals:
            if found in terminal:
                tree.update(terminal)
                terminals.remove(terminal)
                break

    def unpack(node):
        layer, rest = divmod(node, plane)
        i, j = divmod(rest, ny)
        return layer, i, j

    return {unpack(n) for n in nodes}, {divmod(v, ny) for v in vias}


def _shapes(grid, net, nodes, vias):
    """Squares, bars between neighbouring points, and vias of one routed net."""
    shapes = []
    for layer, i, j in nodes:
        half = HALF[layer]
        x, y = int(grid.xs[i]), int(grid.ys[j])
        shapes.append(Rect(LAYER_NAME[layer], x - half, y - half, x + half, y + half, net))
        for di, dj in ((1, 0), (0, 1)):
            if (layer, i + di, j + dj) in nodes:
                xb, yb = int(grid.xs[i + di]), int(grid.ys[j + dj])
                shapes.append(Rect(LAYER_NAME[layer], x - half, y - half, xb + half, yb + half, net))
    # Every pad lies along x. An upright pad reaches 145 nm up and down and would come too
    # close to another net's wire one track away, which the reach above allows.
    for i, j in vias:
        x, y = int(grid.xs[i]), int(grid.ys[j])
        shapes.append(mcon(x, y, net))
        shapes.append(mcon_pad(x, y, net))
    return shapes


def _negotiate(make_grid, problem, order, rounds):
    grid = make_grid()
    negotiation = Negotiation(grid, problem)
    pressure = 0.5
    conflicts = {}
    for _ in range(rounds):
        for net in order:
            negotiation.rip_up(net)
            nodes, vias = _route_negotiated(grid, negotiation, net, pressure)
            negotiation.commit(net, nodes, vias)
        conflicts = negotiation.conflicts()
        if not conflicts:
            break
        for points in conflicts.values():
            for point in points:
                negotiation.history[point] += HISTORY_STEP
        pressure *= PRESSURE_GROWTH
    return grid, negotiation, conflicts


def route(make_grid, problem, order, rounds=120, orders=ORDERS, first=0):
    """Negotiated routing: every net is ripped up and routed again until no two conflict.

    When one net order does not settle, the same rounds run again with the order
    reversed and then rotated, so the result stays deterministic. `first` names the
    order tried first, which a plan can give once its search has seen that order settle.
    Returns the grid, the shapes of each net and the order that settled.
    """
    order = list(order)
    tries = [order, order[::-1], order[len(order) // 2:] + order[:len(order) // 2]][:orders]
    if not 0 <= first < len(tries):
        raise RouteError(f"no net order {first}: there are {len(tries)}")
    attempts = [(k, tries[k]) for k in range(first, len(tries))] + [(k, tries[k]) for k in range(first)]
    first_conflicts = None
    for settled, attempt in attempts:
        grid, negotiation, conflicts = _negotiate(make_grid, problem, attempt, rounds)
        if not conflicts:
            break
        if first_conflicts is None:
            first_conflicts = (grid, conflicts)
    if conflicts:
        worst = max(conflicts, key=lambda n: len(conflicts[n]))
        raise Unsettled(f"net {worst} cannot be routed without conflict "
                        f"({len(conflicts)} nets still conflict after {rounds} rounds in {len(tries)} orders)",
                        *first_conflicts)
    routed = {}
    for net in order:
        nodes, vias = negotiation.paths[net]
        routed[net] = _shapes(grid, net, nodes, vias)
        for shape in routed[net]:
            grid.add(shape)
    return grid, routed, settled
