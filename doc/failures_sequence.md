# Design failures: the sequence benches

## The logic stepped on both clock edges

The 2048-cycle sequence gave NSNS = 1467 at 20 kOhm, and R +0.55 %, while the channel bench alone counted 1474
over 2048 cycles. The adc_bridge that fed CLK into the co-simulated armos_seq had in_low = 0.4·VDDD and
in_high = 0.6·VDDD, so every clock edge passed through the unknown state. Icarus takes 0 → X and X → 1 each as
a rising edge, so the logic stepped twice a period: SETTLE lasted 32 periods, and each conversion was 1,024
decisions counted twice.

Fix: CLK has a bridge of its own with a single threshold at VDDD/2, and the band stays on EN and Q. The sequence
benches now write CLK, Q, INT_RST and the three selects, and measure.py counts the clock periods of each
conversion (from the release of INT_RST to the fall of its select) and the ones of Q at the falling edges inside
it. Two rows of the project's own hold the periods at exactly CYCLES and the difference from the logic's counts
at zero, in both sequence benches. After the fix, `signoff sim signoff/armos.toml sequence --corner tt_027C_1v80`
on the schematic gave 2048 periods in each conversion, N0 = 8, NEXT = 595 and NSNS = 1474, the same as the
waveform counts, and R = 19.980 kOhm (−0.10 %).

## Small time steps in the sequence benches

With the logic at the real clock, the 256-cycle sequence at tt took 325 s, with 113,311 accepted and 35,775
rejected time points (`rusage` in `signoff sim signoff/armos.toml sequence256 --corner tt_027C_1v80`). The
channel bench, with the same cells and no XSPICE devices, needs about 69 accepted points a cycle against 117
here. The run's log shows the cause: ngspice reduces trtol from 7 to 1 as soon as the circuit holds an XSPICE
device, so the truncation error control cuts the steps at every clock edge far more than in any other bench.

Fix: the sequence deck sets `.options xtrtol=7`, which restores the default that every other bench runs with.
The same run then took 201 s with 65,447 accepted and 9,718 rejected points, on a machine shared with seven
other simulations, and gave the same counts. No device, edge or block was changed.

## A select lost by the co-simulation

One of the runs at trtol 1 (the 256-cycle sequence at tt) never raised SEL_EXT, so NEXT counted the open input
(N0 = 1, NEXT = 1, NSNS = 184). The logic itself raises it: the same RTL in a plain Icarus testbench does, and so
did later runs. ngspice's d_cosim code model states that it has no support for abandoning a time step. Icarus
cannot step back, so an output that the logic produced inside a step that ngspice then rejects can be lost.
Fewer rejected steps make this rarer, and every sequence run with xtrtol = 7 so far has kept every select. The
period and count rows catch a lost event, because a missing or doubled select pulse fails the measurement and a
lost Q edge shows as a count difference.

## The 2048-cycle sequence outgrew CI

With all seven cells drawn, the uninterrupted 2048-cycle sequence took 29 minutes in the CI run of 43e8b0b (405,533
accepted time points), so CI ended at 35.5 minutes of wall time however the other runs were packed. The time goes
into device evaluation at about 64 points a clock cycle, so neither a coarser extraction nor fewer saved vectors
would have helped, and looser tolerances would have made it a weaker check.

Fix: the sign-off bench now runs the three conversions as three concurrent transients, cut at the integrator resets
(benches/sequence_segments.py). Each segment is the whole channel with armos_seq co-simulated, started by EN as
usual. A small wrapper (tb/armos_seq_segment.sv) holds the logic's next channel at the segment's own channel, so
the sequence wakes the analog and then settles and converts that channel first, with the same SETTLE and INT_RST
timing as every conversion of a whole sequence. The Rext and sensor conversions therefore settle from the wake-up
rather than from a channel change, which the core configuration's channel_change_us row judges on its own. Because
the integrator is reset before every conversion, a count does not depend on what came before it. The counts come
from each segment's own register, and the period and count checks run on each segment. READY must rise at the end
of the sensor's segment. The uninterrupted run stays as `make sequence-whole`, and the 256-cycle sequences in CI
still run the logic through all three conversions at every corner.

The first run of the segments (`signoff sim signoff/armos.toml sequence --corner tt_027C_1v80`, on the cells of
commit 7753648) gave N0 = 8, NEXT = 595 and NSNS = 1473, so R = 19.994 kOhm (−0.03 %), with 127,806, 139,186 and
138,833 accepted time points (405,825 together). The uninterrupted run of 43e8b0b gave 8, 594 and 1473. The
segments took 1720, 2025 and 2049 s of CPU time and 34.7 minutes of wall time side by side, on a machine that ran
the stock flow's routing of armos_seq in 374 s where the machine of the 43e8b0b run took about 105 s.

In the CI run of 3298138, with the redrawn reference, they gave the same counts with 127,841, 139,099 and 138,768
accepted points, 1589, 1850 and 1859 s of CPU time and 42 minutes of wall time beside the other runs.
