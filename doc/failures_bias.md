# Bias cell: failures met during design

The figures in the notes before Drawing the cell are from the schematic, from before the core was drawn. They come from the benches named beside them, run with `signoff sim` at the locked corner given, or as plain ngspice decks with the kit's corner set by hand where the text says so.

## Core stuck near 40 nA at ss and −20 °C

The first start-up injector was an NMOS of W/L = 0.42/1 from the PMOS gate node to the NMOS gate node, turned on by
a weak pull-up and released by a 2x copy of the core current. At ss, −20 °C and 1.62 V the PMOS threshold is close
to 1 V, so the injector was strong enough to hold the two gate nodes together at about 0.55 V. That is a second
operating point. The core carried about 40 nA, the release device could not overcome the pull-up at that current,
and the injector never let go. The drive loop's wake-up bench showed it first (19.8 µs against 8 µs), and the bias
alone reproduced it after an enable step.

The injector is now W/L = 0.42/4, weak enough that it only nudges the core out of the zero-current state, and the
release device is a 4x copy of the core unit, so it wins over the pull-up once the core carries a tenth of its
current. After an enable step the core reaches 99% of its final current in 0.84 µs at ss and −20 °C, 0.44 µs at tt
and 0.34 µs at ff and 85 °C (bias alone, hand-run ngspice, kit corners with typical passives).

## Long pull-up device had no model at ss

A pfet_01v8 of W = 0.42 µm and L = 20 µm fails the kit's BSIM parameter check at ss (Pclm goes negative in that
bin), so the run stops with a fatal error. The pull-up uses W = 0.55 µm, which falls in the next bin.

## Drawing the cell

The notes below come from the drawn cell (layout/bias.py). Start-up figures are from
`signoff sim signoff/armos_core.toml startup --corner CORNER`, on the extraction or with `--schematic` where the
text says so. In that configuration the other drawn cells are extracted too.

| Failure | Cause | Fix |
|---|---|---|
| The start-up bench could not have read the core current from the drawn cell | It read the current of XRS1 as a device probe, and Magic renumbers every device of an extracted cell. | The bench reads v(src) and divides it by Rs of the corner, which it takes from a string of four segments like XRS1 to XRS4 held at 94 mV. On the unchanged schematic the figure stayed 2.0797, 5.1539 and 1.4154 µs at tt, ss and ff, and the final core current agreed to ten digits. |
| Drops from the resistor rows ran into the PMOS row's drops (vp and VSSA, ENA and VSSA, pm and VCM, vn and VSSA) | The resistor rows sit over the PMOS row, and their drops to the channel pass it. The channel check in the script refused the first placement. | Rs now sits over the small enable and switch devices and the divider over the two long start-up PMOS, at offsets where every drop clears the others by a via landing and a met2 space. |
| capm.11, capm.2b_a and met3.3d next to the MIM array | The VCM_COMP track ended in a met3 landing 0.8 µm from the array's plate. Unrelated met3 must keep 1.34 µm from a capm, 1.2 µm from a bottom plate, and 0.4 µm from met3 wider than 3 µm. | The landing and both met4 risers moved 1.4 µm left, so the landing is 2 µm from the capm. |

The extracted netlist was searched for nets that the schematic lacks. With six pieces a segment its 35 unnamed
nets were exactly the joints inside the series chains (three in Rs, 32 in the divider and taps, tc1 and td1
included), and every dummy had all its terminals on its own supply.

Drawing the cell moved the start-up figure from 5.15 µs to 5.77 µs at ss, which still leaves 2.2 µs to the 8 µs
limit. The split schematic reads 5.31 µs, for two reasons. Each divider segment is now six pieces whose five
extra contact heads raise it from 239.7 to 244.6 kOhm at tt, and the estimated wire loads are gone. The rest comes
with the extraction. With only the bias cell extracted the bench reads 5.43 µs. VCM then carries 254 fF to VSSA
beside its 5 pF and settles in 3.47 µs instead of 3.22 µs. The last 0.34 µs at ss comes with the other drawn
cells, where the sensor current is the slowest signal. At tt and ff VCM is the slowest signal.

**VCM still settling during the count at a crossing.** With 225 kOhm legs and the taps' 2.5 pF behind VCM's 5 pF,
VCM settled with a time constant of 1.33 µs at tt and 1.80 µs at ff, 85 °C and 1.8 V with high resistors (a
step of ENA on the extracted cell alone). At that crossing the open-input bench read 7.5 mV of VCM peak to peak,
nearly all of it the tail of the wake-up. The legs and the tap segments are now four pieces (150 kOhm) each, and
the time constants are 0.89 µs and 1.21 µs. The divider draws 6 µA at 1.8 V, and the PMOS switch's drop puts VCM
about 27 mV under VDDA/2 at tt.
