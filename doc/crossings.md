# Crossings

The locked corners pair slow transistors with high passives, a cold die and the low supply, and fast transistors
with low passives, a hot die and the high supply. The four crossings below cover the combinations that they leave
out. Each block's shortest bench was run once at each crossing, outside CI, from signoff/crossings.toml:

    signoff sim signoff/crossings.toml BENCH --corner CORNER --samples 0 --out build/cross/CORNER_BENCH

| Crossing | Process | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| ss_n20C_1v98_rchigh | ss | 1.98 V | -20 °C | high |
| ff_085C_1v62_rclow | ff | 1.62 V | 85 °C | low |
| ff_085C_1v80_rchigh | ff | 1.80 V | 85 °C | high |
| ss_n20C_1v80_rclow | ss | 1.80 V | -20 °C | low |

The runs used the tree of commit 970505f, with armos_vtoi and armos_fbsw simulated from their extraction and the
other cells from their schematics. armos_integ was not drawn yet. No mismatch samples were run. The open-input
channel bench was run again on commit 8eb7228, which limits its steps to 1 ns, and its rows below come from that
run. The 20 kOhm channel bench keeps steps of up to 10 ns, so its deviation figures are lower bounds.

## Results

| Figure | Limit | ss 1.98 V rc high | ff 1.62 V rc low | ff 1.80 V rc high | ss 1.80 V rc low |
|---|---|---|---|---|---|
| startup: t_start_us | ≤ 8 | 3.39 | 2.04 | 4.33 | 2.41 |
| vtoi_loop: pm_deg | ≥ 55 | 64.4 | 62.5 | 65.8 | 60.8 |
| vtoi_loop: iref_ua | | 12.71 | 15.63 | 11.76 | 16.89 |
| drive_loop: pm_deg, 20 k / 100 k | ≥ 55 | 82.4 / 75.2 | 74.4 / 62.6 | 82.4 / 74.6 | 74.8 / 63.8 |
| integ_loop: pm_deg | ≥ 55 | 76.2 | 61.9 | 77.6 | 67.4 |
| chsel_change: t_change_us | ≤ 12.8 | 5.66 | 3.98 | 6.75 | 3.07 |
| wakeup: t_wake_us | ≤ 8 | 4.88 | 5.40 | 5.51 | 4.41 |
| channel: gain_error_pct | ±5 | +0.53 | +0.87 | -0.26 | +0.59 |
| channel: iref_ua | ≥ 10 | 12.70 | 15.60 | 11.73 | 16.89 |
| channel: dump_dev_mv, 20 kOhm, 10 ns steps | | 78.6 | 28.2 | 115.2 | 16.3 |
| channel_open: sum_dev_mv | ≤ 10 | 7.47 | 8.43 | 7.90 | 7.43 |
| channel_open: vcm_dev_mv | ≤ 5 | **10.1** | **7.62** | **10.9** | **7.12** |
| channel_open: dump_dev_mv | ≤ 5 | **18.0** | **18.0** | **22.4** | **12.7** |

Every specification row holds at the four crossings. The reference current is lowest with high resistors at
85 °C (11.73 µA), as the plan's budget expected (11.9 µA), and stays above the 10 µA full scale.

## What misses

With steps of up to 10 ns the SUM excursion on the open input read 12.1 mV at ff with 1.62 V and 23.2 mV at ff with
high passives, against its 10 mV. The excursion only appears in the rare cycles with Q high, when the integrator
sinks the whole reference current for one period, and the waveform of that cycle showed a ring near 50 MHz that
the steps could not resolve. The same case gave 8.9 mV with 2 ns steps, 7.9 mV with 1 ns, 8.1 mV with 0.5 ns and
8.3 mV with the gear method, so the ring was the trapezoidal rule's and not the integrator's. The open-input bench
now limits its steps to 1 ns, and the case stays as a row of the sign-off configuration at the fast corner with a
1.62 V supply (sum_excursion_ff_1v62_mv, which signoff can express with `at`).

The VCM and dump-node rows miss at every crossing, as at the locked corners, and stand in signoff/pending. The
dump node's peak depends on the step (at ff with high passives 22 mV in the sign-off run and 48 to 78 mV with
other step settings), because it is a spike at each transition. At 20 kOhm, where Q is high for about 72 % of the
cycles and the dump regulator's phases are short, it strays further, up to 115 mV with high resistors even at
10 ns steps. No row holds the dump node at 20 kOhm.
