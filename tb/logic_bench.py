#!/usr/bin/env python3
"""Logic bench of armos_seq: builds and runs its testbenches, prints failures and reset_unknowns."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "armos_seq.sv"
TESTBENCH = ROOT / "tb" / "armos_seq_tb.sv"
RESET_TESTBENCH = ROOT / "tb" / "armos_seq_reset_tb.sv"

# short conversions first, then the real ones (CYCLES, SETTLE)
PARAMETERS = [(39, 5), (256, 64), (2048, 64)]
ENABLE_SEEDS = [1, 2]
POWER_UP_SEEDS = [1, 2, 3, 4, 5, 6, 7, 8]


class BenchError(Exception):
    pass


def run(command, work, log_name):
    log = work / log_name
    with log.open("w") as stream:
        result = subprocess.run(command, cwd=work, stdout=stream, stderr=subprocess.STDOUT, env=dict(os.environ, TMPDIR="/tmp"))
    text = log.read_text()
    if result.returncode != 0:
        raise BenchError(f"{' '.join(map(str, command))} failed with exit code {result.returncode}, see {log}:\n{text[-2000:]}")
    return text


def figure(text, name, source):
    values = re.findall(rf"^{name} = (\d+)\s*$", text, re.MULTILINE)
    if len(values) != 1:
        raise BenchError(f"{source} printed {len(values)} lines '{name} = N'")
    return int(values[0])


def range_aims(text, cycles, source):
    """The over-range counts and flags that the testbench aimed at in one run must reach every channel just under
    0.95*CYCLES (rounded up), at it, at CYCLES and at 0, or the flags were never tried at their threshold."""
    threshold = -(-95 * cycles // 100)
    wanted = {(threshold - 1, 0), (threshold, 1), (cycles, 1), (0, 0)}
    seen = [set(), set(), set()]
    for match in re.finditer(r"^aim: counts (\d+) (\d+) (\d+), flags ([01]) ([01]) ([01])$", text, re.MULTILINE):
        for channel in range(3):
            seen[channel].add((int(match.group(1 + channel)), int(match.group(4 + channel))))
    for channel, aims in enumerate(seen):
        if not wanted <= aims:
            raise BenchError(f"{source} aimed channel {channel} at {sorted(aims)}, not at every one of {sorted(wanted)}")
    return threshold


def testbench(work):
    """Failed checks over every parameter set, in runs from EN low and from power-up with EN high, a seed each."""
    failures = 0
    for cycles, settle in PARAMETERS:
        build = work / f"verilator_{cycles}_{settle}"
        build.mkdir(parents=True, exist_ok=True)
        run(["verilator", "--binary", "--timing", "--x-initial", "unique", "-Wno-fatal", "-j", "2",
             f"-GCYCLES={cycles}", f"-GSETTLE={settle}", "--top-module", "armos_seq_tb", "-Mdir", str(build),
             "-o", "armos_seq_tb", str(TESTBENCH), str(RTL)], work, f"build_{cycles}_{settle}.log")
        binary = build / "armos_seq_tb"
        runs = [("enable", seed, []) for seed in ENABLE_SEEDS] + [("powerup", seed, ["+powerup"]) for seed in POWER_UP_SEEDS]
        tokens = set()
        for mode, seed, arguments in runs:
            name = f"{mode}_{cycles}_{settle}_seed{seed}"
            text = run([str(binary), "+verilator+rand+reset+2", f"+verilator+seed+{seed}", *arguments], work, f"{name}.log")
            count = figure(text, "failures", name)
            if mode == "enable":
                threshold = range_aims(text, cycles, name)
            if mode == "powerup":
                match = re.search(r"^powerup_token = ([0-9a-f]{4})$", text, re.MULTILINE)
                if not match:
                    raise BenchError(f"{name} printed no power-up token")
                tokens.add(match.group(1))
            print(f"{name}: {count} failed checks" if count else f"{name}: passed")
            failures += count
        print(f"over-range at {cycles} cycles: counts {threshold - 1}, {threshold}, {cycles} and 0 aimed on every channel")
        # Equal tokens would mean that the seeds did not randomise the registers, so the power-up runs showed nothing.
        if len(tokens) != len(POWER_UP_SEEDS):
            raise BenchError(f"{len(POWER_UP_SEEDS)} power-up seeds gave only {len(tokens)} different tokens")
    return failures


def reset_test(work):
    run(["iverilog", "-g2012", "-o", "reset.vvp", str(RESET_TESTBENCH), str(RTL)], work, "reset_build.log")
    text = run(["vvp", "-n", "reset.vvp"], work, "reset.log")
    match = re.search(r"^unknown outputs before EN low: (\d+) of (\d+)$", text, re.MULTILINE)
    if not match or match.group(1) != match.group(2):
        raise BenchError("the reset test did not start with every output unknown, so it shows nothing")
    return figure(text, "reset_unknowns", "the reset test")


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")).resolve()
    work.mkdir(parents=True, exist_ok=True)
    try:
        failures = testbench(work)
        unknowns = reset_test(work)
    except BenchError as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1
    print(f"failures = {failures}")
    print(f"reset_unknowns = {unknowns}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
