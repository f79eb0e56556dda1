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

## Third attempt: VCM taps, and what holds the dump node

The step that the second attempt left untraced was traced with the open-input bench at tt and ff (armos_vtoi,
armos_fbsw and armos_integ extracted, the rest on the schematic), with the comparator's and the regulator's
inner nodes saved. VCM moved for three reasons:

- **The comparator's evaluation.** VCM was a square wave of 3.8 mV at the clock rate: about 9.5 fC leaves VCM
  when the StrongARM's tail and inner nodes fall on the rising edge, and it stays out for the whole half cycle.
  The 1.1 us of the divider could not restore it within 100 ns.
- **The dump regulator's tail.** The first dump phase after the reset release (the decisions change from ones to
  zeros there) turns the regulator's tail on, and TAILR falls by 200 mV under XMR_INN, whose 32 um² gate sits on
  VCM. That took VCM 3.7 mV down, and it recovered over some 20 cycles.
- **The reset release.** The reset switch throws SUM 130 mV down and then 70 mV up within 2 ns. The integrator's
  input pair takes its tail 35 mV along, and the gate of the VCM side pulls VCM by about 4 mV on 2.5 pF.

armos_bias now gives the comparator and the dump regulator taps of their own (VCM_COMP and VCM_DUMP), each behind
450 kOhm with 1.25 pF. The tap's kick then stays on the tap, and less than a tenth of it reaches VCM. The first
version kept the 1 uA divider, and VCM, now carrying the taps' 2.5 pF as well, was still settling during the count
(46 mV peak to peak at tt). The divider is now two 225 kOhm legs (4 uA), and VCM has four MIM units (5 pF) for the
reset-release kick. With the drive amplifier and the channel select drawn too, `signoff sim signoff/armos.toml
channel_open` gives a VCM peak to peak of 3.29 mV at tt and 3.01 mV at ff, against 8.6 and 14.7 mV before, so
the VCM row is met. The comparator's own tap swings by about 11 mV at the clock rate. It moves INN only while the
decision has already been taken, and its share at the decision is the same for both outcomes.

The dump node did not follow. Its distance from VCM is 23.5 mV at tt and 23.7 mV at ff on the same runs, and
all of it comes from the first dump phase after a cycle with Q high (the first counted cycle, and the rare ones
later in the count). In the steady dump phases it stays within 1 to 3 mV of VCM. The trace shows why:

- While Q is high the regulator is open and its held gate (ROUT) drifts. When the tail switch opens, the channel
  charge of the regulator pair and the residual current of its PMOS load land on ROUT, which rose by 7.5 mV in
  the first held cycle and by 11 mV over six.
- The next dump phase starts with the shunt about 10 mV too strong, pulls the dump node 25 to 30 mV down, and the
  regulator loop rings back over some 200 ns.

That is a property of the clocked regulator, and the taps cannot change it. It would take a regulator that stays
closed while Q is high (a flipped voltage follower with a standing current, as first planned, with a loop fast
enough for the 14 uA step) or a true sample switch between the regulator's output and its hold capacitor. Either
redraws armos_fbsw and has to keep its charge per transition within 3 fC. The count sees the dump node only
through that charge per transition, which fbsw_charge holds at about 0.7 fC, so the row stays open with this
analysis after three recorded attempts.
