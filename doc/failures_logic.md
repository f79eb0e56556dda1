# Design failures: the wake-up sequencer

## Power-up with EN already high

The earlier sequencer kept its state in three bits, and READY was a plain flip-flop. We ran it
through the new testbench in Verilator with `--x-initial unique` (the testbench's lines that print the token were
left out, since that design has none). From EN low it passed every check at both parameter sets. With EN high from
time zero it failed all eight power-up seeds at both parameter sets, with one to three failed checks each: READY
high at time zero, READY high over counts of a partial sequence, ENA high together with READY, and sequences of up
to 6,356 cycles that started with no EN edge.

Fix: the sequence state is a 16-bit token that EN low loads with ARM, a start turns into RUN and the end of the
third conversion into DONE. READY needs DONE both in its flip-flop and in a decode of the token. The eight seeds
now pass, and the residual chance is that of the token matching a code at power-up.

## The token re-encoded by synthesis

A check synthesis with Yosys (`read_slang`, `synth -top armos_seq`) reported "Found FSM state register
armos_seq.token" and re-encoded it with the three reachable codes, which left 75 flip-flops and no 16-bit token.
The random-state protection would have been lost in the gates while every RTL simulation still passed.

Fix: the token carries `(* fsm_encoding = "none" *)`. The first codes also had two bits equal in all three codes,
and such a bit only ever holds its reset value, so synthesis may take it for a constant (those codes were not
synthesised with the attribute). The codes were chosen again so that each bit sets one code apart from the other
two. Yosys then keeps all 16 token flip-flops. It merges
channel and settling with the select and INT_RST flip-flops, which hold the same values.

## The reset test missed an output

The first reset test packed the outputs into a 41-bit vector, but ENA, four other controls, three 12-bit counts
and READY are 42 bits, so ENA fell off the top. A copy of the sequencer without ENA's asynchronous clear, which
leaves ENA unknown while EN is low, still gave reset_unknowns = 0.

Fix: the vector is 42 bits wide, and that copy now gives reset_unknowns = 1. The bench also refuses a run in
which all 42 bits were not unknown before EN fell, since such a run cannot show a reset.

## Not shown by these benches

A glitch on a decoded select is a gate-delay effect, which a zero-delay RTL simulation cannot show. The selects
now come straight from flip-flops, so no decode is left to glitch. No gate-level simulation of the synthesised
netlist was run here.
