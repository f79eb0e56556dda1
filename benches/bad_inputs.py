#!/usr/bin/env python3
"""What the host reads from each bad pad or out-of-range sensor, from channel runs at three corners."""

import argparse
import concurrent.futures
import re
import subprocess
import sys
import textwrap
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

import armos_model as model  # noqa: E402

CONFIG = "signoff/armos.toml"
CORNERS = ["tt_027C_1v80", "ss_n20C_1v62", "ff_085C_1v98"]
CYCLES = 256
SHORT = 1.0
OPEN = 1e12
BRIDGE = 1.0
OUT = ROOT / "build" / "bad_inputs"
REPORT = ROOT / "doc" / "bad_inputs.md"

# channel bench settings of each conversion
OPEN_INPUT = {"select_sensor": 0}
EXT = {"select_sensor": 0, "select_ext": 1}
CONVERSIONS = {
    "open_input": OPEN_INPUT,
    "ext": EXT,
    "ext_short": EXT | {"rext": SHORT},
    "ext_open": EXT | {"rext": OPEN},
    "sensor_20k": {"rsens": 20e3},
    "sensor_short": {"rsens": SHORT},
    "sensor_open": {"rsens": OPEN},
    "sensor_10k": {"rsens": 10e3},
    "sensor_15k": {"rsens": 15e3},
    "sensor_200k": {"rsens": 200e3},
    "sensor_1meg": {"rsens": 1e6},
    "bridge_20k_ext": EXT | {"rsens": 20e3, "rbridge": BRIDGE},
    "bridge_20k_sensor": {"rsens": 20e3, "rbridge": BRIDGE},
    "bridge_100k_ext": EXT | {"rsens": 100e3, "rbridge": BRIDGE},
    "bridge_100k_sensor": {"rsens": 100e3, "rbridge": BRIDGE},
}

# table lines: what the line shows, and the conversions that give its N0, NEXT and NSNS
INPUTS = {
    "normal": ("sensor 20 kOhm, pads normal", "open_input", "ext", "sensor_20k"),
    "sensor_short": ("sensor shorted (1 Ohm)", "open_input", "ext", "sensor_short"),
    "sensor_open": ("sensor open", "open_input", "ext", "sensor_open"),
    "sensor_10k": ("sensor 10 kOhm", "open_input", "ext", "sensor_10k"),
    "sensor_15k": ("sensor 15 kOhm", "open_input", "ext", "sensor_15k"),
    "sensor_200k": ("sensor 200 kOhm", "open_input", "ext", "sensor_200k"),
    "sensor_1meg": ("sensor 1 MOhm", "open_input", "ext", "sensor_1meg"),
    "ext_short": ("REXT shorted (1 Ohm), sensor 20 kOhm", "open_input", "ext_short", "sensor_20k"),
    "ext_open": ("REXT open, sensor 20 kOhm", "open_input", "ext_open", "sensor_20k"),
    "bridge_20k": ("REXT bridged to SNS, sensor 20 kOhm", "open_input", "bridge_20k_ext", "bridge_20k_sensor"),
    "bridge_100k": ("REXT bridged to SNS, sensor 100 kOhm", "open_input", "bridge_100k_ext", "bridge_100k_sensor"),
}


class BadInputError(Exception):
    pass


def command(corner, conversion, cycles):
    line = ["signoff", "sim", CONFIG, "channel", "--corner", corner, "--samples", "0", "-j", "1",
            "--out", str(OUT / f"{corner}_{conversion}"), "--at", f"cycles={cycles}"]
    for name, value in CONVERSIONS[conversion].items():
        line += ["--at", f"{name}={value:g}"]
    return line


def read_count(text):
    """The count of the one channel run in the output of 'signoff sim', which must come from extracted cells."""
    lines = [line for line in text.split("\n") if line.startswith("channel ") and ":" in line]
    if len(lines) != 1:
        raise BadInputError(f"{len(lines)} channel runs in the output, not one")
    match = re.search(r"(?:: |, )n_counts=([-+0-9.eE]+)(?:,|$)", lines[0])
    if not match:
        raise BadInputError(f"no n_counts in '{lines[0]}'")
    count = float(match.group(1))
    if not count.is_integer() or count < 0:
        raise BadInputError(f"n_counts={match.group(1)} is not a count")
    # The last line names the cells simulated from their schematics. The kit's buffers in the bench are always
    # among them, and a channel cell without its layout would be too.
    final = re.search(r"(?m)^Not a sign-off\. (.*); runs in ", text)
    if not final:
        raise BadInputError("no closing line in the output")
    netlists = final.group(1)
    plain = netlists.removeprefix("Schematic of ").split(", ") if netlists.startswith("Schematic of ") else []
    if any(cell.startswith("armos_") or " more" in cell for cell in plain):
        raise BadInputError(f"a channel cell ran from its schematic ({netlists})")
    return int(count)


def run(corner, conversion, cycles):
    line = command(corner, conversion, cycles)
    result = subprocess.run(line, capture_output=True, text=True, cwd=ROOT)
    log = OUT / f"{corner}_{conversion}" / "sim.log"
    log.parent.mkdir(parents=True, exist_ok=True)
    log.write_text(f"# {' '.join(line)}\n" + result.stdout + result.stderr + f"# exit {result.returncode}\n")
    # signoff sim also exits 1 when a row of the bench fails its limits or goes unmeasured, as the gain error
    # does on a shorted sensor or the open input, so the run counts only by its figure.
    try:
        return read_count(result.stdout)
    except BadInputError as error:
        raise BadInputError(f"{corner} {conversion}: {error}, exit {result.returncode} (see {log})") from None


def commit():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True, check=True, cwd=ROOT)
    edits = subprocess.run(["git", "status", "--porcelain"], capture_output=True, text=True, check=True, cwd=ROOT)
    return head.stdout.strip() + ("+" if edits.stdout.strip() else "")


def table_line(counts, corner, name, cycles):
    description, *conversions = INPUTS[name]
    if missing := [conversion for conversion in conversions if (corner, conversion) not in counts]:
        raise BadInputError(f"{description} at {corner}: no count from {', '.join(missing)}")
    n0, next_count, nsns = (counts[corner, conversion] for conversion in conversions)
    try:
        flags = [int(model.over_range(count, cycles)) for count in (n0, next_count, nsns)]
        verdict = model.host_verdict(n0, next_count, nsns, cycles)
        resistance = ""
        if verdict == model.VALID:
            resistance = f"{model.calibrated_resistance(model.HOST_REXT, n0, next_count, nsns, cycles) / 1e3:.1f}"
    except model.ModelError as error:
        raise BadInputError(f"{description} at {corner}: {error}") from None
    cells = [description, corner, n0, next_count, nsns, *flags, verdict, resistance]
    return "| " + " | ".join(str(cell) for cell in cells) + " |", verdict


def paragraph(text):
    return textwrap.fill(text, 110, break_on_hyphens=False).split("\n") + [""]


def host_rules():
    windows = [model.calibration_window(cycles) for cycles in (256, 2048)]
    thresholds = [model.over_range_threshold(cycles) for cycles in (256, 2048)]
    rules = {
        model.INVALID_CALIBRATION: ("OVR0 or OVREXT set, or NEXT − N0 outside its window",
                                    [f"NEXT − N0 from {low} to {high}" for low, high in windows]),
        model.BELOW_RANGE: ("OVRSNS set", [f"NSNS ≥ {threshold}" for threshold in thresholds]),
        model.OPEN_OR_ABOVE_RANGE: (f"NSNS − N0 ≤ {model.OPEN_COUNTS}", ["", ""]),
        model.VALID: ("none of the above, R = Rext·(NEXT − N0)/(NSNS − N0)", ["", ""]),
    }
    lines = ["| Verdict | Condition | K = 256 | K = 2048 |", "|---|---|---|---|"]
    for verdict in model.VERDICTS:
        condition, limits = rules[verdict]
        lines.append(f"| {verdict} | {condition} | {limits[0]} | {limits[1]} |")
    iref_low, iref_high = sorted(model.IREF_RANGE)
    return lines + [""] + paragraph(
        f"A flag is set when its count of ones reaches 0.95·K, rounded up. A healthy part has "
        f"NEXT − N0 = K·({model.HOST_VREF:g} V/{model.HOST_REXT / 1e3:g} kOhm)/Iref, and the window takes Iref over "
        f"its whole range at the crossings ({1e6 * iref_low:g} to {1e6 * iref_high:g} µA), widens the count by "
        f"{100 * model.CALIBRATION_MISMATCH:g} % either way for 3 sigma of mismatch and by "
        f"{model.CALIBRATION_MARGIN_COUNTS} counts more, and is rounded outward.")


def write_report(path, counts, corners, names, cycles, source):
    lines = ["<!-- Generated by benches/bad_inputs.py (make bad-inputs). Edits here are overwritten. -->",
             "# Bad inputs", ""]
    lines += paragraph(
        "A pad can be shorted, open or bridged to its neighbour, or carry a sensor far outside 20 to 100 kOhm. The "
        "sequencer then returns counts that the host must not turn into a resistance. With each count it holds an "
        "over-range flag (OVR0, OVREXT, OVRSNS), and the host judges the counts and flags by the rules below before "
        "it computes R.")
    lines += ["## Host rules", ""]
    lines += paragraph("The host tests the rules in this order and takes the first that applies.")
    lines += host_rules()
    lines += ["## What each input returns", ""]
    lines += paragraph(
        f"Each count is one {cycles}-cycle conversion of the channel bench with one input selected. Every line takes "
        "N0 from the open input with both pads normal. A sensor line takes NEXT from the Rext run with normal pads, "
        "and a line with a faulty REXT takes NSNS from the 20 kOhm sensor run with normal pads. A bridge is "
        f"{BRIDGE:g} Ohm between the SNS and REXT pads, present in both of its line's conversions, and an open pad "
        f"is {OPEN / 1e12:g} TOhm. The flags follow from the counts by the 0.95·K rule, and R is given where the "
        "verdict is valid.")
    lines += ["| Input | Corner | N0 | NEXT | NSNS | OVR0 | OVREXT | OVRSNS | Verdict | R (kOhm) |",
              "|---|---|---|---|---|---|---|---|---|---|"]
    accepted = {}
    for name in names:
        for corner in corners:
            line, verdict = table_line(counts, corner, name, cycles)
            lines.append(line)
            if verdict == model.VALID and name != "normal":
                accepted.setdefault(INPUTS[name][0], []).append(corner)
    lines.append("")
    if accepted:
        listed = "; ".join(f"{description} ({', '.join(where)})" for description, where in accepted.items())
        lines += paragraph(f"These bad inputs pass the host rules, so the host has only R to go by: {listed}.")
    lines += paragraph(
        f"Source: the channel bench (benches/channel.sp) on the extracted cells, K = {cycles}, at "
        f"{', '.join(corners)}, run on commit {source} (a + marks uncommitted edits in the tree).")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines))


def main(arguments):
    parser = argparse.ArgumentParser()
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--inputs", default=",".join(INPUTS))
    parser.add_argument("--cycles", type=int, default=CYCLES)
    parser.add_argument("--report", type=Path, default=REPORT)
    options = parser.parse_args(arguments)
    corners, names = options.corners.split(","), options.inputs.split(",")
    if unknown := [name for name in names if name not in INPUTS]:
        parser.error(f"unknown inputs {', '.join(unknown)}; there are {', '.join(INPUTS)}")
    if options.jobs < 1 or options.cycles < 1:
        parser.error("--jobs and --cycles must be positive")

    source = commit()
    conversions = sorted({conversion for name in names for conversion in INPUTS[name][1:]})
    work = [(corner, conversion) for corner in corners for conversion in conversions]
    counts, failed = {}, 0
    with concurrent.futures.ThreadPoolExecutor(max_workers=options.jobs) as pool:
        futures = {pool.submit(run, corner, conversion, options.cycles): (corner, conversion)
                   for corner, conversion in work}
        for future in concurrent.futures.as_completed(futures):
            corner, conversion = futures[future]
            try:
                counts[corner, conversion] = future.result()
                print(f"{corner} {conversion}: {counts[corner, conversion]}", flush=True)
            except BadInputError as error:
                print(error, file=sys.stderr, flush=True)
                failed += 1
    if failed:
        print(f"{failed} of {len(work)} runs failed; {options.report} is left as it was", file=sys.stderr)
        return 1
    write_report(options.report, counts, corners, names, options.cycles, source)
    print(f"wrote {options.report}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
