# ARMOS datasheet

ARMOS is a SKY130 hard macro that reads one chemoresistive gas sensor of 20 to 100 kOhm for a duty-cycled
wireless sensor node. On every wake-up it converts three inputs in turn (the open input, an external reference
resistor Rext and the sensor) and returns three 12-bit counts and READY. The host computes the sensor's resistance
from the three counts, which removes the channel's own offset and gain.

## How it works

The converter is a current-input, incremental, first-order sigma-delta loop. A regulated cascode holds the selected
pad at the 200 mV reference VREF, so the sensor's own conductance sets the input current Is = VREF/R, which flows
out of the summing node SUM. A reference current Iref, made from the same VREF across an on-chip res_high_po
resistor Rref, is steered into SUM in every clock cycle in which the comparator's output Q is high, and to a dump
node otherwise. A pedestal of Iref/256 is always sunk from SUM beside the sensor current. A folded-cascode
integrator on a 9 pF MIM capacitor integrates the difference, and a StrongARM comparator decides its sign on every
rising clock edge. Over K cycles the count of ones is

    N = K·(Is + Iped)/Iref = K·(Rref/R + 1/256)

so VREF cancels. The integrator is reset before every conversion, which makes the count incremental: each count
lies within one count of its ideal value. At the typical corner a 2048-cycle conversion gives about 9 counts on
the open input, 301 at 100 kOhm, 595 at 49.9 kOhm and 1474 at 20 kOhm.

The host then forms

    R = Rext·(NEXT − N0)/(NSNS − N0)

The pedestal, the offsets of the amplifiers and the comparator, and the absolute values of Rref and of the mirror
ratio all drop out. What remains is the quantization of the three counts and the nonlinearity of the channel.

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| VDDA, VSSA | supply | 1.62 to 1.98 V | analog channel |
| VDDD, VSSD | supply | 1.62 to 1.98 V | wake-up logic |
| CLK | input | CMOS | 5 MHz clock |
| EN | input | CMOS, asynchronous | a rising edge starts a wake-up sequence, and low resets the logic |
| VREF | input | 0.200 V | reference, loaded by amplifier gates only |
| SNS | analog | 0 to 0.2 V | sensor to ground, 10 pF pad |
| REXT | analog | 0 to 0.2 V | external reference resistor to ground (49.9 kOhm, 0.1 %), 10 pF pad |
| N0, NEXT, NSNS [11:0] | output | CMOS | counts of the open input, Rext and the sensor |
| READY | output | CMOS | the three counts are valid, held until EN falls |
| OVR0, OVREXT, OVRSNS | output | CMOS | over-range flags of N0, NEXT and NSNS, each set when its conversion counts at least 0.95·K ones (1946 at K = 2048) and held with the counts |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| VDDA, VDDD | 1.62 | 1.8 | 1.98 | V |
| Junction temperature | −20 | 27 | 85 | °C |
| CLK frequency | | 5 | | MHz |
| VREF | | 0.200 | | V |
| Sensor resistance | 20 | | 100 | kOhm |
| Rext | | 49.9 | | kOhm |
| EN low after VDDD is valid | 2 | | | CLK cycles |

EN must be held low for two clock cycles after VDDD is valid, because the logic has no power-on reset of its own.

## Wake-up sequence

![Wake-up sequence](plot_sequence.png)

The plot is the whole channel on transistors with the sequencer co-simulated, at tt with CYCLES = 256 (bench
sequence256, run by `make plots` on commit ab217ae). The product runs CYCLES = 2048. Clock edges are counted from the first rising
edge of CLK after EN rises. EN passes a two-stage synchroniser, so the sequence starts at edge 3, and every output
changes just after a rising edge.

| Phase | Outputs | Starts at edge | Cycles | Time at 5 MHz |
|---|---|---|---|---|
| EN synchroniser | all low | 1 | 2 | 0.4 µs |
| open input, settle | ENA, SEL_OPEN, INT_RST | 3 | 64 | 12.8 µs |
| open input, convert into N0 | ENA, SEL_OPEN | 67 | 2048 | 409.6 µs |
| Rext, settle | ENA, SEL_EXT, INT_RST | 2,115 | 64 | 12.8 µs |
| Rext, convert into NEXT | ENA, SEL_EXT | 2,179 | 2048 | 409.6 µs |
| sensor, settle | ENA, SEL_SNS, INT_RST | 4,227 | 64 | 12.8 µs |
| sensor, convert into NSNS | ENA, SEL_SNS | 4,291 | 2048 | 409.6 µs |
| done | READY high, ENA low | 6,339 | until EN falls | |

A whole sequence takes 6,338 cycles, 1.268 ms. The comparator decides on each rising edge and the logic counts Q
on the falling edge half a cycle later. Each count is latched into N0, NEXT or NSNS at the edge that ends its
conversion, and the three counts hold with READY until EN falls. EN low clears every register at once, so ENA,
the selects and READY fall together, and the next rising edge of EN runs a whole sequence again.

ENA, INT_RST and the selects come straight from flip-flops, so a change of channel cannot glitch a select. The
logic also holds a power-up with EN already high. Its state is a 16-bit token that EN low loads with one code, a
start needs and replaces with a second, and the end of the third conversion replaces with a third, which READY
needs. With unbiased flip-flops a random power-up state starts a sequence without an EN edge, or raises READY
over counts that no whole sequence made, about once in 22,000 power-ups. Real flip-flops are biased, so this is an
estimate and EN low after power-up stays the operating condition. The sequencer's own notes (doc/sequencer.md)
give the details.

The analog wake-up from ENA, with the sensor selected, is shown below for a 100 kOhm sensor with its 10 pF pad,
at the three corners (bench wakeup, extracted core). The sensor pad is inside 0.5 % of its final value 4.1 µs
(tt) to 5.5 µs (ss) after ENA, inside the 12.8 µs of SETTLE.

![Analog wake-up](plot_wakeup.png)

## Transfer and calibration

![Count and calibrated error against R](plot_transfer.png)

| Input (2048 cycles) | tt | ss | ff |
|---|---|---|---|
| open, N0 | 9 | 8 | 9 |
| 100 kOhm | 301 | 330 | 270 |
| 49.9 kOhm (as Rext) | 595 | 654 | 533 |
| 20 kOhm | 1474 | 1621 | 1315 |
| calibrated error at 20 kOhm | −0.200 % | −0.076 % | +0.106 % |
| calibrated error at 100 kOhm | +0.142 % | +0.110 % | +0.182 % |

The counts are transistor-level conversions of the channel bench with the extracted core (`make linearity`,
doc/linearity.md), where the sensor channel at 49.9 kOhm stands in for Rext. The model, run at each corner with
its parameters from that corner's block simulations, gives the same counts within 2 (doc/linearity.md). As an
example at tt, R = 49.9 kOhm × (595 − 9)/(1474 − 9) = 19.96 kOhm for the 20 kOhm sensor.

Offset and gain before and after calibration come from the model in CI run B, as a straight-line fit of the count against
K·Rref/R over the sweep of 20 to 100 kOhm (offset in counts of a 2048-cycle conversion) and of the calibrated R
against the true R (gain). The last row is the spread of the transistors instead: one sixth of the mean ± 3 sigma
range of the uncalibrated gain error over 10 mismatch samples of the extracted cells (256 cycles, 20 kOhm, CI run
B), from the electrical table below.

| Figure | tt | ss | ff |
|---|---|---|---|
| offset before calibration | 7.75 counts | 6.95 counts | 8.63 counts |
| offset after calibration | −0.25 counts | −0.05 counts | −0.37 counts |
| gain error before calibration | +0.21 % | +0.34 % | +0.11 % |
| gain error after calibration | +0.09 % | −0.02 % | +0.16 % |
| gain error sigma from mismatch, before calibration (10 samples, extracted) | 0.78 % | 0.87 % | 0.77 % |

The offset before calibration is mostly the pedestal of Iref/256, which puts about 8 counts on the open input on
purpose, so that the channel's offset is measured and never clipped. Calibration removes offset and gain, and the
calibrated error that remains is the quantization of the three counts, which is at most about 1 count in 270 at
100 kOhm.

## Bad pads and out-of-range sensors

A pad can be shorted, open or bridged to its neighbour, or carry a sensor far outside 20 to 100 kOhm. The channel
then stays within its active current, and the host gets counts and flags from which it can tell. In the count the
loop holds a pad's current near Iref, because OUT rails and only the feedback switch feeds SUM. In SETTLE the
integrator's output source is limited to about 1.25 Iref, so a shorted pad draws at most 107.6 µA from VDDA over
any 1 µs (ff, against 530 µA without the limit). The limit gives way to the full drive for the count, so a
shorted sensor still reads K − 1.

The host judges each sequence by three rules, in this order, and computes R only when none applies.

| Verdict | Condition | K = 256 | K = 2048 |
|---|---|---|---|
| invalid calibration | OVR0 or OVREXT set, or NEXT − N0 outside its window | 55 to 94 | 461 to 733 |
| below range | OVRSNS set | NSNS ≥ 244 | NSNS ≥ 1946 |
| open or above range | NSNS − N0 ≤ 3 | | |

The window holds NEXT − N0 = K·(0.2 V/49.9 kOhm)/Iref for Iref from 11.76 to 16.89 µA, its whole range at the
crossings, widened by 3 sigma of mismatch (4.7 %) and 2 counts. A shorted or open REXT falls outside it at every
corner, and so does REXT bridged to SNS with a 20 kOhm or a 100 kOhm sensor at the three corners. A bridge can
still pass where the parallel value keeps NEXT − N0 inside the window. With a sensor near 100 kOhm the pads read
33.3 kOhm, which at the cold crossing with low resistors (Iref 16.89 µA) gives about 90 of 256 counts, and the
host then reads R = Rext for any sensor. Such a bridge reads valid and cannot be told from a sensor of 49.9 kOhm.

| Input | N0, NEXT, NSNS at tt | Flags set | Verdict |
|---|---|---|---|
| sensor shorted, or 10 kOhm | 1, 74, 255 | OVRSNS | below range at every corner |
| sensor 15 kOhm | 1, 74, 245 | OVRSNS | below range at tt and ss, valid 15.0 kOhm at ff |
| sensor open | 1, 74, 1 | | open or above range at every corner |
| sensor 200 kOhm, 1 MOhm | 1, 74, 20 and 5 | | valid (191.7 and 910.7 kOhm) at every corner |
| REXT shorted | 1, 255, 184 | OVREXT | invalid calibration at every corner |
| REXT open | 1, 1, 184 | | invalid calibration at every corner |
| REXT bridged to SNS, 20 kOhm | 1, 256, 256 | OVREXT, OVRSNS | invalid calibration at every corner (no flag at ff, NEXT − N0 = 227) |
| REXT bridged to SNS, 100 kOhm | 1, 111, 111 | | invalid calibration at every corner |

The whole table with each corner's counts is doc/bad_inputs.md, generated by `make bad-inputs` from 256-cycle
conversions of the channel bench on the extracted cells at tt, ss and ff. Its runs were made on the working
tree that was then committed as 5dc7284 and 584e308, which the file names as e794994+. A sensor above 100 kOhm
reads as a number, coarse at K = 256 (1 MOhm is 4 counts above N0), and it is the host's to reject by value, as it
is for 15 kOhm at ff. The flags themselves were seen through the whole channel in a co-simulated 256-cycle
sequence at tt with the sensor shorted (row short_sensor_flag: N0 1, NEXT 74, NSNS 255, OVRSNS set, READY
high).

## Electrical characteristics

VDDA = VDDD = 1.8 V, 27 °C (tt) unless a corner is named. The corners are tt at 1.8 V and 27 °C, ss with high
resistors and capacitors at 1.62 V and −20 °C, and ff with low resistors and capacitors at 1.98 V and 85 °C.
Transistor figures come from benches in which all seven cells are simulated from their extraction, and the
kit's buffer cells that stand for the logic's outputs from their schematics.

| Parameter | Condition | Limit | tt | ss | ff | Source | Run |
|---|---|---|---|---|---|---|---|
| Resistance error, whole sequence | 2048 cycles, 20 kOhm | ±1 % | −0.03 % | | | extracted, co-simulated logic | CI run B |
| Resistance error, whole sequence | 256 cycles, 20 kOhm | ±5 % | −0.47 % | −0.45 % | +0.11 % | extracted, co-simulated logic | CI run B |
| Calibrated error, 20 to 100 kOhm | 2048 cycles, worst of 1,601 points | ±1 % | −0.19 % | +0.16 % | −0.20 % | model | CI run B |
| Open-input count N0 from the input's own charge | 2048 cycles | ≥ 1 | 7 | 6 | 8 | model | CI run B |
| Model count less transistor count | 256 cycles, 20 kOhm | ±2 | 0 (184, 184) | | | model and extracted | CI run B |
| Code noise sigma (estimate from .noise) | 100 kOhm, 2048 cycles | ≤ 0.5 count (goal) | 0.019 | 0.021 | 0.017 | model | CI run B |
| Uncalibrated gain error | 256 cycles, 20 kOhm | ±5 % | +0.63 % | +0.83 % | +0.45 % | extracted | CI run B |
| Uncalibrated gain error, mean ± 3 sigma | 10 mismatch samples | ±5 % | −1.71 to +2.98 % | −1.87 to +3.35 % | −1.71 to +2.88 % | extracted | CI run B |
| Reference current Iref | | ≥ 10 µA | 13.96 µA | 12.61 µA | 15.74 µA | extracted | CI run B |
| Analog wake-up to 0.5 % | 100 kOhm, 10 pF | ≤ 8 µs | 4.29 µs | 6.55 µs | 5.30 µs | extracted | CI run B |
| Start-up of the bias | slow supply ramp | ≤ 8 µs | 1.17 µs | 5.77 µs | 0.77 µs | extracted | CI run B |
| Channel change settled to 0.05 % | open to Rext, Rext to 100 kOhm | ≤ 12.8 µs | | 5.72 µs (worst) | | extracted | CI run B, core |
| Comparator decision time | 1 mV past the trip point | ≤ 5 ns | 2.47 ns | 4.13 ns | 1.76 ns | extracted | CI run B, core |
| Drive loop phase margin | 20 and 100 kOhm | ≥ 55° | 70.2° | 72.0° | 63.6° | extracted | CI run B |
| V-to-I loop phase margin | | ≥ 55° | 63.7° | 65.7° | 62.1° | extracted | CI run B |
| Integrator loop phase margin | | ≥ 55° | 71.9° | 83.0° | 62.1° | extracted | CI run B |
| Active analog current | 256 cycles, 20 kOhm | ≤ 110 µA | 76.7 µA | | | extracted | CI run B |
| VDDA over any 1 µs, one pad shorted | SETTLE and 64 counted cycles | ≤ 110 µA (own row) | 92.2 µA | 80.2 µA | 107.6 µA | extracted | pad runs P |
| Power-down current | ENA low, clock running | ≤ 200 nA | | | 10.3 nA | extracted | CI run B |
| Charge per feedback transition | | ±3 fC | +0.70 fC | +0.55 fC | −0.51 fC | extracted | CI run B, core |
| VCM peak to peak | open input, 256 cycles | ≤ 5 mV (goal) | 2.46 mV | 2.02 mV | 3.05 mV | extracted | CI run B |
| Dump node from VCM | open input, 256 cycles | ≤ 5 mV (goal) | 15.0 mV | 10.6 mV | 24.4 mV | extracted | CI run B |
| Logic testbench failures | CYCLES of 39, 256 and 2048 | 0 | 0 | | | RTL, Verilator | logic run L2 |
| Logic outputs unknown after EN low | 45 output bits | 0 | 0 | | | RTL, Icarus | logic run L2 |
| Logic setup slack, 5 % derate | slow and fast Liberty | ≥ 0 ns | 18.54 ns (worst) | | | routed sky130hd | flow run F2 |
| Logic hold slack, 5 % derate | slow and fast Liberty | ≥ 0 ns | 0.110 ns (worst) | | | routed sky130hd | flow run F2 |
| Routing and antenna violations | | 0 | 0 | | | routed sky130hd | flow run F2 |
| Logic supply power | 5 MHz, the flow's default switching activity | | | 25.3 µW (slow Liberty, 1.60 V) | 37.9 µW (fast Liberty, 1.95 V) | routed sky130hd, report_power | flow run F |

The drive loop's phase margin is the lower of the two sensor values at each corner. Runs:

| Run | What was run |
|---|---|
| CI run B | `bash .ci/run` on a fresh clone of commit 9d5ab83 (every specification row met but the dump node's, which is on the open list, and SIGNOFF PASS for the drawn cells, "core"; the armos configuration ended SIGNOFF FAIL because the planted fault chsel_open_source_on_rext left the model without a figure, which the model's sweep now gives) |
| model runs M | `signoff sim signoff/armos.toml model --corner C` at each corner on commit 8bdd3b7, by `make linearity`, for the model's counts beside the linearity runs |
| pad runs P | `signoff sim signoff/armos.toml pad_short_sns pad_short_ext --corner tt_027C_1v80,ss_n20C_1v62,ff_085C_1v98` on the tree committed as 5dc7284 |
| flow run F | `signoff sim signoff/armos.toml flow` on commit 01369bb, before the over-range flags, whose report_power gives the logic's power |
| logic run L2 | `python3 tb/logic_bench.py` on the tree committed as c0052b8 |
| flow run F2 | `make flow` on the tree committed as c0052b8, with the flags and their output constraints |

One of the project's own figures is not met. The dump node of the feedback switch moves up to 24.4 mV from VCM on
the open input, against a 5 mV goal, after a cycle with Q high. Its current never enters SUM, so the count sees
it only through the charge per transition above. VCM itself now moves by less than 3 mV, because the comparator
and the dump regulator take it through filtered taps of their own.

## Layout

Every cell of the channel is drawn by a klayout.db script (layout/). Each cell is checked by the kit's KLayout deck
and Magic's full rules with no error, matched to its schematic by Magic and netgen, and simulated from its
extraction in every bench. layout/macro.py places the seven cells and wires them as the analog macro
armos_channel, which is checked the same way as one cell, with its LEF, and simulated whole from its extraction.

### Macro

armos_channel is 405.46 µm by 292.50 µm (118,600 µm²). The lower row holds the drive amplifier, the channel
select, the feedback switch and the comparator, and the upper row the V-to-I reference with the bias above it and
the integrator. The feedback switch sits under the integrator so that their SUM pins line up, and SUM runs on met4
alone, from the integrator down to the switch and along the channel between the rows to the selector and the
pedestal, with grounded met4 runs on both sides. The clock, Q and QB stay in the comparator's corner, at least
10 µm from SUM. VCM, VCM_COMP and VCM_DUMP each run alone from the bias to their one user. VSSA is a met4 ring and
VDDA a met5 ring inside it, with straps into every cell, and p+ substrate taps ring the integrator, the drive
amplifier and the V-to-I reference.

Pins lie on met3 at the bottom and right edges, 16 µm long, and pass under both supply rings. Positions are the
pin's centre along its edge, from the lower left corner.

| Pin | Side | Layer | Position | Width |
|---|---|---|---|---|
| VREF | bottom | met3 | x = 45.01 µm | 0.6 µm |
| SEL_EXT | bottom | met3 | x = 176.00 µm | 0.6 µm |
| SEL_OPEN | bottom | met3 | x = 183.00 µm | 0.6 µm |
| REXT | bottom | met3 | x = 193.14 µm | 3.0 µm |
| SNS | bottom | met3 | x = 200.82 µm | 3.0 µm |
| SEL_SNS | bottom | met3 | x = 208.00 µm | 0.6 µm |
| VDDA | bottom, and the ring | met5 | x = 325.56 µm, ring 9 to 14 µm in from every edge | 10 µm |
| VSSA | bottom, and the ring | met4 | x = 341.56 µm, ring 2 to 7 µm in from every edge | 10 µm |
| Q | right | met3 | y = 67.73 µm | 0.6 µm |
| CLK | right | met3 | y = 79.88 µm | 0.6 µm |
| ENA | right | met3 | y = 120.76 µm | 0.6 µm |
| INT_RST | right | met3 | y = 140.76 µm | 0.6 µm |

The LEF obstructs li1 to met2 over the whole macro, met3 and met5 inside the rings and met4 inside the VSSA ring.

![armos_channel](layout_armos_channel.png)

armos_top places the sequencer as routed by the stock OpenROAD flow 40 µm to the right of the macro and wires
ENA, INT_RST, SEL_OPEN, SEL_EXT, SEL_SNS, CLK and Q between them (layout/top.py). It is 618.2 µm by 332.5 µm. The
logic keeps its own VDDD and VSSD, a p+ tap ring tied to VSSA surrounds the macro, and the kit's marker 81/53 over
the sequencer keeps the two grounds apart for LVS, which matches armos_top to the sequencer's gate-level netlist in
the kit's cells beside the macro's schematic.

![armos_top](layout_armos_top.png)

### Views

| View | Source | Command |
|---|---|---|
| schematic | cells/*.sp, one subcircuit a block, and cells/armos_channel.sp | |
| cell layouts | layout/*.py | `make layout` writes build/layout/CELL.gds |
| macro layout and LEF | layout/macro.py | `make layout` writes build/layout/armos_channel.gds and .lef |
| extraction | Magic, through signoff | `signoff extract signoff/armos_macro.toml armos_channel` |
| behavioural model | model/armos_model.py | `signoff sim signoff/armos.toml model --corner CORNER` |
| sequencer RTL | rtl/armos_seq.sv | `make logic` runs its testbench |
| routed sequencer | flow/config.mk, flow/armos_seq.sdc | `make flow`, and flow/gds.sh for its GDS |
| armos_top | layout/top.py, layout/top_netlist.py | `make top` |

### Cells

| Cell | Contents | Area |
|---|---|---|
| armos_vtoi | Rref, the PMOS reference mirror and the pedestal sink, in common-centroid arrays | 11,672 µm² |
| armos_fbsw | the steering pair and the dump node's regulator | 5,655 µm² |
| armos_integ | the integrator's amplifier with its output source limit, and its 9 pF MIM capacitor | 16,651 µm² |
| armos_drive_amp | the two-stage Miller amplifier of the sensor drive, its input pair common-centroid and Cc as MIM units | 10,509 µm² |
| armos_chsel | the three channel cascodes with their gate, pull-down and Kelvin sense switches | 982 µm² |
| armos_comp | the StrongARM comparator, mirror-symmetric, with its latch and buffers | 818 µm² |
| armos_bias | the beta-multiplier core with its 1:8 pair, Rs, the VCM divider with its taps, and six 1.25 pF MIM units | 10,638 µm² |

![armos_vtoi](layout_armos_vtoi.png)
![armos_fbsw](layout_armos_fbsw.png)
![armos_integ](layout_armos_integ.png)
![armos_drive_amp](layout_armos_drive_amp.png)
![armos_chsel](layout_armos_chsel.png)
![armos_comp](layout_armos_comp.png)
![armos_bias](layout_armos_bias.png)

The plots in this datasheet are made by `make plots` (doc/plots.py). The sequence and wake-up plots come from
fresh runs of the sequence256 and wakeup benches on commit ab217ae (with the registered sequencer), and the
transfer plot from the runs of `make linearity` (doc/linearity.md).
