# Design failures in armos_vtoi and armos_fbsw

These are the failures we met while bringing up the reference and the feedback switch, with the cause and the fix for each. The figures come from the vtoi_loop, fbsw_step and ref_current benches at the three locked corners.

All figures in these notes are from the schematic, from before the core was drawn. They come from the benches named beside them, run with `signoff sim` at the locked corner given, or as plain ngspice decks with the kit's corner set by hand where the text says so.

## armos_vtoi

**No headroom with standard PMOS.** The first mirror and bias diode used pfet_01v8. Its threshold grows with length, and a 1 uA diode of W/L 2/2 needed a Vsg of 1.15 V at tt. At 1.62 V and -20 C the mirror gate would have left the follower drain below its source. The mirror, its cascodes, the IB_VI diode and the tail now use pfet_01v8_lvt.

**Input pair against the follower gate.** A pair at W/L 5/20 in standard Vt put the tail at 1.61 V at tt, which leaves no tail headroom at 1.62 V. A low-Vt pair in weak inversion would sit about 0.75 V up, under the follower gate (about 0.8 V), so the output side would leave saturation. The pair is now standard Vt at L = 2 um, which holds the tail near 1.3 V and keeps 0.3 V or more across the output device at every corner.

**Load length outside the model bins.** An NMOS load of L = 40 um stopped ngspice with no valid model. The kit's nfet_01v8 bins end at L = 20 um, so the load is W/L 3/20.

**Offset above budget.** With the pair at W·L = 80 um² a 30-sample mismatch run gave σ(Vos) = 1.07 mV. Doubling the pair to W·L = 160 um² (W = 80 um, 16 fingers) brought it to 0.78 mV. The larger pair cost about 3 degrees of margin, which a larger Ccomp (0.7 pF) returned.

**Pedestal 25 % high.** The Iref/64 PMOS at W = 0.75 um gave IPED = 68 nA at tt against 54.6 nA, because the narrow device carries more per micron than the 6 um fingers. At W = 0.6 um it gives 54 nA at tt, 44 nA at ss and 66 nA at ff, so about ±10 % of Iref/256 across corners remains.

**Loop gain without a break point.** The whole loop (follower gate and Rref node) lies inside the cell, so a bench cannot insert an inductor break without editing the cell. The bench reads the closed-loop response H from VREF to the Rref node and takes T = H/(1 - H). A private copy with an inductor break at the pair's inverting gate gave 62.6 deg and 2.39 MHz where the bench gave 62.0 deg and 2.37 MHz.

## armos_fbsw

**Flipped voltage follower offset.** A flipped voltage follower holds its output one Vgs away from its input gate. With VCM on gates only, the gate level VCM - Vsg (or VCM + Vgs) can only come from a chain of matched followers and diodes, and at 1.62 V that chain runs out of headroom. The inner loop of such a follower also needs its gate node capacitance far above the output capacitance times gm2/gm1 to stay damped, which is far too slow for 14 uA steps on under 3 uA of bias. The dump node is therefore held by a shunt-feedback follower whose input is a low-Vt NMOS pair (VCM against the dump node) driving an NMOS shunt, and the tail takes its bias from two long devices with their gates on VCM.

**Always-on shunt.** With the shunt always connected, it kept sinking Iref after each dump phase and dragged the dump node 0.2 to 0.5 V below VCM, and with a large decoupling capacitor the loop fell into a relaxation oscillation (0.64 to 0.96 V at tt). The shunt now sits behind a PMOS switch that is driven like the dump switch. Between dump phases its gate keeps the level that sank Iref, so each dump phase starts with the right current.

**Miller capacitor during hold.** A Miller capacitor from the shunt gate to the dump node made a positive loop while the shunt was disconnected, and the floating dump node ran down by about 0.5 V in one phase. The compensation is now a series RC from the shunt gate to VSSA (40 kOhm, 2 pF) with 2 pF on the dump node, which gives 54 to 58 deg in the dump phase.

**Unequal gate loads.** The shunt switch first shared GDUMP, which slowed the dump gate's rising edge against the SUM gate. The error was -3.1 fC per transition at tt, and it fell to -2.2 fC once the shunt switch had its own copy of the dump driver.

**Channel charge at ff.** With 4 um switches and 0.5 pF on the dump node the error was -4.3 fC per transition at ff, from channel charge and from the dump node sagging while both switches conducted. Switches of 3 um and 2 pF of dump decoupling bring it to -1.25 fC at ff, with the common source 80 mV above VCM at ss.

**Shunt gate drifting during the hold.** In the whole channel the dump node left VCM by 0.56 V at ss and 0.69 V at ff with a 20 kOhm sensor, and by 0.5 V on the open input at ff. Between dump phases the regulator's loop is open but its amplifier kept running, so it integrated its offset and the comparator's clock kicks on VCM (about 12 mV steps at ff) onto the hold capacitor. Over a run of Q high the shunt gate walked by about 12 mV a cycle. At the next dump phase the shunt either sank far more than Iref and pulled the dump node 0.5 V down, or sank nothing and let Iref charge it towards 1.4 V. In both cases the amplifier then slewed for hundreds of nanoseconds on about 1 uA into 2 pF. The amplifier's tail now sits behind an NMOS switch on QB, so it only conducts in the dump phase and the shunt gate holds its level between dump phases.

**Shunt gate high after wake-up.** In power-down the shunt gate settled at VDDA. At ff the comparator held Q high from 2.6 us to the end of the 70-cycle reset, so the first short dump phase left the gate at 1.54 V and the hold kept it there, and the first counted dump phase pulled the dump node 0.5 V down and SUM 0.58 V off. A small PMOS with its gate on VCM now clamps the shunt gate to VCM + |Vtp|. It is off in operation and brings the gate near threshold in power-down.

**Shunt drain swing onto the held gate.** At the start of each dump phase the shunt drain rises from VSSA to VCM, and the shunt's gate-drain charge lifted the held gate by about 0.13 V at ff. The shunt is now W/L 2/0.5 in place of 4/1, with the same W/L and a quarter of the gate area, which brought the kick below 0.1 V. It still pulls the dump node 25 to 35 mV below VCM at ff at the first dump phase after a long hold.

**VCM kicked by the gated tail.** With the tail switched off the pair's common source floats up by about 0.3 V, and the VCM-side input device (W/L 8/4) couples its return into VCM through its gate-source capacitance. At ff on the open input this costs about 10 to 20 mV on VCM at each dump phase after a hold, on top of the comparator's clock kicks, which alone give 11 to 16 mV peak to peak on VCM during the reset with Q constant.

## armos_vtoi, gain spread over mismatch

**Mirror and Rref units too small.** The uncalibrated gain error over ten mismatch samples reached +4.69 % at ss
(mean plus 3 sigma) in the CI run of 43e8b0b, against ±5 %, which left less than a tenth of the limit as margin.
We split the spread of the reference with a scratch deck of 60 mismatch copies of the cell's schematic at ss (an
operating point, with IREF held at 0.8 V and a zero-volt source under Rref). The copies gave a mirror ratio sigma
of 0.86 %, Rref 0.56 % and the amplifier's offset 0.34 % of VREF, so 1.10 % for Iref against the nominal Rref.
The mirror was the largest part. Its units were low-Vt W/L 6/4 at 1.75 uA each, near weak inversion at −20 °C,
where the current follows the threshold's spread most steeply. Rref's units were the kit's
0.69 um wide poly, whose head resistance has a mismatch of 6.3 %/sqrt(w) of about 400 ohm, as much as the body's.

Fix: the mirror units are 6/8 (L doubled), which a 40-copy run of the same deck put at 0.51 %, and
the Rref and Rcas units are 1.41 um wide and 14.3 um long (3.57 kOhm as before), which halves Rref's own sigma to
about 0.26 %. The pedestal copy moved to L = 8 with its units. The mirror array grew by 44 um in x and the
resistor row by 8 um in y, and the channel bench's and the model's Rref banks use the new unit. With both changes
the ss channel bench over the same ten samples (`signoff sim signoff/armos.toml channel --corner ss_n20C_1v62
--samples 10`, every cell extracted) gave counts of 201 to 206 and a gain error of −2.02 to +3.40 % (sigma
0.90 %), where the old cell gave −4.22 to +4.69 %. With the mirror change alone it was −2.40 to +4.27 %.

## Open items

These figures were taken before the regulator's balanced loads and kick cancelling went in. The README has the figures of the latest sign-off run.

| Item | Value | Budget |
|---|---|---|
| Dump node peak deviation during an edge | 17 mV tt, 9 mV ss, 23 mV ff | a few mV |
| Dump node deviation at the end of a dump phase | 2.7 mV tt, 0.2 mV ss, 6.2 mV ff | 5 mV |
| Dump node deviation in the channel, 20 kOhm sensor | 24 mV tt, 11 mV ss, 59 mV ff | 5 mV |
| Dump node deviation in the channel, open input | 18 mV tt, 10 mV ss, 29 mV ff | 5 mV |
| VCM peak to peak in the channel, 20 kOhm sensor | 25 mV tt, 15 mV ss, 37 mV ff | 5 mV |
| VCM peak to peak in the channel, open input | 11 mV tt, 7 mV ss, 15 mV ff | 5 mV |
| SUM excursion on the open input | 12.6 mV tt, 9.2 mV ss, 8.6 mV ff | 10 mV |
| IPED over corners | 44 to 66 nA against Iref/256 | Iref/256 |
| IREF leakage with ENA low at ff, 85 C | 6.7 nA | no current |

The ff settling error is a systematic offset of the regulator pair, from the different drain voltages of its two sides. The edge peaks are set by the 2 pF decoupling and the regulator's 5 to 10 MHz crossover, and they settle well before the next edge, so they do not show in the charge error.

## armos_fbsw, dump regulator rework

The dump node was still 24 mV tt, 8.2 mV ss and 31 mV ff from VCM on the open input. Two things set it, and a third sets the floor.

**Offset from unequal drain voltages.** The diode side of the regulator pair sat near 1.47 V and the output side near 0.76 V at ff, so the output load carried more current than the diode and the output pair device less. The loop held the dump node 5.4 mV below VCM in every dump phase at ff. A wide, short PMOS diode now sits between the load diode and the pair, and a matching cascode between the output load and the shunt gate. The output load's drain then sits at the diode's level and the pair's drains come closer together. The offset at ff fell to 2.2 mV. At ss it turned over to about +5 mV, because one more Vsg at 1.62 V leaves the diode-side pair device with little drain headroom. That is not solved yet.

**Kick at the start of a dump phase.** With the tail switch open the pair's common source floats up by about 0.2 V. When the tail turns back on, the pair's channels form and push charge into both drains, so the shunt gate jumped by 110 to 150 mV at ff for a few nanoseconds. That is more than the shunt drain's own swing adds. The shunt then sank far more than Iref and pulled the dump node 28 to 31 mV low. An NMOS with its gate on the shunt gate and its source and drain on GSHUNT now cancels most of this charge, because its channel forms as GSHUNT falls at the same edge. In a sweep at ff on the open input, W = 1.5 um gave 20.7 mV and W = 2.5 um gave 17.5 mV, and the kick on the shunt gate fell below 15 mV.

**Mirror restart after a hold.** While the tail is off, the load diode floats up to about 1.8 V at ff. When the tail turns on, the output load stays off until the diode has come back down, so the output pair device pulls the shunt gate about 40 mV low. The dump node then rises by about 15 mV some 20 ns into the phase. This is now the largest part that remains. A fix has to keep the load diode at its operating level through the hold without feeding the held shunt gate.

**Clock kicks on VCM.** Each clock edge steps VCM by about 5 mV at ff, and the regulator follows within about 20 ns. So even a perfect regulator reads about 5 mV from VCM right after each edge.

| Bench, corner | dump_dev_mv before | dump_dev_mv after |
|---|---|---|
| channel_open tt | 24.4 | 12.4 |
| channel_open ss | 8.2 | 12.3 |
| channel_open ff | 31.3 | 18.2 |
| channel, 20 kOhm, tt | 24 | 15.9 |
| channel, 20 kOhm, ss | 11 | 11.9 |
| channel, 20 kOhm, ff | 36.1 | 22.3 |

The tt and ss figures before the change for the 20 kOhm channel come from the open items above. The others were run again before the change.

With these changes fbsw_step gives -0.33 fC tt and -0.93 fC ff per transition. The buffer's tail and bias devices are unchanged.
