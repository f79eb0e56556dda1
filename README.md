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
         VREF 0.2 V ──┬──────────────────────────────┐
                      ▼                              ▼
              ┌──────────────┐ GATE ┌────────────┐ ┌──────────────┐ IREF ┌────────────┐
              │armos_drive_amp├─────►│ armos_chsel│ │  armos_vtoi  ├─────►│ armos_fbsw │◄─ Q, QB ─┐
              └──────▲───────┘      │ 3 cascodes │ │ Rref, mirrors│      └─────┬──────┘          │
                     └──── SENSE ───┤            │ └──────┬───────┘            │                 │
   SNS (sensor, 10 pF) ────────────►│            │        │ IPED, IB_INT       │                 │
   REXT (49.9 kΩ, 10 pF) ──────────►│            ├─ SUM ──┴────────────────────┴─►┌────────────┐ │
   open (internal) ────────────────►│            │                                │ armos_integ├─┤ OUT
                                    └────────────┘                                │  Cint 9 pF │ │
   armos_bias: bias currents, VCM                                                 └────────────┘ ▼
   armos_seq (SystemVerilog): EN, SEL_*, INT_RST, ENA, counts, READY              armos_comp (StrongARM) ◄─ CLK
```

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one hand-written ngspice subcircuit a block, and armos_channel.sp, the analog top that wires them |
| rtl/ | armos_seq.sv, the wake-up sequencer, co-simulated in ngspice through d_cosim and Icarus |
| benches/ | plain ngspice testbenches, one for each transistor row and for each design-review finding |
| signoff/ | the sign-off configuration, the locked limits it includes, and the list of open items |
| doc/ | the design-review table and the notes on design failures met on the way |

## Running it

Two commands do everything on a fresh machine of this project's kind:

| Command | What it does |
|---|---|
| `make` | builds the sequencer for co-simulation and runs the whole channel through a wake-up sequence at typical, printing N0, NEXT, NSNS and R |
| `bash .ci/run` | installs what the build uses, builds everything from source and runs the sign-off (`make test`), then prints the open items |

`make sim BENCH=wakeup CORNER=ss_n20C_1v62` runs one bench at one corner while designing.

## Sign-off

The project needs `signoff`, the sign-off command installed on the machine (`signoff help`). `make test` runs
`signoff run signoff/armos.toml`, which simulates every bench at the typical, slow and fast corners of process,
supply and temperature, with fixed-seed mismatch where a row asks for it, and holds each figure to the
specification's limits, copied unchanged into signoff/armos.limits.toml. The last line of its output is the
verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the list of open items in
signoff/pending, which also names every part of the specification that is not built yet.

## Results

All figures are from the schematic (no layout is drawn yet) and come from `signoff run signoff/armos.toml`, whose
run is named beside each row. The specification's limits are in signoff/armos.limits.toml.

RESULTS_TABLE
