# Drawn core against its schematic

The three cells of the matched core are drawn by layout/core.py and simulated from Magic's extraction
(capacitance only) in every bench. The table sets each cell's main figures on the extraction beside the same
figures on its schematic. Two schematic columns are given. "Schematic, wire estimate" is the cell as it landed
before it was drawn, with its estimated wire loads, and "Schematic" is the cell as it is now, split into the
units that the layout matches and without the estimates, which an extraction replaces.

Runs:
- Extracted: `signoff run signoff/armos_core.toml` on commit 9f2402e (verdict SIGNOFF PASS). Each bench has the
  real neighbouring cells around the cell under test, and the other drawn cells are extracted too.
- Schematic: `signoff sim signoff/armos_core.toml BENCH --corner tt_027C_1v80,ss_n20C_1v62,ff_085C_1v98 --schematic`
  on the same commit.
- Schematic, wire estimate: `signoff sim signoff/armos.toml BENCH --corner ...` on the cells of commit acc936e.

| Cell | Figure | Corner | Schematic, wire estimate | Schematic | Extracted | Change from the estimate |
|---|---|---|---|---|---|---|
| armos_vtoi | loop phase margin | tt | 62.9° | 62.7° | 63.5° | +0.6° |
| | | ss | 65.0° | 64.9° | 65.5° | +0.5° |
| | | ff | 61.0° | 60.8° | 61.8° | +0.8° |
| | unity-gain frequency | tt | 1.76 MHz | 1.77 MHz | 1.61 MHz | −9 % |
| | | ff | 2.24 MHz | 2.25 MHz | 2.03 MHz | −9 % |
| armos_integ | loop phase margin | tt | 71.6° | 83.0° | 65.3° | −6.3° |
| | | ss | 79.7° | 89.7° | 75.5° | −4.2° |
| | | ff | 63.4° | 76.6° | 56.6° | −6.8° |
| | unity-gain frequency | tt | 41.9 MHz | 51.1 MHz | 39.8 MHz | −5 % |
| | | ff | 43.4 MHz | 52.9 MHz | 42.2 MHz | −3 % |
| armos_fbsw | charge per transition | tt | | +0.03 fC | +0.68 fC | |
| | | ss | | +0.55 fC | +0.77 fC | |
| | | ff | | +0.03 fC | −0.69 fC | |
| | dump node from VCM, bench peak | tt | | 14.5 mV | 16.2 mV | |
| | | ff | | 23.8 mV | 27.5 mV | |

The wire estimate column is empty for the charge per transition because the bench on the real neighbours came
with the drawing.

The V-to-I loop crosses over about 9 % lower on the extraction because its follower gate picks up 39 fF to VSSA
and 19 fF to VFB from the channel tracks beside it, against 5 fF estimated, and its margin rises a little.

The integrator's margin falls most, by 6.8° at ff, which leaves 1.6° over the 55° row. Its wire estimates were
optimistic on the inner nodes: each fold node carries about 24 fF on the extraction (3 fF estimated), each output
gate 25 fF (5 fF) and the mirror gate 13 fF (none). The first routing of the cell gave 39.9° at ff, and 56.6° was
reached by putting the PMOS row and both NMOS rows on one shared channel (integrator failure notes). No figure
moved by more than the margin that its schematic had.

The integrator's Miller capacitors are now 8.4 um (0.15 pF) with 86 um nulling resistors, in place of 8 um and
93 um, which gives 72.1°, 83.0° and 62.6° at tt, ss and ff in the CI run of 43e8b0b, with every cell extracted.
9 um gave 68.8° at ff but raised the SUM error at the end of a cycle with Q high past its 10 mV, because the first
stage must feed the Miller capacitors while OUT ramps.

The charge per transition stays within ±0.8 fC, against the 3 fC budget, at every corner. The drawn feedback
switch keeps its regulator's hold node ROUT behind a VSSA wall, and the extraction leaves 0.36 fF from GSHUNT and
0.005 fF from QB on it, against the 0.3 pF MIM of its own. At ff the charge moves by about 0.7 fC on the
extraction. A scratch run of the cell with the extracted capacitance of the dump switch's gate GDUMP removed (about
6 fF, to VSSA, DUMP and QB) gave the schematic's value again, so the shift is that wiring.

## Channel select

armos_chsel is drawn by layout/chsel.py and has its own row in the core configuration, the channel change settled
to 0.05 % (limit 12.8 µs). Its bench runs the whole channel, so the three core cells are extracted in the
"Extracted" column as well, and every cell is on its schematic in the "Schematic" column. The wire estimate column
is the CI run of 4756cc9, where the core was extracted and armos_chsel was still its schematic with estimated wire
loads.

Runs:
- Extracted: `signoff sim signoff/armos_core.toml chsel_change --corner CORNER` on commit 2fa17f8.
- Schematic: `signoff sim signoff/armos_core.toml chsel_change --corner CORNER --schematic` on commit 46166d8,
  whose schematics are those of 2fa17f8.

| Figure | Corner | Schematic, wire estimate | Schematic | Extracted |
|---|---|---|---|---|
| channel change settled to 0.05 % | tt | 3.94 µs | 3.91 µs | 3.93 µs |
| | ss | 5.44 µs | 5.61 µs | 5.43 µs |
| | ff | 3.92 µs | 3.93 µs | 3.94 µs |

The open to Rext change is the longer of the two at every corner. The extraction leaves far less wiring than
was estimated: 6.0 fF on SUM (30 fF estimated), 14.6 fF on GATE (20 fF) and 9.4 fF on SENSE (20 fF). The pad's
ripple at half the clock rate sits close to the 0.05 % band on the extraction, so this figure can move by a few
hundred nanoseconds when a ripple peak crosses the band (channel select failure notes).

## Drive amplifier

armos_drive_amp is drawn by layout/drive_amp.py: the input pair as four W = 15 um units a side in an ABBABAAB row
with a dummy at each end and each unit in an n-well of its own tied to its source, the degeneration resistors as
eight interleaved segments each, the stacked load mirror interdigitated in two rows, and Cc as three MIM units on
one bottom plate (OUT) over the pair. Its row is the drive loop's phase margin with the 10 pF pad, the lower of 20
and 100 kOhm.

Runs, on commit 7ac9379:
- Extracted: `signoff sim signoff/armos_core.toml drive_loop --corner CORNER`.
- Schematic: the same with `--schematic`, on the schematic split into the units that the layout matches.
- Schematic, wire estimate: the CI run of 4756cc9.

| Figure | Corner | Schematic, wire estimate | Schematic | Extracted |
|---|---|---|---|---|
| drive loop phase margin, 20 / 100 kOhm | tt | 69.8° (lower) | 79.0° / 69.9° | 79.0° / 70.2° |
| | ss | | 72.4° / 73.2° | 72.7° / 73.5° |
| | ff | 62.8° (lower) | 75.1° / 63.0° | 75.1° / 63.6° |

The MIM plates add about 170 fF between null_node and OUT beside the 3.8 pF of Cc, which lowers the crossover by
about 5 % and raises the margin a little. stage1 carries 56 fF and OUT 68 fF to other nets, and a schematic sweep
showed that 100 fF on OUT costs only 0.3°. Each degeneration resistor keeps its 345 um of length but gains seven
contact heads, about 2 kOhm a side.

## Comparator

armos_comp is drawn by layout/comp.py: the input pair common-centroid in one row (dummy, A, B, regeneration pair,
B, A, dummy), and the regeneration pairs, the precharge devices and the isolation inverters mirror-symmetric
about the cell's axis, with the clock on the top track. Its row is the decision time 1 mV past each trip point
after a decision of the opposite sign, against the 5 ns budget.

Runs, on commit 6c88c4e: `signoff sim signoff/armos_core.toml comp_speed --corner CORNER`, and with `--schematic`.
There is no wire estimate column because the comparator's decision time had no row before it was drawn.

| Figure | Corner | Schematic | Extracted |
|---|---|---|---|
| decision time at 1 mV | tt | 1.49 ns | 2.47 ns |
| | ss | 2.40 ns | 4.13 ns |
| | ff | 1.07 ns | 1.76 ns |
| offset | tt | 7.58 mV | 8.52 mV |
| hysteresis | every corner | | 0.078 mV |

The decision time grows by about 70 % on the extraction. Each decision node carries 9.0 fF of wiring (decide_p
9.00 fF, decide_n 9.03 fF), and the first drawing, with 16.7 fF a node of which 5.8 fF lay between the two, gave
5.42 ns at ss (comparator failure notes). The systematic offset is about 1 mV higher because INN carries a little
more wiring than INP, and calibration removes it. Since these runs the comparator's INN has its own VCM tap of
450 kOhm and 1.25 pF, and the bench's fixture follows it: ss then gives 4.13 ns again.

## Bias

armos_bias is drawn by layout/bias.py and has its own row in the core configuration, the start-up after a slow
supply ramp (limit 8 µs). Its bench runs the whole channel, so the other drawn cells are extracted in the
"Extracted" column as well, and every cell is on its schematic in both schematic columns.

Runs:
- Extracted: `signoff run signoff/armos_core.toml` on commit 85db94e (verdict SIGNOFF PASS), and
  `signoff sim signoff/armos_core.toml startup --corner tt_027C_1v80,ss_n20C_1v62,ff_085C_1v98` gave the same.
- Schematic: `signoff sim signoff/armos_core.toml startup --corner ... --schematic` on the same commit.
- Schematic, wire estimate: `signoff sim signoff/armos.toml startup --corner ... --schematic` on commit d499847,
  whose start-up bench read the core current through a device probe. The bench of 60c819b gave the same figures.

| Figure | Corner | Schematic, wire estimate | Schematic | Extracted |
|---|---|---|---|---|
| start-up, every bias within 1 % | tt | 2.08 µs | 2.13 µs | 2.24 µs |
| | ss | 5.15 µs | 5.31 µs | 5.77 µs |
| | ff | 1.42 µs | 1.45 µs | 1.61 µs |

VCM is the slowest signal at tt and ff and the sensor current at ss. The locked row in the channel configuration,
where armos_comp is still its schematic, reads 5.77 µs at ss (`signoff sim signoff/armos.toml startup --corner
ss_n20C_1v62`). The divider's segments were six pieces each as drawn, which adds about 2 % to each. On the
extraction VCM carries 254 fF to VSSA beside its 5 pF (bias cell failure notes).

The crossings then showed VCM still settling during the count at ff, 85 °C and 1.8 V with high resistors (7.5 mV
peak to peak on the open input). A bias-only step on the extraction gave a settling time constant of 1.33 µs at tt
and 1.80 µs at that crossing. The divider legs and the tap segments are now four pieces (150 kOhm) each, which
gives 0.89 µs and 1.21 µs, VCM within 0.34 mV of final 9 µs after ENA at that crossing, and 2.36 mV peak to peak
there. The start-up row on this divider reads 5.77 µs at ss again (`signoff sim signoff/armos_core.toml startup`
on the tree of commit a9811fd).

## V-to-I reference, redrawn

armos_vtoi was drawn again with mirror units of 6/8 in place of 6/4 and Rref and Rcas units 1.41 µm wide and
14.3 µm long in place of 0.69 by 6.47, for the gain error's spread over mismatch (reference failure notes). Its
bounding box grew from 7,693 to 11,672 µm². The figures below are on the extraction. The old cell's come from the
CI run of 43e8b0b, except the model's reference sigma, from `signoff sim signoff/armos.toml model --corner
ss_n20C_1v62` on commit 7753648, and the new cell's from `signoff sim signoff/armos_core.toml vtoi_loop fbsw_charge --corner
tt_027C_1v80,ss_n20C_1v62,ff_085C_1v98` and `signoff sim signoff/armos.toml model channel` on the tree of commit
ce51874, every cell extracted.

| Figure | Corner | 6/4 mirror, 0.69 µm Rref | 6/8 mirror, 1.41 µm Rref |
|---|---|---|---|
| loop phase margin | tt | 63.5° | 63.7° |
| | ss | 65.5° | 65.7° |
| | ff | 61.8° | 62.1° |
| Iref | tt | 13.95 µA | 13.96 µA |
| | ss | 12.70 µA | 12.60 µA |
| | ff | 15.61 µA | 15.75 µA |
| charge per transition | tt | +0.73 fC | +0.70 fC |
| reference sigma over 12 model copies | ss | 1.21 % | 0.54 % |
| gain error, ten samples, min to max of mean ± 3 sigma | ss | −4.22 to +4.69 % | −2.02 to +3.40 % |

The mirror's gate now carries twice the gate area, which the loop does not see, since the follower's drain is
outside the V-to-I loop. Iref moved by under 1 % at ss and ff, which fits the head being a smaller share of each
Rref unit, since head and body have their own corners and temperature coefficients.

## Integrator with its output source limit

armos_integ gained a limit on its output source while INT_RST is high: ten units of the PMOS bias device (40/2 in
five fingers) in series with the output PMOS, a 4/0.15 bypass that closes for the count, and an inverter on VDDA
that drives it. The devices sit in the PMOS signal row beside the output stage, and the cell grew from 16,272 to
16,651 µm². The figures below come from `signoff sim signoff/armos.toml pad_short_sns pad_short_ext --corner
tt_027C_1v80,ss_n20C_1v62,ff_085C_1v98` and `signoff sim signoff/armos.toml integ_loop powerdown` with every cell
extracted, on the tree that was committed as 5dc7284. The cell without the limit is the one of e794994, run with the
same benches. The schematic figure is from the same bench with `--schematic`.

| Figure | Corner | Without the limit, extracted | Schematic | Extracted |
|---|---|---|---|---|
| VDDA, largest 1 µs average, sensor pad shorted | tt | 405.7 µA | | 92.2 µA |
| | ss | 282.6 µA | | 80.2 µA |
| | ff | 529.9 µA | 106.2 µA | 107.6 µA |
| VDDA peak, sensor pad shorted | ff | 1011 µA | 579 µA | 608 µA |
| loop phase margin | tt | 72.1° | | 71.9° |
| | ss | 83.1° | | 83.0° |
| | ff | 62.6° | | 62.1° |
| power-down current | ff | 10.3 nA | | 10.3 nA |

The REXT pad gives the same currents to within 0.01 µA, as the three cascodes of armos_chsel are drawn alike. The
bypass adds about 1 kOhm under the output PMOS in the count, which cost 0.5° of margin at ff. The loop figures
without the limit are those of the CI run of 3298138, and the extracted ones with it match the CI run of 9d5ab83.

## Assembled macro

layout/macro.py wires the seven drawn cells into armos_channel, and signoff/armos_macro.toml simulates the macro
from its full extraction, the cells and every wire between them in one netlist. The cell-by-cell column has each
cell extracted alone and wired by the netlist cells/armos_channel.sp, which then carried estimated wire loads
(30 fF on SUM, 40 fF on VCM, 20 fF on each bias line). Those estimates are gone from the netlist now.

Runs:
- Cell by cell: the CI run of 03c6098 (signoff/armos.toml).
- Full extraction: `signoff run signoff/armos_macro.toml --only spec` on commit 8c3645f, whose macro is that of the
  CI run at the end of this work.

| Figure | Corner | Cell by cell | Full extraction |
|---|---|---|---|
| wake-up to 0.5 % of the sensor current, 100 kOhm | tt | 4.29 µs | 4.36 µs |
| | ss | 6.55 µs | 6.68 µs |
| | ff | 5.30 µs | 5.37 µs |
| gain error, 256 cycles at 20 kOhm | tt | +0.63 % (184 counts) | +0.63 % (184 counts) |
| | ss | +0.83 % (204) | +0.83 % (204) |
| | ff | +0.45 % (163) | +0.45 % (163) |
| drive loop phase margin, lower of 20 k and 100 k | tt | 70.2° | 70.4° |
| | ss | 72.0° | 72.2° |
| | ff | 63.6° | 63.7° |
| SUM from VCM in the count, bench peak | tt | 5.15 mV | 5.72 mV |
| | ff | 6.79 mV | 6.33 mV |

The drive loop cannot be opened inside the extracted macro, so its bench there (benches/drive_loop_macro.sp) takes
the loop gain as H/(1 − H) from the closed-loop response H of SENSE to VREF, which neglects the amplifier's
common-mode gain. Its figures above are within 0.3° of the cell-by-cell bench, which breaks the loop at the
amplifier's input, at every corner.

The wake-up moves most, by 0.13 µs at ss, and most of it comes from IB_DRV, the drive amplifier's bias line. It
runs 250 µm from the bias over the V-to-I reference and the drive amplifier and carries 31 fF of wire, as much
again as the two cells' own 32 fF on it, so the amplifier's bias starts later. A scratch run of the cell-by-cell
bench at ss with 31 fF added on IB_DRV alone gave 6.62 µs against 6.51 µs with no wire load, while 41 fF on VCM
or 23 fF on SENSE with 30 fF on VREF left it at 6.51 µs.

The wires add 25 fF to SUM (464 fF in the cells), 11 fF to OUT, 11 fF to GATE and 23 fF to SENSE, per net summed
over Magic's capacitances in `signoff extract` of the macro and of each cell on commit aa62fb6. SUM's coupling to
the clock, Q and QB is below 0.02 fF, and to VCM_COMP and VCM_DUMP 0.9 and 0.09 fF. The three VCM lines couple
17.6 fF (VCM to VCM_COMP), 10.5 fF (VCM to VCM_DUMP) and 28.9 fF (VCM_COMP to VCM_DUMP) where they leave the bias
together, against 1.25 pF on each tap and 5 pF on VCM.
