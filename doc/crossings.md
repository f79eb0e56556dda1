# Crossings

The locked corners pair slow transistors with high passives, a cold die and the low supply, and fast transistors
with low passives, a hot die and the high supply. The four crossings below cover the combinations that they leave
out. Each block's shortest bench was run once at each crossing, outside CI, from signoff/crossings.toml:

    signoff sim signoff/crossings.toml BENCH --corner CROSSINGS --samples 0 -j 3 --out build/cross/BENCH

| Crossing | Process | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| ss_n20C_1v98_rchigh | ss | 1.98 V | -20 °C | high |
| ff_085C_1v62_rclow | ff | 1.62 V | 85 °C | low |
| ff_085C_1v80_rchigh | ff | 1.80 V | 85 °C | high |
| ss_n20C_1v80_rclow | ss | 1.80 V | -20 °C | low |

The runs used the tree of commit a9811fd (the commit after it changes only documents), with all seven cells
simulated from their extraction (signoff's notes name only the kit's buffer cells as schematics). No mismatch
samples were run. The open-input channel bench limits its steps to 1 ns. The 20 kOhm channel bench keeps steps of
up to 10 ns, so its deviation figures are lower bounds.

## Results

| Figure | Limit | ss 1.98 V rc high | ff 1.62 V rc low | ff 1.80 V rc high | ss 1.80 V rc low |
|---|---|---|---|---|---|
| startup: t_start_us | ≤ 8 | 2.07 | 0.81 | 1.92 | 2.92 |
| vtoi_loop: pm_deg | ≥ 55 | 64.4 | 62.5 | 65.8 | 60.8 |
| vtoi_loop: iref_ua | | 12.71 | 15.64 | 11.77 | 16.89 |
| drive_loop: pm_deg, 20 k / 100 k | ≥ 55 | 82.3 / 75.3 | 74.6 / 63.3 | 82.4 / 74.9 | 74.8 / 64.3 |
| integ_loop: pm_deg | ≥ 55 | 82.4 | 61.0 | 76.5 | 69.5 |
| chsel_change: t_change_us | ≤ 12.8 | 5.97 | 4.25 | 7.15 | 3.29 |
| wakeup: t_wake_us | ≤ 8 | 5.38 | 5.85 | 6.04 | 4.86 |
| comp_speed: t_decide_ns | ≤ 5 | 2.18 | 2.76 | 2.14 | 2.86 |
| channel: gain_error_pct | ±5 | +0.53 | +0.87 | +0.20 | +0.59 |
| channel: iref_ua | ≥ 10 | 12.71 | 15.63 | 11.76 | 16.89 |
| channel: dump_dev_mv, 20 kOhm, 10 ns steps | | 17.3 | 37.0 | 35.7 | 20.2 |
| channel_open: sum_dev_mv | ≤ 10 | 8.77 | 9.14 | 9.45 | 8.59 |
| channel_open: vcm_dev_mv | ≤ 5 | 2.34 | 2.40 | 2.36 | 2.67 |
| channel_open: dump_dev_mv | ≤ 5 | **15.8** | **24.3** | **17.5** | **13.6** |

Every specification row holds at the four crossings, and so does every row of the project's own except the
dump node's. The reference current is lowest with high resistors at 85 °C (11.76 µA), as the plan's budget
expected (11.9 µA), and stays above the 10 µA full scale. The integrator's margin is lowest at ff with 1.62 V
(61.0°), where its output stage has the least gate drive, and the channel change is slowest at ff with high
resistors (7.15 µs), still well inside the 12.8 µs of SETTLE.

## The redrawn reference

After the V-to-I reference was redrawn with 6/8 mirror units and 1.41 µm Rref units (reference failure notes),
its two benches ran again at the four crossings on the tree of commit ce51874:

    signoff sim signoff/crossings.toml vtoi_loop channel --corner CROSSINGS -j 4

| Figure | Limit | ss 1.98 V rc high | ff 1.62 V rc low | ff 1.80 V rc high | ss 1.80 V rc low |
|---|---|---|---|---|---|
| vtoi_loop: pm_deg | ≥ 55 | 64.6 | 62.8 | 66.0 | 61.1 |
| channel: gain_error_pct | ±5 | +0.34 | +0.45 | +0.35 | +0.77 |
| channel: iref_ua | ≥ 10 | 12.62 | 15.73 | 11.80 | 16.81 |

The reference current is still lowest with high resistors at 85 °C, now 11.80 µA. The other benches do not
depend on the reference's mismatch, and were not run again.

## What missed and was mended

The first run of these benches on the drawn channel, on commit e57f0ab, gave a VCM peak to peak of 7.50 mV at ff
with high resistors at 1.8 V and 5.22 mV at ss with 1.98 V and high resistors on the open input. VCM was still
settling from the wake-up during the count: with high resistors and capacitors its time constant was 1.80 µs
against 1.33 µs at tt. The divider's legs and taps are now 150 kOhm segments (bias notes), and the same two cases
give 2.36 and 2.34 mV.

An earlier run, with steps of up to 10 ns, read a SUM excursion of 12.1 mV at ff with 1.62 V and 23.2 mV at ff with
high passives, against its 10 mV. That was the trapezoidal rule ringing in the rare cycles with Q high: the same
case gave 8.9 mV with 2 ns steps, 7.9 mV with 1 ns, 8.1 mV with 0.5 ns and 8.3 mV with the gear method. The
open-input bench now limits its steps to 1 ns, and the case stays as a row of the sign-off configuration at the
fast corner with a 1.62 V supply (sum_excursion_ff_1v62_mv).

## What misses

The dump-node row misses at every crossing, as at the locked corners, and stands in signoff/pending. Its peak
comes from the first dump phase after a cycle with Q high, when the clocked regulator starts from a held gate
that drifted while it was open (channel failure notes). At 20 kOhm, where Q is high for about 72 % of the cycles,
it strays further, up to 37 mV at ff with low passives and 1.62 V. No row holds the dump node at 20 kOhm.
