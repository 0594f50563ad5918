from dataclasses import dataclass

from ivmon.tech import RULES as R


@dataclass(frozen=True)
class Rect:
    layer: str
    x0: int
    y0: int
    x1: int
    y1: int
    net: str = None

    def __post_init__(self):
        if self.x1 <= self.x0 or self.y1 <= self.y0:
            raise ValueError(f"empty rectangle on {self.layer}: {self.x0} {self.y0} {self.x1} {self.y1}")

    def too_close(self, other, space):
        """True when the gap is under `space` in both axes (a conservative corner test)."""
        gap_x = max(other.x0 - self.x1, self.x0 - other.x1)
        gap_y = max(other.y0 - self.y1, self.y0 - other.y1)
        return gap_x < space and gap_y < space


def box(layer, cx, cy, width, height, net=None):
    return Rect(layer, cx - width // 2, cy - height // 2, cx + width - width // 2, cy + height - height // 2, net)


def licon(cx, cy):
    size = R["licon.size"]
    return box("licon1", cx, cy, size, size)


def mcon(cx, cy, net=None):
    size = R["mcon.size"]
    return box("mcon", cx, cy, size, size, net)


def mcon_pad(cx, cy, net=None):
    """met1 over an mcon: 30 nm above and below and 60 nm at the left and right."""
    long = R["mcon.size"] + 2 * R["m1.mcon_enc_dir"]
    short = R["mcon.size"] + 2 * R["m1.mcon_enc"]
    return box("met1", cx, cy, long, short, net)


def poly_contact(cx, cy, net=None):
    """Poly pad, its licon and the li1 over it; the 80 nm enclosures run along y."""
    size = R["licon.size"]
    pad = box("poly", cx, cy, size + 2 * R["licon.poly_enc"], size + 2 * R["licon.poly_enc_dir"], net)
    li = box("li1", cx, cy, size, size + 2 * R["li.licon_enc_dir"] + 10, net)
    return [pad, licon(cx, cy), li]


def finger(x_left, x_right, y0, y1):
    """Diffusion of one FET finger, from the outer edge of one contact region to the other."""
    return Rect("diff", x_left, y0, x_right, y1)


def contact_row(x, ys):
    """A column of diffusion licons at one x."""
    return [licon(x, y) for y in ys]


def contact_pad(x, x_grid, y0, y1, net):
    """li1 over a contact row at x, also covering the router's grid column at x_grid."""
    half = R["li.width"] // 2
    return Rect("li1", min(x, x_grid) - half, y0, max(x, x_grid) + half, y1, net)
