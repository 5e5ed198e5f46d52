# Footed DCVSL stage floorplan

from esdualrail import frame, template
from esdualrail.draw import snap_up


class LayoutError(Exception):
    pass


def device_width(cell, stack_name):
    for stack in cell.STACKS:
        if stack.name == stack_name:
            return stack.devices[0].width
    raise LayoutError(f"{cell.NAME}: no stack {stack_name}")


class Plan:
    """One footed domino stage on the double-height template.

    Each half holds, from left to right, the output inverter, the guard ring
    around the half's tree and a column with the precharge PMOS. The foot sits
    under the true half's precharge PMOS. Every net that leaves a ring climbs
    on a Metal2 jumper over the ring's Metal1 strap, except FOOT, which
    crosses the bare right bar of the true ring on Metal1."""

    def __init__(self, d, s, cell):
        self.d, self.s, self.cell = d, s, cell
        rule = d.rule
        self.half_cut = s.cut / 2
        self.pad_half = s.cut / 2 + s.poly_enclosure
        self.ring = template.RING_WIDTH
        self.n_to_ring = max(rule("Act_b"), rule("pSD_d") + rule("pSD_c1"))
        self.via_end = s.via / 2 + s.via_end
        self.via_side = s.via / 2 + s.via_side
        self.contact_end = self.half_cut + s.m1_end
        self.min_area = rule("M1_d")

        # heights in the lower half
        self.ring_y0 = template.PTAP_STRIPS[0][0]
        self.ring_top0 = template.RING_TOP_MAX - self.ring
        tap_top = template.PTAP_STRIPS[0][1]
        self.strip_y0 = tap_top + rule("pSD_c1") + rule("pSD_j")
        self.strip_y1 = self.ring_top0 - rule("pSD_c1") - rule("pSD_j")
        self.rail_clear = template.RAIL_WIDTH / 2 + s.m1_space
        self.gate_cy = self.ring_top0 - s.cut_to_activ - self.half_cut
        self.strap_cy = template.RING_TOP_MAX - self.ring / 2
        self.row_y0 = self.strap_cy + self.half_cut + s.m1_space
        self.row_y1 = self.row_y0 + 2 * self.via_side
        self.row_cy = (self.row_y0 + self.row_y1) / 2
        self.join_cy = self.row_y1 + s.m1_space + self.via_side
        self.pin_tracks = (6 * template.M1_TRACK_PITCH, 7 * template.M1_TRACK_PITCH)
        self.pin_cy = sum(self.pin_tracks) / 2
        self.low_gate_cy = self.rail_clear + self.via_side
        self.cross_cy = self.low_gate_cy - self.via_side + snap_up(self.min_area / (2 * self.via_end)) \
            + s.m1_space + s.m1_width / 2

        tree_w = max(dev.width for st in cell.STACKS if st.name.startswith("tree") for dev in st.devices)
        if tree_w > min(template.FINGER_MAX_IN_RING, self.strip_y1 - self.strip_y0) + 1e-9:
            raise LayoutError(f"{cell.NAME}: a {tree_w} um tree finger does not fit the ring")
        if abs(device_width(cell, "pre_t") - (template.PRECHARGE_TRUE[1] - template.PRECHARGE_TRUE[0])) > 1e-9:
            raise LayoutError(f"{cell.NAME}: the precharge PMOS must fill its template band")
        self.strip_y1 = self.strip_y0 + tree_w
        self.strip_cy = (self.strip_y0 + self.strip_y1) / 2

    # pads and wires
    def m1_pad(self, x0, y0, x1, y1, grow="down"):
        """Metal1 rectangle, lengthened down or up to the area rule."""
        width, height = x1 - x0, y1 - y0
        if width * height < self.min_area:
            extra = snap_up(self.min_area / width) - height
            if grow == "down":
                y0 -= extra
            else:
                y1 += extra
        self.s.m1(x0, y0, x1, y1)

    def jumper(self, cx, y0, y1):
        half = self.s.m2_width / 2
        self.s.m2(cx - half, min(y0, y1) - self.via_end, cx + half, max(y0, y1) + self.via_end)

    def stacked_pad(self, cx, cy):
        """Diffusion contact and via stacked on one pad."""
        top = cy + max(self.via_end, self.contact_end)
        height = max(snap_up(self.min_area / (2 * self.via_side)), 2 * self.via_end)
        bottom = max(self.rail_clear, top - height)
        self.s.m1(cx - self.via_side, bottom, cx + self.via_side, max(top, bottom + height))
        self.s.via1(cx, cy)

    def gate_pad(self, cx, cy, grow="down"):
        """Poly contact with a via on a wide, short pad inside the ring."""
        self.s.poly_contact(cx, cy)
        self.s.via1(cx, cy, vertical=False)
        height = snap_up(self.min_area / (2 * self.via_end))
        if grow == "down":
            y0, y1 = cy + self.via_side - height, cy + self.via_side
        else:
            y0, y1 = cy - self.via_side, cy - self.via_side + height
        self.s.m1(cx - self.via_end, y0, cx + self.via_end, y1)

    def poly_row_contact(self, gate_x0, gate_x1, cx, cy):
        d = self.d
        d.rect("poly", min(gate_x0, cx - self.pad_half), cy - self.pad_half,
               max(gate_x1, cx + self.pad_half), cy + self.pad_half)
        self.s.poly_contact(cx, cy)

    # output inverter column
    def inverter(self, x0, out, dyn):
        d, s = self.d, self.s
        nmos_w = device_width(self.cell, "out_tn")
        pmos_w = device_width(self.cell, "out_tp")
        pmos_y0 = template.PRECHARGE_TRUE[0]
        nmos = s.strip("n", x0, self.strip_y0, self.strip_y0 + nmos_w,
                       [("sd", out, True), ("g", dyn), ("sd", "VSS", True)], endcap_high=0.0)
        pmos = s.strip("p", x0, pmos_y0, pmos_y0 + pmos_w,
                       [("sd", out, True), ("g", dyn), ("sd", "VDD", True)], endcap_low=0.0)
        _, gate_x0, gate_x1 = nmos["gates"][0]
        d.rect("poly", gate_x0, self.strip_y0 + nmos_w, gate_x1, pmos_y0)

        # output bar, widened to reach the first Metal2 track
        out_x = nmos["sd"][0][3][0][0]
        low = nmos["sd"][0][3][0][1] - self.contact_end
        high = pmos["sd"][0][3][-1][1] + self.contact_end
        bar_x0 = min(out_x - self.half_cut, template.M2_TRACK_OFFSET - self.via_side)
        bar = (bar_x0, low, out_x + self.half_cut, high)
        s.m1(*bar)

        # supply columns
        vss_x = nmos["sd"][1][3][0][0]
        s.m1(vss_x - self.half_cut, 0, vss_x + self.half_cut, nmos["sd"][1][3][-1][1] + self.contact_end)
        vdd_x = pmos["sd"][1][3][0][0]
        s.m1(vdd_x - self.half_cut, pmos["sd"][1][3][0][1] - self.contact_end,
             vdd_x + self.half_cut, template.HALF_HEIGHT)

        # gate contact in the row between the devices, clear of the output bar
        contact_x = bar[2] + s.m1_space + self.contact_end
        self.poly_row_contact(gate_x0, gate_x1, contact_x, self.row_cy)
        return {"x1": nmos["x1"], "bar": bar, "row_x0": contact_x - self.contact_end}

    # guard ring with its Metal1 strap
    def guard_ring(self, x0, x1):
        d, s = self.d, self.s
        for box in ((x0, self.ring_y0, x0 + self.ring, template.RING_TOP_MAX),
                    (x1 - self.ring, self.ring_y0, x1, template.RING_TOP_MAX),
                    (x0, self.ring_top0, x1, template.RING_TOP_MAX)):
            d.rect("psd", *box)
        left, right = x0 + self.ring / 2, x1 - self.ring / 2
        half = self.half_cut
        low = self.rail_clear + self.contact_end
        s.m1(left - half, 0, left + half, self.strap_cy + half)
        s.m1(right - half, 0, right + half, low + self.contact_end)
        s.m1(left - self.contact_end, self.strap_cy - half, right + self.contact_end, self.strap_cy + half)

        # contact the bars, and the top bar closer than the hardening rule asks.
        # The right bar is left bare between its contacts so that FOOT can cross it.
        for x in (left, right):
            s.cut_at("psc", x, low)
        pitch = template.RING_CONTACT_PITCH_MAX - 0.2
        count = max(1, int((right - left) / pitch + 0.999))
        for k in range(count + 1):
            s.cut_at("psc", left + (right - left) * k / count, self.strap_cy)
        frame.ring_psd_bridge(d, x0, x1)

    # tree strip inside the ring with its gate exits
    def tree(self, x0, items, mid_width, c0, c1):
        d, s = self.d, self.s
        strip = s.strip("n", x0, self.strip_y0, self.strip_y1, items, contacts=[self.strip_cy],
                        endcap_high=self.gate_cy + self.pad_half - self.strip_y1,
                        mid_width=mid_width)
        (first, g0x0, g0x1), (second, g1x0, g1x1) = strip["gates"]
        top_y0 = self.strip_y1 + s.poly_to_activ
        top_y1 = self.gate_cy + self.pad_half
        d.rect("poly", c0 - self.pad_half, top_y0, g0x1, top_y1)
        self.gate_pad(c0, self.gate_cy)

        # the second gate leaves under the strip, keeping the space above for FOOT
        low_y0 = template.PTAP_STRIPS[0][1] + s.poly_to_activ
        low_y1 = self.strip_y0 - s.poly_to_activ
        d.rect("poly", g1x0, low_y0, c1 + self.pad_half, low_y1)
        d.rect("poly", g1x0, low_y0, g1x1, self.strip_y0)
        self.gate_pad(c1, self.low_gate_cy, grow="up")
        exits = []
        for net, a, b, centres in strip["sd"]:
            for cx, cy in centres:
                self.stacked_pad(cx, cy)
                exits.append((net, cx))
        return {first: c0, second: c1}, exits

    # input pin above the ring, on the gate's jumper
    def input_pin(self, net, cx, gate_cy, side):
        """Pin bar reaching the nearest Metal2 track on the side away from the tree,
        whose own jumpers would block a track on the other side."""
        s = self.s
        self.jumper(cx, gate_cy, self.pin_cy)
        s.via1(cx, self.pin_cy)
        tracks = template.m2_tracks(self.d.width)
        track = max(t for t in tracks if t <= cx) if side == "left" else min(t for t in tracks if t >= cx)
        x0 = min(cx - self.via_side, track - self.via_end)
        x1 = max(cx + self.via_side, track + self.via_end)
        y0 = self.pin_tracks[0] - self.via_side
        y1 = self.pin_tracks[1] + self.via_side
        s.m1(x0, y0, x1, y1)
        self.d.label(net, "metal1", x0, y0, x1, y1, port=self.d.port_number(net),
                     direction="input", use="signal")

    def place(self, true_items, false_items, mid_width):
        s = self.s
        inset = template.SIDE_ACTIV_INSET
        inv_x1 = s.pieces(inset, [("sd", "", True), ("g", ""), ("sd", "", True)])[-1][2]
        ring_x0 = inv_x1 + self.n_to_ring
        strap_in = ring_x0 + self.ring / 2 + self.half_cut
        c0 = max(ring_x0 + self.ring + s.cut_to_activ + self.half_cut,
                 strap_in + s.m1_space + self.via_end)
        first = s.activ_enclosure + self.half_cut
        strip_x0 = max(c0 + self.half_cut + s.cut_to_activ,
                       c0 + self.via_end + s.m1_space + self.via_side - first)
        ends, last = [], []
        for items in (true_items, false_items):
            placed = s.pieces(strip_x0, items, mid_width)
            ends.append(placed[-1][2])
            last.append(max(p[3] for p in placed if p[3] is not None))
        c1 = max(max(ends) + self.half_cut + s.cut_to_activ,
                 max(last) + self.via_side + s.m1_space + self.via_end)
        ring_in = max(c1 + self.half_cut + s.cut_to_activ,
                      c1 + self.via_end + s.m1_space - self.ring / 2 + self.half_cut)
        ring_x1 = ring_in + self.ring
        return {"inv_x0": inset, "ring": (ring_x0, ring_x1), "c0": c0, "c1": c1,
                "strip_x0": strip_x0, "column_x0": ring_x1 + self.n_to_ring}

    def aligned_mid(self, true_items, false_items):
        """Widen the true tree's uncontacted middle until both strips are equally
        long, so that their right-hand FOOT contacts share one Metal2 jumper."""
        default = self.s.poly_space
        true_len = self.s.pieces(0, true_items)[-1][2]
        false_len = self.s.pieces(0, false_items)[-1][2]
        return default + max(0.0, false_len - true_len)

    def stage(self, true_items, false_items):
        d, s = self.d, self.s
        mid_width = self.aligned_mid(true_items, false_items)
        p = self.place(true_items, false_items, mid_width)
        halves = {}
        for upper, items, out, dyn in ((False, true_items, "X_T", "DYN_T"),
                                       (True, false_items, "X_F", "DYN_F")):
            d.mirror = upper
            inv = self.inverter(p["inv_x0"], out, dyn)
            d.label(out, "metal1", *inv["bar"], port=d.port_number(out), direction="output", use="signal")
            self.guard_ring(*p["ring"])
            gates, exits = self.tree(p["strip_x0"], items, mid_width, p["c0"], p["c1"])
            (first, c0), (second, c1) = gates.items()
            self.input_pin(first, c0, self.gate_cy, "left")
            self.input_pin(second, c1, self.low_gate_cy, "right")

            # precharge PMOS in the right column
            pre_y0, pre_y1 = template.PRECHARGE_TRUE
            pre = s.strip("p", p["column_x0"], pre_y0, pre_y1,
                          [("sd", dyn, True), ("g", "PC"), ("sd", "VDD", True)], endcap_low=0.0)
            halves[upper] = {"inv": inv, "exits": exits, "pre": pre, "dyn": dyn}
        d.mirror = False
        self.wire(p, halves)
        return p, halves

    def column(self, x, contacts, y0=None, y1=None):
        """Metal1 bar over a column of contacts, stretched to y0 or y1."""
        low = contacts[0][1] - self.contact_end
        high = contacts[-1][1] + self.contact_end
        self.s.m1(x - self.half_cut, low if y0 is None else y0, x + self.half_cut, high if y1 is None else y1)

    def wire(self, p, halves):
        d, s = self.d, self.s
        foot_w = device_width(self.cell, "foot")

        # foot under the true precharge PMOS
        foot = s.strip("n", p["column_x0"], self.strip_y0, self.strip_y0 + foot_w,
                       [("sd", "FOOT", True), ("g", "PC"), ("sd", "VSS", True)], endcap_high=0.0)
        _, gate_x0, gate_x1 = foot["gates"][0]
        d.rect("poly", gate_x0, self.strip_y0 + foot_w, gate_x1, template.PRECHARGE_TRUE[0])
        foot_contacts = foot["sd"][0][3]
        foot_x = foot_contacts[0][0]
        self.column(foot_x, foot_contacts)
        self.column(foot["sd"][1][3][0][0], foot["sd"][1][3], y0=0)

        # FOOT crosses the bare right ring bar inside the true half
        cross_y0 = self.cross_cy - s.m1_width / 2
        cross_y1 = self.cross_cy + s.m1_width / 2
        foot_exits = {upper: [x for net, x in h["exits"] if net == "FOOT"] for upper, h in halves.items()}
        shared = sorted(set(foot_exits[False]) & set(foot_exits[True]))
        if not shared:
            raise LayoutError(f"{self.cell.NAME}: no FOOT exit lines up in both halves")
        tree_foot = max(foot_exits[False])
        s.m1(tree_foot - self.via_side, self.strip_cy, tree_foot + self.via_side, cross_y1)
        s.m1(tree_foot - self.via_side, cross_y0, foot_x + self.half_cut, cross_y1)

        # FOOT between the halves on one Metal2 jumper
        self.jumper(shared[0], self.strip_cy, template.mirror_y(self.strip_cy))

        pc_x = None
        for upper, half in halves.items():
            d.mirror = upper
            inv, pre, dyn = half["inv"], half["pre"], half["dyn"]

            # precharge columns
            drain_x = pre["sd"][0][3][0][0]
            self.column(drain_x, pre["sd"][0][3], y0=self.row_y0)
            self.column(pre["sd"][1][3][0][0], pre["sd"][1][3], y1=template.HALF_HEIGHT)

            # dynamic node row
            row_x1 = drain_x + self.half_cut
            s.m1(inv["row_x0"], self.row_y0, row_x1, self.row_y1)
            d.label(dyn, "metal1", inv["row_x0"], self.row_y0, row_x1, self.row_y1)
            for net, x in half["exits"]:
                if net == dyn:
                    self.jumper(x, self.strip_cy, self.row_cy)
                    s.via1(x, self.row_cy, vertical=False)

            # FOOT exits of the false half meet above its ring
            if upper:
                xs = foot_exits[True]
                for x in xs:
                    if x not in shared:
                        self.jumper(x, self.strip_cy, self.join_cy)
                    s.via1(x, self.join_cy, vertical=False)
                s.m1(min(xs) - self.via_end, self.join_cy - self.via_side,
                     max(xs) + self.via_end, self.join_cy + self.via_side)

            # precharge gate contact in the row, right of the drain column
            _, gate_x0, gate_x1 = pre["gates"][0]
            d.rect("poly", gate_x0, self.row_cy - self.pad_half, gate_x1, template.PRECHARGE_TRUE[0])
            if pc_x is None:
                first = row_x1 + s.m1_space + self.contact_end
                tracks = [t for t in template.m2_tracks(d.width) if t - self.via_end >= first - self.contact_end]
                if len(tracks) < 2:
                    raise LayoutError(f"{self.cell.NAME}: no room for the PC pin")
                pc_x = tracks[1]
                bar = (first - self.contact_end, self.pin_tracks[0] - 2 * template.M1_TRACK_PITCH - self.via_side,
                       pc_x + self.via_end, self.row_y1)
                self.poly_row_contact(gate_x0, gate_x1, first, self.row_cy)
                s.m1(*bar)
                d.label("PC", "metal1", *bar, port=d.port_number("PC"), direction="input", use="signal")
                s.via1(pc_x, self.row_cy, vertical=False)
                if bar[2] + s.m1_space / 2 > d.width + 1e-9:
                    raise LayoutError(f"{self.cell.NAME}: {d.width} um is too narrow, the PC pin ends at {bar[2]:.3f}")
            else:
                self.poly_row_contact(gate_x0, gate_x1, pc_x, self.row_cy)
                self.m1_pad(pc_x - self.via_end, self.row_y0, pc_x + self.via_end, self.row_y1, grow="up")
                s.via1(pc_x, self.row_cy, vertical=False)
        d.mirror = False
        self.jumper(pc_x, self.row_cy, template.mirror_y(self.row_cy))
