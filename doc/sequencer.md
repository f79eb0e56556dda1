# The wake-up sequencer

armos_seq runs one wake-up sequence after every rising edge of EN. It raises ENA, then settles and converts the
open input, the external resistor and the sensor in turn, and holds the three counts with READY until EN falls.
Each channel gets SETTLE = 64 cycles with INT_RST high, so the integrator starts from its reset state, and then
CYCLES = 2048 cycles of conversion. The comparator decides on the rising clock edge and its latch holds Q for the
cycle, so the counter samples Q on the falling edge, half a cycle later.

## Timing

Edges are counted from the first rising clock edge after EN rises. EN passes a two-stage synchroniser, so the
sequence starts at edge 3, and every output below changes right after a rising edge.

| Output | High from edge | For cycles |
|---|---|---|
| ENA | 3 | 3 × (SETTLE + CYCLES) = 6,336 |
| SEL_OPEN | 3 | SETTLE + CYCLES = 2,112 |
| SEL_EXT | 2,115 | 2,112 |
| SEL_SNS | 4,227 | 2,112 |
| INT_RST | 3, 2,115 and 4,227 | SETTLE = 64 each time |
| READY | 6,339 | until EN falls |

A count holds the ones among the decisions made at the CYCLES rising edges that start with the release of
INT_RST, and is latched into N0, NEXT or NSNS at the edge that ends the conversion. EN low clears every register
asynchronously, so ENA, the selects and READY fall at once and a new EN edge starts the whole sequence again.

## Over-range flags

Each conversion also latches a flag beside its count: OVR0 with N0, OVREXT with NEXT and OVRSNS with NSNS. A flag
is set when the conversion's count of ones reaches 0.95·CYCLES, rounded up (244 at CYCLES = 256, 1946 at 2048).
The largest valid count is 0.89·CYCLES (20 kOhm at the lowest reference current with 3 sigma of mismatch), and a
shorted pad reads CYCLES − 1, so the threshold sits between the two with room on both sides. The flags clear with
the counts, on EN low and at the start of a sequence, and hold with them under READY. The host's rules that use
them are in the datasheet.

The counter holds the count of ones, and the reported count is taken from it. In this mode the two are the same
number. They are kept as separate signals because the second-order mode reports another count and still takes
its flag from the count of ones.

ENA, INT_RST and the selects come straight from flip-flops that are loaded from the next state. None of them is
decoded from the state, so a change of channel (say from Rext to the sensor) cannot glitch a select.

## Power-up with EN already high

The operating condition is EN low for two clock cycles after VDDD is valid, which clears every register. The
logic also holds the case where EN is already high at power-up, although no flip-flop has a power-on reset and any
of them can come up at 1.

The sequence state is a 16-bit token with three codes.

| Code | Value | Loaded by | Needed for |
|---|---|---|---|
| ARM | 16'hE269 | EN low, asynchronously | a start, on the synchronised EN edge |
| RUN | 16'h2FB0 | a start | the channel sequence and ENA |
| DONE | 16'h5C1E | the end of the third conversion | READY |

Any other value is inert: it holds with the outputs low until EN falls. READY is the AND of a flip-flop, loaded
with "token is DONE" at every edge, and a decode of the token itself, so it is low from time zero unless the token
holds DONE. In every bit one code differs from the other two, and each pairwise distance is 10 or 12 bits, so a
partial change between two codes never passes through the third. The token carries a synthesis attribute that
keeps it from being re-encoded as a three-state machine.

The residual risk is the chance that random registers match a code. With unbiased, independent bits, a power-up
with EN high starts a sequence without an EN edge only if the token comes up as ARM (2^-16), and raises READY over
counts that no whole sequence made only if it comes up as RUN or DONE (2^-15). Together that is about 1 in 22,000
power-ups. Real flip-flops power up with a bias of their own, so this figure is an estimate and the operating
condition stays. Under RUN, the unused channel 3 starts the sequence over from the open input.

## Verification

`make logic` (and the `logic` bench of the sign-off) builds and runs two testbenches.

The self-checking testbench runs in Verilator 5 with `--x-initial unique`, so every register starts at a random
value drawn from the seed. It wraps the sequencer in a model of the channel, a first-order loop that gains a fixed
ones density for each select (5, 296 and 736 in 1,024) and whose integrator is held at zero while INT_RST is high.
A density above full scale stands for a pad that rails the integrator, so every decision of its conversion is a
one. It runs at CYCLES = 39 with SETTLE = 5, at 256 with 64 and at the real 2048 and 64.

| Run | What it checks |
|---|---|
| EN low from time zero, seeds 1 and 2 | ENA and each select rise once at the edges of the timing table and last their cycles, INT_RST lasts SETTLE on each select, order open, Rext, sensor with no gap, the three counts exactly equal to the ideal loop's, READY at edge 3 + 3 × (SETTLE + CYCLES) and held with steady counts, every output cleared at once by EN low |
| the same runs, EN dropped and raised | EN dropped just before the start, in the first settling, inside the open-input conversion, at the change from Rext to the sensor, inside the sensor conversion and after the last converting edge, and a 50 ns EN glitch. READY never rises over a cut sequence, and the next EN edge runs a whole sequence |
| EN high from time zero, seeds 1 to 8 | no ENA for a whole sequence's time and READY never high, then after one EN low and high a whole sequence as above |
| the same runs, four more sequences | each channel in turn aimed at a count one under the flag's threshold, at it, at CYCLES and at 0, with the densities found from the model and the aimed counts checked before the run. Counts and flags against the model, no count or flag before its conversion ends, flags held under READY and cleared by EN low |
| every run, twice a cycle | at most one select high, no select or INT_RST with ENA low, never READY with ENA, READY only after a whole sequence since the last EN edge |

The reset test runs in Icarus from its all-X start and samples all 45 output bits 1 ns after EN falls with the clock
still unknown, after two clocks, twice a cycle over a whole sequence and after EN falls again. The bench refuses a
run in which the outputs were not all unknown at the start, and one in which the eight power-up seeds did not give
eight different tokens.

| Figure | Value |
|---|---|
| failures | 0 |
| reset_unknowns | 0 |

Both figures come from the logic bench (RTL, Verilator and Icarus) in `signoff sim signoff/armos.toml logic` on
commit 01369bb and in the CI run of commit 4756cc9.

With the sequencer of the earlier design, which decoded its outputs from a 3-bit state, the same testbench passes
from EN low and fails every one of the eight power-up seeds (READY over garbage counts, or a sequence without an
EN edge). The planted fault clocks the Q counter on the rising edge. It fails the `logic` bench with
failures = 48, one short NSNS in each of the 24 whole sequences of either parameter set, because the sensor's
density puts a one in the last decision of the conversion at both.
