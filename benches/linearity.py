#!/usr/bin/env python3
"""2048-cycle transistor counts at three corners beside the model's, written to doc/linearity.md."""

import argparse
import concurrent.futures
import datetime
import os
import re
import subprocess
import sys
from pathlib import Path

CONFIG = "signoff/armos.toml"
CORNERS = ["tt_027C_1v80", "ss_n20C_1v62", "ff_085C_1v98"]
CYCLES = 2048
REXT = 49.9e3
SENSORS = {"open": None, "20k": 20e3, "49k9": 49.9e3, "100k": 100e3}
MODEL_FIGURES = {"open": "n0_counts", "20k": "n20k_counts", "49k9": "n49k9_counts", "100k": "n100k_counts"}
OUT = Path("build/linearity")


class LinearityError(Exception):
    pass


def channel_command(corner, case):
    command = ["signoff", "sim", CONFIG, "channel", "--corner", corner, "--samples", "0",
               "--at", f"cycles={CYCLES}", "--out", str(OUT / f"{corner}_{case}")]
    if SENSORS[case] is None:
        command += ["--at", "select_sensor=0"]
    else:
        command += ["--at", f"rsens={SENSORS[case]:g}"]
    return command


def model_command(corner):
    return ["signoff", "sim", CONFIG, "model", "--corner", corner, "--out", str(OUT / f"{corner}_model")]


def figure(text, bench, name):
    """A figure from the first line of 'signoff sim' output that reports BENCH without mismatch."""
    for line in text.split("\n"):
        if line.startswith(bench + " ") and "mismatch" not in line.split(":")[0]:
            match = re.search(rf"(?:^|[ ,:]){name}=([-+0-9.eE]+)(?:,|$)", line)
            if match:
                return float(match.group(1))
    raise LinearityError(f"no {name} from {bench} in the output")


def run(job):
    label, command, bench, name = job
    log = OUT / f"{label}.log"
    result = subprocess.run(command, capture_output=True, text=True)
    head = f"# commit {commit()} {datetime.datetime.now(datetime.timezone.utc):%Y-%m-%d %H:%M} UTC\n# {' '.join(command)}\n"
    log.write_text(head + result.stdout + result.stderr + f"# exit {result.returncode}\n")
    # signoff sim also exits 1 when a row of the bench goes unmeasured, as gain_error_pct does on the open input,
    # so the run counts only by its figure, which a failed simulation never prints.
    try:
        return label, figure(result.stdout, bench, name)
    except LinearityError as error:
        raise LinearityError(f"{label}: {error}, exit {result.returncode} (see {log})") from None


def commit():
    result = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True, text=True)
    return result.stdout.strip() + ("+" if dirty.stdout.strip() else "")


def jobs(parts):
    listed = []
    for corner in CORNERS:
        if "channel" in parts:
            listed += [(f"{corner}_{case}", channel_command(corner, case), "channel", "n_counts") for case in SENSORS]
        if "model" in parts:
            listed.append((f"{corner}_model", model_command(corner), "model", "n0_counts"))
    return listed


def host_error_pct(n0, next_count, nsns, rsens):
    if nsns == n0:
        raise LinearityError("the sensor count equals the open-input count")
    return 100 * (REXT * (next_count - n0) / (nsns - n0) / rsens - 1)


def read_log(label, bench, name):
    log = OUT / f"{label}.log"
    if not log.is_file():
        raise LinearityError(f"{log} is missing: run the transistor and model jobs first")
    text = log.read_text()
    source = text.split("\n")[0].removeprefix("# commit ").split()[0]
    return figure(text, bench, name), source


def report():
    rows, sources = [], set()
    for corner in CORNERS:
        transistor, model = {}, {}
        for case in SENSORS:
            transistor[case], source = read_log(f"{corner}_{case}", "channel", "n_counts")
            sources.add(source)
        for case, name in MODEL_FIGURES.items():
            model[case], source = read_log(f"{corner}_model", "model", name)
            sources.add(source)
        rows.append((corner, transistor, model))

    lines = ["# Linearity after calibration", "",
             f"Each count is one {CYCLES}-cycle conversion of the channel bench, with the sensor channel at 20, 49.9 and",
             "100 kOhm and the open input, at the three locked corners. The three drawn cells are simulated from their",
             "extraction, the other cells from their schematics. The calibrated error is R/Rtrue − 1 with",
             "R = Rext·(NEXT − N0)/(NSNS − N0), where the 49.9 kOhm conversion stands in for Rext. The model's counts",
             "come from the `model` bench at the same corner, with its parameters from that corner's block simulations.",
             "", "## Transistor counts", "",
             "| Corner | N0 | 20 kOhm | 49.9 kOhm | 100 kOhm | error at 20 kOhm | error at 100 kOhm |",
             "|---|---|---|---|---|---|---|"]
    for corner, transistor, _ in rows:
        n0, nx = transistor["open"], transistor["49k9"]
        lines.append(f"| {corner} | {transistor['open']:.0f} | {transistor['20k']:.0f} | {nx:.0f} | {transistor['100k']:.0f} | "
                     f"{host_error_pct(n0, nx, transistor['20k'], 20e3):+.3f} % | {host_error_pct(n0, nx, transistor['100k'], 100e3):+.3f} % |")
    lines += ["", "## Model against transistors", "",
              "| Corner | Input | Transistors | Model | Difference |", "|---|---|---|---|---|"]
    for corner, transistor, model in rows:
        for case in SENSORS:
            lines.append(f"| {corner} | {case} | {transistor[case]:.0f} | {model[case]:.0f} | {model[case] - transistor[case]:+.0f} |")
    lines += ["", f"Made by `make linearity` (benches/linearity.py) from runs on commit {', '.join(sorted(sources))}, where",
              "a + marks a tree with uncommitted edits at the time of the run. This target is not part of CI.", ""]
    Path("doc/linearity.md").write_text("\n".join(lines))


def main(arguments):
    parser = argparse.ArgumentParser()
    parser.add_argument("step", choices=["run", "report"])
    parser.add_argument("--parts", default="channel,model")
    parser.add_argument("--jobs", type=int, default=os.cpu_count())
    options = parser.parse_args(arguments)
    if options.step == "report":
        report()
        return 0

    OUT.mkdir(parents=True, exist_ok=True)
    work = jobs(options.parts.split(","))
    failed = 0
    with concurrent.futures.ThreadPoolExecutor(max_workers=options.jobs) as pool:
        for future in concurrent.futures.as_completed([pool.submit(run, job) for job in work]):
            try:
                label, value = future.result()
                print(f"{label}: {value:g}", flush=True)
            except LinearityError as error:
                print(error, file=sys.stderr, flush=True)
                failed += 1
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
