# Whole channel: failures met while wiring the blocks together

All figures in these notes are from the schematic, from before the core was drawn. They come from the benches named beside them, run with `signoff sim` at the locked corner given, or as plain ngspice decks with the kit's corner set by hand where the text says so.

## Gain error collapsed under mismatch

The first sign-off run gave a 256-cycle gain error between −54% and +31% over ten mismatch samples at tt, while the
nominal run sat at +0.9%. No failing sample was traced node by node. The likely cause is that the feedback switch of that time let its
dump regulator run open-loop between dump phases, so the held shunt gate walked with the amplifier's own offset.
With mismatch that offset was large enough that the first dump phase after a run of Q high either sank far more
than Iref or nothing, and the dump node and VCM were thrown by hundreds of millivolts. The regulator's tail
is now switched with the dump phase and its gate clamped near VCM in power-down (see the notes on the feedback
switch). The same ten samples now give −2.8% to +3.4% as mean and 3 sigma (`signoff sim ... channel --samples 10`
at tt, schematic).

## Comparator kickback on VCM

VCM is a 450 kOhm divider node and feeds the comparator's INN, the integrator's reference input and the dump
regulator. With 1 pF of decoupling each comparator decision moved it by about 6 mV, 10 to 16 mV peak to peak over a
count, and this showed up as the comparator's own offset (about 10 mV) and as SUM error. The decoupling in
armos_bias is now 2.5 pF (two MIM units), which keeps the divider's time constant at 1.1 us, well inside the
64-cycle settling phase. VCM still moves by more than the 5 mV that the project's own row asks, and the row stays
open with its figure.

## Power-down current of the comparator at ff

The first power-down run at ff, 85 C and 1.98 V drew 452 nA against 200 nA. In power-down the integrator's output,
and so the comparator's INP, sits at VDDA, which turns the comparator's input device fully on, and the
minimum-length tail switch and static PMOS devices leaked through it. With L = 0.5 um on the static logic and the
tail path the comparator draws 0.6 nA there, and the whole channel 15 nA (`powerdown` at ff, schematic).

## Start-up figure read from the supply current

The first start-up bench took the last time that the total VDDA current, VCM or the sensor current left 1% of its
final value. At ss and −20 °C it read 10.5 us against 8 us (sign-off run of commit 11ff882). The bias core, Iref, VCM
and the sensor current had all settled by 5.1 us. What moved afterwards was the supply current, drifting by about
0.7 uA (1.2%) over 30 us, because the clock rests in that bench and the feedback switch's dump regulator slowly
charges its held gate. That is no bias starting, so the bench now judges the bias core current (read in its
resistor), Iref (read in Rref), VCM and the sensor current, and reports the supply current beside them. It gives
2.8 us at tt, 5.1 us at ss and 2.0 us at ff (`signoff sim ... startup`, schematic).

## Attempts on the VCM and dump-node rows

Three changes were tried against the project's own VCM and dump-node rows (5 mV each, open input), all on the
schematic with `signoff sim ... channel_open`:

| Change | VCM tt / ss / ff | Dump tt / ss / ff | SUM tt / ss / ff | Kept |
|---|---|---|---|---|
| before | 7.9 / 5.2 / 11.9 mV | 24.4 / 8.2 / 31.3 mV | 9.2 / 7.9 / 8.7 mV | |
| 5 pF of VCM decoupling in place of 2.5 pF | 7.8 / – / 7.4 mV | 23.7 / – / 32.8 mV | 4.9 / – / 6.2 mV | no: VCM barely moved, so the drift is not a charge kick into the capacitor |
| dump regulator with balanced loads and a kick-cancelling device (armos_fbsw) | 7.5 / 5.2 / 11.6 mV | 12.4 / 12.3 / 18.2 mV | 1.7 / 8.0 / 4.0 mV | yes |
| comparator input pair of 2/0.15 um in place of 8/0.3 um, with the new regulator | 4.1 / 2.8 / 8.0 mV | 13.0 / 11.9 / 25.0 mV | 5.2 / 9.2 / 13.2 mV | no: SUM at ff went over its 10 mV and the pair's offset grows to about 14 mV sigma |

What is left on VCM is a step of about 5 mV when the integrator reset is released and the decisions change from
mostly high to mostly low, which then recovers with the divider's time constant. It starts with the first dump
phase, so the dump regulator's gates on VCM are the likely path, but it has not been traced.
