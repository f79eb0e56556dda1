// Sequencer for one segment of the 2048-cycle sequence bench: armos_seq itself, with its next channel held at
// CHANNEL. The sequence then wakes the analog and settles and converts that channel first, with the SETTLE and
// INT_RST timing of every conversion, and the bench runs the three conversions as three concurrent transients. The
// integrator is reset before every conversion, so each count depends only on its own segment.
`timescale 1ns / 1ps

module armos_seq_segment #(
    parameter int CYCLES  = 2048,
    parameter int CHANNEL = 0
) (
    input  logic        CLK,
    input  logic        EN,
    input  logic        Q,
    output logic        ENA,
    output logic        SEL_OPEN,
    output logic        SEL_EXT,
    output logic        SEL_SNS,
    output logic        INT_RST,
    output logic [11:0] N0,
    output logic [11:0] NEXT,
    output logic [11:0] NSNS,
    output logic        READY,
    output logic        OVR0,
    output logic        OVREXT,
    output logic        OVRSNS
);

  armos_seq #(.CYCLES(CYCLES)) sequencer (.*);

  // After the open input and Rext the sequence would step on to the next channel; held here, it settles the same
  // channel again, and the bench ends before that second count.
  initial force sequencer.channel_next = 2'(CHANNEL);

endmodule
