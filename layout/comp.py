"""armos_comp: StrongARM core mirror-symmetric about x = 0, the clock gate on its left, the SR latch and buffers on its right."""

from collections import defaultdict

import klayout.db as db

import devices as dev

NAME = "armos_comp"

NFET, NLVT, PFET = "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__pfet_01v8"

# One channel of met3 tracks between the NMOS row (mirrored, pins up) and the PMOS row (pins down). The
# cross-coupled pairs are joined at their own rows, so each decision node stays on its own side and the two
# share one slot. The inputs and the inner nodes cross the axis, so each of those pairs runs on two neighbouring
# tracks between VSSA shields, where both nets see the same neighbours. The clock runs on the top track.
NMOS_Y = 0.0
SLOT_0 = 1.9
PITCH = 0.85
SLOTS = {
    "INP": 0, "INN": 1, "VSSA_INPUT": 2, "node_p": 3, "node_n": 4, "VSSA_NODE": 5, "decide_p": 6, "decide_n": 6,
    "decide_p_bar": 7, "decide_n_bar": 7, "clock": 8,
    "gate_mid": 0, "CLK": 1, "clock_bar": 2, "clock_gate": 3,
    "latch_mid_n": 0, "latch_mid_p": 0, "Q": 0, "latch_low_n": 1, "QB": 1, "qb_latch": 2, "reset_bar": 3,
    "q_mid": 3, "qb_mid": 3, "q_latch": 4,
}
PMOS_Y = SLOT_0 + 8 * PITCH + 1.55

# The clock gate, latch and buffers use the lower five tracks only, and their PMOS sit lower, which keeps their
# columns short. The clock leaves the clock gate on a track of its own and steps up to the core's beside it.
SIDE_PMOS_Y = SLOT_0 + 4 * PITCH + 1.55
ALIAS = {"clock_gate": "clock"}

# tracks over the PMOS row, for the long nets
OVER = {"set_bar": PMOS_Y + 1.2, "ENA": PMOS_Y + 3.0}

VSSA_Y = -5.1
VDDA_Y = PMOS_Y + 5.05
LEFT, RIGHT = -15.1, 23.2

DROP = 0.2
PAD = 0.185
DROP_SPACE = 2 * PAD + 0.15     # between drops of different nets
TRACK = 0.3         # the via2 landings are as wide as min area needs, the tracks between them are not
TRACK_GAP = 0.8     # between tracks sharing a slot, landing to landing
ROW_GAP = 0.27      # diffusion spacing; one implant covers each row
SIDE_DROP = 0.45    # a source drop beside its device
DRAIN_DROP = 0.63   # from the device's edge, the same on the shortest and longest devices of a column

# The right half of the core is the left half mirrored, with these nets exchanged.
PARTNER = {"INP": "INN", "node_p": "node_n", "decide_p": "decide_n", "decide_p_bar": "decide_n_bar",
           "set_bar": "reset_bar"}
PARTNER.update({b: a for a, b in PARTNER.items()})
EQUAL = [("INP", "INN"), ("node_p", "node_n")]

# shield reach either side of the axis
SHIELD_SPAN = {"VSSA_INPUT": 4.3, "VSSA_NODE": 6.6}

# Left half of the core: model, W, L, left edge, (drain, gate, source), side of a source drop. The regeneration
# pairs sit at the axis, XM3 inside the input pair row under XM5.
CORE_NMOS = [
    (NFET, 0.5, 0.15, -6.63, ("decide_p_bar", "decide_p", "VSSA")),
    (NFET, 2, 0.15, -7.98, ("tail", "clock", "VSSA")),
    (NFET, 1, 0.15, -9.33, ("set_bar", "decide_p_bar", "VSSA")),
]
CORE_PMOS = [
    (PFET, 1, 0.15, -2.33, ("decide_p", "clock", "VDDA")),
    (PFET, 0.5, 0.15, -4.18, ("node_p", "clock", "VDDA")),
    (PFET, 1, 0.5, -6.63, ("decide_p_bar", "decide_p", "VDDA")),
    (PFET, 2, 0.5, -9.33, ("set_bar", "decide_p_bar", "VDDA")),
]
TAIL_SWITCH = -7.98
REGENERATION = -1.33        # left edge of XM3 and XM5
CROSS_MET1 = (-0.3, -0.1)   # the met1 link's riser, left of the axis at the NMOS pair, mirrored at the PMOS pair
CROSS_MET2 = 0.78           # the met2 link's riser, right of the axis at the NMOS pair, mirrored at the PMOS pair

# Input pair, left half from the outside in: D A B, each unit one finger of 4 um. A's drain faces B's drain, and
# the right half is the left mirrored, so each device has one unit of each orientation.
QUAD = [(-5.58, None, False), (-4.33, ("node_p", "INP"), False), (-3.08, ("node_n", "INN"), True)]

# columns beyond the core, outwards: NMOS (W, L, nets, source drop side), PMOS (W, L, nets)
CLOCK_GATE = [
    ((2, 0.15, ("clock_gate", "clock_bar", "VSSA")), (4, 0.5, ("clock_gate", "clock_bar", "VDDA"))),
    ((1, 0.15, ("gate_mid", "ENA", "VSSA")), (1, 0.5, ("clock_bar", "ENA", "VDDA"))),
    ((1, 0.15, ("clock_bar", "CLK", "gate_mid"), "left"), (1, 0.5, ("clock_bar", "CLK", "VDDA"))),
]
LATCH = [
    ((1.5, 0.15, ("qb_latch", "reset_bar", "latch_mid_n"), "right"), (1, 0.5, ("qb_latch", "reset_bar", "VDDA"))),
    ((1.5, 0.15, ("latch_mid_n", "q_latch", "latch_low_n"), "right"), (1, 0.5, ("qb_latch", "q_latch", "VDDA"))),
    ((1.5, 0.15, ("latch_low_n", "ENA", "VSSA")), (1, 0.5, ("qb_latch", "ENA", "VDDA"))),
    ((1, 0.15, ("q_latch", "set_bar", "latch_mid_p"), "right"), (1, 0.5, ("q_latch", "set_bar", "VDDA"))),
    ((1, 0.15, ("latch_mid_p", "qb_latch", "VSSA")), (1, 0.5, ("q_latch", "qb_latch", "VDDA"))),
    ((0.5, 0.15, ("q_mid", "q_latch", "VSSA")), (1, 0.5, ("q_mid", "q_latch", "VDDA"))),
    ((1.5, 0.15, ("Q", "q_mid", "VSSA")), (3, 0.5, ("Q", "q_mid", "VDDA"))),
    ((0.5, 0.15, ("qb_mid", "qb_latch", "VSSA")), (1, 0.5, ("qb_mid", "qb_latch", "VDDA"))),
    ((1.5, 0.15, ("QB", "qb_mid", "VSSA")), (3, 0.5, ("QB", "qb_mid", "VDDA"))),
]
COLUMN_PITCH = 1.08 + ROW_GAP
CLOCK_STEP = 0.6    # room for the clock's step between the core and the clock gate
SIDE_PITCH = 0.73 + SIDE_DROP + DROP_SPACE - 0.1


def net_of(track):
    return "VSSA" if track.startswith("VSSA") else ALIAS.get(track, track)


class Channel:
    """Met2 drops from pins to the met3 tracks, with a check that drops of different nets keep apart and that
    tracks sharing a slot leave room between them."""

    def __init__(self, cell):
        self.cell = cell
        self.spans = defaultdict(list)
        self.verticals = []

    @staticmethod
    def y(net):
        return OVER[net] if net in OVER else SLOT_0 + SLOTS[net] * PITCH

    def drop(self, x, pins, net):
        low, high = dev.drop_to_track(self.cell, x, pins, self.y(net), DROP)
        self.spans[net].append(x)
        self.verticals.append((net, x, low, high))

    def finish(self, extents):
        for first, second in EQUAL:
            low = min(min(self.spans[first]), -max(self.spans[second]))
            high = max(max(self.spans[first]), -min(self.spans[second]))
            self.spans[first] += [low, high]
            self.spans[second] += [-high, -low]
        for net, xs in extents.items():
            self.spans[net] += xs
        for shield, reach in SHIELD_SPAN.items():
            self.spans[shield] += [-reach, reach]
        for net, xs in self.spans.items():
            dev.wire(self.cell, "met3", [(min(xs), self.y(net)), (max(xs), self.y(net))], TRACK)
        self.check()

        # landings closer than their pads and a space are joined on met2 and met3, which leaves no notch
        landings = defaultdict(set)
        for net, x, low, high in self.verticals:
            if net in self.spans:
                landings[net].add(x)
        for net, xs in landings.items():
            y = self.y(net)
            xs = sorted(xs)
            for x1, x2 in zip(xs, xs[1:]):
                if x2 - x1 < 0.9:
                    dev.rect(self.cell, "met2", dev.box(x1, y - 0.185, x2, y + 0.185))
                    dev.rect(self.cell, "met3", dev.box(x1, y - 0.2475, x2, y + 0.2475))

    def check(self):
        problems = []
        for index, (net, x, low, high) in enumerate(self.verticals):
            for other, x2, low2, high2 in self.verticals[index + 1:]:
                if net_of(net) != net_of(other) and abs(x - x2) < DROP_SPACE - 0.001 and low < high2 + 0.5 and low2 < high + 0.5:
                    problems.append(f"{net} at x={x:.2f} and {other} at x={x2:.2f}")
        placed = defaultdict(list)
        for net, xs in self.spans.items():
            placed[self.y(net)].append((min(xs), max(xs), net))
        for y, spans in placed.items():
            spans.sort()
            for (a1, a2, first), (b1, b2, second) in zip(spans, spans[1:]):
                if b1 < a2 + TRACK_GAP:
                    problems.append(f"tracks {first} and {second} overlap at y={y:.2f}")
        if problems:
            raise ValueError("channel: " + "; ".join(problems))


class Builder:
    def __init__(self, layout, cell):
        self.layout, self.cell = layout, cell
        self.channel = Channel(cell)
        self.sources = {"VSSA": [], "VDDA": []}
        self.rows = {"n": db.DBox(), "p": db.DBox()}

    def place(self, model, w, l, x, pmos, flip, turn=False, y=None):
        """A device whose diffusion starts at x, or ends at -x when flipped (mirrored about x = 0). A turned device
        has its drain on the left."""
        device = dev.mosfet(self.layout, model, w, l, body=None, well=False)
        length = device.pins["s"][1].width()
        left = -x - length if flip else x
        if y is None:
            y = PMOS_Y if pmos else NMOS_Y
        if flip != turn:
            placed = dev.place(self.cell, device, left + length, y, 180, pmos)
        else:
            placed = dev.place(self.cell, device, left, y, 0, not pmos)
        self.rows["p" if pmos else "n"] += placed.active
        return placed

    def device(self, model, w, l, x, nets, pmos=False, flip=False, side=None, cross=False, y=None):
        """cross: a regeneration device, whose gate is joined at its row and whose drain drops at its outer end."""
        placed = self.place(model, w, l, x, pmos, flip, y=y)
        drain, gate, source = nets
        bus = placed.box("s")
        left, right = bus.left, bus.right
        gate_x, drain_x = (right - 0.1, right - DRAIN_DROP) if flip else (left + 0.1, left + DRAIN_DROP)
        if cross:
            drain_x = right - 0.1 if flip else left + 0.1
        else:
            self.channel.drop(gate_x, [placed.box("g")], gate)
        if drain != "tail":
            self.channel.drop(drain_x, [placed.box("d")], drain)
        if source in self.sources:
            self.sources[source].append(bus)
        else:
            if flip:
                side = {"left": "right", "right": "left"}[side]
            x_side = left - SIDE_DROP if side == "left" else right + SIDE_DROP
            area = dev.rect(self.cell, "met1", dev.box(min(left, x_side - 0.2), bus.bottom, max(right, x_side + 0.2), bus.top))
            self.channel.drop(x_side, [area], source)
        return placed

    def column(self, x, nmos, pmos):
        w, l, nets = nmos[:3]
        self.device(NFET, w, l, x, nets, side=nmos[3] if len(nmos) > 3 else None)
        w, l, nets = pmos
        self.device(PFET, w, l, x, nets, pmos=True, y=SIDE_PMOS_Y)


def mirrored(nets):
    return tuple(PARTNER.get(net, net) for net in nets)


def draw_quad(builder):
    """Input pair and dummies, their sources on one tail bar. Returns the tail bar."""
    cell = builder.cell
    sources = []
    for flip in (False, True):
        for x, nets, turn in QUAD:
            placed = builder.place(NLVT, 4, 0.3, x, False, flip, turn)
            bus = placed.box("s")
            drain_left = flip != turn
            if nets is None:
                # dummy strapped to VSSA, its gate bar up to the shields
                strap = bus.right - 0.3 if drain_left else bus.left
                dev.rect(cell, "met1", dev.box(strap, VSSA_Y, strap + 0.3, placed.box("g").top))
                for shield in SHIELD_SPAN:
                    builder.channel.drop(bus.center().x, [placed.box("g")], shield)
                continue
            drain, gate = nets
            gate_x, drain_x = (bus.right - 0.1, bus.left + 0.1) if drain_left else (bus.left + 0.1, bus.right - 0.1)
            builder.channel.drop(gate_x, [placed.box("g")], gate)
            builder.channel.drop(drain_x, [placed.box("d")], drain)
            sources.append(bus)
    return dev.rect(cell, "met1", dev.box(min(b.left for b in sources), sources[0].bottom,
                                          max(b.right for b in sources), sources[0].top))


def cross_couple(cell, left, right, pmos):
    """Join each drain of a regeneration pair to the other device's gate. At the NMOS pair the right drain reaches
    the left gate on met1 and the left drain the right gate on met2, and at the PMOS pair the other way round, so
    that both decision nodes carry one link of each metal."""
    if pmos:
        first, second, sign = left, right, -1
    else:
        first, second, sign = right, left, 1
    drain, gate = first.box("d"), second.box("g")
    x1, x2 = sorted(sign * x for x in CROSS_MET1)
    dev.rect(cell, "met1", dev.box(min(drain.left, x1), drain.bottom, max(drain.right, x2), drain.top))
    dev.rect(cell, "met1", dev.box(x1, min(drain.bottom, gate.bottom), x2, max(drain.top, gate.top)))
    dev.rect(cell, "met1", dev.box(min(gate.left, x1), gate.bottom, max(gate.right, x2), gate.top))
    drain, gate = second.box("d"), first.box("g")
    x_drain = drain.left + 0.1 if drain.center().x < 0 else drain.right - 0.1
    x_gate = sign * CROSS_MET2
    dev.via_on_bus(cell, x_drain, drain)
    dev.via_on_bus(cell, x_gate, gate)
    dev.wire(cell, "met2", [(x_drain, drain.center().y), (x_gate, drain.center().y), (x_gate, gate.center().y)], DROP)


def draw(layout):
    cell = layout.create_cell(NAME)
    builder = Builder(layout, cell)
    channel = builder.channel

    # core, left half and its mirror
    tail = draw_quad(builder)
    for pmos in (False, True):
        nets = ("decide_p", "decide_n", "VDDA" if pmos else "node_p")
        model = PFET if pmos else NFET
        pair = [builder.device(model, 2, 0.15, REGENERATION, mirrored(nets) if flip else nets, pmos=pmos, flip=flip,
                               side="left", cross=True) for flip in (False, True)]
        cross_couple(cell, *pair, pmos)
    for flip in (False, True):
        for entry in CORE_NMOS:
            model, w, l, x, nets = entry[:5]
            builder.device(model, w, l, x, mirrored(nets) if flip else nets, flip=flip,
                           side=entry[5] if len(entry) > 5 else None)
        for model, w, l, x, nets in CORE_PMOS:
            builder.device(model, w, l, x, mirrored(nets) if flip else nets, pmos=True, flip=flip)

    # tail bar to the tail switch drains, on met2 under the dummies
    y = tail.center().y
    for side in (-1, 1):
        x_drain = side * -(TAIL_SWITCH + DRAIN_DROP)
        x_tail = side * (tail.right - 0.2)
        drain = dev.box(x_drain - 0.2, NMOS_Y + dev.BUS_GAP, x_drain + 0.2, NMOS_Y + dev.BUS_GAP + 0.3)
        drain_y = drain.center().y
        dev.via_on_bus(cell, x_tail, tail)
        dev.via_on_bus(cell, x_drain, drain)
        dev.wire(cell, "met2", [(x_tail, y), (x_drain, y), (x_drain, drain_y)], 0.3)
        channel.verticals.append(("tail", x_drain, y, drain_y))

    # clock gate on the left, latch and buffers on the right
    edge = CORE_PMOS[-1][3]
    x = edge - CLOCK_STEP
    for nmos, pmos in CLOCK_GATE:
        x -= COLUMN_PITCH
        builder.column(x, nmos, pmos)
    step = edge - CLOCK_STEP + 0.1
    low, high = channel.y("clock_gate"), channel.y("clock")
    for y_track in (low, high):
        dev.stack_at(cell, step, y_track, "met2", "met3")
    dev.wire(cell, "met2", [(step, low), (step, high)], DROP)
    channel.spans["clock_gate"].append(step)
    channel.spans["clock"].append(step)
    channel.verticals.append(("clock", step, low, high))
    x = -edge + DROP_SPACE - 0.05
    for nmos, pmos in LATCH:
        builder.column(x, nmos, pmos)
        x += SIDE_PITCH if len(nmos) > 3 else COLUMN_PITCH

    channel.finish({"CLK": [LEFT], "ENA": [LEFT], "Q": [RIGHT], "QB": [RIGHT]})

    # one implant over each row, so that neighbours may sit at the diffusion spacing
    dev.rect(cell, "nsdm", dev.grow(builder.rows["n"], dev.IMPLANT))
    dev.rect(cell, "psdm", dev.grow(builder.rows["p"], dev.IMPLANT))

    # supply rails on their tap strips, with the sources strapped to them
    for net, y_rail, kind in (("VSSA", VSSA_Y, "p"), ("VDDA", VDDA_Y, "n")):
        dev.tap(cell, dev.box(LEFT + 0.2, y_rail - dev.TAP_WIDTH / 2, RIGHT - 0.2, y_rail + dev.TAP_WIDTH / 2), kind)
        dev.wire(cell, "met1", [(LEFT, y_rail), (RIGHT, y_rail)], 0.6)
        for bus in builder.sources[net]:
            x = bus.center().x
            dev.rect(cell, "met1", dev.box(x - 0.15, min(bus.center().y, y_rail), x + 0.15, max(bus.center().y, y_rail)))
    dev.rect(cell, "nwell", dev.box(LEFT, SIDE_PMOS_Y - dev.WELL, RIGHT, VDDA_Y + dev.TAP_WIDTH / 2 + dev.WELL))

    # ports
    dev.label(cell, "met1", LEFT + 0.3, VSSA_Y, "VSSA")
    dev.label(cell, "met1", LEFT + 0.3, VDDA_Y, "VDDA")
    for net, x in (("INP", 0.0), ("INN", 0.0), ("CLK", LEFT + 0.3), ("ENA", LEFT + 0.3), ("Q", RIGHT - 0.3), ("QB", RIGHT - 0.3)):
        dev.label(cell, "met3", x, channel.y(net), net)
    return cell
