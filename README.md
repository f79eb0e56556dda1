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
| layout/ | klayout.db scripts that draw the matched core cells (`make layout` writes build/layout/CELL.gds), and their device primitives |
| rtl/ | armos_seq.sv, the wake-up sequencer, co-simulated in ngspice through d_cosim and Icarus |
| benches/ | plain ngspice testbenches, one for each transistor row and for each design-review finding |
| signoff/ | the sign-off configuration, the locked limits it includes, and the list of open items |
| doc/ | the design-review table and the notes on design failures met on the way |

## Running it

Two commands do everything on a fresh machine of this project's kind:

| Command | What it does |
|---|---|
| `make` | builds the sequencer for co-simulation and runs the whole channel through a wake-up sequence at typical, printing N0, NEXT, NSNS and R (about 15 minutes) |
| `bash .ci/run` | installs what the build uses, then runs `make test`: builds everything from source, runs the measurement tests (pytest) and the whole sign-off, and prints the open items |

`make sim BENCH=wakeup CORNER=ss_n20C_1v62` runs one bench at one corner while designing.

## Sign-off

The project needs `signoff`, the sign-off command installed on the machine (`signoff help`). `make test` runs
`signoff run signoff/armos.toml`, which simulates every bench at the typical, slow and fast corners of process,
supply and temperature, with fixed-seed mismatch where a row asks for it, and holds each figure to the
specification's limits, copied unchanged into signoff/armos.limits.toml. The last line of its output is the
verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the list of open items in
signoff/pending, which also names every part of the specification that is not built yet.

## Results

Every figure below is from the schematic: the seven cells simulated from their SPICE netlists with estimated wire
loads, since no layout is drawn yet. The figures come from the sign-off run of `bash .ci/run` on a fresh clone of
commit b7b83f4 (verdict SIGNOFF OPEN, every failure on the open list). Each row gives the worst value over the
corners it is held at, with its corner.

| Row | Limit | Worst | At (other corners) | Margin |
|---|---|---|---|---|
| function_tt: R error, 2048-cycle sequence, 20 kOhm | ±1 % | +0.55 % | tt | 0.45 % |
| function: R error, 256-cycle sequence | ±5 % | +1.60 % | ss (tt −1.30, ff −1.43) | 3.40 % |
| wakeup_us: analog wake-up, 100 kOhm | ≤ 8 us | 5.44 us | ss (tt 4.08, ff 5.20) | 2.56 us |
| gain_error_pct: 256 cycles at 20 kOhm | ±5 % | +0.58 % | tt (ss +0.53, ff +0.26) | 4.42 % |
| gain_error_mismatch_pct: mean ± 3 sigma, 10 samples | ±5 % | +3.91 % | ss (tt −2.85 to +3.44, ff −2.28 to +2.89) | 1.09 % |
| iref_ua: reference current | ≥ 10 uA | 12.70 uA | ss (tt 13.95, ff 15.61) | 2.70 uA |
| drive_pm_deg: drive loop, 20 k and 100 k | ≥ 55° | 62.8° | ff, 100 kOhm (lowest elsewhere 69.8° tt) | 7.8° |
| vtoi_pm_deg: V-to-I loop | ≥ 55° | 61.0° | ff (tt 62.9, ss 65.0) | 6.0° |
| integ_pm_deg: integrator loop | ≥ 55° | 63.4° | ff (tt 71.6, ss 79.7) | 8.4° |
| active_current_ua: 256-cycle count at 20 kOhm | ≤ 110 uA | 71.8 uA | tt | 38.2 uA |
| powerdown_na | ≤ 200 nA | 14.9 nA | ff, 85 °C | 185 nA |
| startup_us: bias within 1 % after a slow supply ramp | ≤ 8 us | 5.10 us | ss (tt 2.79, ff 2.02) | 2.90 us |
| sum_excursion_mv (own row): SUM at the end of a cycle, open input | ≤ 10 mV | 8.01 mV | ss (tt 1.74, ff 4.05) | 1.99 mV |
| channel_change_us (own row): settling to 0.05 % after a channel change | ≤ 12.8 us | 5.47 us | ss (tt 3.92, ff 3.92) | 7.33 us |
| vcm_deviation_mv (own row): VCM peak to peak, open input | ≤ 5 mV | 11.6 mV | ff (tt 7.5, ss 5.2) | missed, open |
| dump_deviation_mv (own row): dump node against VCM, open input | ≤ 5 mV | 18.2 mV | ff (tt 12.4, ss 12.3) | missed, open |

The model rows (open_count, cal_error_pct, model_agreement_counts and the stretch row code_sigma_counts) and the
logic's bench and flow rows are not built yet and stand in signoff/pending.

The 2048-cycle sequence at tt gave N0 = 8, NEXT = 596 and NSNS = 1467, so R = 20.11 kOhm for the 20 kOhm sensor
against the 49.9 kOhm external resistor. The 256-cycle sequences gave N0, NEXT and NSNS of 2, 74 and 184 at tt,
1, 80 and 195 at ss, and 2, 66 and 164 at ff.

### Run times

The same sign-off run took 21 minutes on eight cores. The 2048-cycle sequence (6,348 clock cycles with the
sequencer co-simulated) is the longest single run at about 21 minutes while the other benches share the cores. Alone
at tt it should take about 15 minutes, estimated from the 256-cycle sequence, which ran 972 cycles in 146 s alone
(0.14 s a cycle). 100 cycles of the channel bench take about 8 s alone at tt and about 13 s during the sign-off run.
The 33 channel runs took 31 CPU minutes in all, the three 256-cycle sequences 10 CPU minutes, and every other bench
less than a minute a corner.

### Design benches run by hand

benches/integ_step.sp, comp_speed.sp, fbsw_step.sp and ref_current.sp are the block designers' own benches. They
are plain ngspice decks with the kit's `.lib` line, run with the corner set by hand, and CI does not run them. Their
figures are in the failure notes in doc/.
