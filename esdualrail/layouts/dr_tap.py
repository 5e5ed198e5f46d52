# dr_tap layout

from esdualrail import frame, template
from esdualrail.draw import Mirrored

RING = template.RING_WIDTH


def ring(d, s, kind, x0, y0, x1, y1, contacts):
    diffusion = {"p": "psd", "n": "nsd"}[kind]
    cut = {"p": "psc", "n": "nsc"}[kind]
    for box in ((x0, y0, x0 + RING, y1), (x1 - RING, y0, x1, y1),
                (x0, y0, x1, y0 + RING), (x0, y1 - RING, x1, y1)):
        d.rect(diffusion, *box)
        d.rect("metal1", *box)
    for cx, cy in contacts:
        s.cut_at(cut, cx, cy)


def substrate_ring(d, s):
    # close the ring on the rail's tap strip
    x0, x1 = template.SIDE_ACTIV_INSET, d.width - template.SIDE_ACTIV_INSET
    y0, y1 = template.PTAP_STRIPS[0][0], template.RING_TOP_MAX
    left, right, top = x0 + RING / 2, x1 - RING / 2, y1 - RING / 2
    contacts = [(left, 0.43), (right, 0.43), (left, top), (right, top)]
    ring(d, s, "p", x0, y0, x1, y1, contacts)
    d.rect("metal1", x0, 0, x1, template.RAIL_WIDTH / 2)
    frame.ring_psd_bridge(d, x0, x1)


def draw(d, s, cell):
    frame.draw(d, s)
    substrate_ring(d, s)
    with Mirrored(d):
        substrate_ring(d, s)
