# Double-height cell frame

from esdualrail import template
from esdualrail.draw import TAP, TAP_CONTACT


def rails(d):
    half = template.RAIL_WIDTH / 2
    for index, (net, y) in enumerate(template.RAILS):
        d.rect("metal1", 0, y - half, d.width, y + half)
        use = "power" if net == "VDD" else "ground"
        d.label(net, "metal1", 0, y - half, d.width, y + half,
                port=d.port_number(net), direction="inout", use=use)


def taps(d, shapes, psd_bands=True):
    width = d.width
    strips = [("p", y0, y1) for y0, y1 in template.PTAP_STRIPS]
    strips.append(("n", *template.NTAP_STRIP))
    for kind, y0, y1 in strips:
        d.rect(TAP[kind], 0, y0, width, y1)
        cy = (y0 + y1) / 2
        for x in template.m2_tracks(width):
            shapes.cut_at(TAP_CONTACT[kind], x, cy)

    # draw the kit's implant bands past both side edges
    over = template.PSD_OVERHANG
    for y0, y1 in template.PSD_TAP_BANDS:
        d.psd_hint(-over, y0, width + over, y1)
    if psd_bands:
        for y0, y1 in template.PSD_PMOS_BANDS:
            d.psd_hint(-over, y0, width + over, y1)


def nwell(d):
    over = template.NWELL_OVERHANG
    d.rect("nwell", -over, template.NWELL_BOTTOM, d.width + over, template.NWELL_TOP)


def draw(d, shapes, psd_bands=True):
    rails(d)
    taps(d, shapes, psd_bands)
    nwell(d)


def ring_psd_bridge(d, x0, x1):
    """Join a ring's implant to the PMOS band above it.

    The ring's pSD ends 0.22 um below the band, under the pSD space rule, so
    the gap is filled across the ring's width."""
    over = d.rule("pSD_c1")
    d.psd_hint(x0 - over, template.RING_TOP_MAX, x1 + over, template.PSD_PMOS_BANDS[0][0] + over)
