# Comparator: the decision memory that was the simulator's

armos_comp is a clock-gated StrongARM whose decision nodes and inner nodes are precharged to VDDA while the clock is low. Two equal inverters on each decision node drive a NAND SR latch, and buffers drive Q and QB. In the channel, INP is the integrator output and INN is the comparator's own VCM tap in armos_bias, 450 kOhm and 1.25 pF behind VCM.

The figures up to the section on the drawn cell are from the schematic, from before armos_comp was drawn. Bench runs are `signoff sim signoff/crossings.toml comp_speed` at the corner named. Scratch runs are plain ngspice decks on the same model files as signoff's run folders, with `ngbehavior=hsa`.

## What comp_speed reported

The earlier comp_speed ramped INP through the threshold at 0.5 mV a cycle and took the first rise and the first fall of Q as the trip points. It reported negative hysteresis, decisions at 1 mV that came two and four cycles late, and wrong decisions.

| Corner (nominal) | Trip up | Trip down | Hysteresis | t_decide_ns | wrong_decisions |
|---|---|---|---|---|---|
| tt_027C_1v80 | −24.25 mV | +19.25 mV | −43.5 mV | 401.6 | 2 |
| ss_n20C_1v62 | +7.75 mV | +7.25 mV | +0.5 mV | 2.49 | 0 |
| ff_085C_1v98 | −16.25 mV | +19.25 mV | −35.5 mV | 801.2 | 1 |

A scratch ramp at tt with INN held stiffly (1 kOhm, 0.5 pF) still showed it. On the way up Q alternated nearly every cycle from −22.25 to −5.25 mV, stayed high from −4.75 to −0.25 mV and then stayed low from +0.25 up to +33 mV.

## Cause

The memory was in the transient solution and not in the cell. The bench ran `tran 0.1n`, so the largest step was 0.1 ns. After the clock crosses mid-rail, node_p and node_n fall from 1.8 V to about 0.15 V in 0.2 ns, and the decision nodes and the latch follow within the next 0.3 ns. With 0.1 ns steps the solver crossed the fall of node_p and node_n in two steps, and the default truncation-error check (trtol = 7) accepted them. The decision then comes from the error of those few large steps, which depends on the state of the latch, and not from the input. With small enough steps the previous decision moves the next threshold by less than 0.04 mV, as expected, because every StrongARM node is precharged to VDDA and the latch sits behind two inverter stages.

Three kinds of scratch run show it.

First, the threshold was found by bisection on a static INP, each test decision coming right after a decision of the opposite sign at ±30 mV, with INN stiff.

| Largest step | Threshold after Q low | Threshold after Q high |
|---|---|---|
| 0.1 ns | above +20 mV (the search bound) | −2.75 mV |
| 20 ps | −0.02 mV | +0.02 mV |

The search resolves 0.04 mV, so at 20 ps there is no hysteresis left to see, and the same holds at ss and ff. At ff with 0.1 ns steps even a +30 mV input decided low right after a high decision.

Second, the decision time at 1 mV after a decision of the opposite sign converges once the step is 20 ps or less, while 0.1 ns gives no decision at all.

| Largest step | tt, Q rising | ff, Q rising | ss, QB rising |
|---|---|---|---|
| 0.1 ns | none | none | not run |
| 50 ps | 1.600 ns | 1.123 ns | 2.632 ns |
| 20 ps | 1.603 ns | 1.155 ns | 2.639 ns |
| 5 ps | 1.604 ns | 1.160 ns | 2.641 ns |

Third, a scratch copy of the cell without the SR latch (Q and QB taken from inverters on set_bar and reset_bar) decided correctly at ±3 mV and ±20 mV after an opposite decision with 0.1 ns steps, where the full cell did not. The latch's state steers the coarse solution through the circuit matrix only, with no physical path.

The old ramp bench at tt with only its steps cut to 20 ps set Q first at +9.75 mV on the way up, in place of −24.25 mV. That run then stopped with "timestep too small" at the ramp's PWL corner at 32.3 us, so it gave no falling trip point.

## Fix

The cell is unchanged, because there is no memory in it to remove.

comp_speed now finds each trip point by bisection on a static INP. Every test decision (at the second rising clock edge) follows a decision of the opposite sign at ±50 mV (at the first edge), and each test run starts from the same operating point, so VCM has the same kickback history for both trip points. Ten steps over ±40 mV give 0.08 mV resolution. The offset is the midpoint of the two trip points, and the hysteresis is their difference. The decision time is taken from the rising clock edge to Q (or QB) rising at 1 mV above (or below) the offset after a decision of the opposite sign, and those two decisions are the ones counted in wrong_decisions, together with any preset decision that went wrong. Every decision run uses 20 ps steps. A missing output edge prints 1000 ns, and a trip point left at a search bound counts as a wrong decision. INN now has the 2.5 pF of armos_bias in place of 5 pF.

Ten mismatch samples at each locked corner gave these figures.

| Corner | t_decide_ns mean (max) | Offset mean | Offset sigma | Hysteresis | wrong_decisions | ioff_na (max) |
|---|---|---|---|---|---|---|
| tt_027C_1v80 | 1.62 (1.68) | 5.9 mV | 6.6 mV | 0 to 0.08 mV | 0 | 0.18 |
| ss_n20C_1v62 | 2.64 (2.74) | 4.2 mV | 6.4 mV | 0 to 0.08 mV | 0 | 0.14 |
| ff_085C_1v98 | 1.17 (1.21) | 7.4 mV | 6.8 mV | 0 to 0.08 mV | 0 | 0.62 |

The nominal runs gave 7.5, 5.8 and 9.1 mV of offset with zero hysteresis at tt, ss and ff. The systematic part is the kickback difference between INP and INN, noted under Comparator in Integrator and comparator: design failures met.

## The channel benches

The channel benches run `.tran 10n`, so the comparator inside them meets the same hazard. In a scratch copy of the tt channel run with INP and CLK saved, over the 40 cycles after the reset is released, Q was high for INP − INN at or above 133.7 mV and low for values up to 121.7 mV. The same deck with the step limited to 0.1 ns and trtol = 1 (which in the tt scratch runs gave the same decisions as 20 ps steps at ±1, ±3 and ±20 mV, and a decision time within 10 ps) put the threshold between +2.0 and +14.1 mV, with the same 29 ones in 40 cycles. The count hardly moves because the loop takes up any comparator offset, but the integrator output then runs about 120 mV higher in the 10 ns run. Figures of those benches that depend on the integrator's level should be read with this in mind. The open-input bench, which holds the SUM, VCM and dump-node rows, now limits its steps to 1 ns (see Crossings). The 20 kOhm channel bench and the sequence benches keep 10 ns steps, because their rows are counts and a finer step would cost several times the CPU time.

## The drawn cell

armos_comp is drawn by layout/comp.py. The StrongARM core is mirror-symmetric about the cell's axis. The input pair is one row of D A B | B A D units with XM3 and XM4 between the halves, and each regeneration pair is cross-coupled at its own row, so decide_p stays left of the axis and decide_n right of it. The clock runs on the top track, six tracks above INN, and the extraction leaves less than 0.01 fF between the clock and either input. The clock gate sits on the left and the SR latch and buffers on the right. Figures on the extraction come from `signoff sim signoff/armos_core.toml comp_speed --corner NAME`, and on the schematic from the same command with `--schematic`, both on the cell as committed.

| Failure | Cause | Fix |
|---|---|---|
| Decision time of 5.42 ns at ss and 3.09 ns at tt on the first extraction, against the 5 ns row | The first routing put XM3 and XM4 outside the input pair, ran 15 tracks in one channel and placed the latch at the far end. Each decision node carried 16.7 fF of wiring, 5.8 fF of it to the other decision node, which counts twice while the two split. The inner nodes carried 10 fF, the clock 15.7 fF, and q_latch and qb_latch 12.6 and 16.7 fF with 4.5 fF between them. | XM3 and XM4 sit at the axis under XM5 and XM6, and each pair is joined at its row with one met1 and one met2 link per node, so both decision nodes share one track slot. The core channel has 9 tracks, the clock gate, latch and buffers have a lower PMOS row with 5, and set_bar and ENA run over the PMOS row. Tracks are 0.3 um wide between their landings, and one implant covers each row, so that devices sit at the diffusion spacing. Each decision node now carries 9.0 fF (1.5 fF to the other), each inner node 8.5 fF and the clock 11.6 fF. |
| 12 via2 spacing errors (via2.2) in the first drawing | The NMOS and PMOS of a column have different lengths, and each dropped its drain at its own right end, so one net landed twice on its track 0.35 um apart. | Every drain drops 0.63 um from its device's left edge, so the drops of a column coincide. |
| Met2 and met3 spacing errors beside the landings of one net 0.47 and 0.57 um apart | Two landing pads that close leave a notch narrower than the spacing rule. | Landings of one net closer than 0.9 um are joined by a bar as wide as the pads. |
| Systematic offset 1 mV higher on the extraction at tt and ff | INN carries 4.2 fF of wiring against 3.5 fF on INP, and 1.09 fF to node_n against 0.82 fF from INP to node_p, because the gate drops of the inner units run beside the drops of their drains for longer. The kickback therefore differs a little more between the two inputs. | Not removed. The inner nodes and the decision nodes match to within 0.4 % of their wiring, and the offset is calibrated out with the rest of the loop offset. |

The decision time at 1 mV past each trip point, the offset and the hysteresis of the committed cell are below. The schematic now has the units of the layout and no wire estimates.

| Corner | t_decide_ns, schematic | t_decide_ns, extracted | vos_mv, schematic | vos_mv, extracted | hysteresis_mv, extracted |
|---|---|---|---|---|---|
| tt_027C_1v80 | 1.49 | 2.47 | 7.58 | 8.52 | 0.08 |
| ss_n20C_1v62 | 2.40 | 4.13 | 5.82 | 6.33 | 0.08 |
| ff_085C_1v98 | 1.07 | 1.76 | 9.26 | 10.63 | 0.08 |

The extra time is spread over the whole path. At tt a scratch run of one decision, 1 mV above the offset and after a decision of the opposite sign, put the rising clock edge to set_bar at 1.36 ns on the extraction against 0.82 ns on the schematic (0.14 ns of it in the clock gate), and set_bar to Q at 1.06 ns against 0.65 ns. set_bar crosses the whole core to the latch, because the isolation inverters stay mirror-symmetric. Every run decided correctly, and the hysteresis is one bisection step.
