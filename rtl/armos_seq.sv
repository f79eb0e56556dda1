// Wake-up sequencer of the ARMOS channel.
// A rising edge of EN, synchronised to CLK, starts one sequence: the analog is enabled, and the open input, then the
// external resistor, then the sensor are each settled with the integrator held in reset for SETTLE cycles and then
// converted for CYCLES cycles. The comparator decides on the rising edge, so Q is counted on the falling edge half a
// cycle later. At the end the analog is powered down and READY holds the three counts until EN falls, which resets all.
// Each conversion also latches an over-range flag beside its count, set when its count of ones reaches 0.95*CYCLES,
// which tells the host that the input was shorted or out of range.
//
// There is no power-on reset, so the sequence state is a 16-bit token. EN low loads it with ARM, a start needs ARM and
// turns it into RUN, and the end of the third conversion needs RUN and turns it into DONE. READY is high only with
// DONE. A register that powers up at random while EN is already high therefore starts a sequence only if the token
// happens to hold ARM, and raises READY over counts that no whole sequence made only if it holds RUN or DONE. With
// unbiased, independent bits that is a chance of 2^-16 for each code, about 1 in 22,000 power-ups for any of the
// three. Real flip-flops power up with a bias of their own, so this figure is an estimate, and holding EN low for two
// clocks after VDDD is valid stays the operating condition.
`timescale 1ns / 1ps

module armos_seq #(
    parameter int CYCLES = 2048,
    parameter int SETTLE = 64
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

  // Every bit sets one code apart from the other two, and each code is the odd one out in at least four bits, so a
  // partial change between two codes never passes through the third.
  localparam logic [15:0] ARM = 16'hE269;
  localparam logic [15:0] RUN = 16'h2FB0;
  localparam logic [15:0] DONE = 16'h5C1E;

  localparam int CountWidth = $clog2(CYCLES + SETTLE + 1);

  // 0.95*CYCLES rounded up. The largest valid first-order count is 0.89*CYCLES, and a shorted pad with the
  // integrator's source limited in SETTLE reads a few counts under CYCLES, so a flag at CYCLES alone would miss it.
  localparam int OverRangeOnes = (19 * CYCLES + 19) / 20;

  // Keep synthesis from re-encoding the token as a state machine of three states, which would drop the protection.
  (* fsm_encoding = "none" *)
  logic [           15:0] token;
  logic [           15:0] token_next;
  logic [            1:0] channel;
  logic [            1:0] channel_next;
  logic                   settling;
  logic                   settling_next;
  logic [CountWidth-1:0] cycle;
  logic [CountWidth-1:0] cycle_next;
  logic [            2:0] en_sync;
  logic                   counting;
  logic [           11:0] ones;
  logic [           11:0] result;
  logic                   over_range;
  logic                   done_flag;

  // EN synchroniser, cleared while EN is low
  always_ff @(posedge CLK or negedge EN) begin
    if (!EN) en_sync <= '0;
    else en_sync <= {en_sync[1:0], 1'b1};
  end

  wire start = en_sync[1] && !en_sync[2];
  wire armed = token == ARM;
  wire running = token == RUN;
  wire phase_end = settling ? cycle >= CountWidth'(SETTLE - 1) : cycle >= CountWidth'(CYCLES - 1);
  wire conversion_end = running && !settling && phase_end;

  // next state
  // Any token other than ARM or RUN holds, with the channel state cleared, until EN falls. Under RUN the unused
  // channel 3 starts the sequence over from the open input.
  always_comb begin
    token_next    = token;
    channel_next  = 2'd0;
    settling_next = 1'b0;
    cycle_next    = '0;
    if (armed) begin
      if (start) begin
        token_next    = RUN;
        settling_next = 1'b1;
      end
    end else if (running) begin
      if (channel == 2'd3) begin
        settling_next = 1'b1;
      end else if (!phase_end) begin
        channel_next  = channel;
        settling_next = settling;
        cycle_next    = cycle + 1'b1;
      end else if (settling) begin
        channel_next = channel;
      end else if (channel == 2'd2) begin
        token_next = DONE;
      end else begin
        channel_next  = channel + 1'b1;
        settling_next = 1'b1;
      end
    end
  end

  wire run_next = token_next == RUN;

  // state and registered outputs
  always_ff @(posedge CLK or negedge EN) begin
    if (!EN) begin
      token     <= ARM;
      channel   <= 2'd0;
      settling  <= 1'b0;
      cycle     <= '0;
      counting  <= 1'b0;
      ENA       <= 1'b0;
      INT_RST   <= 1'b0;
      SEL_OPEN  <= 1'b0;
      SEL_EXT   <= 1'b0;
      SEL_SNS   <= 1'b0;
      done_flag <= 1'b0;
    end else begin
      token     <= token_next;
      channel   <= channel_next;
      settling  <= settling_next;
      cycle     <= cycle_next;
      counting  <= run_next && !settling_next;
      ENA       <= run_next;
      INT_RST   <= run_next && settling_next;
      SEL_OPEN  <= run_next && channel_next == 2'd0;
      SEL_EXT   <= run_next && channel_next == 2'd1;
      SEL_SNS   <= run_next && channel_next == 2'd2;
      done_flag <= token_next == DONE;
    end
  end

  // The flag is cleared at the first clock edge after power-up, and the token decode keeps READY low before it.
  assign READY = done_flag && token == DONE;

  // Q counter on the falling edge
  always_ff @(negedge CLK or negedge EN) begin
    if (!EN) ones <= '0;
    else if (!counting) ones <= '0;
    else if (Q) ones <= ones + 1'b1;
  end

  // reported count and over-range flag
  // In first order the reported count is the count of ones itself. The flag always comes from the count of ones.
  assign result = ones;
  assign over_range = ones >= 12'(OverRangeOnes);

  // Results latch when a conversion ends; the counter still holds the last sample then.
  always_ff @(posedge CLK or negedge EN) begin
    if (!EN) begin
      N0   <= '0;
      NEXT <= '0;
      NSNS <= '0;
      {OVR0, OVREXT, OVRSNS} <= '0;
    end else if (armed && start) begin
      N0   <= '0;
      NEXT <= '0;
      NSNS <= '0;
      {OVR0, OVREXT, OVRSNS} <= '0;
    end else if (conversion_end) begin
      case (channel)
        2'd0: {N0, OVR0} <= {result, over_range};
        2'd1: {NEXT, OVREXT} <= {result, over_range};
        2'd2: {NSNS, OVRSNS} <= {result, over_range};
        default: ;
      endcase
    end
  end

endmodule
