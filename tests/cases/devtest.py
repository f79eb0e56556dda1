"""Test cell for layout/devices.py: one device of each kind, written to build/layout/devtest.gds."""

import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "layout"))
import devices as dev  # noqa: E402


def tie_body(cell, placed, to="s"):
    """Body tap to the source bus in met1."""
    tap, bus = placed.box("b"), placed.box(to)
    x = tap.center().x
    dev.wire(cell, "met1", [(x, tap.top - 0.2), (x, bus.center().y), (bus.left + 0.2, bus.center().y)], 0.3)


def main():
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("devtest")

    # devices in a row
    kinds = [
        ("M1", dev.mosfet(layout, "sky130_fd_pr__nfet_01v8", 1, 0.15, 1)),
        ("M2", dev.mosfet(layout, "sky130_fd_pr__nfet_01v8_lvt", 8, 4, 2)),
        ("M5", dev.mosfet(layout, "sky130_fd_pr__nfet_01v8", 3, 20, 1, body=["left", "top"])),
        ("M3", dev.mosfet(layout, "sky130_fd_pr__pfet_01v8", 80, 2, 16, body=["left", "top"])),
        ("M4", dev.mosfet(layout, "sky130_fd_pr__pfet_01v8_lvt", 3, 0.35, 1)),
        ("M6", dev.mosfet(layout, "sky130_fd_pr__pfet_01v8_lvt", 48, 0.5, 8, body="both")),
    ]
    x, placed = 0.0, {}
    for name, device in kinds:
        box = device.bbox
        placed[name] = dev.place(top, device, x - box.left, 0)
        x += box.width() + 3.0
    resistor = dev.place(top, dev.res_high_po(layout, 6.47), x + 1.0, 0)
    capacitor = dev.place(top, dev.cap_mim(layout, 8, 8), x + 5.0, 0)
    long_resistor = dev.place(top, dev.res_high_po(layout, 80), capacitor.bbox.right + 3.0, -60)
    large_capacitor = dev.place(top, dev.cap_mim(layout, 30, 30), long_resistor.bbox.right + 3.0, -40)

    # rails: VSS on met2, VDD on met3
    height = max(p.bbox.top for p in placed.values()) + 1.5
    vss_y, vdd_y = height, height + 2.0
    right = large_capacitor.bbox.right
    dev.wire(top, "met2", [(-1, vss_y), (right, vss_y)], 0.6)
    dev.wire(top, "met3", [(-1, vdd_y), (right, vdd_y)], 0.6)
    dev.label(top, "met2", 0, vss_y, "VSS")
    dev.label(top, "met3", 0, vdd_y, "VDD")

    for name in ("M1", "M2", "M5"):
        tie_body(top, placed[name])
        bus = placed[name].box("s")
        pads = dev.stack_at(top, bus.center().x, bus.center().y, "met1", "met2")
        dev.wire(top, "met2", [(bus.center().x, bus.center().y), (bus.center().x, vss_y)], 0.3)
    for name in ("M3", "M6"):
        tie_body(top, placed[name])
        bus = placed[name].box("s")
        dev.stack_at(top, bus.center().x, bus.center().y, "met1", "met3")
        dev.wire(top, "met3", [(bus.center().x, bus.center().y), (bus.center().x, vdd_y)], 0.4)
    for name in ("M5", "M3"):
        tap, bus = placed[name].box("b2"), placed[name].box("s")
        dev.wire(top, "met1", [(bus.left + 0.3, tap.center().y), (bus.left + 0.3, bus.center().y)], 0.3)
    tap = placed["M6"].box("b2")
    bus = placed["M6"].box("s")
    dev.wire(top, "met1", [(tap.center().x, tap.top - 0.2), (tap.center().x, bus.center().y), (bus.right - 0.2, bus.center().y)], 0.3)
    tie_body(top, placed["M4"])

    # the resistor's substrate: a tap beside it, on VSS
    rbox = resistor.bbox
    met1 = dev.tap(top, dev.box(rbox.left - 1.2, 0, rbox.left - 0.91, 3.0), "p")
    dev.stack_at(top, met1.center().x, met1.top - 0.3, "met1", "met2")
    dev.wire(top, "met2", [(met1.center().x, met1.top - 0.3), (met1.center().x, vss_y)], 0.3)

    # ports
    for name, pins in (("M1", "N1"), ("M2", "N2"), ("M5", "M5"), ("M3", "P3"), ("M4", "P4"), ("M6", "P6")):
        for pin in ("d", "g"):
            area = placed[name].box(pin)
            dev.label(top, "met1", area.center().x, area.center().y, pins + pin.upper())
    area = placed["M4"].box("s")
    dev.label(top, "met1", area.center().x, area.center().y, "P4S")
    for pin, text in (("a", "R1A"), ("b", "R1B")):
        area = resistor.box(pin)
        dev.label(top, "met1", area.center().x, area.center().y, text)
    for pin, text in (("a", "R2A"), ("b", "R2B")):
        area = long_resistor.box(pin)
        dev.label(top, "met1", area.center().x, area.center().y, text)
    for part, pin, text in ((capacitor, "top", "C1T"), (capacitor, "bottom", "C1B"), (large_capacitor, "top", "C2T"), (large_capacitor, "bottom", "C2B")):
        area = part.box(pin)
        dev.label(top, "met4", area.center().x, area.center().y, text)

    out = ROOT / "build" / "layout" / "devtest.gds"
    out.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out))


if __name__ == "__main__":
    main()
