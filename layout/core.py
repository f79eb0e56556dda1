"""Write each drawn core cell to build/layout/CELL.gds."""

import importlib
import sys
from pathlib import Path

import klayout.db as db

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))

CELLS = ["fbsw", "vtoi", "integ", "drive_amp", "chsel", "comp", "bias"]


def main():
    out = HERE.parent / "build" / "layout"
    out.mkdir(parents=True, exist_ok=True)
    for name in CELLS:
        module = importlib.import_module(name)
        layout = db.Layout()
        layout.dbu = 0.001
        cell = module.draw(layout)
        layout.write(str(out / f"{cell.name}.gds"))
        print(f"wrote build/layout/{cell.name}.gds")


if __name__ == "__main__":
    main()
