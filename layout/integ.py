"""armos_integ: folded-cascode integrator with its bias, the reset switch and the Cint array."""

from collections import defaultdict

import klayout.db as db

import devices as dev

NAME = "armos_integ"

NFET, NLVT = "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__nfet_01v8_lvt"
PFET, PLVT = "sky130_fd_pr__pfet_01v8", "sky130_fd_pr__pfet_01v8_lvt"

PORTS = ["VDDA", "VSSA", "ENA", "IB_INT", "VCM", "SUM", "OUT", "INT_RST"]
SUPPLIES = {"VDDA": 1.0, "VSSA": 1.0}

# Each pin drops on met2 to its net's met3 track in the channel beside its row. Nets that more than one
# channel needs go up met2 verticals: bias and control nets on spines left of the rows, signal nets on
# risers in gaps that every row leaves between the bias devices, the signal path and the compensation.
RISERS_PAIR = ["SUM", "VCM", "tail", "fold_left", "fold_right", "branch_left", "mirror_left", "mirror_right"]
RISERS_OUTPUT = ["OUT", "gate_n", "gate_p", "zero_n", "zero_p"]
# Signal nets keep a quiet track or an empty one between them, because the fold and mirror pairs swing in
# opposite directions and their coupling costs phase margin.
SIGNALS = set(RISERS_PAIR + RISERS_OUTPUT)

PITCH = 0.85
TRACK = 0.5
DROP = 0.2
COLUMN = 0.55
EDGE = 0.25
SLOT_GAP = 0.8
VERTICAL_PITCH = 0.9
SPINE = 0.4
RISER = 0.3
RISER_PITCH = 1.8
ROW_GAP = 1.0
STRIP_GAP = 0.4

UNIT_CAP = 30
COMP_CAP = 8
MIM_LANDING = -2.0
MIM_GAP = 3.5
# Each nulling resistor is two straight halves in series, joined at the far end, so that both of its
# terminals sit beside the compensation capacitors.
RZ_HALF = 46.5
RZ_PITCH = 2.5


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


class Channel:
    """Met3 tracks beside one row. side is -1 for a channel below its pins and +1 for one above."""

    def __init__(self, cell, side):
        self.cell, self.side = cell, side
        self.drops = []
        self.order = []
        self.track_y = {}

    def drop(self, x, pins, net):
        """pins: (layer, box) on met1 or met2, all on one net, joined at x."""
        self.drops.append((dev.snap(x), pins, net))
        if net not in self.order:
            self.order.append(net)

    @property
    def nets(self):
        return set(self.order)

    def finish(self, edge, verticals):
        """Tracks start 0.7 um beyond edge, the outermost pin of the row, and reach the net's vertical."""
        loud = sorted(net for net in self.order if net in SIGNALS)
        quiet = sorted((net for net in self.order if net not in SIGNALS), key=lambda net: (net not in SUPPLIES, net))
        slots = []
        while loud or quiet:
            slots.append(quiet.pop(0) if quiet else None)
            if loud:
                slots.append(loud.pop(0))
        if slots[-1] is None:
            slots.pop()
        for index, net in enumerate(slots):
            if net:
                self.track_y[net] = dev.snap(edge + self.side * (0.7 + index * PITCH))
        spans = defaultdict(list)
        placed = []
        for x, pins, net in self.drops:
            y_track = self.track_y[net]
            ys = []
            for layer, area in pins:
                ys.append(via1(self.cell, x, area) if layer == "met1" else area.center().y)
            dev.stack_at(self.cell, x, y_track, "met2", "met3")
            low, high = min(ys + [y_track]), max(ys + [y_track])
            dev.wire(self.cell, "met2", [(x, low), (x, high)], DROP)
            spans[net].append(x)
            placed.append((net, x, low, high))
        for net, xs in spans.items():
            for x in verticals.get(net, []):
                xs.append(x)
                dev.stack_at(self.cell, x, self.track_y[net], "met2", "met3")
            dev.wire(self.cell, "met3", [(min(xs), self.track_y[net]), (max(xs), self.track_y[net])], TRACK)
        for net, xs in verticals.items():
            if net not in spans:
                continue
            for x in xs:
                for other, x2, low, high in placed:
                    if other != net and abs(x - x2) < 0.6:
                        raise ValueError(f"channel: drop of {other} at x={x2:.2f} on the vertical of {net}")
        problems = []
        for index, (net, x, low, high) in enumerate(placed):
            for other, x2, low2, high2 in placed[index + 1:]:
                if net != other and abs(x - x2) < 0.5 and low < high2 + 0.5 and low2 < high + 0.5:
                    problems.append(f"{net} at x={x:.2f} and {other} at x={x2:.2f}")
        if problems:
            raise ValueError("channel: " + "; ".join(problems))


class Row:
    """Devices in slots from left to right on a lower row, and optionally on an upper row mirrored above a shared
    tap strip. The lower row's pins drop into a channel below it, the upper row's into one above it.
    finger is the tallest finger on each row, which sets the strip and the upper row."""

    def __init__(self, layout, name, left, finger, supply, pmos=False):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.left, self.supply, self.pmos = left, supply, pmos
        self.channels = {"lower": Channel(self.cell, -1), "upper": Channel(self.cell, +1)}
        self.cursor = {"lower": left, "upper": left}
        self.placed = defaultdict(list)
        self.straps = []
        lower, upper = finger
        self.strip_bottom = lower + dev.BUS_GAP + 0.3 + STRIP_GAP
        self.strip_top = self.strip_bottom + dev.TAP_WIDTH
        self.upper_y = self.strip_top + STRIP_GAP + 0.3 + dev.BUS_GAP + (upper or 0)

    def skip(self, half, x):
        self.cursor[half] = max(self.cursor[half], x)

    def add(self, half, model, w, l, nets, nf=1):
        """nets: drain, gate, source. A source on the row's supply is strapped to the tap strip."""
        device = dev.mosfet(self.layout, model, w, l, nf, body=None, well=False)
        drain, gate, source = nets
        strap = source == self.supply
        groups = []
        for pin, net in (("d", drain), ("g", gate), ("s", source)):
            if pin == "s" and strap:
                continue
            for group in groups:
                if group[0] == net:
                    group[1].append(pin)
                    break
            else:
                groups.append((net, [pin]))
        length = device.pins["s"][1].width()
        width = max(length + 0.2, 2 * EDGE + (len(groups) - 1) * COLUMN)
        x = self.cursor[half]
        origin = x + (width - length) / 2
        if half == "lower":
            placed = dev.place(self.cell, device, origin, 0.0)
        else:
            placed = dev.place(self.cell, device, origin, self.upper_y, mirror=True)
        self.placed[half].append(placed)
        bars = {}
        for pin in ("d", "g", "s"):
            area = placed.box(pin)
            bars[pin] = dev.rect(self.cell, "met1", dev.box(x, area.bottom, x + width, area.top))
        if len(groups) == 1:
            columns = [x + width / 2]
        else:
            step = (width - 2 * EDGE) / (len(groups) - 1)
            columns = [x + EDGE + index * step for index in range(len(groups))]
        for column, (net, pins) in zip(columns, groups):
            self.channels[half].drop(column, [("met1", bars[pin]) for pin in pins], net)
        if strap:
            self.straps.append((placed, half))
        self.cursor[half] = x + width + SLOT_GAP
        return placed

    def gap(self, half, width):
        self.cursor[half] += width

    @property
    def right(self):
        return max(self.cursor.values()) - SLOT_GAP

    def build(self):
        self.strip = dev.tap(self.cell, dev.box(self.left, self.strip_bottom, self.right, self.strip_top),
                             "n" if self.pmos else "p")
        for placed, half in self.straps:
            bus = placed.box("s")
            x = bus.center().x
            if half == "lower":
                dev.rect(self.cell, "met1", dev.box(x - 0.15, bus.top - 0.1, x + 0.15, self.strip.center().y))
            else:
                dev.rect(self.cell, "met1", dev.box(x - 0.15, self.strip.center().y, x + 0.15, bus.bottom + 0.1))
        if self.pmos:
            top = self.upper_y if self.placed["upper"] else self.strip_top
            dev.rect(self.cell, "nwell", dev.box(self.left - 0.4, -dev.WELL, self.right + 0.4, top + dev.WELL))

    def nets(self):
        return self.channels["lower"].nets | self.channels["upper"].nets

    def finish(self, verticals):
        low = min(p.box("g").bottom for p in self.placed["lower"])
        self.channels["lower"].finish(low, verticals)
        if self.placed["upper"]:
            high = max(p.box("g").top for p in self.placed["upper"])
            self.channels["upper"].finish(high, verticals)


class Strip:
    """A row of parts that are not MOSFETs in slots: its pins drop into a channel below it."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.channel = Channel(self.cell, -1)
        self.channels = {"lower": self.channel}

    def finish(self, verticals, edge):
        self.channel.finish(edge, verticals)


def mim_unit(strip, x, w, top_net, bottom_net):
    """A MIM unit at x with both plates brought down on met4 below it. The landings keep 1.6 um from the met3
    plate, which every unrelated met3 must clear by 1.2 um (1.34 um from the capm)."""
    cell = strip.cell
    unit = dev.place(cell, dev.cap_mim(strip.layout, w, w), x, 0.0)
    for column, net, lane in ((x + 1.0, top_net, (x + 0.7, x + 1.3)), (x + w + 1.4, bottom_net, (x + w + 1.16, x + w + 1.64))):
        dev.rect(cell, "met4", dev.box(lane[0], MIM_LANDING - 0.2, lane[1], 1.0))
        pads = dev.stack_at(cell, column, MIM_LANDING, "met2", "met4")
        strip.channel.drop(column, [("met2", pads["met2"])], net)
    return unit


def own_tap_mosfet(strip, x, model, w, l, nets, body):
    """A MOSFET with its own body tap on the left, for the reset switch beside the Cint array."""
    cell = strip.cell
    placed = dev.place(cell, dev.mosfet(strip.layout, model, w, l, 1, body="left"), x, 0.0)
    tap = placed.box("b")
    strip.channel.drop(tap.center().x, [("met1", tap)], body)
    start = tap.center().x + 0.7
    right = start + 2 * COLUMN + EDGE
    for index, (pin, net) in enumerate(zip("dgs", nets)):
        area = placed.box(pin)
        bar = dev.rect(cell, "met1", dev.box(placed.box("s").left, area.bottom, right, area.top))
        strip.channel.drop(start + index * COLUMN, [("met1", bar)], net)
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


def columns(start, nets, width=VERTICAL_PITCH):
    return {net: dev.snap(start + index * width) for index, net in enumerate(nets)}


def draw(layout):
    top = layout.create_cell(NAME)
    left = 15.0
    nrow = Row(layout, NAME + "_nmos", left, (5, 5), "VSSA")
    prow = Row(layout, NAME + "_pmos", left, (8, None), "VDDA", pmos=True)

    # bias and enable devices
    prow.add("lower", PFET, 4, 2, ("bias_p", "bias_p", "VDDA"))
    prow.add("lower", PFET, 2, 2, ("casc_n", "bias_p", "VDDA"))
    prow.add("lower", PFET, 2, 2, ("class_n", "bias_p", "VDDA"))
    prow.add("lower", PFET, 1, 2, ("casc_p", "casc_p", "VDDA"))
    prow.add("lower", PLVT, 0.5, 0.5, ("stack_p", "stack_p", "VDDA"))
    prow.add("lower", PLVT, 2, 0.5, ("class_p", "class_p", "stack_p"))
    prow.add("lower", PFET, 0.84, 0.5, ("disable", "ENA", "VDDA"))
    prow.add("lower", PFET, 0.84, 0.5, ("reset_bar", "INT_RST", "VDDA"))
    for drain in ("bias_p", "casc_p", "class_p"):
        prow.add("lower", PFET, 0.42, 0.5, (drain, "ENA", "VDDA"))
    nrow.add("lower", NFET, 8, 2, ("tail", "IB_INT", "VSSA"), nf=4)
    nrow.add("lower", NFET, 2, 2, ("IB_INT", "IB_INT", "VSSA"))
    nrow.add("lower", NFET, 2, 2, ("bias_p", "IB_INT", "VSSA"))
    nrow.add("lower", NFET, 1, 2, ("casc_p", "IB_INT", "VSSA"))
    nrow.add("lower", NFET, 1, 2, ("class_p", "IB_INT", "VSSA"))
    nrow.add("lower", NFET, 0.42, 0.15, ("IB_INT", "disable", "VSSA"))
    nrow.add("lower", NFET, 0.42, 0.15, ("disable", "ENA", "VSSA"))
    nrow.add("lower", NFET, 0.42, 0.15, ("reset_bar", "INT_RST", "VSSA"))
    nrow.add("upper", NLVT, 1, 0.5, ("class_n", "class_n", "stack_n"))
    nrow.add("upper", NLVT, 1, 0.5, ("stack_n", "stack_n", "VSSA"))
    nrow.add("upper", NLVT, 0.5, 2, ("casc_n", "casc_n", "VSSA"))
    for drain in ("casc_n", "class_n"):
        nrow.add("upper", NFET, 0.42, 0.15, (drain, "disable", "VSSA"))

    # risers of the pair and fold
    pair_x = max(prow.right, nrow.right) + 1.0
    risers = columns(pair_x, RISERS_PAIR, RISER_PITCH)
    signal_x = pair_x + len(RISERS_PAIR) * RISER_PITCH
    for row, half in ((prow, "lower"), (nrow, "lower"), (nrow, "upper")):
        row.skip(half, signal_x)

    # input pair quad over the interdigitated fold sources
    pair = {"A": ("fold_left", "SUM", "tail"), "B": ("fold_right", "VCM", "tail")}
    for half, order in (("lower", "BAAB"), ("upper", "ABBA")):
        for side in order:
            nrow.add(half, NLVT, 5, 0.5, pair[side])
        nrow.gap(half, 0.6)
    folds = {"A": ("fold_left", "bias_p", "VDDA"), "B": ("fold_right", "bias_p", "VDDA")}
    for side in "ABBA":
        prow.add("lower", PFET, 8, 2, folds[side])

    # cascodes, mirror and the class-AB output
    prow.add("lower", PFET, 4, 0.5, ("branch_left", "casc_p", "fold_left"))
    prow.add("lower", PFET, 4, 0.5, ("gate_p", "casc_p", "fold_right"))
    prow.add("lower", PLVT, 2, 0.5, ("gate_n", "class_p", "gate_p"))
    prow.add("lower", PLVT, 3, 0.5, ("OUT", "gate_p", "VDDA"))
    cascodes = {"A": ("branch_left", "casc_n", "mirror_left"), "B": ("gate_n", "casc_n", "mirror_right")}
    for side in "ABBA":
        nrow.add("lower", NLVT, 2, 0.5, cascodes[side])
    nrow.add("lower", NLVT, 8, 0.5, ("OUT", "gate_n", "VSSA"), nf=2)
    mirrors = {"A": ("mirror_left", "branch_left", "VSSA"), "B": ("mirror_right", "branch_left", "VSSA")}
    for side in "ABBA":
        nrow.add("upper", NFET, 1, 0.5, mirrors[side])
    nrow.add("upper", NLVT, 1, 0.5, ("gate_p", "class_n", "gate_n"))
    for drain in ("branch_left", "gate_p", "gate_n"):
        nrow.add("upper", NFET, 0.42, 0.15, (drain, "disable", "VSSA"))
    prow.build()
    nrow.build()

    # risers of the output, then the compensation capacitors
    output_x = max(prow.right, nrow.right) + 1.0
    risers.update(columns(output_x, RISERS_OUTPUT, RISER_PITCH))
    cap_x = output_x + len(RISERS_OUTPUT) * RISER_PITCH + 1.5

    # nulling resistors: halves at RZ_PITCH, joined at their left ends
    rrow = Strip(layout, NAME + "_res")
    half = dev.res_high_po(layout, RZ_HALF)
    right_end = output_x - 3.0
    landings = [("OUT", 1.9), ("zero_n", 1.35), ("OUT", 0.8), ("zero_p", 0.25)]
    ends = []
    for index, (net, offset) in enumerate(landings):
        placed = dev.place(rrow.cell, half, right_end, index * RZ_PITCH, rotation=90)
        area = placed.box("a")
        rrow.channel.drop(area.left + offset, [("met1", area)], net)
        ends.append(placed.box("b"))
    for first, second in ((0, 1), (2, 3)):
        x = ends[first].center().x
        dev.rect(rrow.cell, "met1", dev.box(x - 0.25, ends[first].center().y, x + 0.25, ends[second].center().y))
    body = rrow.cell.dbbox()
    rrow.strip = dev.tap(rrow.cell, dev.box(body.left, body.top + 1.2, body.right, body.top + 1.2 + dev.TAP_WIDTH), "p")

    # Cint: a unit, the links to the units above, the reset switch and a second unit; three units above
    cint = Strip(layout, NAME + "_cint")
    first = max(left, pair_x - UNIT_CAP - 4.5)
    mim_unit(cint, first, UNIT_CAP, "SUM", "OUT")
    links = columns(first + UNIT_CAP + 2.4, ["SUM", "OUT"])
    x = own_tap_mosfet(cint, first + UNIT_CAP + 7.0, PFET, 4, 0.5, ("OUT", "reset_bar", "SUM"), "VDDA") + 2.5
    x = own_tap_mosfet(cint, x, NLVT, 8, 0.5, ("OUT", "INT_RST", "SUM"), "VSSA") + 2.0
    mim_unit(cint, x, UNIT_CAP, "SUM", "OUT")
    upper = Strip(layout, NAME + "_cint_upper")
    for index in range(3):
        mim_unit(upper, first + index * (UNIT_CAP + MIM_GAP), UNIT_CAP, "SUM", "OUT")

    # spines for the other nets that span channels
    strips = [rrow, prow, nrow, cint, upper]
    uses = defaultdict(int)
    for strip in strips:
        for channel in strip.channels.values():
            for net in channel.nets:
                uses[net] += 1
    spine_nets = ["VSSA", "VDDA"] + [net for net in PORTS if net not in SUPPLIES and net not in risers]
    spine_nets += sorted(net for net, count in uses.items() if count > 1 and net not in spine_nets and net not in risers)
    spines, x = {}, 1.0
    for net in spine_nets:
        width = SUPPLIES.get(net, SPINE)
        spines[net] = dev.snap(x + width / 2)
        x += width + VERTICAL_PITCH - SPINE
    if x > left - 1.0:
        raise ValueError(f"spines need {x:.1f} um, left of the rows is {left}")

    # verticals: (net, x, width, the strips whose channels they join)
    below_cint = [rrow, prow, nrow, cint]
    verticals = [(net, x, SUPPLIES.get(net, SPINE), strips) for net, x in spines.items()]
    verticals += [(net, x, RISER, below_cint) for net, x in risers.items()]
    verticals += [(net, x, RISER, [cint, upper]) for net, x in links.items()]

    def joined(strip):
        nets = defaultdict(list)
        for net, x, width, reach in verticals:
            if strip in reach:
                nets[net].append(x)
        return nets

    rrow.finish(joined(rrow), rrow.cell.dbbox().bottom)
    prow.finish(joined(prow))
    nrow.finish(joined(nrow))
    cint.finish(joined(cint), MIM_LANDING - 0.3)
    upper.finish(joined(upper), MIM_LANDING - 0.3)

    # strips stacked upwards
    y = 0.0
    offsets = {}
    for strip in strips:
        area = strip.cell.dbbox()
        offsets[strip] = dev.snap(y - area.bottom)
        top.insert(db.DCellInstArray(strip.cell.cell_index(), db.DTrans(0, offsets[strip])))
        y = offsets[strip] + area.top + (MIM_GAP if strip is cint else ROW_GAP)

    reach = defaultdict(list)
    for index, (net, x, width, joins) in enumerate(verticals):
        for strip in joins:
            for channel in strip.channels.values():
                if net in channel.track_y:
                    reach[index].append(offsets[strip] + channel.track_y[net])
    number = {(net, x): index for index, (net, x, width, joins) in enumerate(verticals)}

    # compensation capacitors beside the output devices
    for strip, zero, gate in ((prow, "zero_p", "gate_p"), (nrow, "zero_n", "gate_n")):
        y_cap = offsets[strip] + 1.5
        zero_y, gate_y = comp_cap(top, layout, cap_x, y_cap, risers[zero], risers[gate])
        reach[number[zero, risers[zero]]].append(zero_y)
        reach[number[gate, risers[gate]]].append(gate_y)

    # tap strips on the supply spines
    for strip, net in ((rrow, "VSSA"), (prow, "VDDA"), (nrow, "VSSA")):
        tap = strip.strip
        y_strip = offsets[strip] + tap.center().y
        dev.rect(top, "met1", dev.box(spines[net], y_strip - tap.height() / 2, tap.left, y_strip + tap.height() / 2))
        dev.stack_at(top, spines[net], y_strip, "met1", "met2")
        reach[number[net, spines[net]]].append(y_strip)

    bottom = min(min(ys) for ys in reach.values()) - 1.0
    labelled = set()
    for index, (net, x, width, joins) in enumerate(verticals):
        ys = reach[index]
        if not ys:
            raise ValueError(f"vertical of {net} at x={x:.2f} joins nothing")
        low = bottom if net in spines and net in PORTS else min(ys)
        dev.rect(top, "met2", dev.box(x - width / 2, low - 0.2, x + width / 2, max(ys) + 0.2))
        if net in PORTS and net not in labelled:
            dev.label(top, "met2", x, low + 0.3, net)
            labelled.add(net)
    return top
