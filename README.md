# ARMOS

ARMOS is a SKY130 hard macro that reads one chemoresistive gas sensor of 20 to 100 kΩ for a duty-cycled wireless
sensor node. It is a current-input, incremental, first-order sigma-delta converter. A regulated cascode holds the
selected pad at the 200 mV reference, so the sensor's conductance sets the input current directly. A reference
current made from the same 200 mV across an on-chip res_high_po resistor balances that charge on a 9 pF integrator,
so the count over K cycles is K·Rref/R and the reference voltage cancels. On every wake-up the sequencer converts the
open input, the external resistor Rext and the sensor, and the host computes

    R = Rext · (NEXT − N0) / (NSNS − N0)

which removes the channel's offset and gain. It runs from 1.62 to 1.98 V over −20 to 85 °C with a 5 MHz clock.

```
        VREF 0.2 V
            |                     |
            v                     v
   +-----------------+   +-----------------+  IREF  +--------------+
   | armos_drive_amp |   |   armos_vtoi    |------->|  armos_fbsw  |<----- Q, QB -----+
   +-----------------+   |  Rref, mirrors  |        +--------------+                  |
     ^           |       +-----------------+               |                          |
     | SENSE     | GATE           | IPED                   |                          |
     |           v                |                        v                          |
   +-----------------+            |                 +--------------+  OUT   +--------------+
   |   armos_chsel   |------------+------ SUM ----->| armos_integ  |------->|  armos_comp  |<-- CLK
   |   3 cascodes    |                              |  Cint 9 pF   |  VCM   |  StrongARM   |
   +-----------------+                              +--------------+------->+--------------+
     ^      ^      ^
    SNS    REXT   open        armos_bias: bias currents, VCM
                              armos_seq (SystemVerilog): EN, ENA, SEL_*, INT_RST, counts, READY
```

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one hand-written ngspice subcircuit a block, and armos_channel.sp, the analog top that wires them |
| layout/ | klayout.db scripts that draw the matched core (armos_vtoi, armos_fbsw, armos_integ) and their device primitives; `make layout` writes build/layout/CELL.gds |
| rtl/ | armos_seq.sv, the wake-up sequencer, co-simulated in ngspice through d_cosim and Icarus |
| model/ | armos_model.py, the behavioural model of full conversions and calibration, and model_bench.py with its decks, which take the model's parameters from block simulations at each corner |
| tb/ | the sequencer's self-checking testbench (Verilator), its reset test (Icarus) and logic_bench.py, which builds and runs both |
| flow/ | the sequencer's configuration, constraints and script for the stock OpenROAD flow, with the timing script that judges the routed design at the slow and fast corners (work folder build/flow) |
| benches/ | plain ngspice testbenches, one for each row and for each design-review finding, and measure.py, which computes their figures from the waveforms |
| signoff/ | the sign-off configurations, the locked limits, and the list of open items |
| tests/ | measure.py's tests, the planted faults (tests/faults/) and a device test cell of the layout primitives (tests/cases/, checked by hand with `signoff run tests/cases/devtest.toml --only drc,lvs`) |
| doc/ | the datasheet and its plots (doc/plots.py, `make plots`), the linearity runs (`make linearity`), the design-review tables, the crossing runs, the comparison of drawn and schematic cells, the sequencer's notes, the failure notes and the layout pictures |

## Running it

Two commands do everything on a fresh machine of this project's kind:

| Command | What it does |
|---|---|
| `make` | installs the Python packages it imports, builds the sequencer for co-simulation and the drawn core, and runs the whole channel through a wake-up sequence at typical, printing N0, NEXT, NSNS and R (about 25 minutes) |
| `bash .ci/run` | installs what the build uses, then runs `make test`: builds everything from source, runs the measurement tests (pytest) and both sign-off configurations whole, and prints the open items and the run's CPU time |

`make sim BENCH=wakeup CORNER=ss_n20C_1v62` runs one bench at one corner while designing. `make flow` takes the
sequencer through the stock OpenROAD flow on sky130hd (flow/run.sh, about two minutes on one thread) and prints
the worst setup and hold slacks over the slow and fast corners and the routing and antenna violations. The flow
bench of signoff/armos.toml runs the same script. `make logic` runs the
sequencer's testbench and reset test alone, in about 15 seconds.

## Sign-off

The project needs `signoff`, the sign-off command installed on the machine (`signoff help`). `make test` runs two
configurations whole:

| Configuration | Kind | What it holds |
|---|---|---|
| signoff/armos.toml | models | every bench of the channel at the typical, slow and fast corners, with fixed-seed mismatch where a row asks for it, against the specification's limits (copied unchanged into signoff/armos.limits.toml) and the project's own rows; the three drawn cells are simulated from their extraction |
| signoff/armos_core.toml | analog | the three drawn cells: DRC (KLayout's deck and Magic's full rules), LVS with Magic and netgen, extraction, and one row on each cell alone at the three corners |

The last line of each run is its verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure
is on the list of open items in signoff/pending, which also names every part of the specification that is not
built yet.

signoff/crossings.toml holds the four crossings of process, supply, temperature and passives that the locked
corners leave out, and the block benches run by hand. It is not run by CI: its benches were run once at each
crossing when the corners were closed (doc/crossings.md), and the case that missed there is kept as a row of
signoff/armos.toml.

## Layout

The matched core and the channel select are drawn by layout/core.py, which calls one script a cell on the device
primitives in layout/devices.py. No router or generator library is used: every device and wire is placed where
the script says.

| Cell | Matching | Area |
|---|---|---|
| armos_vtoi | mirror input and outputs in a common-centroid array of 6/4 units with dummy columns, Rref interleaved with the cascode-bias units and dummies at both ends, input pair as a common-centroid quad | 7,693 um² |
| armos_fbsw | steering pair and regulator pair as common-centroid quads, a VSSA wall between the regulator's hold node and the switching gates | 5,655 um² |
| armos_integ | input pair as a common-centroid quad, fold sources, cascodes and mirror interdigitated, Cint as five 30 um MIM units with the bottom plate on OUT and the reset switch beside them | 16,218 um² |
| armos_chsel | the three cascodes identical and side by side in one orientation, each split in two fingers with SUM on the shared middle drain, SNS and REXT on 2 um straps whose far ends also feed the Kelvin sense switches | 982 um² |

![armos_vtoi](doc/layout_armos_vtoi.png)
![armos_fbsw](doc/layout_armos_fbsw.png)
![armos_integ](doc/layout_armos_integ.png)
![armos_chsel](doc/layout_armos_chsel.png)

## Results

The datasheet (doc/datasheet.md) gathers every figure with its limit, its value at each corner, its source (model,
schematic or extracted layout) and the run that made it, with the wake-up timing and the main curves.

Every figure below comes from the CI run of commit 6dfd731 on a fresh clone (`bash .ci/run`, verdicts SIGNOFF OPEN
for armos, with every failure on the open list, and SIGNOFF PASS for armos_core). In every bench the three drawn
cells (armos_vtoi, armos_fbsw, armos_integ) are simulated from their extraction and the other four cells
(armos_bias, armos_drive_amp, armos_chsel, armos_comp) from their schematics with estimated wire loads, which
signoff's own report calls "on the schematic". Each row gives the worst value over the corners it is held at.

| Row | Limit | Worst | At (other corners) | Margin |
|---|---|---|---|---|
| function_tt: R error, 2048-cycle sequence, 20 kOhm | ±1 % | −0.03 % | tt | 0.97 % |
| function: R error, 256-cycle sequence | ±5 % | +0.54 % | ss (tt +0.07, ff +0.11) | 4.46 % |
| wakeup_us: analog wake-up, 100 kOhm | ≤ 8 us | 5.45 us | ss (tt 4.08, ff 5.21) | 2.55 us |
| gain_error_pct: 256 cycles at 20 kOhm | ±5 % | +0.58 % | tt (ss +0.53, ff +0.26) | 4.42 % |
| gain_error_mismatch_pct: mean ± 3 sigma, 10 samples | ±5 % | +4.32 % | ss (tt −3.12 to +3.72, ff −3.33 to +4.08) | 0.68 % |
| iref_ua: reference current | ≥ 10 uA | 12.70 uA | ss (tt 13.95, ff 15.61) | 2.70 uA |
| drive_pm_deg: drive loop, 20 k and 100 k | ≥ 55° | 62.8° | ff, 100 kOhm (lowest elsewhere 69.8° tt) | 7.8° |
| vtoi_pm_deg: V-to-I loop | ≥ 55° | 61.8° | ff (tt 63.5, ss 65.5) | 6.8° |
| integ_pm_deg: integrator loop | ≥ 55° | 56.6° | ff (tt 65.3, ss 75.5) | 1.6° |
| active_current_ua: 256-cycle count at 20 kOhm | ≤ 110 uA | 71.9 uA | tt | 38.1 uA |
| powerdown_na | ≤ 200 nA | 15.2 nA | ff, 85 °C | 184.8 nA |
| startup_us: bias within 1 % after a slow supply ramp | ≤ 8 us | 5.11 us | ss (tt 2.62, ff 2.06) | 2.89 us |
| sequence_periods, sequence256_periods (own rows): periods of a conversion against CYCLES | 0 | 0 | every corner | |
| sequence_count_match, sequence256_count_match (own rows): logic against waveform counts | 0 | 0 | every corner | |
| sum_excursion_mv (own row): SUM at the end of a cycle, open input, 1 ns steps | ≤ 10 mV | 8.68 mV | tt (ss 7.55, ff 7.67) | 1.32 mV |
| sum_excursion_ff_1v62_mv (own row): the same at ff and 1.62 V | ≤ 10 mV | 8.42 mV | ff, 1.62 V | 1.58 mV |
| channel_change_us (own row): settling to 0.05 % after a channel change | ≤ 12.8 us | 5.44 us | ss (tt 3.94, ff 3.92) | 7.36 us |
| vcm_deviation_mv (own row): VCM peak to peak, open input | ≤ 5 mV | 14.7 mV | ff (tt 8.6, ss 10.3) | missed, open |
| dump_deviation_mv (own row): dump node against VCM, open input | ≤ 5 mV | 20.1 mV | tt (ss 12.1, ff 19.8) | missed, open |
| fbsw_charge_fc (core configuration): charge per steering transition | ±3 fC | +0.77 fC | ss (tt +0.68, ff −0.69) | 2.23 fC |
| DRC and LVS of the three drawn cells (core configuration) | 0 errors, match | 0, match | | |

The model, logic and flow rows were run in CI on commits 979ac58 and 4756cc9 (each about 26 minutes of wall time
and 106 minutes of CPU time), which gave every figure above again and met them all: open_count 8 counts at tt and ss (9 at ff) against at
least 1, cal_error_pct −0.29 % at ff against ±1 %, model_agreement_counts 0 (184 against 184) against ±2,
code_sigma_counts 0.021 count at ss (stretch, ≤ 0.5), logic_failures and logic_reset_unknowns 0, and a worst setup
slack of 17.708 ns, a worst hold slack of 0.102 ns and 0 routing and antenna violations for the routed sequencer.
The datasheet (doc/datasheet.md) has them at each corner.

The 2048-cycle sequence at tt gave N0 = 8, NEXT = 595 and NSNS = 1473, so R = 19.994 kOhm for the 20 kOhm sensor
against the 49.9 kOhm external resistor, with 2048 clock periods in each conversion and every count equal to the
ones of Q at the falling clock edges. The 256-cycle sequences gave N0, NEXT and NSNS of 2, 75 and 184 at tt, 1, 82
and 202 at ss, and 2, 67 and 164 at ff. The crossings are in doc/crossings.md, and the drawn cells' figures beside
their schematics are in doc/extracted.md.

### Wake-up logic

The sequencer's figures come from `signoff sim signoff/armos.toml logic`, run outside CI after ENA, INT_RST and
the selects became registered outputs and its state a 16-bit token (see The wake-up sequencer, in doc/). No CI
run has included the `logic` bench yet.

| Row | Limit | Value |
|---|---|---|
| logic_failures: failed checks of the self-checking testbench, 20 runs | 0 | 0 |
| logic_reset_unknowns: output bits unknown after EN low, in Icarus | 0 | 0 |

With the registered outputs the 256-cycle sequence at tt (`signoff sim signoff/armos.toml sequence256 --corner
tt_027C_1v80`) gave the same N0, NEXT and NSNS of 2, 75 and 184 as before the change, with period_miss = 0 and
count_miss = 0, and the 2048-cycle sequence at tt gave N0 = 8, NEXT = 595 and NSNS = 1473 (R −0.03 %), the
figures of the CI run above, with period_miss = 0 and count_miss = 0. The planted fault seq_q_rising_edge gives
failures = 48.

The CI runs of 979ac58 and 4756cc9 caught three of the four planted faults of signoff/armos.toml: drive_cc_unit_to_ground
(drive_pm_deg), chsel_open_source_on_rext (cal_error_pct, the open-input cascode's source on the REXT pad, which
saturates N0 in the model) and seq_q_rising_edge (logic_failures). The layout fault vtoi_pedestal_gate_on_enb is
not caught and stands on the open list, because the model bench reads a net inside armos_vtoi that loses its name
when the extraction no longer matches (doc/failures_model.md). The layout fault of signoff/armos_core.toml is
caught by LVS.

### Run times

The same CI run took 24 minutes of wall time on eight cores and 94 minutes of CPU time (93.5 user, 0.7 system),
which `.ci/run` prints at its end. The 2048-cycle sequence (6,348 clock cycles, 417,331 accepted and 61,377
rejected time points) is the longest single run: 20.8 minutes there, and 22.4 minutes alone on the same machine
(`signoff sim signoff/armos.toml sequence --corner tt_027C_1v80`), against its limit of 60 minutes. The 256-cycle
sequence at tt took 214 s in the CI run and 220 s beside one other simulation. The 33 runs of the 20 kOhm channel
bench take about 95 s each with the cores shared, and the four open-input runs at 1 ns steps about 200 s each.

Two changes made the sequence fast enough. ngspice cuts trtol from 7 to 1 as soon as a circuit holds XSPICE
devices, which roughly doubled its time points. The benches now set `xtrtol=7`, the value every other bench runs
with: the 256-cycle sequence at tt went from 113,311 accepted and 35,775 rejected time points in 325 s to 65,447 and
9,718 in 201 s (doc/failures_sequence.md). The transient benches also use the KLU solver, which took a sixth off the
channel bench with the same counts.

### Design benches run by hand

benches/integ_step.sp, comp_speed.sp, fbsw_step.sp and ref_current.sp are the block designers' own benches. They
are benches of signoff/crossings.toml, run with `signoff sim signoff/crossings.toml BENCH --corner CORNER`, and CI
does not run them. integ_step, fbsw_step and ref_current put bench sources in place of the neighbouring cells.
Their figures are in the failure notes in doc/.
