# Layout drawing primitives

import math
from dataclasses import dataclass, field

from esdualrail import template

GRID = 0.005

DIFFUSION = {"n": "ndiff", "p": "pdiff"}
DIFF_CONTACT = {"n": "ndc", "p": "pdc"}
TAP = {"p": "psd", "n": "nsd"}
TAP_CONTACT = {"p": "psc", "n": "nsc"}


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def snap_up(value):
    return round(math.ceil(value / GRID - 1e-6) * GRID, 3)


@dataclass(frozen=True)
class Rect:
    x0: float
    y0: float
    x1: float
    y1: float

    def __post_init__(self):
        if self.x1 <= self.x0 or self.y1 <= self.y0:
            raise ValueError(f"empty rectangle {self}")

    @property
    def cx(self):
        return (self.x0 + self.x1) / 2

    @property
    def cy(self):
        return (self.y0 + self.y1) / 2

    def mirrored(self):
        return Rect(self.x0, template.mirror_y(self.y1), self.x1, template.mirror_y(self.y0))

    def snapped(self):
        return Rect(snap(self.x0), snap(self.y0), snap(self.x1), snap(self.y1))


@dataclass
class Label:
    text: str
    layer: str
    rect: Rect
    port: int = 0
    direction: str = ""
    use: str = ""


@dataclass
class Drawing:
    name: str
    width: float
    rules: dict
    paints: list = field(default_factory=list)
    labels: list = field(default_factory=list)
    properties: dict = field(default_factory=dict)
    psd_hints: list = field(default_factory=list)
    ports: list = field(default_factory=list)
    mirror: bool = False

    def port_number(self, net):
        return self.ports.index(net) + 1

    def rule(self, key):
        return self.rules["rules"][key]

    def rect(self, layer, x0, y0, x1, y1):
        box = Rect(x0, y0, x1, y1).snapped()
        if self.mirror:
            box = box.mirrored()
        self.paints.append((layer, box))
        return box

    def label(self, text, layer, x0, y0, x1, y1, port=0, direction="", use=""):
        box = Rect(x0, y0, x1, y1).snapped()
        if self.mirror:
            box = box.mirrored()
        self.labels.append(Label(text, layer, box, port, direction, use))

    def psd_hint(self, x0, y0, x1, y1):
        box = Rect(x0, y0, x1, y1).snapped()
        if self.mirror:
            box = box.mirrored()
        self.psd_hints.append(box)


class Mirrored:
    """Draw the upper half as the lower half reflected about the VDD rail."""

    def __init__(self, drawing):
        self.drawing = drawing

    def __enter__(self):
        self.drawing.mirror = True
        return self.drawing

    def __exit__(self, *exc):
        self.drawing.mirror = False


class Shapes:
    """Devices, contacts and wires drawn from the kit's rule values."""

    def __init__(self, drawing):
        self.d = drawing
        r = drawing.rule
        self.cut = r("Cnt_a")
        self.cut_space = r("Cnt_b")
        self.activ_enclosure = r("Cnt_c")
        self.poly_enclosure = r("Cnt_d")
        self.cut_to_activ = r("Cnt_e")
        self.cut_to_gate = r("Cnt_f")
        self.gate_length = r("Gat_a")
        self.poly_space = r("Gat_b")
        self.endcap = r("Gat_c")
        self.poly_to_activ = r("Gat_d")
        self.m1_width = r("M1_a")
        self.m1_space = r("M1_b")
        self.m1_end = r("M1_c1")
        self.via = r("V1_a")
        self.via_side = r("V1_c")
        self.via_end = r("V1_c1")
        self.m2_width = r("Mn_a")
        self.m2_space = r("Mn_b")

    # widths of the source and drain pieces of a strip
    def sd_width(self, contacted, end):
        if contacted:
            outer = self.activ_enclosure if end else self.cut_to_gate
            return outer + self.cut + self.cut_to_gate
        return self.d.rule("Act_c") if end else self.poly_space

    def pieces(self, x0, items, mid_width=None):
        """Place the source/drain pieces and gates of a strip along x.

        mid_width widens the uncontacted middle pieces, so that two strips keep their gates at one x."""
        placed = []
        x = x0
        for index, item in enumerate(items):
            if item[0] == "sd":
                end = index in (0, len(items) - 1)
                width = self.sd_width(item[2], end)
                if mid_width is not None and not end and not item[2]:
                    width = max(width, mid_width)
            else:
                width = self.gate_length
            centre = None
            if item[0] == "sd" and item[2]:
                if index == 0:
                    centre = x + self.activ_enclosure + self.cut / 2
                elif index == len(items) - 1:
                    centre = x + width - self.activ_enclosure - self.cut / 2
                else:
                    centre = x + width / 2
            placed.append((item, x, x + width, centre))
            x += width
        return placed

    def strip(self, kind, x0, y0, y1, items, contacts=None, endcap_low=None,
              endcap_high=None, mid_width=None):
        """Draw a diffusion strip of alternating source/drain pieces and gates.

        items is a list of ("sd", net, contacted) and ("g", net) in order of x.
        Returns the x ranges of every piece and the contact centres."""
        d = self.d
        placed = self.pieces(x0, items, mid_width)
        x1 = placed[-1][2]
        d.rect(DIFFUSION[kind], x0, y0, x1, y1)

        low = y0 - (self.endcap if endcap_low is None else endcap_low)
        high = y1 + (self.endcap if endcap_high is None else endcap_high)
        found = {"gates": [], "sd": [], "x1": x1}
        for item, a, b, cx in placed:
            if item[0] == "g":
                d.rect("poly", a, low, b, high)
                found["gates"].append((item[1], a, b))
                continue
            centres = []
            if cx is not None:
                for cy in contacts or self.cut_rows(y0, y1):
                    self.cut_at(DIFF_CONTACT[kind], cx, cy)
                    centres.append((cx, cy))
            found["sd"].append((item[1], a, b, centres))
        return found

    def cut_rows(self, y0, y1):
        room = y1 - y0 - 2 * self.activ_enclosure
        count = max(1, int((room + self.cut_space) // (self.cut + self.cut_space)))
        pitch = self.cut + self.cut_space
        first = (y0 + y1) / 2 - (count - 1) * pitch / 2
        return [first + k * pitch for k in range(count)]

    def cut_at(self, ctype, cx, cy):
        half = self.cut / 2
        self.d.rect(ctype, cx - half, cy - half, cx + half, cy + half)

    def poly_contact(self, cx, cy):
        half = self.cut / 2 + self.poly_enclosure
        self.d.rect("poly", cx - half, cy - half, cx + half, cy + half)
        self.cut_at("pc", cx, cy)

    def m1(self, x0, y0, x1, y1):
        self.d.rect("metal1", x0, y0, x1, y1)

    def m2(self, x0, y0, x1, y1):
        self.d.rect("metal2", x0, y0, x1, y1)

    def via1(self, cx, cy, vertical=True):
        """Via with its landings; Metal2 always runs along y, Metal1 as asked."""
        # Magic grows the cut 5 nm inside the painted via area
        half = self.via / 2 + 0.005
        self.d.rect("via1", cx - half, cy - half, cx + half, cy + half)
        side = self.via / 2 + self.via_side
        end = self.via / 2 + self.via_end
        if vertical:
            self.m1(cx - side, cy - end, cx + side, cy + end)
        else:
            self.m1(cx - end, cy - side, cx + end, cy + side)
        self.m2(cx - side, cy - end, cx + side, cy + end)
