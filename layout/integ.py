"""armos_integ: folded-cascode integrator with its bias, the reset switch and the Cint array."""

from collections import defaultdict

import klayout.db as db

import devices as dev

NAME = "armos_integ"

NFET, NLVT = "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__nfet_01v8_lvt"
PFET, PLVT = "sky130_fd_pr__pfet_01v8", "sky130_fd_pr__pfet_01v8_lvt"

PORTS = ["VDDA", "VSSA", "ENA", "IB_INT", "VCM", "SUM", "OUT", "INT_RST"]
SUPPLIES = {"VDDA": 1.0, "VSSA": 1.0}

# Each pin drops straight on met2 to its net's met3 track in the channel beside its row, and a track runs
# straight to the met2 vertical of its net where the net spans channels. Bias and control nets use spines
# left of the rows. SUM, OUT and the bias that the signal path takes rise in a gap that every row leaves
# before the input pair, and the output nets in a gap after the output stage. The fold, mirror and gate nets
# stay in the one channel that the PMOS and both NMOS rows face, so they need no vertical at all.
RISERS_BIAS = ["bias_p", "casc_p", "class_p", "casc_n", "class_n", "disable"]
RISERS_OUTPUT = ["OUT", "gate_n", "gate_p", "zero_n", "zero_p"]
SIGNALS = set(RISERS_OUTPUT + ["SUM", "VCM", "tail", "fold_left", "fold_right", "branch_left", "mirror_left",
                               "mirror_right"])
# The two sides of the fold and of the mirror swing in opposite directions, and the inputs must not couple,
# so these never run on neighbouring tracks.
PARTNERS = {"fold_left": "fold_right", "mirror_left": "mirror_right", "SUM": "VCM"}
PARTNERS.update({b: a for a, b in PARTNERS.items()})
# The mirror gate has one pin on the PMOS row and four on the NMOS rows, so its track keeps to the NMOS side.
NMOS_SIDE = {"branch_left"}
# Wiring on these nets costs the most phase margin, so their tracks come nearest their pins.
COST = {"branch_left": 5, "fold_left": 4, "fold_right": 4, "mirror_left": 3, "mirror_right": 3, "gate_p": 2,
        "gate_n": 2, "SUM": 1}

PITCH = 0.7
TRACK = 0.4
DROP = 0.14
COLUMN = 0.55
EDGE = 0.25
SLOT_GAP = 0.5
SPINE_PITCH = 0.9
SPINE = 0.4
RISER = 0.2
RISER_PITCH = 1.2
ROW_GAP = 1.0
STRIP_GAP = 0.4
TRACK_END = 1.0

UNIT_CAP = 30
COMP_CAP = 8.4
MIM_LANDING = -2.0
MIM_GAP = 3.5
# Each nulling resistor is two straight halves in series, joined at the far end, so that both of its
# terminals sit beside the compensation capacitors.
RZ_HALF = 43
RZ_PITCH = 2.5


def land(cell, x, y):
    """A via2 from a met2 drop onto a met3 track. The track itself meets met3's minimum area, so the met3 pad
    stays as wide as the track and leaves the neighbouring tracks their full spacing."""
    dev.rect(cell, "via2", dev.box(x - 0.1, y - 0.1, x + 0.1, y + 0.1))
    dev.rect(cell, "met2", dev.box(x - 0.185, y - 0.185, x + 0.185, y + 0.185))
    dev.rect(cell, "met3", dev.box(x - TRACK / 2, y - TRACK / 2, x + TRACK / 2, y + TRACK / 2))


def via1(cell, x, bar):
    """A via from a met1 bar to met2 at x. On a flat bar the met1 pad stays within its height, so that it leaves
    no notch."""
    y = bar.center().y
    if bar.width() > bar.height() >= 0.265:
        dev.rect(cell, "via", dev.box(x - 0.075, y - 0.075, x + 0.075, y + 0.075))
        dev.rect(cell, "met1", dev.box(x - 0.16, bar.bottom, x + 0.16, bar.top))
        dev.rect(cell, "met2", dev.box(x - 0.16, y - 0.16, x + 0.16, y + 0.16))
        return y
    if bar.height() > bar.width():
        y = bar.bottom + 0.3
    dev.stack_at(cell, x, y, "met1", "met2")
    return y


class Part:
    """A row cell whose pins drop into the channels next to it. low and high are its outermost pin edges."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.drops = {"down": [], "up": []}
        self.offset = 0.0
        self.low = self.high = 0.0

    def drop(self, way, x, pins, net, span=None):
        """pins: (layer, box) on met1 or met2, all on one net, met by one drop. span is the range that the drop
        may move within to clear drops of the neighbouring row."""
        low, high = span or (x, x)
        self.drops[way].append({"x": dev.snap(x), "span": (low, high), "pins": pins, "net": net})


class Channel:
    """Met3 tracks between the part below (its pins go up) and the part above (its pins go down)."""

    def __init__(self, top, below, above):
        self.top, self.below, self.above = top, below, above
        self.track_y = {}
        self.tracks = {}

    def _drops(self):
        for part, way in ((self.below, "up"), (self.above, "down")):
            if part is not None:
                for drop in part.drops[way]:
                    yield part, drop

    def pack(self, verticals):
        """Nets share a track where their spans are 1 um apart. Returns the number of tracks."""
        extent = {}
        for part, drop in self._drops():
            low, high = drop["span"]
            old = extent.get(drop["net"], (low, high))
            extent[drop["net"]] = (min(old[0], low), max(old[1], high))
        for net, xs in verticals.items():
            if net in extent:
                for x in xs:
                    extent[net] = (min(extent[net][0], x), max(extent[net][1], x))
        self.extent = extent
        sides = defaultdict(set)
        for part, drop in self._drops():
            sides[drop["net"]].add(part is self.below)
        # Nets met from one side only keep to that side, so that most drops of the two rows never overlap, and
        # signal tracks run nearest the row that they serve.
        for net in NMOS_SIDE & set(extent):
            sides[net] = {False}
        groups = [[net for net in extent if sides[net] == {True}], [net for net in extent if len(sides[net]) != 1],
                  [net for net in extent if sides[net] == {False}]]
        slots = []
        self.slot = {}
        placed = []
        for rank, group in enumerate(groups):
            for net in sorted(group, key=lambda net: (net not in SUPPLIES, (net in SIGNALS) != (rank == 0),
                                                     COST.get(net, 0) * (1 if rank == 2 else -1), net)):
                low, high = extent[net]
                # above every overlapping net of a lower group
                index = max([self.slot[other] for other, other_rank in placed
                             if other_rank < rank and low < extent[other][1] + 0.6 and extent[other][0] < high + 0.6],
                            default=-1)
                while True:
                    index += 1
                    if index == len(slots):
                        slots.append([])
                    crowded = any(low < b + TRACK_END and a < high + TRACK_END for a, b, other in slots[index])
                    for near in (index - 1, index + 1):
                        if net in PARTNERS and 0 <= near < len(slots):
                            crowded |= any(low < b + 1.5 and a < high + 1.5 and other == PARTNERS[net]
                                           for a, b, other in slots[near])
                    if not crowded:
                        slots[index].append((low, high, net))
                        self.slot[net] = index
                        placed.append((net, rank))
                        break
        self.count = len(slots)
        return self.count

    @property
    def height(self):
        return 1.4 + (self.count - 1) * PITCH

    def finish(self, base, verticals, crossing):
        """Draw the tracks from base upwards. crossing: (net, x) of verticals that pass through the channel."""
        for net, index in self.slot.items():
            self.track_y[net] = dev.snap(base + 0.7 + index * PITCH)
        accepted = []
        drops = sorted(self._drops(), key=lambda item: item[1]["span"][1] - item[1]["span"][0])
        for part, drop in drops:
            net = drop["net"]
            y_track = self.track_y[net]
            ys = [area.center().y + part.offset for layer, area in drop["pins"]]
            low, high = min(ys + [y_track]), max(ys + [y_track])
            same = [x2 for other, x2, low2, high2 in accepted if other == net]
            same += [x2 for other, x2 in crossing if other == net]
            x = self._clear(drop, low, high, accepted, crossing, same)
            accepted.append((net, x, low, high))
            for layer, area in drop["pins"]:
                area = area.moved(0, part.offset)
                if layer == "met1":
                    via1(self.top, x, area)
            land(self.top, x, y_track)
            dev.wire(self.top, "met2", [(x, low), (x, high)], DROP)
        spans = defaultdict(list)
        for net, x, low, high in accepted:
            spans[net].append(x)
        for net, xs in spans.items():
            for x in verticals.get(net, []):
                xs.append(x)
                land(self.top, x, self.track_y[net])
            dev.wire(self.top, "met3", [(min(xs), self.track_y[net]), (max(xs), self.track_y[net])], TRACK)
            self.tracks[net] = (min(xs), max(xs), self.track_y[net])

    @staticmethod
    def _clear(drop, low, high, accepted, crossing, same):
        """The drop's own x if it is clear, else the nearest clear x within its span. Landings of one net either
        coincide or keep a via2 landing and a met2 space apart."""
        start, end = drop["span"]
        candidates = [x for x in same if start - 1e-6 <= x <= end + 1e-6 and abs(x - drop["x"]) < 0.55]
        candidates.append(drop["x"])
        step = 0.05
        for index in range(1, int((end - start) / step) + 2):
            for x in (drop["x"] - index * step, drop["x"] + index * step):
                if start - 1e-6 <= x <= end + 1e-6:
                    candidates.append(dev.snap(x))
        for x in candidates:
            if any(net != drop["net"] and abs(x - x2) < 0.5 and low < high2 + 0.5 and low2 < high + 0.5
                   for net, x2, low2, high2 in accepted):
                continue
            if any(net != drop["net"] and abs(x - x2) < 0.6 for net, x2 in crossing):
                continue
            if any(0.005 < abs(x - x2) < 0.55 for x2 in same):
                continue
            return x
        near = [(net, x2) for net, x2, low2, high2 in accepted
                if abs(x2 - drop["x"]) < 1.5 and low < high2 + 0.5 and low2 < high + 0.5]
        raise ValueError(f"channel: no room for the drop of {drop['net']} near x={drop['x']:.2f}, beside {near}")


class Row(Part):
    """Devices in slots from left to right on a lower row, and optionally on an upper row above a shared tap
    strip. The lower row's pins drop into the channel below. The upper row is mirrored and drops into the
    channel above, or if stacked it faces down too, over the lower row, and has a tap strip of its own.
    finger is the tallest finger on each row, which sets the strips and the upper row."""

    def __init__(self, layout, name, left, finger, supply, pmos=False, slack=None, stacked=False):
        super().__init__(layout, name)
        self.left, self.supply, self.pmos, self.stacked = left, supply, pmos, stacked
        self.slack = slack or {}
        self.cursor = {"lower": left, "upper": left}
        self.gate_end = {}
        self.placed = defaultdict(list)
        self.straps = []
        lower, upper = finger
        self.strip_bottom = lower + dev.BUS_GAP + 0.3 + STRIP_GAP if lower else 0.0
        self.strip_top = self.strip_bottom + dev.TAP_WIDTH
        self.upper_y = self.strip_top + STRIP_GAP + 0.3 + dev.BUS_GAP + (upper or 0)
        if stacked:
            # the upper row faces down too, and its drops pass over the lower row to the same channel
            self.upper_y = self.strip_top + 0.5 + 1.08
            self.second_bottom = self.upper_y + upper + dev.BUS_GAP + 0.3 + STRIP_GAP

    def skip(self, half, x):
        self.cursor[half] = max(self.cursor[half], x)

    def add(self, half, model, w, l, nets, nf=1, join=False, width=None, columns=None):
        """nets: drain, gate, source. A source on the row's supply is strapped to the tap strip. join carries the
        previous device's gate bar on to this one, which then needs no gate drop. width and columns (offsets in
        the slot) set the slot and its drops where two stacked rows share the slot's columns."""
        device = dev.mosfet(self.layout, model, w, l, nf, body=None, well=False)
        drain, gate, source = nets
        strap = source == self.supply
        groups = []
        for pin, net in (("d", drain), ("g", gate), ("s", source)):
            if pin == "s" and strap or pin == "g" and join:
                continue
            for group in groups:
                if group[0] == net:
                    group[1].append(pin)
                    break
            else:
                groups.append((net, [pin]))
        length = device.pins["s"][1].width()
        width = width or max(length + 0.2, 2 * EDGE + (len(groups) - 1) * COLUMN) + self.slack.get(half, 0.0)
        x = self.cursor[half]
        origin = x + (width - length) / 2
        facing_down = half == "lower" or self.stacked
        if half == "lower":
            placed = dev.place(self.cell, device, origin, 0.0)
        elif self.stacked:
            placed = dev.place(self.cell, device, origin, self.upper_y)
        else:
            placed = dev.place(self.cell, device, origin, self.upper_y, mirror=True)
        self.placed[half].append(placed)
        bars = {}
        for pin in ("d", "g", "s"):
            area = placed.box(pin)
            start = self.gate_end[half] if pin == "g" and join else x
            bars[pin] = dev.rect(self.cell, "met1", dev.box(start, area.bottom, x + width, area.top))
        self.gate_end[half] = x + width
        if columns:
            columns = [x + offset for offset in columns]
        elif len(groups) == 1:
            columns = [x + width / 2]
        else:
            step = (width - 2 * EDGE) / (len(groups) - 1)
            columns = [x + EDGE + index * step for index in range(len(groups))]
        way = "down" if facing_down else "up"
        for column, (net, pins) in zip(columns, groups):
            self.drop(way, column, [("met1", bars[pin]) for pin in pins], net, (x + EDGE, x + width - EDGE))
        if strap:
            self.straps.append((placed, half))
        self.cursor[half] = x + width + SLOT_GAP
        return placed

    @property
    def right(self):
        return max(self.cursor.values()) - SLOT_GAP

    def build(self):
        kind = "n" if self.pmos else "p"
        self.strip = dev.tap(self.cell, dev.box(self.left, self.strip_bottom, self.right, self.strip_top), kind)
        self.strips = [self.strip]
        if self.stacked:
            bottom = self.second_bottom
            self.strips.append(dev.tap(self.cell, dev.box(self.left, bottom, self.right, bottom + dev.TAP_WIDTH), kind))
        for placed, half in self.straps:
            bus = placed.box("s")
            x = bus.center().x
            if half == "lower" or self.stacked:
                strip = self.strips[-1] if half == "upper" else self.strip
                dev.rect(self.cell, "met1", dev.box(x - 0.15, bus.top - 0.1, x + 0.15, strip.center().y))
            else:
                dev.rect(self.cell, "met1", dev.box(x - 0.15, self.strip.center().y, x + 0.15, bus.bottom + 0.1))
        if self.pmos:
            low = 0.0 if self.placed["lower"] else self.strip_bottom
            high = self.upper_y if self.placed["upper"] else self.strip_top
            dev.rect(self.cell, "nwell", dev.box(self.left - 0.4, low - dev.WELL, self.right + 0.4, high + dev.WELL))
        if self.placed["lower"]:
            self.low = min(p.box("g").bottom for p in self.placed["lower"])
        if self.placed["upper"]:
            self.high = self.cell.dbbox().top if self.stacked else max(p.box("g").top for p in self.placed["upper"])


def mim_unit(part, x, w, top_net, bottom_net):
    """A MIM unit at x with both plates brought down on met4 below it. The landings keep 1.6 um from the met3
    plate, which every unrelated met3 must clear by 1.2 um (1.34 um from the capm)."""
    cell = part.cell
    dev.place(cell, dev.cap_mim(part.layout, w, w), x, 0.0)
    lanes = ((x + 1.0, top_net, (x + 0.7, x + 1.3)), (x + w + 1.4, bottom_net, (x + w + 1.16, x + w + 1.64)))
    for column, net, lane in lanes:
        dev.rect(cell, "met4", dev.box(lane[0], MIM_LANDING - 0.2, lane[1], 1.0))
        pads = dev.stack_at(cell, column, MIM_LANDING, "met2", "met4")
        part.drop("down", column, [("met2", pads["met2"])], net)
    part.low = MIM_LANDING - 0.3


def own_tap_mosfet(part, x, model, w, l, nets, body):
    """A MOSFET with its own body tap on the left, for the reset switch beside the Cint array."""
    cell = part.cell
    placed = dev.place(cell, dev.mosfet(part.layout, model, w, l, 1, body="left"), x, 0.0)
    tap = placed.box("b")
    part.drop("down", tap.center().x, [("met1", tap)], body)
    start = tap.center().x + 0.7
    right = start + 2 * COLUMN + EDGE
    for index, (pin, net) in enumerate(zip("dgs", nets)):
        area = placed.box(pin)
        bar = dev.rect(cell, "met1", dev.box(placed.box("s").left, area.bottom, right, area.top))
        part.drop("down", start + index * COLUMN, [("met1", bar)], net)
    return right


def comp_cap(top, layout, x, y, zero_x, gate_x):
    """A compensation MIM right of the risers: its top plate left on met4 to the zero riser, its bottom plate
    down and left under it to the gate riser. Returns the two landing heights."""
    dev.place(top, dev.cap_mim(layout, COMP_CAP, COMP_CAP), x, y)
    zero_y, gate_y = y + COMP_CAP / 2, y - 1.0
    dev.rect(top, "met4", dev.box(zero_x - 0.2, zero_y - 0.2, x + 1.0, zero_y + 0.2))
    dev.stack_at(top, zero_x, zero_y, "met2", "met4")
    dev.rect(top, "met4", dev.box(x + COMP_CAP + 1.16, gate_y - 0.2, x + COMP_CAP + 1.64, y + 1.0))
    dev.rect(top, "met4", dev.box(gate_x - 0.2, gate_y - 0.2, x + COMP_CAP + 1.64, gate_y + 0.2))
    dev.stack_at(top, gate_x, gate_y, "met2", "met4")
    return zero_y, gate_y


def columns(start, nets, pitch):
    return {net: dev.snap(start + index * pitch) for index, net in enumerate(nets)}


def draw(layout):
    top = layout.create_cell(NAME)
    left = 13.0
    # PMOS bias below the n-tap strip, facing its own channel, and the PMOS signal devices above it, facing
    # the NMOS across the shared channel. Both NMOS rows face that channel too: the upper one holds the NMOS
    # bias and half of the input pair, and its drops pass over the lower row.
    prow = Row(layout, NAME + "_pmos", left, (4, 8), "VDDA", pmos=True, slack={"upper": 0.3})
    # The NMOS slots facing the shared channel are wider, so that their drops can step aside from the PMOS drops.
    nrow = Row(layout, NAME + "_nmos", left, (5, 5), "VSSA", slack={"lower": 0.6}, stacked=True)

    # bias and enable devices
    prow.add("lower", PFET, 4, 2, ("bias_p", "bias_p", "VDDA"))
    prow.add("lower", PFET, 2, 2, ("casc_n", "bias_p", "VDDA"))
    prow.add("lower", PFET, 2, 2, ("class_n", "bias_p", "VDDA"))
    prow.add("lower", PFET, 1, 2, ("casc_p", "casc_p", "VDDA"))
    prow.add("lower", PLVT, 0.5, 0.5, ("stack_p", "stack_p", "VDDA"))
    prow.add("lower", PLVT, 2, 0.5, ("class_p", "class_p", "stack_p"))
    prow.add("lower", PFET, 0.84, 0.5, ("disable", "ENA", "VDDA"))
    prow.add("lower", PFET, 0.84, 0.5, ("reset_bar", "INT_RST", "VDDA"))
    prow.add("lower", PFET, 0.84, 0.5, ("limit_hold", "reset_bar", "VDDA"))
    prow.add("lower", PFET, 0.42, 0.5, ("bias_p", "ENA", "VDDA"))
    for drain in ("casc_p", "class_p"):
        prow.add("lower", PFET, 0.42, 0.5, (drain, "ENA", "VDDA"), join=True)
    nrow.add("upper", NFET, 8, 2, ("tail", "IB_INT", "VSSA"), nf=4)
    nrow.add("upper", NFET, 2, 2, ("IB_INT", "IB_INT", "VSSA"))
    for drain in ("bias_p", "casc_p", "class_p"):
        nrow.add("upper", NFET, 2 if drain == "bias_p" else 1, 2, (drain, "IB_INT", "VSSA"))
    nrow.add("upper", NFET, 0.42, 0.15, ("IB_INT", "disable", "VSSA"))
    for drain in ("casc_n", "class_n"):
        nrow.add("upper", NFET, 0.42, 0.15, (drain, "disable", "VSSA"), join=True)
    nrow.add("upper", NLVT, 0.5, 2, ("casc_n", "casc_n", "VSSA"))
    nrow.add("upper", NLVT, 1, 0.5, ("stack_n", "stack_n", "VSSA"))
    nrow.add("upper", NLVT, 1, 0.5, ("class_n", "class_n", "stack_n"))
    nrow.add("upper", NFET, 0.42, 0.15, ("disable", "ENA", "VSSA"))
    nrow.add("upper", NFET, 0.42, 0.15, ("reset_bar", "INT_RST", "VSSA"))
    nrow.add("upper", NFET, 0.42, 0.15, ("limit_hold", "reset_bar", "VSSA"))

    # risers of SUM and OUT up to Cint, and of the bias that the signal path takes
    pair_x = max(prow.right, nrow.right) + 1.0
    links = {"OUT": pair_x}
    risers = {"SUM": dev.snap(pair_x + RISER_PITCH)}
    bias_x = pair_x + 2 * RISER_PITCH
    risers.update(columns(bias_x, RISERS_BIAS, SPINE_PITCH))
    signal_x = bias_x + len(RISERS_BIAS) * SPINE_PITCH + 0.6
    for row, half in ((prow, "upper"), (nrow, "lower"), (nrow, "upper")):
        row.skip(half, signal_x)

    # input pair quad over the interdigitated fold sources; the two rows of the quad use alternate columns
    pair = {"A": ("fold_left", "SUM", "tail"), "B": ("fold_right", "VCM", "tail")}
    for half, order, offsets in (("lower", "BAAB", (0.25, 1.25, 2.25)), ("upper", "ABBA", (0.75, 1.75, 2.75))):
        for side in order:
            nrow.add(half, NLVT, 5, 0.5, pair[side], width=3.0, columns=offsets)
    folds = {"A": ("fold_left", "bias_p", "VDDA"), "B": ("fold_right", "bias_p", "VDDA")}
    for index, side in enumerate("ABBA"):
        prow.add("upper", PFET, 8, 2, folds[side], join=index > 0)

    # cascodes, mirror and the class-AB output, all on the shared channel
    prow.add("upper", PFET, 4, 0.5, ("branch_left", "casc_p", "fold_left"))
    prow.add("upper", PFET, 4, 0.5, ("gate_p", "casc_p", "fold_right"), join=True)
    prow.add("upper", PLVT, 2, 0.5, ("gate_n", "class_p", "gate_p"))
    prow.add("upper", PFET, 40, 2, ("source_limit", "bias_p", "VDDA"), nf=5)
    prow.add("upper", PFET, 4, 0.15, ("source_limit", "limit_hold", "VDDA"))
    prow.add("upper", PLVT, 3, 0.5, ("OUT", "gate_p", "source_limit"))
    cascodes = {"A": ("branch_left", "casc_n", "mirror_left"), "B": ("gate_n", "casc_n", "mirror_right")}
    for index, side in enumerate("ABBA"):
        nrow.add("lower", NLVT, 2, 0.5, cascodes[side], join=index > 0)
    nrow.add("lower", NFET, 0.42, 0.15, ("branch_left", "disable", "VSSA"))
    mirrors = {"A": ("mirror_left", "branch_left", "VSSA"), "B": ("mirror_right", "branch_left", "VSSA")}
    for index, side in enumerate("ABBA"):
        nrow.add("lower", NFET, 1, 0.5, mirrors[side], join=index > 0)
    nrow.add("lower", NFET, 0.42, 0.15, ("gate_p", "disable", "VSSA"))
    nrow.add("lower", NLVT, 1, 0.5, ("gate_p", "class_n", "gate_n"))
    nrow.add("lower", NLVT, 8, 0.5, ("OUT", "gate_n", "VSSA"), nf=2)
    nrow.add("lower", NFET, 0.42, 0.15, ("gate_n", "disable", "VSSA"))
    prow.build()
    nrow.build()

    # risers of the output, then the compensation capacitors
    output_x = max(prow.right, nrow.right) + 1.0
    risers.update(columns(output_x, RISERS_OUTPUT, RISER_PITCH))
    cap_x = output_x + len(RISERS_OUTPUT) * RISER_PITCH + 1.5

    # nulling resistors under the PMOS: halves at RZ_PITCH, joined at their left ends, pins up
    rrow = Part(layout, NAME + "_res")
    segment = dev.res_high_po(layout, RZ_HALF)
    right_end = output_x - 3.0
    ends = []
    for index, (net, offset) in enumerate([("OUT", 1.9), ("zero_n", 1.35), ("OUT", 0.8), ("zero_p", 0.25)]):
        placed = dev.place(rrow.cell, segment, right_end, index * RZ_PITCH, rotation=90)
        area = placed.box("a")
        rrow.drop("up", area.left + offset, [("met1", area)], net)
        ends.append(placed.box("b"))
    for first, second in ((0, 1), (2, 3)):
        x = ends[first].center().x
        dev.rect(rrow.cell, "met1", dev.box(x - 0.25, ends[first].center().y, x + 0.25, ends[second].center().y))
    body = rrow.cell.dbbox()
    strip = dev.box(body.left, body.bottom - 1.2 - dev.TAP_WIDTH, body.right, body.bottom - 1.2)
    rrow.strips = [dev.tap(rrow.cell, strip, "p")]
    rrow.high = body.top

    # Cint: two units with the reset switch between them, and three above. The SUM riser and the OUT link pass
    # between the first unit and the switch to reach the upper units.
    cint = Part(layout, NAME + "_cint")
    first = max(left, pair_x - UNIT_CAP - 4.5)
    mim_unit(cint, first, UNIT_CAP, "SUM", "OUT")
    x = max(first + UNIT_CAP + 7.0, nrow.cursor["upper"] + 1.0)
    x = own_tap_mosfet(cint, x, PFET, 4, 0.5, ("OUT", "reset_bar", "SUM"), "VDDA") + 2.5
    x = own_tap_mosfet(cint, x, NLVT, 8, 0.5, ("OUT", "INT_RST", "SUM"), "VSSA") + 2.0
    mim_unit(cint, x, UNIT_CAP, "SUM", "OUT")
    upper = Part(layout, NAME + "_cint_upper")
    above = risers["SUM"] - UNIT_CAP - MIM_GAP - 1.0
    for index in range(3):
        mim_unit(upper, above + index * (UNIT_CAP + MIM_GAP), UNIT_CAP, "SUM", "OUT")

    # channels, from the bottom up
    bias = Channel(top, rrow, prow)
    shared = Channel(top, prow, nrow)
    middle = Channel(top, None, cint)
    highest = Channel(top, None, upper)
    channels = [bias, shared, middle, highest]

    # spines for the other nets that span channels
    uses = defaultdict(int)
    for channel in channels:
        for net in {drop["net"] for part, drop in channel._drops()}:
            uses[net] += 1
    spine_nets = ["VSSA", "VDDA"] + [net for net in PORTS if net not in SUPPLIES and net not in risers]
    spine_nets += sorted(net for net, count in uses.items()
                         if count > 1 and net not in spine_nets and net not in risers)
    spines, x = {}, 1.0
    for net in spine_nets:
        width = SUPPLIES.get(net, SPINE)
        spines[net] = dev.snap(x + width / 2)
        x += width + SPINE_PITCH - SPINE
    if x > left - 1.0:
        raise ValueError(f"spines need {x:.1f} um, left of the rows is {left}")

    # verticals: (net, x, width, the channels they join)
    verticals = [(net, x, SUPPLIES.get(net, SPINE), channels) for net, x in spines.items()]
    verticals += [(net, x, RISER, [shared, middle, highest] if net == "SUM" else [bias, shared, middle])
                  for net, x in risers.items()]
    verticals += [(net, x, RISER, [middle, highest]) for net, x in links.items()]

    def joined(channel):
        nets = defaultdict(list)
        for net, x, width, reach in verticals:
            if channel in reach:
                nets[net].append(x)
        return nets

    for channel in channels:
        channel.pack(joined(channel))

    # parts and channels stacked upwards
    bases = {}
    bases[bias] = dev.snap(rrow.high)
    prow.offset = dev.snap(bases[bias] + bias.height - prow.low)
    bases[shared] = dev.snap(prow.offset + prow.high)
    nrow.offset = dev.snap(bases[shared] + shared.height - nrow.low)
    bases[middle] = dev.snap(nrow.offset + nrow.high + 0.3)
    cint.offset = dev.snap(bases[middle] + middle.height - cint.low)
    bases[highest] = dev.snap(cint.offset + cint.cell.dbbox().top + 1.0)
    upper.offset = dev.snap(bases[highest] + highest.height - upper.low)
    for part in (rrow, prow, nrow, cint, upper):
        top.insert(db.DCellInstArray(part.cell.cell_index(), db.DTrans(0, part.offset)))

    # tracks, with the verticals that pass through each channel kept clear
    for channel in channels:
        low, high = bases[channel], bases[channel] + channel.height
        crossing = []
        for net, x, width, reach in verticals:
            ys = [bases[c] for c in reach] + [bases[c] + c.height for c in reach]
            if min(ys) < high and max(ys) > low:
                crossing.append((net, x))
        channel.finish(bases[channel], joined(channel), crossing)

    reach = defaultdict(list)
    for index, (net, x, width, joins) in enumerate(verticals):
        for channel in joins:
            if net in channel.track_y:
                reach[index].append(channel.track_y[net])
    number = {(net, x): index for index, (net, x, width, joins) in enumerate(verticals)}

    # compensation capacitors beside the output stage
    for y_cap, zero, gate in ((prow.offset + 2.0, "zero_p", "gate_p"), (nrow.offset + 1.0, "zero_n", "gate_n")):
        zero_y, gate_y = comp_cap(top, layout, cap_x, y_cap, risers[zero], risers[gate])
        reach[number[zero, risers[zero]]].append(zero_y)
        reach[number[gate, risers[gate]]].append(gate_y)

    # tap strips on the supply spines
    for part, net in ((rrow, "VSSA"), (prow, "VDDA"), (nrow, "VSSA")):
        for tap in part.strips:
            y_strip = part.offset + tap.center().y
            reach_y = tap.height() / 2
            dev.rect(top, "met1", dev.box(spines[net], y_strip - reach_y, tap.left, y_strip + reach_y))
            dev.stack_at(top, spines[net], y_strip, "met1", "met2")
            reach[number[net, spines[net]]].append(y_strip)

    floor = min(min(ys) for ys in reach.values()) - 1.0
    labelled = set()
    for index, (net, x, width, joins) in enumerate(verticals):
        ys = reach[index]
        if not ys:
            raise ValueError(f"vertical of {net} at x={x:.2f} joins nothing")
        low = floor if net in spines and net in PORTS else min(ys)
        dev.rect(top, "met2", dev.box(x - width / 2, low - 0.2, x + width / 2, max(ys) + 0.2))
        if net in PORTS and net not in labelled:
            dev.label(top, "met2", x, low + 0.3, net)
            labelled.add(net)
    for net in PORTS:
        if net not in labelled:
            channel = next(c for c in channels if net in c.tracks)
            x1, x2, y = channel.tracks[net]
            dev.label(top, "met3", (x1 + x2) / 2, y, net)
    return top
