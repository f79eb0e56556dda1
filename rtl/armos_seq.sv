// Wake-up sequencer of the ARMOS channel.
// A rising edge of EN, synchronised to CLK, starts one sequence: the analog is enabled, and the open input, then the
// external resistor, then the sensor are each settled with the integrator held in reset for SETTLE cycles and then
// converted for CYCLES cycles. The comparator decides on the rising edge, so Q is counted on the falling edge half a
// cycle later. At the end the analog is powered down and READY holds the three counts until EN falls, which resets all.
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
    output logic        READY
);

  typedef enum logic [2:0] {
    IDLE       = 3'd0,
    SETTLING   = 3'd1,
    CONVERTING = 3'd2,
    DONE       = 3'd3
  } state_t;

  localparam int CountWidth = $clog2(CYCLES + SETTLE + 1);

  state_t                state;
  logic   [1:0]          channel;
  logic   [CountWidth-1:0] cycle;
  logic   [2:0]          en_sync;
  logic                  counting;
  logic   [11:0]         count;

  // EN synchroniser, cleared while EN is low
  always_ff @(posedge CLK or negedge EN) begin
    if (!EN) en_sync <= '0;
    else en_sync <= {en_sync[1:0], 1'b1};
  end

  wire start = en_sync[1] && !en_sync[2];

  // sequence
  always_ff @(posedge CLK or negedge EN) begin
    if (!EN) begin
      state    <= IDLE;
      channel  <= 2'd0;
      cycle    <= '0;
      counting <= 1'b0;
      READY    <= 1'b0;
    end else begin
      case (state)
        IDLE: begin
          if (start) begin
            state   <= SETTLING;
            channel <= 2'd0;
            cycle   <= '0;
          end
        end

        SETTLING: begin
          if (cycle == CountWidth'(SETTLE - 1)) begin
            state    <= CONVERTING;
            cycle    <= '0;
            counting <= 1'b1;
          end else begin
            cycle <= cycle + 1'b1;
          end
        end

        CONVERTING: begin
          if (cycle == CountWidth'(CYCLES - 1)) begin
            counting <= 1'b0;
            cycle    <= '0;
            if (channel == 2'd2) begin
              state <= DONE;
              READY <= 1'b1;
            end else begin
              state   <= SETTLING;
              channel <= channel + 1'b1;
            end
          end else begin
            cycle <= cycle + 1'b1;
          end
        end

        DONE: state <= DONE;

        default: begin
          state    <= IDLE;
          counting <= 1'b0;
          READY    <= 1'b0;
        end
      endcase
    end
  end

  // Q counter on the falling edge
  always_ff @(negedge CLK or negedge EN) begin
    if (!EN) count <= '0;
    else if (!counting) count <= '0;
    else if (Q) count <= count + 1'b1;
  end

  // Results latch when a conversion ends; the counter still holds the last sample then.
  always_ff @(posedge CLK or negedge EN) begin
    if (!EN) begin
      N0   <= '0;
      NEXT <= '0;
      NSNS <= '0;
    end else if (state == CONVERTING && cycle == CountWidth'(CYCLES - 1)) begin
      case (channel)
        2'd0: N0 <= count;
        2'd1: NEXT <= count;
        default: NSNS <= count;
      endcase
    end
  end

  // analog controls
  wire active = (state == SETTLING) || (state == CONVERTING);
  assign ENA      = active;
  assign INT_RST  = (state == SETTLING);
  assign SEL_OPEN = active && channel == 2'd0;
  assign SEL_EXT  = active && channel == 2'd1;
  assign SEL_SNS  = active && channel == 2'd2;

endmodule
