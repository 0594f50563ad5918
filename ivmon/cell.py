from collections import defaultdict
from dataclasses import dataclass, field

import gdstk

from ivmon import router, template as T
from ivmon.geometry import gap_fill
from ivmon.primitives import Rect, contact_pad, contact_row, finger, mcon, poly_contact
from ivmon.tech import LAYERS, RULES as R

SUPPLIES = ("VGND", "VPWR")
BODIES = ("VNB", "VPB")
PULL = 25                    # licon shift toward its gate at a diffusion break


@dataclass
class CellLayout:
    placement: object
    shapes: list = field(default_factory=list)
    labels: list = field(default_factory=list)       # (layer, text, x, y)
    pin_shapes: dict = field(default_factory=dict)    # pin -> list of Rect (li1 or met1)
    route_order: int = None                          # the router's net order that settled

    @property
    def width(self):
        return self.placement.width

    def add(self, rect):
        self.shapes.append(rect)
        return rect


# STRIP GEOMETRY

def _is_upper(strip):
    return strip.endswith("upper")


def _is_p(strip):
    return strip.startswith("p")


def _span(strip, width):
    """Lower-half y range of a finger."""
    if _is_p(strip):
        bottom = max(T.PDIFF_FLOOR, T.PDIFF_TOP - width)
        return bottom, bottom + width
    return T.NDIFF_EDGE, T.NDIFF_EDGE + width


def _place_y(strip, y0, y1):
    """A lower-half y range, mirrored into the upper half when the strip is there."""
    if _is_upper(strip):
        return T.HEIGHT - y1, T.HEIGHT - y0
    return y0, y1


def _rows(strip, width):
    bottom, top = _span(strip, width)
    margin = R["licon.size"] // 2 + R["licon.diff_enc_dir"]
    if _is_p(strip):
        highest = (top - margin) // T.GRID_Y * T.GRID_Y
        first = tuple(highest - 340 * k for k in range(T.PCONTACT_ROWS))
    else:
        first = tuple(T.NCONTACT_Y + 340 * k for k in range(4))
    return sorted(y for y in first if bottom <= y - margin and y + margin <= top)


def _contact_x(placement, contact):
    return placement.contact_x(contact.index) + PULL * contact.pull


def _net_positions(placement):
    """How many diffusion contacts and gates each net has."""
    count = defaultdict(int)
    for contact in placement.contacts.values():
        count[contact.net] += 1
    for piece in placement.pieces:
        count[piece.net] += 2
    for name in placement.pins:
        count[name] += 2
    return count


def build(placement):
    layout = draw(placement)
    make_grid, problem, order = routing_problem(layout)
    grid, routed, layout.route_order = router.route(make_grid, problem, order, first=placement.route_order)
    for net in routed:
        for shape in routed[net]:
            layout.add(shape)
    _fill_gaps(layout)
    _label(layout)
    return layout


def draw(placement):
    """Everything but the wiring: template, strips, gates, contacts, rails and pin bars."""
    layout = CellLayout(placement)
    width = placement.width
    fingers = placement.fingers

    # TEMPLATE
    layout.add(Rect("nwell", -T.WELL_OVERHANG, T.NWELL_Y[0], width + T.WELL_OVERHANG, T.NWELL_Y[1]))
    layout.add(Rect("nsdm", 0, T.NSDM_Y[0], width, T.NSDM_Y[1]))
    layout.add(Rect("nsdm", 0, T.HEIGHT - T.NSDM_Y[1], width, T.HEIGHT - T.NSDM_Y[0]))
    layout.add(Rect("psdm", 0, T.PSDM_BOTTOM, width, T.HEIGHT - T.PSDM_BOTTOM))
    layout.add(Rect("hvtp", 0, T.HVTP_BOTTOM, width, T.HEIGHT - T.HVTP_BOTTOM))
    layout.add(Rect("areaid.sc", 0, 0, width, T.HEIGHT))

    # RAILS
    half = T.RAIL_WIDTH // 2
    for net, y in (("VGND", 0), ("VPWR", T.VPWR_RAIL), ("VGND", T.HEIGHT)):
        rail = layout.add(Rect("met1", 0, y - half, width, y + half, net))
        layout.pin_shapes.setdefault(net, []).append(rail)
    li_half = R["li.width"] // 2
    for y in T.VGND_RAILS:
        layout.add(Rect("li1", 0, y - li_half, width, y + li_half, "VGND"))
        for k in range(placement.sites):
            layout.add(mcon(T.SITE_WIDTH // 2 + k * T.SITE_WIDTH, y, "VGND"))

    # DIFFUSION
    for (strip, column), slot in fingers.items():
        w = slot.device.width
        edges = []
        for side, index in ((-1, column), (+1, column + 1)):
            neighbour = fingers.get((strip, column + side))
            contact = placement.contacts.get((strip, index))
            x_contact = placement.contact_x(index)
            if neighbour is not None and neighbour.device.width < w:
                # stop short of the narrower neighbour's poly end
                gap = abs(placement.gate_x(column + side) - x_contact)
                reach = gap - R["poly.width"] // 2 - R["poly.to_diff"]
                edges.append(x_contact + side * reach)
            else:
                shift = PULL * contact.pull if contact is not None else 0
                edges.append(x_contact + shift + side * (R["licon.size"] // 2 + R["licon.diff_enc"]))
        y0, y1 = _place_y(strip, *_span(strip, w))
        layout.add(finger(edges[0], edges[1], y0, y1))
    for strip, column in placement.bridges:
        left = fingers.get((strip, column - 1))
        right = fingers.get((strip, column + 1))
        w = min(f.device.width for f in (left, right) if f is not None)
        y0, y1 = _place_y(strip, *_span(strip, w))
        reach = R["licon.size"] // 2 + R["licon.diff_enc"]
        layout.add(finger(placement.contact_x(column) - reach, placement.contact_x(column + 1) + reach, y0, y1))

    # GATES
    for piece in placement.pieces:
        x = placement.gate_x(piece.column)
        spans = []
        for strip in piece.strips:
            w = fingers[(strip, piece.column)].device.width
            spans.append(_place_y(strip, *_span(strip, w)))
        pad_y = T.POLY_CONTACT_Y if piece.channel == "lower" else T.HEIGHT - T.POLY_CONTACT_Y
        y0 = min(min(s[0] for s in spans) - R["poly.endcap"], pad_y)
        y1 = max(max(s[1] for s in spans) + R["poly.endcap"], pad_y)
        layout.add(Rect("poly", x - R["poly.width"] // 2, y0, x + R["poly.width"] // 2, y1, piece.net))
        for rect in poly_contact(x, pad_y, piece.net):
            layout.add(rect)
    for channel_y in sorted({p.channel for p in placement.pieces}):
        y0, y1 = T.NPC_Y if channel_y == "lower" else (T.HEIGHT - T.NPC_Y[1], T.HEIGHT - T.NPC_Y[0])
        layout.add(Rect("npc", T.NPC_EDGE_KEEP, y0, width - T.NPC_EDGE_KEEP, y1))

    # DIFFUSION CONTACTS
    positions = _net_positions(placement)
    pads = {}
    for (strip, index), contact in placement.contacts.items():
        if positions[contact.net] < 2 and contact.net not in SUPPLIES:
            continue
        neighbours = [fingers.get((strip, c)) for c in (index - 1, index)]
        w = min(f.device.width for f in neighbours if f is not None)
        rows = _rows(strip, w)
        if not rows:
            raise ValueError(f"{placement.cell}: no contact fits at {strip} column {index}")
        x = _contact_x(placement, contact)
        x_grid = placement.contact_x(index)
        for rect in contact_row(x, [_place_y(strip, row, row)[0] for row in rows]):
            layout.add(rect)
        y0, y1 = _place_y(strip, rows[0] - 2 * T.GRID_Y, rows[-1] + 2 * T.GRID_Y)
        pads[(strip, index)] = contact_pad(x, x_grid, y0, y1, contact.net)

    # supplies and joined p contacts
    for (strip, index), pad in list(pads.items()):
        if pad.net == "VGND":
            y0, y1 = (pad.y0, T.HEIGHT) if _is_upper(strip) else (0, pad.y1)
            pads[(strip, index)] = Rect("li1", pad.x0, y0, pad.x1, y1, "VGND")
    for index in range(placement.columns + 1):
        low, up = pads.get(("p_lower", index)), pads.get(("p_upper", index))
        rail = (T.VPWR_RAIL - li_half, T.VPWR_RAIL + li_half)
        if low and low.net == "VPWR":
            low = Rect("li1", low.x0, low.y0, low.x1, rail[1], "VPWR")
        if up and up.net == "VPWR":
            up = Rect("li1", up.x0, rail[0], up.x1, up.y1, "VPWR")
        if low and up and low.net == up.net:
            low, up = Rect("li1", min(low.x0, up.x0), low.y0, max(low.x1, up.x1), up.y1, low.net), None
        for strip, pad in (("p_lower", low), ("p_upper", up)):
            pads.pop((strip, index), None)
            if pad is not None:
                pads[(strip, index)] = pad
        if any(p is not None and p.net == "VPWR" for p in (low, up)):
            layout.add(mcon(placement.contact_x(index), T.VPWR_RAIL, "VPWR"))
    # n and p contacts of one net at a passage are strapped across the channel
    for index in placement.passages:
        for n_strip, p_strip in (("n_lower", "p_lower"), ("n_upper", "p_upper")):
            n_pad = pads.get((n_strip, index))
            p_pad = pads.get((p_strip, index)) or pads.get(("p_lower", index))
            if n_pad is None or p_pad is None or n_pad.net != p_pad.net or n_pad.net in SUPPLIES:
                continue
            low, high = (p_pad, n_pad) if _is_upper(n_strip) else (n_pad, p_pad)
            # a pad pulled toward its gate at a diffusion break would bring the strap too
            # near the poly contact there, so the strap keeps to the contact column
            middle = placement.contact_x(index)
            x0 = max(low.x0, high.x0, middle - R["li.width"] // 2)
            x1 = min(low.x1, high.x1, middle + R["li.width"] // 2)
            if x1 - x0 >= R["li.width"] and high.y0 > low.y1:
                layout.add(Rect("li1", x0, low.y1, x1, high.y0, n_pad.net))

    for pad in pads.values():
        layout.add(pad)

    # PINS
    for pin in placement.pins.values():
        bar = layout.add(Rect("li1", pin.x[0], pin.y - li_half, pin.x[1], pin.y + li_half, pin.name))
        layout.pin_shapes.setdefault(pin.name, []).append(bar)
    return layout


# ROUTING

def _components(rects):
    """Groups of touching rectangles."""
    groups = []
    for rect in rects:
        joined = [g for g in groups if any(rect.x0 <= o.x1 and o.x0 <= rect.x1 and
                                           rect.y0 <= o.y1 and o.y0 <= rect.y1 for o in g)]
        merged = [rect]
        for g in joined:
            merged.extend(g)
            groups.remove(g)
        groups.append(merged)
    return groups


def pin_keepout(x0, x1, y):
    """met1 room for the block router's via pads along a pin bar from x0 to x1 at y."""
    pad_x = R["mcon.size"] // 2 + R["m1.mcon_enc_dir"]
    pad_y = R["mcon.size"] // 2 + R["m1.mcon_enc"]
    reach_x = pad_x - R["mcon.size"] // 2
    return Rect("met1", x0 - reach_x, y - pad_y, x1 + reach_x, y + pad_y)


def routing_problem(layout):
    """The grid factory, each net's terminals and the net order for the router."""
    placement = layout.placement
    width = placement.width
    xs = list(range(placement.contact_x(0) % T.GRID_X, width, T.GRID_X))
    ys = list(range(0, T.HEIGHT + 1, T.GRID_Y))
    fixed = [s for s in layout.shapes if s.layer in ("li1", "met1", "mcon")]
    keepouts = [pin_keepout(pin.x[0], pin.x[1], pin.y) for pin in placement.pins.values()]
    problem = {}

    # Wiring keeps half a spacing from the side edges, and a whole li1 spacing where a
    # neighbour's li1 VPWR rail ends at the edge.
    li_edge = R["li.space"] // 2
    bounds = {"li1": (li_edge, 0, width - li_edge, T.HEIGHT),
              "met1": (R["m1.space"] // 2, 0, width - R["m1.space"] // 2, T.HEIGHT)}
    rail = (T.VPWR_RAIL - R["li.width"] // 2, T.VPWR_RAIL + R["li.width"] // 2)

    def make_grid():
        grid = router.Grid(xs, ys, bounds)
        for shape in fixed:
            grid.add(shape)
        for rect in keepouts:
            grid.keep_out("met1", rect)
        for x0, x1 in ((-2 * li_edge, 0), (width, width + 2 * li_edge)):
            grid.keep_out("li1", Rect("li1", x0, rail[0], x1, rail[1]))
        for net, terminals in problem.items():
            grid.reserve(net, set().union(*terminals))
        return grid

    probe = make_grid()
    by_net = defaultdict(list)
    for shape in fixed:
        if shape.layer == "li1" and shape.net not in SUPPLIES + BODIES:
            by_net[shape.net].append(shape)
    for net, rects in sorted(by_net.items()):
        groups = _components(rects)
        if len(groups) < 2:
            continue
        terminals = []
        for group in groups:
            nodes = set()
            for rect in group:
                nodes |= router.nodes_inside(probe, router.LI1, rect)
            terminals.append(nodes)
        problem[net] = terminals
    order = sorted(problem, key=lambda n: -_spread(problem[n], probe))
    return make_grid, problem, order


def _fill_gaps(layout):
    """Close notches and narrow gaps inside each net, which the grid leaves at vias and turns."""
    for layer, space in (("li1", R["li.space"]), ("met1", R["m1.space"])):
        shapes = [s for s in layout.shapes if s.layer == layer]
        for net in sorted({s.net for s in shapes if s.net is not None}):
            own = [s for s in shapes if s.net == net]
            others = [s for s in shapes if s.net != net]
            for box in gap_fill(own, space):
                fill = Rect(layer, *box, net)
                clash = [o for o in others if o.too_close(fill, space)]
                if clash:
                    raise router.RouteError(f"{layout.placement.cell}: filling a notch of {net} on {layer} "
                                            f"would come too close to {clash[0].net}")
                layout.add(fill)


def _spread(terminals, grid):
    xs = [grid.xs[i] for t in terminals for _, i, _ in t]
    return (max(xs) - min(xs)) + 1000 * len(terminals)


# LABELS AND OUTPUT

def _label(layout):
    for net, rects in layout.pin_shapes.items():
        for rect in rects:
            layout.labels.append((rect.layer + ".label", net, (rect.x0 + rect.x1) // 2, (rect.y0 + rect.y1) // 2))
    layout.labels.append(("nwell.label", "VPB", T.SITE_WIDTH // 2, T.VPWR_RAIL))
    layout.labels.append(("pwell.label", "VNB", T.SITE_WIDTH // 2, 0))


def write_gds(layout, path):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell(layout.placement.cell)
    for rect in layout.shapes:
        layer, datatype = LAYERS[rect.layer]
        cell.add(gdstk.rectangle((rect.x0 / 1000, rect.y0 / 1000), (rect.x1 / 1000, rect.y1 / 1000),
                                 layer=layer, datatype=datatype))
    for net, rects in layout.pin_shapes.items():
        for rect in rects:
            layer, datatype = LAYERS[rect.layer + ".pin"]
            cell.add(gdstk.rectangle((rect.x0 / 1000, rect.y0 / 1000), (rect.x1 / 1000, rect.y1 / 1000),
                                     layer=layer, datatype=datatype))
    for layer_name, text, x, y in layout.labels:
        layer, texttype = LAYERS[layer_name]
        cell.add(gdstk.Label(text, (x / 1000, y / 1000), layer=layer, texttype=texttype))
    library.write_gds(str(path))
