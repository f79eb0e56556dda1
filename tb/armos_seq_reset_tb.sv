// Reset test of armos_seq in Icarus: every output known after EN low, from the all-X start
`timescale 1ns / 1ps

module armos_seq_reset_tb;

  localparam real Period = 200.0;
  localparam int Sequence = 3 * (64 + 2048);
  localparam int Outputs = 45;

  // inputs start unknown, like every register of the sequencer
  logic CLK;
  logic EN;
  logic Q;
  wire ENA, SEL_OPEN, SEL_EXT, SEL_SNS, INT_RST, READY, OVR0, OVREXT, OVRSNS;
  wire [11:0] N0, NEXT, NSNS;

  armos_seq dut (.*);

  wire [Outputs-1:0] outputs = {ENA, SEL_OPEN, SEL_EXT, SEL_SNS, INT_RST, N0, NEXT, NSNS, READY, OVR0, OVREXT, OVRSNS};
  logic [Outputs-1:0] ever_unknown = '0;
  int samples = 0;

  int decisions = 0;
  logic ready_at_end;
  logic [Outputs-1:0] initial_unknown;

  function automatic logic [Outputs-1:0] unknown_bits();
    logic [Outputs-1:0] unknown;
    for (int bit_index = 0; bit_index < Outputs; bit_index++)
      unknown[bit_index] = outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1;
    return unknown;
  endfunction

  task automatic sample(input string when);
    logic [Outputs-1:0] unknown;
    unknown = unknown_bits();
    if (unknown != 0 && (ever_unknown | unknown) != ever_unknown)
      $display("unknown outputs %b %s", unknown, when);
    ever_unknown |= unknown;
    samples++;
  endtask

  initial begin
    #50;
    initial_unknown = unknown_bits();
    $display("unknown outputs before EN low: %0d of %0d", $countones(initial_unknown), Outputs);

    // EN low with the clock and Q still unknown: the asynchronous clear alone
    EN = 1'b0;
    #1 sample("1 ns after EN fell, clock unknown");

    // two clocks with EN low, then a whole sequence and a restart
    Q = 1'b0;
    CLK = 1'b0;
    fork
      forever #(Period / 2) CLK = ~CLK;
      forever @(posedge CLK) Q <= #5 (decisions++ % 3 == 0);
    join_none
    repeat (2) @(posedge CLK);
    #1 sample("after two clocks with EN low");
    @(negedge CLK);
    #30 EN = 1'b1;
    repeat (2 * (Sequence + 20)) begin
      @(CLK);
      #1 sample("during the sequence");
    end
    ready_at_end = READY;
    $display("end of the sequence: READY = %b, N0 = %0d, NEXT = %0d, NSNS = %0d", READY, N0, NEXT, NSNS);
    EN = 1'b0;
    #1 sample("after EN fell at the end");

    $display("samples = %0d", samples);
    $display("reset_unknowns = %0d", $countones(ever_unknown));
    $finish;
  end

endmodule
