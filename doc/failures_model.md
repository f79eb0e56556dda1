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
no longer matches its schematic, so its inner nets lose their names. The model bench probes VFB inside armos_vtoi
and stopped with an ngspice error at every corner, which signoff counts as no catch. The bench must read the
V-to-I reference from its ports, or from a net labelled in the cell's top, before this fault can be caught. The
fault stays in the configuration and on the open list as a miss. The circuit fault that moves a model figure is
chsel_open_source_on_rext, the open-input cascode's source on the REXT pad, which the model catches at tt with
N0 = 2048 and a calibrated error of +531 % (`signoff sim` on a patched copy).
