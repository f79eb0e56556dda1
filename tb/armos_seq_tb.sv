// Self-checking testbench of armos_seq around a behavioural model of the channel
`timescale 1ns / 1ps

module armos_seq_tb #(
    parameter int CYCLES = 2048,
    parameter int SETTLE = 64
);

  localparam real Period = 200.0;
  localparam int Phase = SETTLE + CYCLES;
  localparam int Sequence = 3 * Phase;

  // The third rising edge after EN starts the sequence, as the synchroniser and the start edge take two.
  localparam int StartEdge = 3;
  localparam int EndEdge = StartEdge + Sequence;

  // ones density of each input, in units of 1/Full
  // Full is fine enough that every count up to CYCLES - 1 has a density of its own at 2048 cycles.
  localparam int Full = 65536;
  localparam int DensityOpen = 5 * Full / 1024;
  localparam int DensityExt = 296 * Full / 1024;
  localparam int DensitySensor = 736 * Full / 1024;

  // over-range threshold, 0.95*CYCLES rounded up
  localparam int OverRangeOnes = (95 * CYCLES + 99) / 100;

  logic CLK = 1'b0;
  logic EN;
  logic Q;
  logic ENA, SEL_OPEN, SEL_EXT, SEL_SNS, INT_RST, READY, OVR0, OVREXT, OVRSNS;
  logic [11:0] N0, NEXT, NSNS;

  // densities of the open input, Rext and the sensor in the running sequence
  int density[3] = '{DensityOpen, DensityExt, DensitySensor};

  armos_seq #(
      .CYCLES(CYCLES),
      .SETTLE(SETTLE)
  ) dut (
      .*
  );

  int failures = 0;
  int messages = 0;

  task automatic check(input bit condition, input string message);
    if (!condition) begin
      failures++;
      if (messages < 40) $display("FAIL at %0t ns: %s", $time, message);
      messages++;
    end
  endtask

  initial begin
    Q = 1'b0;
    level = 0;

    // Power-up mode keeps EN high from time zero, so nothing but the random initial state is set.
    EN = $test$plusargs("powerup") ? 1'b1 : 1'b0;
    forever #(Period / 2) CLK = ~CLK;
  end

  // channel model
  // A first-order loop: the integrator gains the selected density each cycle and loses Full for a one. The
  // comparator decides on the rising edge and its latch drives Q 5 ns later. INT_RST and ENA low hold it at zero.
  // A density above Full stands for a pad that rails the integrator, which the reset then holds at Full, so
  // every decision of the conversion is a one.
  int level;

  function automatic int selected_density();
    return (SEL_OPEN ? density[0] : 0) + (SEL_EXT ? density[1] : 0) + (SEL_SNS ? density[2] : 0);
  endfunction

  always @(posedge CLK) Q <= #5 (level >= Full);

  always @(negedge CLK) begin
    if (INT_RST || !ENA) level <= selected_density() > Full ? Full : 0;
    else level <= level + selected_density() - (Q ? Full : 0);
  end

  // The count of an ideal conversion: decisions 0 to CYCLES-1 after the release of the integrator.
  function automatic int expected_count(input int ones_density);
    int integrator = ones_density > Full ? Full : 0;
    int ones = 0;
    for (int k = 0; k < CYCLES; k++) begin
      if (integrator >= Full) begin
        ones++;
        integrator -= Full;
      end
      integrator += ones_density;
    end
    return ones;
  endfunction

  // The smallest density whose ideal count reaches target, or a railed pad for a count of CYCLES
  function automatic int density_for(input int target);
    int low = 0;
    int high = Full;
    int middle;
    if (target >= CYCLES) return 2 * Full;
    while (low < high) begin
      middle = (low + high) / 2;
      if (expected_count(middle) >= target) high = middle;
      else low = middle + 1;
    end
    return low;
  endfunction

  // counts and flags of the three conversions against the model
  task automatic check_results(input string when);
    logic [11:0] counts[3];
    logic flags[3];
    int expected;
    counts = '{N0, NEXT, NSNS};
    flags = '{OVR0, OVREXT, OVRSNS};
    for (int channel = 0; channel < 3; channel++) begin
      expected = expected_count(density[channel]);
      check(counts[channel] == 12'(expected),
            $sformatf("%s: count %0d = %0d, expected %0d", when, channel, counts[channel], expected));
      check(flags[channel] == (expected >= OverRangeOnes),
            $sformatf("%s: flag %0d = %b at an expected count of %0d (threshold %0d)", when, channel, flags[channel],
                      expected, OverRangeOnes));
    end
  endtask

  // safety monitors
  // Each is sampled 1 ns after every clock edge and counts a failure once for each stretch of violation.
  bit ready_allowed = 1'b0;
  bit monitors_on = 1'b0;
  bit [3:0] violating = '0;

  task automatic monitor(input logic [1:0] index, input bit bad, input string message);
    if (bad && !violating[index]) check(1'b0, message);
    violating[index] = bad;
  endtask

  always @(CLK) begin
    #1;
    if (monitors_on) begin
      monitor(0, int'(SEL_OPEN) + int'(SEL_EXT) + int'(SEL_SNS) > 1, "more than one select is high");
      monitor(1, !ENA && (SEL_OPEN || SEL_EXT || SEL_SNS || INT_RST), "a select or INT_RST is high while ENA is low");
      monitor(2, READY && !ready_allowed, "READY is high without a whole sequence since the last EN edge");
      monitor(3, READY && ENA, "READY and ENA are high together");
    end
  end

  // steps
  task automatic drop_enable(input int low_cycles);
    @(negedge CLK);
    #30 EN = 1'b0;
    ready_allowed = 1'b0;
    #1;
    check(!ENA && !SEL_OPEN && !SEL_EXT && !SEL_SNS && !INT_RST && !READY, "an output stays high after EN falls");
    check(N0 == 0 && NEXT == 0 && NSNS == 0, "a count is not cleared by EN low");
    check(!OVR0 && !OVREXT && !OVRSNS, "a flag is not cleared by EN low");
    repeat (low_cycles) @(posedge CLK);
  endtask

  task automatic raise_enable();
    @(negedge CLK);
    #30 EN = 1'b1;
  endtask

  // One sequence after an EN rising edge, sampled after every rising edge. A positive abort_edge stops the sampling
  // there, and the caller then drops EN.
  task automatic run_sequence(input int abort_edge, input int hold_cycles);
    int ena_cycles = 0, ena_rises = 0, ena_first = -1, ena_last = -1;
    int select_cycles[3] = '{0, 0, 0};
    int select_rises[3] = '{0, 0, 0};
    int select_first[3] = '{-1, -1, -1};
    int select_last[3] = '{-1, -1, -1};
    int reset_cycles[3] = '{0, 0, 0};
    int reset_rises = 0, reset_misplaced = 0;
    int ready_first = -1, ready_drops = 0, count_changes = 0, early_results = 0;
    logic [38:0] ready_counts = '0;
    logic [2:0] selects, previous_selects = '0;
    logic [2:0] flags;
    logic [11:0] counts[3];
    logic previous_ena = 1'b0, previous_reset = 1'b0, previous_ready = 1'b0;
    int last_edge = abort_edge > 0 ? abort_edge : EndEdge + hold_cycles;

    raise_enable();
    for (int edge_index = 1; edge_index <= last_edge; edge_index++) begin
      @(posedge CLK);
      #1;
      selects = {SEL_SNS, SEL_EXT, SEL_OPEN};
      flags = {OVRSNS, OVREXT, OVR0};
      counts = '{N0, NEXT, NSNS};

      if (ENA) begin
        ena_cycles++;
        if (ena_first < 0) ena_first = edge_index;
        ena_last = edge_index;
      end
      if (ENA && !previous_ena) ena_rises++;

      for (int channel = 0; channel < 3; channel++) begin
        if (selects[channel]) begin
          select_cycles[channel]++;
          if (select_first[channel] < 0) select_first[channel] = edge_index;
          select_last[channel] = edge_index;
          if (INT_RST) reset_cycles[channel]++;
          if (INT_RST && edge_index - select_first[channel] >= SETTLE) reset_misplaced++;
        end
        if (selects[channel] && !previous_selects[channel]) select_rises[channel]++;
        if (selects[channel] && (flags[channel] || counts[channel] != 0)) early_results++;
      end
      if (INT_RST && selects == 3'b000) reset_misplaced++;
      if (INT_RST && !previous_reset) reset_rises++;

      if (READY && ready_first < 0) begin
        ready_first = edge_index;
        ready_counts = {N0, NEXT, NSNS, flags};
      end
      if (previous_ready && !READY) ready_drops++;
      if (READY && {N0, NEXT, NSNS, flags} != ready_counts) count_changes++;

      previous_selects = selects;
      previous_ena = ENA;
      previous_reset = INT_RST;
      previous_ready = READY;
      if (edge_index == EndEdge - 1 && abort_edge <= 0) ready_allowed = 1'b1;
    end

    check(early_results == 0,
          $sformatf("a count or flag was set before its conversion ended, in %0d cycles", early_results));
    if (abort_edge > 0) begin
      check(ready_first < 0, $sformatf("READY rose at edge %0d of a sequence cut at edge %0d", ready_first, abort_edge));
      return;
    end

    // order and lengths
    check(ena_rises == 1 && ena_first == StartEdge && ena_cycles == Sequence,
          $sformatf("ENA rose %0d times, first at edge %0d, for %0d cycles (expected once at %0d for %0d)",
                    ena_rises, ena_first, ena_cycles, StartEdge, Sequence));
    for (int channel = 0; channel < 3; channel++) begin
      check(select_rises[channel] == 1 && select_cycles[channel] == Phase
            && select_first[channel] == StartEdge + channel * Phase,
            $sformatf("select %0d rose %0d times, first at edge %0d, for %0d cycles (expected once at %0d for %0d)",
                      channel, select_rises[channel], select_first[channel], select_cycles[channel],
                      StartEdge + channel * Phase, Phase));
      check(reset_cycles[channel] == SETTLE,
            $sformatf("INT_RST held %0d cycles on select %0d (expected %0d)", reset_cycles[channel], channel, SETTLE));
    end
    check(select_first[0] < select_first[1] && select_first[1] < select_first[2],
          "the selects do not come in the order open, Rext, sensor");
    check(select_last[0] + 1 == select_first[1] && select_last[1] + 1 == select_first[2],
          "the selects leave a gap or overlap");
    check(reset_rises == 3 && reset_misplaced == 0,
          $sformatf("INT_RST rose %0d times and was high %0d times outside the settling", reset_rises, reset_misplaced));

    // READY and counts
    check(ready_first == EndEdge && ena_last == EndEdge - 1,
          $sformatf("READY rose at edge %0d and ENA fell after edge %0d (expected %0d)", ready_first, ena_last, EndEdge));
    check(ready_drops == 0, "READY fell while EN was high");
    check(count_changes == 0, $sformatf("the counts or flags changed in %0d cycles with READY high", count_changes));
    check_results("sequence");
    $display("sequence: N0 = %0d, NEXT = %0d, NSNS = %0d, OVR0 = %b, OVREXT = %b, OVRSNS = %b, READY at edge %0d",
             N0, NEXT, NSNS, OVR0, OVREXT, OVRSNS, ready_first);
  endtask

  // Power-up with EN already high: nothing may start and READY must stay low for longer than a whole sequence.
  task automatic power_up_check();
    int ena_cycles = 0;
    $display("power-up state: token %h, synchroniser %b, READY flag %b", dut.token, dut.en_sync, dut.done_flag);
    $display("powerup_token = %h", dut.token);
    monitor(2, READY, "READY is high at power-up");
    monitors_on = 1'b1;
    @(posedge CLK);
    repeat (Sequence + 20) begin
      @(posedge CLK);
      #1;
      if (ENA) ena_cycles++;
    end
    check(ena_cycles == 0, $sformatf("a sequence started without an EN edge (ENA high for %0d cycles)", ena_cycles));
  endtask

  // EN dropped and raised again: just before the start, in the first settling, inside the open-input conversion, at
  // the change from Rext to the sensor, inside the sensor conversion, and after the last converting edge
  localparam int Aborts = 6;
  int abort_edges[Aborts] = '{StartEdge - 1, StartEdge + 1, StartEdge + SETTLE + CYCLES / 2, StartEdge + 2 * Phase,
                              StartEdge + 2 * Phase + SETTLE + 3, EndEdge - 1};
  int low_cycles[Aborts] = '{2, 1, 2, 3, 1, 2};

  int range_counts[4] = '{OverRangeOnes - 1, OverRangeOnes, CYCLES, 0};
  int aimed[3];

  initial begin
    #1;
    if ($test$plusargs("powerup")) begin
      power_up_check();
      drop_enable(2);
      run_sequence(0, 20);
    end else begin
      // EN low from time zero for the two clocks that the operating condition asks for
      repeat (2) @(posedge CLK);
      #1;
      check(!ENA && !SEL_OPEN && !SEL_EXT && !SEL_SNS && !INT_RST && !READY, "an output is high with EN low");
      monitors_on = 1'b1;
      run_sequence(0, 20);

      for (int abort = 0; abort < Aborts; abort++) begin
        drop_enable(low_cycles[abort]);
        run_sequence(abort_edges[abort], 0);
        drop_enable(2);
        run_sequence(0, 5);
      end

      // A glitch on EN shorter than a clock period, in the Rext conversion, restarts the sequence too.
      drop_enable(2);
      run_sequence(StartEdge + Phase + CYCLES / 2, 0);
      @(negedge CLK);
      #30 EN = 1'b0;
      ready_allowed = 1'b0;
      #50 EN = 1'b1;
      run_after_glitch();

      // Over-range: each channel in turn just under the threshold, at it, at CYCLES and at 0. The model's aim is
      // printed and checked, because a density that misses the threshold by one would show nothing.
      for (int phase = 0; phase < 4; phase++) begin
        for (int channel = 0; channel < 3; channel++) begin
          aimed[channel] = range_counts[(phase + channel) % 4];
          density[channel] = density_for(aimed[channel]);
          check(expected_count(density[channel]) == aimed[channel],
                $sformatf("no density gives a count of %0d on channel %0d", aimed[channel], channel));
        end
        $display("aim: counts %0d %0d %0d, flags %0d %0d %0d", expected_count(density[0]),
                 expected_count(density[1]), expected_count(density[2]), expected_count(density[0]) >= OverRangeOnes,
                 expected_count(density[1]) >= OverRangeOnes, expected_count(density[2]) >= OverRangeOnes);
        drop_enable(2);
        run_sequence(0, 5);
      end
    end
    drop_enable(1);
    $display("failures = %0d", failures);
    $finish;
  end

  // After the glitch EN is already high, so the edges count from the glitch's rising edge.
  task automatic run_after_glitch();
    int ena_first = -1, ena_cycles = 0, ready_first = -1;
    for (int edge_index = 1; edge_index <= EndEdge + 5; edge_index++) begin
      @(posedge CLK);
      #1;
      if (ENA) begin
        ena_cycles++;
        if (ena_first < 0) ena_first = edge_index;
      end
      if (READY && ready_first < 0) ready_first = edge_index;
      if (edge_index == EndEdge - 1) ready_allowed = 1'b1;
    end
    check(ena_first == StartEdge && ena_cycles == Sequence && ready_first == EndEdge,
          $sformatf("after an EN glitch ENA rose at edge %0d for %0d cycles and READY at %0d", ena_first, ena_cycles,
                    ready_first));
    check_results("after an EN glitch");
  endtask

endmodule
