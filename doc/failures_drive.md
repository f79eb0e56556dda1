# Drive amplifier and channel select: failures met during design

These are the design failures we met while bringing up armos_drive_amp and armos_chsel, each with its cause and the fix that went into the cells. The two under Open were open when the blocks were handed over; the first of them has since been fixed in the bias cell.

The figures under Fixed and Open are from the schematic, from before the core was drawn. They come from the benches named beside them, run with `signoff sim` at the locked corner given, or as plain ngspice decks with the kit's corner set by hand where the text says so.

## Fixed

**Low loop gain at ff and 85 °C (47 dB).** The first input pair used pfet_01v8_lvt. Its threshold falls to about 0.26 V at the fast hot corner, so with the gates at 0.2 V the drains could not rise to the 0.65 V of the NMOS mirror and the pair sat in triode. We moved to a standard-threshold pair in weak inversion (W/L = 10) with each well tied to its own source. Its threshold near 1 V leaves the drains room at every corner, and the loop gain is now 79 to 84 dB.

**Power-down current of 22 nA (amplifier) and 37 nA (channel select) at ff, 85 °C and 1.98 V.** The bias mirror units were lvt devices, and the select inverters and switches were at minimum length. Both leak tens of nA with zero gate drive when hot. The mirror is now standard threshold, and the logic and switches use L = 0.5 µm. The currents dropped to 0.06 nA and 0.04 nA.

**Offset sigma of 1.2 mV over 20 kit mismatch samples.** With a single L = 20 µm NMOS load the load's gm/Id (7.8) was above the degenerated pair's (about 6), so the load dominated. nfet_01v8 is not binned above L = 20 µm, so the load is now two devices of L = 20 µm in series, and the pair grew to 360 µm² a side. The same 20 samples now give 0.79 mV.

**Phase margin of 54° at ff with 100 kΩ.** Shrinking the second-stage device for zero systematic offset lowered its gm, and the 19 kΩ nulling resistor then left a right-half-plane zero. The resistor is now about 46 kΩ, twice 1/gm of XM5, and the worst margin is 62.8°.

**Slower wake-up with a smaller Cc.** Cutting Cc from 3.8 pF to 2.5 pF raised the crossover to 260 to 400 kHz but stretched the wake-up settling by about 1 µs. At enable the gate overshoots and the pad voltage with it, and the follower cannot pull the pad down. The excess charge only leaves through the sensor (100 kΩ with 10 pF, a 1 µs time constant). We kept 3.8 pF.

## Open

**armos_bias does not start fully at ss and −20 °C in transient (fixed since).** After an ENA step its core settles at about 42 nA instead of the 0.71 µA that its operating point gives, with the start-up node still high. The wakeup bench therefore reads 19.8 µs at ss_n20C_1v62 against 8 µs, and the sensor current has not settled by the end of the run. The same bench with a bench current sink of 1 µA (0.7 µA at ss) reads 5.8 µs (6.0 µs). The cell was copied unchanged and the fix belonged to the bias core. The bias notes describe it; the channel's wake-up bench now reads 5.4 us at ss.

**Miller-limited slew of 0.25 V/µs at ss when the loop changes from the open input to Rext.** The gate of the newly selected cascode must rise from about 0.4 V to 0.9 V while the input difference can never exceed 0.2 V (VREF against a pad at 0 V). A transconductor that stays linear up to 0.2 V can then only slew at about 0.2 V times the unity-gain angular frequency, which is 0.25 V/µs at 180 kHz. The degeneration raises the current available at 0.2 V but cannot go past that bound. The change still settles to 0.05% in 5.5 µs, inside the 12.8 µs of SETTLE. At wake-up the gate rises at 9 to 13 V/µs, because both amplifier nodes start from VSSA and Cc needs almost no new charge. Reaching 0.5 V/µs in the channel change needs an input stage whose current grows faster than linearly (an adaptive tail), and with a 0.2 V common mode and 1.62 V that leaves too little headroom for a degenerated standard-threshold pair.

## Drive amplifier, drawn

The figures in this section are from the drawn cell. Phase margins come from `signoff sim signoff/armos_core.toml drive_loop --corner ff_085C_1v98` on the extraction, or with `--schematic` where the text says so, and the worst case is always ff with 100 kOhm.

| Failure | Cause | Fix |
|---|---|---|
| LVS matched while the pair's dummies and the resistor dummies sat on a net of their own, neither VDDA nor VSSA | The VDDA and VSSA drops were taken from the source buses of XMENP and XMENN, whose third drop fell 0.2 um past the end of a 1.08 um bus, so the via landed beside it. netgen drops shorted dummies before matching, so nothing failed. A look at the extracted netlist for nets that the schematic lacks showed it. | VDDA drops from the first bias unit's source bus and VSSA from XM5's, both wide. Every dummy is now on its supply in the extraction. |
| rpm.1a on Rz | A W = 0.35 resistor with the usual 0.29 um of rpm each side gets 0.93 um of rpm, and the kit wants 1.27 um. | The resistor primitive widens rpm to 1.27 um on narrow resistors. |
| via2.1a_b and met2 spacing in the channel | Two drops of one net (the Rz and XM5 drops of stage1, the pair and load drops of diode and stage1) landed 0.1 to 0.5 um apart on their track. Their via2 cuts merged into one too long, and the pads left a notch. The channel check only compared drops of different nets. | A drop within 0.7 um of one of its own net takes that drop's column. |
| The planted fault drive_cc_unit_to_ground was no longer caught | It moved one Cc unit to VSSA in the schematic, but with the layout key the benches simulate the unpatched extraction, which still gave 63.6°. | The fault is now drive_cc_unit_open, a layout patch whose null_node bridge stops at the second unit and leaves the third open. In a copy of the project with the patch applied and the layout rebuilt, `signoff sim signoff/armos.toml drive_loop` gives 52.1°, below the 55° row. |

Drawing the cell moved the worst margin from 63.0° on the split schematic (`--schematic`) to 63.6° on the extraction. The MIM plates add about 170 fF between null_node and OUT beside the 3.8 pF of Cc, which lowers the crossover by about 5 %. stage1 carries 56 fF and OUT 68 fF to other nets than null_node, and a schematic sweep showed that 100 fF on OUT costs only 0.3°. Before that, splitting the devices into units and dropping the wire estimates raised the schematic's worst margin from 62.8° to 63.0°. Part of it is Rs, whose seven extra contact heads add about 2 kOhm to each side.

## Drawing armos_chsel

The notes below come from the drawn cell. Its figures are from `signoff sim signoff/armos_core.toml chsel_change`, where the three core cells and armos_chsel are simulated from their extraction, and from plain ngspice runs of that bench's deck with parts of the extracted armos_chsel netlist taken out, as each note says.

**Planted open-cascode fault no longer applied.** The fault chsel_open_source_on_rext moved the open cascode's source onto REXT in the schematic only. Once the cell is simulated from its extraction, such a patch leaves the simulated circuit unchanged and only breaks the match, and after the schematic was split into fingers it did not even apply. The patch now moves the source in the schematic and in layout/chsel.py together, and the fault is rebuilt with `make layout`. The patched cell passes DRC and matches its patched schematic, and its extraction has XCOPEN's source on REXT.

**Channel change at ff 0.4 µs slower on the first extraction.** The first drawing read 4.31 µs at ff against 3.93 µs on the schematic, while the settling itself was unchanged. The REXT pad carries a ripple at half the clock rate, −2.5 to +3.5 × 10⁻⁴ of the pad voltage at ff on the extraction against −1.2 to +1.9 × 10⁻⁴ on the schematic, and one ripple peak at 14.31 µs reached −5.1 × 10⁻⁴, just outside the 0.05 % band. With the cell's wiring capacitance to SUM left out the bench read 3.92 µs, and with that to gate_ext left out 3.94 µs, so the path is SUM's switching steps through the cascode's gate. The gate bars of the cascodes now sit 0.6 µm from the drain buses instead of 0.19 µm, which cuts the wiring capacitance from SUM to each cascode gate from 1.12 fF to 0.97 fF, and the bench reads 3.94 µs at ff. The ripple barely moved, so most of that return is where the ripple's peaks fall. The rest of the SUM-to-gate capacitance lies between the drain stripe and the poly fingers inside the device.

Note that the ripple uses up to 85 % of the band at tt (−3.2 to +4.2 × 10⁻⁴, and ±0.5 × 10⁻⁴ on the schematic). Without the cell's wiring capacitance it is −2.5 to +3.0 × 10⁻⁴ there, so most of it comes with the rest of the extraction. If it grew past the band, the measure would read the whole 20 µs window and the row would fail, although the pad would have settled.
