# Analog macro: wiring failures on the way to a clean macro

armos_channel is drawn by layout/macro.py, which places the seven drawn cells from their outlines and draws every
net between them by hand. Each failure below was found by `signoff run signoff/armos_macro.toml --only drc,lvs` or
by the extraction of the macro (`signoff extract signoff/armos_macro.toml armos_channel`), and each fix was checked
the same way.

## VDDA shorted to VSSA through the via columns

The first LVS reported the ports VDDA and VSSA shorted. A metal-only connectivity run of the GDS in KLayout put
VDDA, VSSA, SENSE, SUM, IREF, OUT and every VCM line on one net. The via columns from a pin up to met5 were drawn
with the kit helper that fills one area on every level, so each level got the 1.42 µm pad that via4 needs. Those
pads landed on neighbouring tracks inside the cells, for example on an internal met2 net beside the feedback
switch's IREF pin. The access search had kept clear of the other nets only by the smaller pad of each level.

The macro now draws one cut a level, with each pad only as large as its own cut needs. The pad on the pin's own
layer keeps to the track, so it sits between the neighbouring tracks of a cell as dense as the comparator's,
whose tracks are 0.3 µm wide on a 0.85 µm pitch.

## SUM crossed by its own shield and by SENSE

With the columns mended, SUM was still joined to VSSA and SENSE. The grounded run below the SUM trunk started west
of the selector's SUM riser and crossed it, a met4 jumper meant to tie the two shields crossed the trunk, and
SENSE reached its pin on the selector's east side across the selector's SUM riser. The shields now start east of
the risers they would cross, each ties to the switch's ground rail through met3 under the trunk, and SENSE lands
on its track west of SUM.

## The pedestal left off SUM

LVS then found one nfet short of SUM, in a net of its own. The V-to-I reference's pedestal pin had its riser up
to the trunk's height, but the trunk began at the selector's riser, 3.4 µm east of it. The trunk now runs from
the westmost riser.

## VCM lines over Cint

The first full extraction gave 15 fF between SUM and VCM_DUMP. The comparator's and the regulator's VCM lines ran
on met5 straight across the integrator, over Cint, whose met4 top plate is SUM. They now rise west of the
capacitor and cross above the integrator, which leaves 0.09 fF. Running side by side at 3.8 µm for their whole
length, the two lines also carried 45 fF between them. With 6.8 µm between them in the corridor and above the
integrator this fell to 29 fF, which is 2.3 % of the 1.25 pF that filters each tap in armos_bias. The rest is the
120 µm where they leave the bias together.
