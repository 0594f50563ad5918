from ivmon import template as T
from ivmon.geometry import merge

DIRECTIONS = {"CLK": "INPUT", "D": "INPUT", "RESET_B": "INPUT",
              "E0": "INPUT", "E1": "INPUT", "E2": "INPUT", "E3": "INPUT",
              "Q": "OUTPUT", "ERR": "OUTPUT"}


def _um(value):
    return f"{value / 1000:.3f}"


def _rects(boxes, indent):
    return [f"{indent}RECT {_um(x0)} {_um(y0)} {_um(x1)} {_um(y1)} ;" for x0, y0, x1, y1 in boxes]


def site_lef():
    return "\n".join([
        "VERSION 5.7 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        f"SITE {T.SITE}",
        "  SYMMETRY Y ;",
        "  CLASS CORE ;",
        f"  SIZE {_um(T.SITE_WIDTH)} BY {_um(T.HEIGHT)} ;",
        f"END {T.SITE}",
        "END LIBRARY",
        "",
    ])


def cell_lef(layout):
    placement = layout.placement
    name = placement.cell
    width = placement.width
    lines = [
        "VERSION 5.7 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        f"MACRO {name}",
        "  CLASS CORE ;",
        f"  FOREIGN {name} ;",
        "  ORIGIN 0.000 0.000 ;",
        f"  SIZE {_um(width)} BY {_um(T.HEIGHT)} ;",
        "  SYMMETRY X Y ;",
        f"  SITE {T.SITE} ;",
    ]
    signals = [p for p in placement.subckt.ports if p not in ("VGND", "VPWR", "VNB", "VPB")]
    pins = {}
    for port in placement.subckt.ports:
        if port in signals:
            pins[port] = ("li1", merge([s for s in layout.shapes if s.layer == "li1" and s.net == port]))
        elif port in ("VGND", "VPWR"):
            pins[port] = ("met1", merge(layout.pin_shapes[port]))
    pins["VPB"] = ("nwell", [(-T.WELL_OVERHANG, T.NWELL_Y[0], width + T.WELL_OVERHANG, T.NWELL_Y[1])])
    pins["VNB"] = ("pwell", [(0, 0, width, T.NWELL_Y[0]), (0, T.NWELL_Y[1], width, T.HEIGHT)])

    for port in placement.subckt.ports:
        layer, boxes = pins[port]
        if not boxes:
            raise ValueError(f"{name}: pin {port} has no {layer} shape")
        if port in signals:
            direction, use, shape = DIRECTIONS.get(port, "INOUT"), "SIGNAL", None
        else:
            direction = "INOUT"
            use = "GROUND" if port in ("VGND", "VNB") else "POWER"
            shape = "ABUTMENT" if port in ("VGND", "VPWR") else None
        lines += [f"  PIN {port}", f"    DIRECTION {direction} ;", f"    USE {use} ;"]
        if shape:
            lines.append(f"    SHAPE {shape} ;")
        lines += ["    PORT", f"      LAYER {layer} ;"] + _rects(boxes, "        ") + ["    END", f"  END {port}"]

    # everything else on li1 and met1 blocks the router
    lines.append("  OBS")
    for layer in ("li1", "met1"):
        taken = [s for s in layout.shapes if s.layer == layer and
                 not (s.net in signals and layer == "li1") and
                 not (s.net in ("VGND", "VPWR") and layer == "met1" and s in layout.pin_shapes[s.net])]
        boxes = merge(taken)
        if boxes:
            lines.append(f"      LAYER {layer} ;")
            lines += _rects(boxes, "        ")
    lines += ["  END", f"END {name}", "END LIBRARY", ""]
    return "\n".join(lines)
