# Linearity after calibration

Each count is one 2048-cycle conversion of the channel bench, with the sensor channel at 20, 49.9 and
100 kOhm and the open input, at the three locked corners. The three drawn cells are simulated from their
extraction, the other cells from their schematics. The calibrated error is R/Rtrue − 1 with
R = Rext·(NEXT − N0)/(NSNS − N0), where the 49.9 kOhm conversion stands in for Rext. The model's counts
come from the `model` bench at the same corner, with its parameters from that corner's block simulations.

## Transistor counts

| Corner | N0 | 20 kOhm | 49.9 kOhm | 100 kOhm | error at 20 kOhm | error at 100 kOhm |
|---|---|---|---|---|---|---|
| tt_027C_1v80 | 9 | 1474 | 595 | 301 | -0.200 % | +0.142 % |
| ss_n20C_1v62 | 8 | 1621 | 654 | 330 | -0.076 % | +0.110 % |
| ff_085C_1v98 | 9 | 1315 | 533 | 270 | +0.106 % | +0.182 % |

## Model against transistors

| Corner | Input | Transistors | Model | Difference |
|---|---|---|---|---|
| tt_027C_1v80 | open | 9 | 8 | -1 |
| tt_027C_1v80 | 20k | 1474 | 1474 | +0 |
| tt_027C_1v80 | 49k9 | 595 | 596 | +1 |
| tt_027C_1v80 | 100k | 301 | 302 | +1 |
| ss_n20C_1v62 | open | 8 | 8 | +0 |
| ss_n20C_1v62 | 20k | 1621 | 1621 | +0 |
| ss_n20C_1v62 | 49k9 | 654 | 654 | +0 |
| ss_n20C_1v62 | 100k | 330 | 330 | +0 |
| ff_085C_1v98 | open | 9 | 9 | +0 |
| ff_085C_1v98 | 20k | 1315 | 1317 | +2 |
| ff_085C_1v98 | 49k9 | 533 | 533 | +0 |
| ff_085C_1v98 | 100k | 270 | 271 | +1 |

Made by `make linearity` (benches/linearity.py) from runs on commit 8bdd3b7+, aa1ccb9, aa1ccb9+, where
a + marks a tree with uncommitted edits at the time of the run. This target is not part of CI.
