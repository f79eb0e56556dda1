# Bias cell: failures met during design

All figures in these notes are from the schematic, from before the core was drawn. They come from the benches named beside them, run with `signoff sim` at the locked corner given, or as plain ngspice decks with the kit's corner set by hand where the text says so.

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
