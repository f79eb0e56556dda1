#!/usr/bin/env python3
"""The datasheet's plots, from fresh bench runs and the linearity runs: make plots."""

import argparse
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import linearity  # noqa: E402
import measure  # noqa: E402

CONFIG = "signoff/armos.toml"
CORNERS = linearity.CORNERS
TT = CORNERS[0]
OUT = Path("build/plots")
SIZE = (6.4, 3.6)
DPI = 110


def simulate(bench, corner, reuse=False):
    folder = OUT / f"{bench}_{corner}"
    if reuse and (folder / "spec" / bench / corner).is_dir():
        return folder / "spec" / bench / corner
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0", "--out", str(folder)]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise SystemExit(f"{' '.join(command)} failed:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return folder / "spec" / bench / corner


def timing_diagram(folder, path):
    waves = measure.read_waves(folder / "sequence_waves.txt")
    time = 1e6 * waves["time"]
    traces = [("EN", waves["en_level"], 1.8), ("ENA", waves["ena_level"], 1.8), ("SEL_OPEN", waves["sel_open_level"], 1.8),
              ("SEL_EXT", waves["sel_ext_level"], 1.8), ("SEL_SNS", waves["sel_sns_level"], 1.8),
              ("INT_RST", waves["int_rst_level"], 1.8), ("READY", waves["ready_flag"], 1.0)]
    figure, axis = plt.subplots(figsize=(6.4, 3.4))
    for row, (name, values, high) in enumerate(traces):
        base = len(traces) - 1 - row
        axis.plot(time, base + 0.7 * np.clip(values / high, 0, 1), linewidth=1)
        axis.text(-2, base + 0.2, name, ha="right", fontsize=8)
    counts = measure.read_values(folder / "sequence.txt")
    ends = [time[np.nonzero(np.diff((waves[name] > 0.9).astype(int)) < 0)[0][-1]] for name in
            ("sel_open_level", "sel_ext_level", "sel_sns_level")]
    for end, (label, name) in zip(ends, (("N0", "n0"), ("NEXT", "next"), ("NSNS", "nsns"))):
        axis.annotate(f"{label} = {counts[name]:.0f}", (end, 0.85), xytext=(end - 2, -0.9), ha="right", fontsize=7,
                      arrowprops={"arrowstyle": "->", "linewidth": 0.5})
    axis.set_yticks([])
    axis.set_ylim(-1.2, len(traces))
    axis.set_xlabel("time (us)")
    axis.set_xlim(-1, time[-1])
    axis.set_title("Wake-up sequence, 256-cycle conversions, tt (extracted core, co-simulated logic)", fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)


def wakeup_plot(folders, path):
    figure, axis = plt.subplots(figsize=SIZE)
    for corner, folder in folders.items():
        waves = measure.read_waves(folder / "wakeup.txt")
        enable = measure.scalar(waves, "t_enable")
        axis.plot(1e6 * (waves["time"] - enable), 1e3 * waves["sns"], label=corner, linewidth=1)
    axis.axhline(200 * 0.995, color="grey", linewidth=0.5, linestyle="--")
    axis.axhline(200 * 1.005, color="grey", linewidth=0.5, linestyle="--")
    axis.set_xlim(-0.5, 10)
    axis.set_ylim(0, None)
    axis.set_xlabel("time after ENA (us)")
    axis.set_ylabel("sensor pad (mV)")
    axis.set_title("Analog wake-up, 100 kOhm sensor with 10 pF pad (extracted core)", fontsize=9)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)


def transfer_plot(path):
    """Model sweeps and transistor counts of the linearity runs (make linearity), 2048 cycles."""
    figure, (counts_axis, error_axis) = plt.subplots(1, 2, figsize=(7.2, 3.4))
    for corner in CORNERS:
        sweep_file = linearity.OUT / f"{corner}_model" / "spec" / "model" / corner / "model_sweep.txt"
        if not sweep_file.is_file():
            raise SystemExit(f"{sweep_file} is missing: run make linearity first")
        resistance, counts, error = np.loadtxt(sweep_file, unpack=True)
        line, = counts_axis.plot(resistance / 1e3, counts, linewidth=1, label=f"{corner} model")
        error_axis.plot(resistance / 1e3, error, linewidth=0.6, color=line.get_color())
        transistor = {case: linearity.read_log(f"{corner}_{case}", "channel", "n_counts")[0] for case in linearity.SENSORS}
        points = [(20.0, transistor["20k"]), (49.9, transistor["49k9"]), (100.0, transistor["100k"])]
        counts_axis.plot(*zip(*points), "o", markersize=4, color=line.get_color())
        errors = [(value, linearity.host_error_pct(transistor["open"], transistor["49k9"], transistor[case], 1e3 * value))
                  for value, case in ((20.0, "20k"), (100.0, "100k"))]
        error_axis.plot(*zip(*errors), "o", markersize=4, color=line.get_color())
    counts_axis.set_xlabel("sensor resistance (kOhm)")
    counts_axis.set_ylabel("NSNS, 2048 cycles")
    counts_axis.legend(fontsize=7)
    error_axis.axhline(1, color="grey", linewidth=0.5, linestyle="--")
    error_axis.axhline(-1, color="grey", linewidth=0.5, linestyle="--")
    error_axis.set_ylim(-1.2, 1.2)
    error_axis.set_xlabel("sensor resistance (kOhm)")
    error_axis.set_ylabel("calibrated error (%)")
    figure.suptitle("Lines: model. Points: transistors (extracted core)", fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)


def main(arguments):
    parser = argparse.ArgumentParser()
    parser.add_argument("--doc", default="doc")
    parser.add_argument("--reuse", action="store_true", help="take the bench runs already in build/plots")
    options = parser.parse_args(arguments)
    doc = Path(options.doc)
    OUT.mkdir(parents=True, exist_ok=True)

    timing_diagram(simulate("sequence256", TT, options.reuse), doc / "plot_sequence.png")
    transfer_plot(doc / "plot_transfer.png")
    wakeup_plot({corner: simulate("wakeup", corner, options.reuse) for corner in CORNERS}, doc / "plot_wakeup.png")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
