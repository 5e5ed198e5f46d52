# Static CMOS halves

from dataclasses import dataclass

from esdualrail import access, frame, template
from esdualrail.draw import Mirrored, snap, snap_up
from esdualrail.layouts.domino import LayoutError

RAIL = {"n": "VSS", "p": "VDD"}
STRIP = {"n": "nmos", "p": "pmos"}
SIDES = ("inner", "outer")


@dataclass(frozen=True)
class Half:
    """One static gate and the inverter that drives the output from its inverted net.

    nmos and pmos name the diffusion nets beside and between the gate columns, from left to right."""

    output: str
    inverted: str
    nmos: tuple
    pmos: tuple

    def strip(self, kind):
        return self.nmos if kind == "n" else self.pmos


class Plan:
    """Two static halves on the double-height template, the upper one mirrored.

    Each half holds its gate's NMOS and PMOS strips under the shared gate
    columns, and the inverter to their right. Every contact runs on Metal1 to
    its rail, to an inner row between its strip and the gate contacts, or to an
    outer row between its strip and the rail. Each gate column's poly runs
    straight through both halves and crosses the VDD rail through a gap in the
    ntap strip, and its contact sits between the lower inner rows on an upright
    pin bar over its nearest Metal2 track. The cell has no Metal2, so a power
    grid's via stack may land anywhere on its rails. The inverted net climbs on
    one Metal1 column between the gate and the inverter."""

    def __init__(self, d, s, cell, columns, halves):
        self.d, self.s, self.cell = d, s, cell
        self.columns = tuple(columns)
        self.halves = tuple(halves)
        self.half_cut = s.cut / 2
        self.contact_end = s.cut / 2 + s.m1_end
        self.via_end = s.via / 2 + s.via_end
        self.via_side = s.via / 2 + s.via_side
        self.pad_half = s.cut / 2 + s.poly_enclosure
        self.mid_width = s.sd_width(True, False)

        self.nmos_tops = {}
        self.check_table()
        self.routes = [self.half_routes(half) for half in self.halves]
        self.widths = self.device_widths()
        self.place_rows()
        self.place_columns()

    def fail(self, text):
        raise LayoutError(f"{self.cell.NAME}: {text}")

    # table against the cell file
    def check_table(self):
        if len(self.halves) not in (1, 2):
            self.fail(f"{len(self.halves)} halves given, and the template holds one or two")
        directions = self.cell.DIRECTIONS
        count = len(self.columns) + 1
        for half in self.halves:
            if directions.get(half.output) != "output":
                self.fail(f"half {half.output} drives no output of the cell")
            for kind in "np":
                nets = half.strip(kind)
                if len(nets) != count:
                    self.fail(f"the {STRIP[kind]} strip of the {half.output} half names {len(nets)} diffusion "
                              f"nets, and {len(self.columns)} gate columns need {count}")
                if half.inverted not in nets:
                    self.fail(f"net {half.inverted} is missing from the {STRIP[kind]} strip of the {half.output} half")

        # match the columns to the inputs
        inputs = [pin for pin, direction in directions.items() if direction == "input"]
        for gate in self.columns:
            if gate not in inputs or self.columns.count(gate) > 1:
                self.fail(f"gate column {gate} is no input of the cell, or is repeated")
        for pin in inputs:
            if pin not in self.columns:
                self.fail(f"input {pin} has no gate column")

        # keep the nets of each half to that half
        if len(self.halves) == 2:
            lower, upper = ({net for kind in "np" for net in half.strip(kind)} - set(RAIL.values())
                            for half in self.halves)
            for net in sorted(lower & upper):
                self.fail(f"net {net} appears in both halves")

    def device_widths(self):
        """Width of each strip and inverter device, each device of the cell file taken once."""
        spare = []
        for stack in self.cell.STACKS:
            nodes = [stack.top] + stack.inner_nodes() + [stack.bottom]
            for index, device in enumerate(stack.devices):
                spare.append((stack, device, {nodes[index], nodes[index + 1]}))

        def take(kind, gate, a, b):
            for entry in spare:
                stack, device, nets = entry
                if stack.kind == kind and device.gate == gate and nets == {a, b}:
                    if device.fingers != 1:
                        self.fail(f"stack {stack.name} has {device.fingers} fingers on {gate}, and a strip draws one")
                    spare.remove(entry)
                    return round(device.width, 3)
            self.fail(f"the cell file has no {STRIP[kind]} device on {gate} between {a} and {b}")

        widths = {}
        for number, half in enumerate(self.halves):
            for kind in "np":
                nets = half.strip(kind)
                found = {take(kind, gate, nets[k], nets[k + 1]) for k, gate in enumerate(self.columns)}
                if len(found) > 1:
                    self.fail(f"the {STRIP[kind]} strip of the {half.output} half mixes widths "
                              f"{', '.join(f'{w:.2f}' for w in sorted(found))} um in one strip")
                widths[number, kind] = found.pop()
                widths[number, kind, "inverter"] = take(kind, half.inverted, half.output, RAIL[kind])
        if spare:
            stack, device, _ = spare[0]
            self.fail(f"stack {stack.name} has a device on {device.gate} that the layout table does not draw")
        return widths

    # contact roles and rows of one half
    def half_routes(self, half):
        """For each strip, the role of every piece and the row side of every routed net.

        A piece goes to its rail, to a row, or stays bare when its net is a
        series node used once. A strip has one inner and one outer row, and an
        outer row may not pass a contact that drops to the rail."""
        places = {}
        for kind in "np":
            for net in half.strip(kind):
                places.setdefault(net, []).append(kind)
        fixed = set(self.cell.PORTS) | {half.output}
        last = len(self.columns)
        routes = {}
        for kind in "np":
            nets = half.strip(kind)
            roles = []
            for index, net in enumerate(nets):
                if net == RAIL[kind]:
                    roles.append("rail")
                elif net == half.inverted:
                    roles.append("row")
                elif net in fixed or set(places[net]) != {kind}:
                    self.fail(f"cannot wire net {net} in the {STRIP[kind]} strip of the {half.output} half")
                elif len(places[net]) > 1:
                    roles.append("row")
                elif 0 < index < last:
                    roles.append("bare")
                else:
                    self.fail(f"cannot wire net {net} at the end of the {STRIP[kind]} strip of the {half.output} half")

            routed = list(dict.fromkeys(net for net, role in zip(nets, roles) if role == "row"))
            if len(routed) > 2:
                self.fail(f"net {routed[2]} needs a third row beside the {STRIP[kind]} strip of the {half.output} half")
            orders = [routed] if len(routed) < 2 else [routed, routed[::-1]]
            for order in orders:
                sides = dict(zip(order, SIDES))
                if all(self.outer_clear(half, nets, roles, net) for net, side in sides.items() if side == "outer"):
                    break
            else:
                self.fail(f"cannot wire net {routed[1]} in the {STRIP[kind]} strip of the {half.output} half, "
                          f"because on the rail's side both it and {routed[0]} would pass a contact to the rail")
            routes[kind] = {"roles": roles, "sides": sides}
        return routes

    @staticmethod
    def outer_clear(half, nets, roles, net):
        spots = [index for index, name in enumerate(nets) if name == net]
        # the inverted net's row runs on to the climb past the strip's end
        end = len(nets) if net == half.inverted else spots[-1]
        return all(role != "rail" for role in roles[spots[0] + 1:end])

    # heights in the lower half
    def place_rows(self):
        d, s = self.d, self.s
        rule = d.rule
        rail_edge = template.RAIL_WIDTH / 2
        # rows beside a rail keep the space of wide Metal1 (M1.e)
        wide = rule("M1_e")
        gap = s.m1_space + s.m1_end
        enclosure = s.activ_enclosure
        top = template.HALF_HEIGHT - rail_edge - wide
        self.rows = {"n": {"outer": (rail_edge + wide, rail_edge + wide + s.m1_width)},
                     "p": {"outer": (top - s.m1_width, top)}}
        halves = range(len(self.halves))

        # place the NMOS strips over their outer row, and the inner row over the highest contact
        self.n_y0 = max(template.PTAP_STRIPS[0][1] + rule("pSD_c1") + rule("pSD_j"),
                        self.rows["n"]["outer"][1] + gap - enclosure)
        self.cuts = {}
        for number in halves:
            low = max(self.n_y0 + enclosure, self.rows["n"]["outer"][1] + gap)
            self.cuts[number, "n"] = self.cut_centres(low, self.n_y0 + self.widths[number, "n"] - enclosure,
                                                      number, "n")
        inner = max(cuts[-1] for cuts in self.cuts.values()) + self.contact_end + s.m1_space
        self.rows["n"]["inner"] = (inner, inner + s.m1_width)
        n_top = self.n_y0 + max(self.widths[key] for key in self.widths if key[1] == "n")
        limit = template.NWELL_BOTTOM - rule("NW_d")
        if n_top > limit + 1e-9:
            self.fail(f"an NMOS strip ends at {n_top:.2f} um, past {limit:.2f} um under the NWell")

        # span the pin bars over the first two Metal1 tracks clear of the inner row
        first = next(y for y in template.m1_tracks() if y - self.via_side >= inner + s.m1_width + s.m1_space - 1e-9)
        self.pin_y = (first - self.via_side, first + template.M1_TRACK_PITCH + self.via_side)
        self.gate_cy = snap(first + template.M1_TRACK_PITCH / 2)
        if self.gate_cy - max(self.half_cut + s.cut_to_activ, self.pad_half + s.poly_to_activ) < n_top - 1e-9:
            self.fail(f"the gate contacts at {self.gate_cy:.2f} um come too near the NMOS strips")
        inner = self.pin_y[1] + s.m1_space
        self.rows["p"]["inner"] = (inner, inner + s.m1_width)

        # hang the PMOS strips from the PMOS band's limit, with contacts between their rows
        limit = template.PSD_PMOS_BANDS[0][1] - rule("pSD_i")
        low = self.rows["p"]["inner"][1] + gap
        high = self.rows["p"]["outer"][0] - gap
        floor = max(template.NWELL_BOTTOM + rule("NW_c"),
                    self.gate_cy + max(self.pad_half + s.poly_to_activ, self.half_cut + s.cut_to_activ))
        self.p_y0 = {}
        for key, width in self.widths.items():
            if key[1] != "p":
                continue
            y0 = snap(limit - width if len(key) > 2 else min(limit - width, low - enclosure))
            if y0 < floor - 1e-9:
                self.fail(f"a {width:.2f} um PMOS needs to start at {y0:.2f} um, under {floor:.2f} um")
            self.p_y0[key] = y0
            if len(key) == 2:
                self.cuts[key] = self.cut_centres(max(y0 + enclosure, low), min(y0 + width - enclosure, high),
                                                  key[0], "p")

    def cut_centres(self, low, high, number, kind):
        """Centres of as many cuts as fit upwards from low to high."""
        s = self.s
        pitch = s.cut + s.cut_space
        count = int((high - low - s.cut + 1e-9) // pitch) + 1
        if count < 1:
            half = self.halves[number]
            self.fail(f"the {STRIP[kind]} strip of the {half.output} half has no room for a contact between its rows")
        return [snap(low + self.half_cut + k * pitch) for k in range(count)]

    # x positions
    def items(self, number, kind):
        roles = self.routes[number][kind]["roles"]
        found = []
        for net, role, gate in zip(self.halves[number].strip(kind), roles, self.columns + (None,)):
            found.append(("sd", net, role != "bare"))
            if gate is not None:
                found.append(("g", gate))
        return found

    def inverter_items(self, half, kind):
        return [("sd", RAIL[kind], True), ("g", half.inverted), ("sd", half.output, True)]

    def place_columns(self):
        d, s = self.d, self.s
        self.x0 = template.SIDE_ACTIV_INSET
        strips = [s.pieces(self.x0, self.items(number, kind), self.mid_width)
                  for number in range(len(self.halves)) for kind in "np"]
        if len({round(placed[-1][2], 3) for placed in strips}) > 1:
            self.fail("the strips under the gate columns differ in length")
        x1 = strips[0][-1][2]
        self.gates = [(a, b) for item, a, b, _ in strips[0] if item[0] == "g"]

        # put each gate's pin bar on its nearest Metal2 track, clear of its neighbours
        tracks = template.m2_tracks(d.width)
        self.pins = []
        right = None
        for gate, (gate_x0, gate_x1) in zip(self.columns, self.gates):
            cx = (gate_x0 + gate_x1) / 2
            track = min(tracks, key=lambda t: abs(t - cx))
            x0 = min(track - self.via_end, cx - self.half_cut)
            if x0 < (s.m1_space / 2 if right is None else right + s.m1_space) - 1e-9:
                self.fail(f"the pin bar of {gate} has no free Metal2 track")
            right = max(track + self.via_end, cx + self.half_cut)
            self.pins.append((cx, track))

        # leave room for the climb of the inverted net, then the inverter
        gate_x1 = self.gates[-1][1]
        self.climb_x = snap_up(max(x1 - s.activ_enclosure + s.m1_space + self.half_cut,
                                   gate_x1 + s.poly_space + self.pad_half,
                                   right + s.m1_space + self.half_cut))
        self.inverter_x0 = max(x1 + d.rule("Act_b"),
                               self.climb_x + self.half_cut + s.m1_space - s.activ_enclosure)
        placed = s.pieces(self.inverter_x0, self.inverter_items(self.halves[0], "n"))
        out_x = placed[-1][3]
        drop_x1 = placed[0][3] + self.half_cut

        # widen the output bar over its nearest Metal2 track
        track = min(tracks, key=lambda t: abs(t - out_x))
        self.out_bar = (min(out_x - self.half_cut, track - self.via_side),
                        max(out_x + self.half_cut, track + self.via_side))
        need = max(placed[-1][2] + template.SIDE_ACTIV_INSET, self.out_bar[1] + s.m1_space / 2)
        if need > d.width + 1e-9:
            self.fail(f"{d.width} um is too narrow, the layout needs {need:.2f} um")
        if self.out_bar[0] < drop_x1 + s.m1_space - 1e-9:
            self.fail("the output bar finds no Metal2 track clear of the inverter's rail contact")

    # drawing
    def draw(self):
        """Draw the halves and return the x of every poly line that crosses the VDD rail."""
        d = self.d
        self.draw_half(0, self.halves[0])
        if len(self.halves) == 1:
            # join each gate column's NMOS and PMOS in the one half
            for gate_x0, gate_x1 in self.gates:
                d.rect("poly", gate_x0, self.nmos_tops[0], gate_x1, self.p_y0[0, "p"])
            return []
        with Mirrored(d):
            self.draw_half(1, self.halves[1])

        # run each gate column on from the lower NMOS to the upper one
        for gate_x0, gate_x1 in self.gates:
            d.rect("poly", gate_x0, self.nmos_tops[0], gate_x1, template.mirror_y(self.nmos_tops[1]))
        return [(gate_x0 + gate_x1) / 2 for gate_x0, gate_x1 in self.gates]

    def draw_half(self, number, half):
        d, s = self.d, self.s
        route = self.routes[number]
        climb = [self.gate_cy - self.contact_end, self.gate_cy + self.contact_end]
        for kind in "np":
            width = self.widths[number, kind]
            y0 = self.n_y0 if kind == "n" else self.p_y0[number, kind]
            if kind == "n":
                self.nmos_tops[number] = y0 + width
            caps = {"endcap_high": 0.0} if kind == "n" else {"endcap_low": 0.0}
            strip = s.strip(kind, self.x0, y0, y0 + width, self.items(number, kind),
                            contacts=self.cuts[number, kind], mid_width=self.mid_width, **caps)

            # drop rail contacts to the rail, and take the others to their rows
            sides = route[kind]["sides"]
            spans = {net: [] for net in sides}
            for net, _, _, centres in strip["sd"]:
                if not centres:
                    continue
                x = centres[0][0]
                low = centres[0][1] - self.contact_end
                high = centres[-1][1] + self.contact_end
                if net == RAIL[kind]:
                    low, high = (0, high) if kind == "n" else (low, template.HALF_HEIGHT)
                else:
                    row_y0, row_y1 = self.rows[kind][sides[net]]
                    low, high = min(low, row_y0), max(high, row_y1)
                    spans[net].append(x)
                s.m1(x - self.half_cut, low, x + self.half_cut, high)

            # draw the rows, the inverted net's on to the climb
            for net, xs in spans.items():
                row_y0, row_y1 = self.rows[kind][sides[net]]
                right = self.climb_x if net == half.inverted else max(xs)
                box = (min(xs) - self.half_cut, row_y0, right + self.half_cut, row_y1)
                s.m1(*box)
                if net == half.inverted:
                    climb += [row_y0, row_y1]
                else:
                    d.label(net, "metal1", *box)

        # give each gate its contact on a pin bar in the lower half
        if number == 0:
            for gate, (cx, track) in zip(self.columns, self.pins):
                s.poly_contact(cx, self.gate_cy)
                s.m1(cx - self.half_cut, self.gate_cy - self.contact_end, cx + self.half_cut,
                     self.gate_cy + self.contact_end)
                bar = (track - self.via_end, self.pin_y[0], track + self.via_end, self.pin_y[1])
                s.m1(*bar)
                d.label(gate, "metal1", *bar, port=d.port_number(gate), direction="input", use="signal")

        # climb with the inverted net over the inverter's gate contact
        box = (self.climb_x - self.half_cut, min(climb), self.climb_x + self.half_cut, max(climb))
        s.m1(*box)
        d.label(half.inverted, "metal1", *box)
        s.poly_contact(self.climb_x, self.gate_cy)
        self.inverter(number, half)

    def inverter(self, number, half):
        d, s = self.d, self.s
        n_y1 = self.n_y0 + self.widths[number, "n", "inverter"]
        p_y0 = self.p_y0[number, "p", "inverter"]
        p_y1 = p_y0 + self.widths[number, "p", "inverter"]
        nmos = s.strip("n", self.inverter_x0, self.n_y0, n_y1, self.inverter_items(half, "n"), endcap_high=0.0)
        pmos = s.strip("p", self.inverter_x0, p_y0, p_y1, self.inverter_items(half, "p"), endcap_low=0.0)

        # join the gate poly to its contact on the climb
        _, gate_x0, gate_x1 = nmos["gates"][0]
        d.rect("poly", gate_x0, n_y1, gate_x1, p_y0)
        strap = s.gate_length / 2
        d.rect("poly", self.climb_x, self.gate_cy - strap, gate_x1, self.gate_cy + strap)

        # drop the sources to the rails
        rail = nmos["sd"][0][3]
        s.m1(rail[0][0] - self.half_cut, 0, rail[0][0] + self.half_cut, rail[-1][1] + self.contact_end)
        rail = pmos["sd"][0][3]
        s.m1(rail[0][0] - self.half_cut, rail[0][1] - self.contact_end,
             rail[0][0] + self.half_cut, template.HALF_HEIGHT)

        # join the drains in the output bar
        low = nmos["sd"][1][3][0][1] - self.contact_end
        high = pmos["sd"][1][3][-1][1] + self.contact_end
        bar = (self.out_bar[0], low, self.out_bar[1], high)
        s.m1(*bar)
        d.label(half.output, "metal1", *bar, port=d.port_number(half.output), direction="output", use="signal")


def draw(d, s, cell, columns, halves):
    """Draw the halves, the first below the VDD rail and a second, if given, mirrored above it."""
    plan = Plan(d, s, cell, columns, halves)
    crossings = plan.draw()
    frame.draw(d, s, crossings=crossings)
    faults = access.Access(d).faults()
    if faults:
        plan.fail(faults[0])
