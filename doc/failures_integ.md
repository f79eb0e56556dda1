# Integrator and comparator: design failures met

These are the failures we hit while bringing up armos_integ and armos_comp, with the cause and the fix. Each one
is a trap that a later change could walk back into.

The figures in the tables below are from the schematic, from before the integrator was drawn. They come from the benches named beside them, run with `signoff sim` at the locked corner given, or as plain ngspice decks with the kit's corner set by hand where the text says so.

## Integrator

| Failure | Cause | Fix |
|---|---|---|
| Loop gain peaked near 100 MHz and crossed 0 dB a second time (PM below zero at tt and ss) | Miller capacitors into the sources of the folded-cascode devices (cascode compensation) form a local loop with the output stage. With only about 0.5 pF on OUT that loop rings. | Plain Miller capacitors (0.13 pF) to the output gates, each in series with a 45 kOhm res_high_po, so the zero sits in the left half plane near the output pole. integ_loop now takes the last 0 dB crossing, so a second crossing cannot hide. |
| Gain of 60 dB at ff, 85 C, 1.98 V with the output PMOS wide | The lvt output PMOS needed only 0.24 V of Vsg there, so its gate sat 30 mV below the fold node and the PMOS cascode fell into triode. | Output PMOS narrowed to 3 um (moderate inversion, Vsg above 0.3 V) and the cascode bias diode made stronger, which leaves about 0.15 V across the PMOS current source and 0.2 V across the cascode. |
| Fold current 30% below design | The PMOS current sources sat at 0.19 V Vsd against 1.16 V on their diode, and the weak inversion copy lost current to it. | Sources sized for 4 IB and the cascode bias set so each fold branch carries about 2 IB. |
| SUM 10 to 13 mV off VCM at the end of a full-Iref cycle | With a Miller amplifier the ramp of OUT needs Cc times the slope from the input pair, so the error is slope over the unity-gain frequency: 2 V/us at ff needs about 40 MHz. | Higher output quiescent current (about 9 uA, replica devices at 1/6 and 1/8 width) for the output pole, and smaller Cc for about 40 MHz. The worst end-of-cycle error is now 8.4 mV at ff. |
| Reset left OUT 0.1 V off SUM at ss after 0.5 us | The reset switch (0.15 um lvt NMOS) had tens of kOhm at 0.81 V of gate drive, and the time constant is that resistance times Cint. | NMOS W = 8 um. The testbench holds reset for 1 us between segments. |
| 81 nA in power-down at ff, 85 C | The 0.15 um PMOS of the reset switch leaks about 40 nA/um with OUT parked at VDDA. | Reset switch, logic inverters and PMOS clamps at L = 0.5 um. Power-down current is now 0.7 nA. |
| Operating point with the latch stuck at mid-rail (260 uA in the loop testbench at ff) | A comparator latch with both inputs high has no preferred DC state. | The loop testbench holds the comparator load disabled, which keeps the same input capacitance as the precharge phase. |

## Integrator, drawn

| Failure | Cause | Fix |
|---|---|---|
| Loop phase margin of 39.9° at ff on the first extraction of the drawn cell, against 63.4° on the schematic with its wire estimates | The fold nodes, the output gates and the mirror gate ran on separate channels, and each picked up tens of fF. The estimates had 3 to 5 fF on them. | The PMOS row and both NMOS rows share one channel, with the fold, gate and mirror tracks next to their pins. The extracted margin is 56.6° at ff (`signoff run signoff/armos_core.toml`, commit 9f2402e), with 1.6° left. Halving the fold nodes or the mirror gate would give back about 2.5° each, and the Cint bottom plates on OUT cost 5.2°, which the drawing cannot avoid. |

## Integrator, shorted pad

| Failure | Cause | Fix |
|---|---|---|
| A shorted sensor or REXT pad drew 406 uA from VDDA averaged over 1 us at tt, 283 uA at ss and 530 uA at ff, with peaks up to 1.01 mA, during that pad's settling (benches `pad_short_sns` and `pad_short_ext` on the extracted cells, before the fix) | While INT_RST is high the integrator is in unity gain through its reset switch and sources whatever the selected cascode pulls from SUM. The drive amplifier raises the cascode gate to about 1.6 V when its pad is at 0 V, so the cascode pulls hundreds of uA. A clamp on that gate cannot help, because the cascode is in weak inversion and a level that passes 10 uA at 0.2 V passes about ten times as much into a short. | The output PMOS takes its source current through a copy of the PMOS bias unit (10 units, 1.25 Iref) while INT_RST is high, and a bypass switch restores the full drive for the count. The same runs now give 92.2, 80.2 and 107.6 uA. A 20 kOhm sensor needs 10 uA, and at the lowest reference current (11.76 uA, ff at 85 C with high resistors) the limit starts to act between 15 and 20 kOhm (`pad_short_sns` in the crossings configuration with `--at rsens`, before its measurement refused a count that shows no short: SUM 0.7 mV under VCM at the end of settling at 20 kOhm, 642 mV at 15 kOhm). |
| The 1 us average at ff stays within 2.4 uA of the 110 uA limit | About 17 pC flows when reset is released and the output swings from near VSSA to VDDA across Cint, and this falls in the same 1 us as the end of the limited settling. A lower limit leaves less headroom for a 20 kOhm sensor at the lowest reference current. | Left as is. The limit of 1.25 Iref keeps 20 kOhm clear of it at every crossing, and 1.1 Iref would have given back only about 2 uA. |

## Comparator

| Failure | Cause | Fix |
|---|---|---|
| Q never changed for inputs up to 15 mV | The StrongARM outputs drove the NAND latch directly. The latch input capacitance depends on its state, so the node on the held side was always slower and the comparator had about 14 mV of hysteresis. | Equal inverters isolate both decision nodes from the latch. Hysteresis is now one ramp step (0.25 mV). |
| 545 nA with ENA low at ff, 85 C | Static-logic PMOS at L = 0.15 um leak about 35 nA/um. | Every static PMOS at L = 0.5 um. Power-down current is now about 1 nA. |
| About 10 mV of systematic input offset | Kickback of the input pair lands on 0.5 pF at INP (the integrator output) and on the VCM decoupling at INN (5 pF then, now the comparator's own 1.25 pF tap), so the inputs move by different amounts during the decision. | Not removed. The offset is calibrated out with the rest of the loop offset. A smaller input pair makes the mismatch part larger instead. |

## Testbenches

| Failure | Cause | Fix |
|---|---|---|
| comp_speed aborted with "timestep too small" at the end of the long ramp | ENA came from a behavioural source that multiplied two PWL sources, and it stalled at a PWL corner. | ENA is a DC source, and a third short run with ENA altered low measures the power-down current. |
| Corner runs in plain ngspice disagreed with signoff (gain 95 dB against 72 dB at tt) | signoff runs ngspice with its own settings (HSPICE compatibility) and with the corner's resistor and capacitor sections. | Every figure was taken from signoff runs, with a private configuration for the benches that are not in the project's configuration. |
