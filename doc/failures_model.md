# Behavioural model: failures met while building its bench

All figures come from `signoff sim signoff/armos.toml model --corner CORNER` on the drawn core's extraction, or from
the block decks of the model bench run by hand at tt.

## Charge per transition needs 0.05 ns steps

The feedback switch's charge per transition read +0.68 fC at tt with 0.05 ns steps, but -0.87 fC with 0.2 ns steps
and +0.19 fC with 1 ns steps. The deck keeps 0.05 ns and shortens the run instead: it starts from the operating
point with the reference dumped and measures two periods after 0.5 us, which gave 0.682 fC against 0.684 fC from a
7 us start. It costs about 18 s a corner.

## Operating point of many networks in one deck

Nine channel networks in one deck failed the direct Newton solution and went through gmin stepping (12 s of 18 s),
and sixteen mismatch copies took 60 s. One network per nominal deck solves directly in about 1.2 s. The mismatch
copies start from `.nodeset` values of the nominal Rext network, which gave the same offsets to six digits in a
third of the time.

## Comparator threshold not simulated

A slow ramp at the comparator's input, with VCM from its own bias cell, never found the threshold. With 2 kOhm
alone at INP the kickback pulled INP down by 100 mV at each decision, and with 9 pF added the kickback lifted VCM by
more than the ramp moved INP, so the decisions never changed. The model takes the threshold at VCM. Only the reset
state less the threshold enters a count, and it moves a count by less than one.

## Planted pedestal fault not caught

With the gate of XMP_O dropped on ENB (tests/faults/vtoi_pedestal_gate_on_enb.patch) the extraction of armos_vtoi
no longer matches its schematic, so its inner nets lose their names. The model bench probed VFB inside armos_vtoi
for the V-to-I offset and the mirror's share of the mismatch, and stopped with an ngspice error at every corner,
which signoff counts as no catch.

The bench now reads no net inside a drawn cell. Iref is read at the feedback switch's port as before, and the
V-to-I offset and the mirror's error are taken together as Iref·Rref − VREF, with Rref from the resistor bank.
Over the mismatch copies their spread is one term, the spread of Iref·Rref/VREF, beside the drive amplifier's
offset. The channel bench, which no planted fault reruns with a broken match, still reads Iref as VFB over
the bank's Rref. A second reference of the corner read at its IREF port gave the same 13.96 uA at tt, but made
every channel run half as long again.

The patched copy then ran, but still gave N0 = 1 at ss and ff (`signoff sim ... model` on a patched copy). Without
the pedestal the open input carries only the leakage of the open cascode, well under a nanoampere. The count
of 1 came from the reset state alone: it sits 0.15 mV (ss) and 0.8 mV (ff) above the threshold that the model
takes at VCM, so the decision made in reset was a one, and the leakage never brought in another step. On a die
that decision compares the integrator's offset with the comparator's (about 6.5 mV sigma), so it falls either
way, and it says nothing about whether the offset is measured. The open count of the open_count row is now the
count that the input's own charge buys from one step below the threshold. It is 8 at ss and ff with the
pedestal and 0 without, so the fault is caught. The count from the simulated reset state is still printed as
n0_reset_state_counts, and calibration uses it.

## Planted selector fault not caught after the host's rules

With the host's rules in the model, the calibration sweep called the host's own computation, which refuses a
sequence whose calibration lies outside its window. The planted fault chsel_open_source_on_rext (the open
input's cascode on the REXT pad) makes N0 read 2047 of 2048, so the model bench stopped with "invalid
calibration" at every corner, cal_error_pct had no value, and signoff counted the fault as not caught (CI run of
9d5ab83). A part that the host rejects should fail the row, not leave it empty. The sweep now keeps the ratio
Rext·(NEXT − N0)/(NSNS − N0) of its own counts beside the host's verdict on each point, so the fault gives a
calibrated error of 531 % at tt, and row model_host_rejections counts the points that the host rejects (1601 of
1601 with the fault, 0 without, `signoff sim signoff/armos.toml model --corner tt_027C_1v80` on a patched copy and
on the tree itself).
