"""SKY130 device primitives and wiring helpers drawn with klayout.db, in micrometres."""

import math

import klayout.db as db

GRID = 0.005

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "npc": (95, 20), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "via4": (71, 44), "met5": (72, 20),
    "capm": (89, 44), "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44), "rpm": (86, 20),
    "polyres": (66, 13), "boundary": (235, 4),
}

# Magic reads net names from the label purpose of each conductor
LABELS = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5), "met5": (72, 5)}

METALS = ["li", "met1", "met2", "met3", "met4", "met5"]

# cut: size, spacing, enclosure by the conductor below, enclosure by the conductor above
CUTS = {
    "mcon": (0.17, 0.19, 0.0, 0.06),
    "via": (0.15, 0.17, 0.085, 0.085),
    "via2": (0.20, 0.20, 0.085, 0.085),
    "via3": (0.20, 0.20, 0.09, 0.09),
    "via4": (0.80, 0.80, 0.19, 0.31),
}
CUT_BETWEEN = {("li", "met1"): "mcon", ("met1", "met2"): "via", ("met2", "met3"): "via2", ("met3", "met4"): "via3", ("met4", "met5"): "via4"}

MIN_WIDTH = {"li": 0.17, "met1": 0.14, "met2": 0.14, "met3": 0.3, "met4": 0.3, "met5": 1.6}
MIN_AREA = {"li": 0.0561, "met1": 0.083, "met2": 0.0676, "met3": 0.24, "met4": 0.24, "met5": 4.0}
SPACING = {"li": 0.17, "met1": 0.14, "met2": 0.14, "met3": 0.3, "met4": 0.3, "met5": 1.6}

# MOSFET geometry
SD = 0.29          # contacted source or drain, licon 0.06 from the gate and 0.06 inside the diffusion
ENDCAP = 0.13      # poly past the diffusion
BUS_GAP = 0.28     # diffusion edge to the source and drain buses
TAP_GAP = 0.34     # diffusion to its body tap
TAP_WIDTH = 0.29
IMPLANT = 0.125
WELL = 0.18
LVT = 0.18

# Neighbouring devices: implants and lvtn of the same kind either overlap or keep 0.38 apart, and n-wells of
# different nets keep 1.27 apart.

_made = {}


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def box(x1, y1, x2, y2):
    return db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))


def grow(area, dx, dy=None):
    dy = dx if dy is None else dy
    return box(area.left - dx, area.bottom - dy, area.right + dx, area.top + dy)


def rect(cell, layer, area):
    cell.shapes(cell.layout().layer(*LAYERS[layer])).insert(area)
    return area


def label(cell, layer, x, y, text):
    """A net name on a conductor. Magic takes it from the top cell only."""
    cell.shapes(cell.layout().layer(*LABELS[layer])).insert(db.DText(text, snap(x), snap(y)))


def _count(length, size, space):
    return max(1, int(math.floor((length - size) / (size + space) + 1e-6)) + 1)


def cuts(cell, layer, area, size, space):
    """Fill an area with square cuts, centred. One cut is placed however small the area is."""
    nx, ny = _count(area.width(), size, space), _count(area.height(), size, space)
    x0 = area.center().x - ((nx - 1) * (size + space) + size) / 2
    y0 = area.center().y - ((ny - 1) * (size + space) + size) / 2
    for i in range(nx):
        for j in range(ny):
            x, y = x0 + i * (size + space), y0 + j * (size + space)
            rect(cell, layer, box(x, y, x + size, y + size))
    return nx * ny


def _at_least(area, layer):
    """Grow a pad about its centre to the conductor's minimum width and area."""
    width, height = max(area.width(), MIN_WIDTH[layer]), max(area.height(), MIN_WIDTH[layer])
    if width * height < MIN_AREA[layer]:
        side = math.sqrt(MIN_AREA[layer]) + GRID
        width, height = max(width, side), max(height, side)
    centre = area.center()
    return box(centre.x - width / 2, centre.y - height / 2, centre.x + width / 2, centre.y + height / 2)


def stack(cell, area, lower, upper):
    """Vias from one conductor up to another over an area, with pads on every level between.
    Each level fills the area less its enclosure, so a small area gets one cut a level."""
    levels = METALS[METALS.index(lower):METALS.index(upper) + 1]
    pads = {}
    for below, above in zip(levels, levels[1:]):
        cut = CUT_BETWEEN[below, above]
        size, space, under, over = CUTS[cut]
        inner = grow(area, -max(under, over))
        if inner.width() < size or inner.height() < size:
            inner = box(area.center().x - size / 2, area.center().y - size / 2, area.center().x + size / 2, area.center().y + size / 2)
        cuts(cell, cut, inner, size, space)
        array = _row(inner, size, space)
        for metal, enclosure in ((below, under), (above, over)):
            pad = _at_least(grow(array, enclosure) + area, metal)
            pads[metal] = rect(cell, metal, pad + pads.get(metal, pad))
    return pads


def stack_at(cell, x, y, lower, upper, nx=1, ny=1):
    """A via stack of nx by ny cuts a level, centred on a point."""
    levels = METALS[METALS.index(lower):METALS.index(upper) + 1]
    width = height = 0.0
    for below, above in zip(levels, levels[1:]):
        size, space, under, over = CUTS[CUT_BETWEEN[below, above]]
        width = max(width, nx * size + (nx - 1) * space + 2 * max(under, over))
        height = max(height, ny * size + (ny - 1) * space + 2 * max(under, over))
    return stack(cell, box(x - width / 2, y - height / 2, x + width / 2, y + height / 2), lower, upper)


def wire(cell, layer, points, width=None):
    """A Manhattan path as rectangles, each segment carried half a width past its ends."""
    half = (width or MIN_WIDTH[layer]) / 2
    shapes = []
    for (x1, y1), (x2, y2) in zip(points, points[1:]):
        shapes.append(rect(cell, layer, box(min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)))
    return shapes


class Device:
    """A drawn device cell and its terminals: {name: (conductor, box)} in the cell's coordinates.
    active is the extent of its diffusion and taps, which a shared n-well must enclose."""

    def __init__(self, cell, pins, kind, active=None):
        self.cell, self.pins, self.kind, self.active = cell, pins, kind, active

    @property
    def bbox(self):
        return self.cell.dbbox()


class Placed:
    """A device placed in a parent cell, with its terminals in the parent's coordinates."""

    def __init__(self, parent, device, x=0.0, y=0.0, rotation=0, mirror=False):
        self.device = device
        self.trans = db.DCplxTrans(1.0, rotation, mirror, snap(x), snap(y))
        parent.insert(db.DCellInstArray(device.cell.cell_index(), self.trans))

    def pin(self, name):
        layer, area = self.device.pins[name]
        return layer, (self.trans * area)

    def box(self, name):
        return self.pin(name)[1]

    @property
    def bbox(self):
        return self.trans * self.device.bbox

    @property
    def active(self):
        return self.trans * self.device.active


def place(parent, device, x=0.0, y=0.0, rotation=0, mirror=False):
    return Placed(parent, device, x, y, rotation, mirror)


def tap(cell, area, kind):
    """A substrate (p) or n-well (n) tap over an area: licons, li, mcons and met1. Returns the met1 box."""
    rect(cell, "tap", area)
    rect(cell, "psdm" if kind == "p" else "nsdm", grow(area, IMPLANT))
    along = area.height() >= area.width()
    contacts = grow(area, -0.06, -0.12) if along else grow(area, -0.12, -0.06)
    cuts(cell, "licon", contacts, 0.17, 0.17)
    li = rect(cell, "li", _at_least(grow(_row(contacts, 0.17, 0.17), *((0.0, 0.08) if along else (0.08, 0.0))), "li"))
    met1 = grow(li, *((0.03, 0.0) if along else (0.0, 0.03)))
    cuts(cell, "mcon", grow(met1, -0.06), 0.17, 0.19)
    return rect(cell, "met1", _at_least(met1, "met1"))


def tap_ring(cell, around, width, metal):
    """A p+ substrate tap ring centred on a box's outline, with met1 of its own width over it."""
    def band(layer, across):
        outer, inner = grow(around, across / 2), grow(around, -across / 2)
        region = db.Region(outer.to_itype(cell.layout().dbu)) - db.Region(inner.to_itype(cell.layout().dbu))
        cell.shapes(cell.layout().layer(*LAYERS[layer])).insert(region)

    band("tap", width)
    band("psdm", width + 2 * IMPLANT)
    band("li", width)
    band("met1", metal)

    # cuts along each side, stopped short of the corners so that two sides' rows never meet
    clear = 1.0
    for x1, y1, x2, y2 in ((around.left + clear, around.bottom, around.right - clear, around.bottom),
                           (around.left + clear, around.top, around.right - clear, around.top),
                           (around.left, around.bottom + clear, around.left, around.top - clear),
                           (around.right, around.bottom + clear, around.right, around.top - clear)):
        length = max(x2 - x1, y2 - y1)
        for cut, pitch in (("licon", 0.34), ("mcon", 0.36)):
            for index in range(int(length / pitch)):
                offset = snap(index * pitch)
                x, y = (snap(x1) + offset, snap(y1)) if y1 == y2 else (snap(x1), snap(y1) + offset)
                rect(cell, cut, box(x - 0.085, y - 0.085, x + 0.085, y + 0.085))


def _row(area, size, space):
    """The extent of the cuts that cuts() places in an area."""
    nx, ny = _count(area.width(), size, space), _count(area.height(), size, space)
    width, height = nx * size + (nx - 1) * space, ny * size + (ny - 1) * space
    centre = area.center()
    return box(centre.x - width / 2, centre.y - height / 2, centre.x + width / 2, centre.y + height / 2)


def mosfet(layout, model, w, l, nf=1, name=None, body="left", well=True, bus=0.3, gate_gap=0.19):
    """A MOSFET of nf fingers with shared sources and drains, on a diffusion whose lower left corner is the origin.

    Gates run vertically. Even source/drain stripes join the source bus above the diffusion, odd ones the drain bus
    below it, and a poly bar under the drain bus joins the gates to a met1 gate bar. body is "left", "right", "both",
    "top" (a strip above the source bus, for long devices that a side tap leaves too far away, by the 15 um latch-up
    rule), a list of these, or None. A PMOS gets its own n-well unless well is False. gate_gap is the met1 space
    between the drain bus and the gate bar. Widen it to cut the coupling from drain to gate.
    """
    # A layout's id can come back for a later layout once the first is freed, so each entry keeps its layout.
    key = (id(layout), model, w, l, nf, name, str(body), well, bus, gate_gap)
    if key in _made and _made[key][0] is layout:
        return _made[key][1]
    pmos, lvt = "pfet" in model, model.endswith("_lvt")
    finger = snap(w / nf)
    if abs(finger * nf - w) > 1e-6 or finger < 0.42:
        raise ValueError(f"{model} W={w} nf={nf}: each finger must be at least 0.42 um on the 5 nm grid")
    l = snap(l)
    cell = layout.create_cell(name or f"{model.split('__')[-1]}_w{w:g}_l{l:g}_nf{nf}".replace(".", "p"))
    length = nf * l + (nf + 1) * SD
    diff = rect(cell, "diff", box(0, 0, length, finger))
    rect(cell, "psdm" if pmos else "nsdm", grow(diff, IMPLANT))

    # source and drain stripes
    contacts = _row(box(0, 0.06, 0.17, finger - 0.06), 0.17, 0.17)
    li_span = grow(contacts, 0, 0.08)
    mcons = _row(box(0, li_span.bottom, 0.17, li_span.top), 0.17, 0.19)
    source_bus = box(0, finger + BUS_GAP, length, finger + BUS_GAP + bus)
    drain_bus = box(0, -BUS_GAP - bus, length, -BUS_GAP)
    for stripe in range(nf + 1):
        x = stripe * (l + SD) + 0.06
        cuts(cell, "licon", box(x, contacts.bottom, x + 0.17, contacts.top), 0.17, 0.17)
        rect(cell, "li", box(x, li_span.bottom, x + 0.17, li_span.top))
        cuts(cell, "mcon", box(x, mcons.bottom, x + 0.17, mcons.top), 0.17, 0.19)
        if stripe % 2 == 0:
            rect(cell, "met1", box(x - 0.03, mcons.bottom - 0.06, x + 0.2, source_bus.top))
        else:
            rect(cell, "met1", box(x - 0.03, drain_bus.bottom, x + 0.2, mcons.top + 0.06))
    rect(cell, "met1", source_bus)
    rect(cell, "met1", drain_bus)

    # gates and the gate bar under the drain bus
    bar_top = drain_bus.bottom - gate_gap + 0.02
    first, last = SD, SD + (nf - 1) * (l + SD) + l
    centre = (first + last) / 2
    half = max((last - first) / 2, 0.33)
    poly_bar = rect(cell, "poly", box(centre - half, bar_top - 0.33, centre + half, bar_top))
    for finger_index in range(nf):
        x = SD + finger_index * (l + SD)
        rect(cell, "poly", box(x, poly_bar.top - GRID, x + l, finger + ENDCAP))
    gate_contacts = box(poly_bar.left + 0.08, poly_bar.bottom + 0.08, poly_bar.right - 0.08, poly_bar.top - 0.08)
    cuts(cell, "licon", gate_contacts, 0.17, 0.17)
    rect(cell, "npc", grow(_row(gate_contacts, 0.17, 0.17), 0.1))
    gate_li = rect(cell, "li", box(poly_bar.left, gate_contacts.bottom, poly_bar.right, gate_contacts.top))
    cuts(cell, "mcon", grow(gate_li, -0.06, 0), 0.17, 0.19)
    gate_bar = rect(cell, "met1", box(min(gate_li.left, 0), gate_li.bottom - 0.06, max(gate_li.right, length), gate_li.top + 0.06))

    if lvt:
        rect(cell, "lvtn", box(SD - LVT, -LVT, length - SD + LVT, finger + LVT))

    # body taps
    pins = {"d": ("met1", drain_bus), "g": ("met1", gate_bar), "s": ("met1", source_bus)}
    sides = list(body) if isinstance(body, (list, tuple)) else {"both": ["left", "right"], None: []}.get(body, [body])
    taps = []
    for side in sides:
        if side == "top":
            taps.append(box(0, source_bus.top + 0.3, length, source_bus.top + 0.3 + TAP_WIDTH))
            continue
        x = -TAP_GAP - TAP_WIDTH if side == "left" else length + TAP_GAP
        taps.append(box(x, min(0, finger / 2 - 0.25), x + TAP_WIDTH, max(finger, finger / 2 + 0.25)))
    for index, area in enumerate(taps):
        met1 = tap(cell, area, "n" if pmos else "p")
        pins["b" if index == 0 else "b2"] = ("met1", met1)
    covered = diff + sum(taps, db.DBox())
    if pmos and well:
        rect(cell, "nwell", grow(covered, WELL))
    _made[key] = (layout, Device(cell, pins, model, covered))
    return _made[key][1]


def junctions(w, nf):
    """Source and drain areas and perimeters of a drawn mosfet(), summed as Magic extracts them (um2, um).
    The drain takes the odd stripes."""
    finger = w / nf
    drains = (nf + 1) // 2
    sources = nf + 1 - drains
    area, perimeter = SD * finger, 2 * (SD + finger)
    return {"ad": round(drains * area, 4), "as": round(sources * area, 4),
            "pd": round(drains * perimeter, 4), "ps": round(sources * perimeter, 4)}


def res_high_po(layout, l, name=None):
    """A straight sky130_fd_pr__res_high_po of the kit's 0.69 um width, running up from the origin.
    Terminals "a" (bottom) and "b" (top) are met1 over the contact slots."""
    w, l = 0.69, snap(l)
    cell = layout.create_cell(name or f"res_high_po_l{l:g}".replace(".", "p"))
    half = w / 2
    poly = rect(cell, "poly", box(-half, -2.08, half, l + 2.08))
    rect(cell, "polyres", box(-half, 0, half, l))
    rect(cell, "psdm", grow(poly, 0.11))
    rect(cell, "npc", grow(poly, 0.095))
    rect(cell, "rpm", grow(poly, 0.29, 0.2))
    pins = {}
    for end, bottom in (("a", -2.0), ("b", l)):
        rect(cell, "licon", box(-0.095, bottom, 0.095, bottom + 2.0))
        li = rect(cell, "li", box(-half, bottom - 0.08 if bottom > 0 else -2.08, half, bottom + 2.08 if bottom > 0 else 0.08))
        cuts(cell, "mcon", box(-0.265, li.bottom + 0.09, 0.265, li.top - 0.09), 0.17, 0.19)
        pins[end] = ("met1", rect(cell, "met1", box(-0.295, li.bottom + 0.025, 0.295, li.top - 0.025)))
    return Device(cell, pins, "sky130_fd_pr__res_high_po")


def resistor(layout, w, l, name=None, implants=True):
    """A straight sky130_fd_pr__res_high_po of any of the kit's widths, running up from the origin, with as many
    contact slots across each end as Magic's own rule gives (0.19 um slots 0.52 um apart, 0.08 um in from the
    edge). Terminals "a" (bottom) and "b" (top) are met1. With implants=False the caller draws rpm, psdm and npc
    over a whole row of segments, which then sit closer than rpm's own spacing allows."""
    w, l = snap(w), snap(l)
    cell = layout.create_cell(name or f"res_high_po_w{w:g}_l{l:g}".replace(".", "p"))
    half = w / 2
    poly = rect(cell, "poly", box(-half, -2.08, half, l + 2.08))
    rect(cell, "polyres", box(-half, 0, half, l))
    if implants:
        rect(cell, "psdm", grow(poly, 0.11))
        rect(cell, "npc", grow(poly, 0.095))
        rect(cell, "rpm", grow(poly, max(0.29, (1.27 - w) / 2), 0.2))
    slots = max(1, int((w - 0.16 + 0.52) / 0.71 + 1e-6))
    span = slots * 0.19 + (slots - 1) * 0.52
    pins = {}
    for end, bottom in (("a", -2.0), ("b", l)):
        for index in range(slots):
            x = -span / 2 + index * 0.71
            rect(cell, "licon", box(x, bottom, x + 0.19, bottom + 2.0))
        li = rect(cell, "li", box(-half, bottom - 0.08 if bottom > 0 else -2.08, half, bottom + 2.08 if bottom > 0 else 0.08))
        cuts(cell, "mcon", box(-half + 0.08, li.bottom + 0.09, half - 0.08, li.top - 0.09), 0.17, 0.19)
        inner = max(half - 0.05, 0.125)
        pins[end] = ("met1", rect(cell, "met1", box(-inner, li.bottom + 0.025, inner, li.top - 0.025)))
    return Device(cell, pins, "sky130_fd_pr__res_high_po")


def cap_mim(layout, w, l, name=None):
    """A sky130_fd_pr__cap_mim_m3_1 whose capm is w by l with its lower left corner at the origin.
    Terminal "top" is the met4 plate over the capm; "bottom" is a met4 strip on the met3 plate, right of it."""
    w, l = snap(w), snap(l)
    cell = layout.create_cell(name or f"cap_mim_w{w:g}_l{l:g}".replace(".", "p"))
    capm = rect(cell, "capm", box(0, 0, w, l))
    rect(cell, "met3", box(-0.2, -0.2, w + 1.66, l + 0.2))
    cuts(cell, "via3", grow(capm, -0.3), 0.2, 0.2)
    top = rect(cell, "met4", grow(capm, -0.195))
    cuts(cell, "via3", box(w + 1.3, 0.3, w + 1.5, l - 0.3), 0.2, 0.2)
    bottom = rect(cell, "met4", box(w + 1.16, 0.2, w + 1.64, l - 0.2))
    return Device(cell, {"top": ("met4", top), "bottom": ("met4", bottom)}, "sky130_fd_pr__cap_mim_m3_1")


def boundary(cell, margin=0.0):
    area = grow(cell.dbbox(), margin)
    rect(cell, "boundary", area)
    return area


def via_on_bus(cell, x, bus):
    """A via from a met1 bus to met2, its met1 pad kept within the bus height so that it leaves no notch."""
    y = bus.center().y
    if bus.height() < 0.265:
        stack_at(cell, x, y, "met1", "met2")
        return
    rect(cell, "via", box(x - 0.075, y - 0.075, x + 0.075, y + 0.075))
    rect(cell, "met1", box(x - 0.16, bus.bottom, x + 0.16, bus.top))
    rect(cell, "met2", box(x - 0.16, y - 0.16, x + 0.16, y + 0.16))


def drop_to_track(cell, x, pins, y_track, width):
    """A met2 drop at x from each met1 pin box to a met3 track at y_track. Returns the drop's extent in y."""
    ys = [pin.center().y for pin in pins]
    for pin in pins:
        via_on_bus(cell, x, pin)
    stack_at(cell, x, y_track, "met2", "met3")
    low, high = min(ys + [y_track]), max(ys + [y_track])
    wire(cell, "met2", [(x, low), (x, high)], width)
    return low, high
