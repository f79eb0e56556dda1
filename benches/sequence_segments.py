#!/usr/bin/env python3
"""The 2048-cycle wake-up sequence as three concurrent transients, one a conversion, cut at the integrator resets."""

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402
from batch import BenchError, run_ngspice, setting, supply  # noqa: E402

CYCLES = 2048
# open input, Rext and sensor, in the logic's order of channels
SEGMENTS = ("n0", "next", "nsns")
# a guard against a hung run only; the bench's own limit in the configuration is the one that counts

# Each segment is the whole channel with the sequencer, started by EN as in the uninterrupted bench. The common
# body's supplies and length are those of the whole sequence, so the corner's supplies and one settling and
# conversion, with eight cycles for the start and the latching of the count, take their place.
DECK = """ARMOS wake-up sequence, the {name} conversion of a 2048-cycle sequence
.include {header}
.include {netlist}
.include {root}/cells/armos_channel.sp
.param cycles={cycles}
.model sequencer d_cosim simulation="ivlng" delay=0.35n sim_args=["{root}/build/rtl/armos_seq_segment_{index}.vvp"]
.include {root}/benches/sequence_common.sp
.param vdd={vdd} vddd={vddd}
.param tstop={{tstart + (cycles + 64 + 8)*tclk}}
.end
"""


def write_segment(folder, index, name):
    vvp = ROOT / "build" / "rtl" / f"armos_seq_segment_{index}.vvp"
    if not vvp.is_file():
        raise BenchError(f"{vvp} is missing; make rtl builds it")
    folder.mkdir(exist_ok=True)
    deck = folder / "sequence.sp"
    deck.write_text(DECK.format(name=name, index=index, cycles=CYCLES, root=ROOT, header=setting("SIGNOFF_HEADER"),
                                netlist=setting("SIGNOFF_NETLIST"), vdd=supply(), vddd=setting("SIGNOFF_VDDD")))
    return deck


def main():
    folder = Path(setting("SIGNOFF_DIR"))
    folders = {name: folder / f"segment_{name}" for name in SEGMENTS}
    decks = [write_segment(folders[name], index, name) for index, name in enumerate(SEGMENTS)]
    with ThreadPoolExecutor(max_workers=len(decks)) as pool:
        results = list(pool.map(lambda deck: run_ngspice(deck), decks))
    print("ngspice CPU: " + ", ".join(f"{name} {cpu:.1f} s" for name, (_, cpu) in zip(SEGMENTS, results)),
          file=sys.stderr)
    for name, value in measure.sequence_segments(folders).items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, measure.MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
