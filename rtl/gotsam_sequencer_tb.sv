// Self-checking testbench of the sequencer driving the real-number model at both rates and the test length.

`timescale 1ns / 1ps

module gotsam_sequencer_tb;

  // TIMING AND MODES
  localparam real PERIOD = 1e3 / 12.582912;  // ns
  localparam int RESET_CLOCKS = 8;
  localparam int WAKE_CLOCKS = 16;
  localparam int RELEASE_EDGES = 3;  // rising edges from RST_N release to clock 0
  localparam int LISTED = 200;  // failures printed in full
  localparam int CLOCK_LIMIT = 80000;
  localparam real TOLERANCE = 1e-6;  // V

  localparam int FAST = 0;  // 4096 Hz
  localparam int SLOW = 1;  // 1024 Hz
  localparam int TEST = 2;  // test length

  function automatic int sample_clocks(input int mode);
    return mode == TEST ? 40 : mode == SLOW ? 3048 : 744;
  endfunction

  function automatic int conversion_clocks(input int mode);
    return mode == TEST ? 32 : mode == SLOW ? 3072 : 768;
  endfunction

  function automatic int slot_clocks(input int mode);
    return RESET_CLOCKS + conversion_clocks(mode);
  endfunction

  function automatic int frame_clocks(input int mode);
    return sample_clocks(mode) + 3 * slot_clocks(mode);
  endfunction

  function automatic string mode_name(input int mode, input logic frame_rate);
    if (mode == TEST) return frame_rate ? "test length at 1024 Hz" : "test length at 4096 Hz";
    return mode == SLOW ? "1024 Hz" : "4096 Hz";
  endfunction

  // DEVICES
  logic       clk = 1'b0;
  logic       rst_n;
  logic       rate;
  logic       test_length;
  wire        sample;
  wire        feedback;
  wire        hold;
  wire  [2:0] select;
  wire  [2:0] active;
  wire        cmfb_refresh;
  wire        cmfb_transfer;
  wire        half;
  wire        mod_reset;
  wire  [1:0] channel;
  real        source[3];
  real        input0;
  real        input1;
  real        input2;
  wire real   vm;

  always #(PERIOD / 2) clk = ~clk;

  gotsam_sequencer sequencer (
      .clk, .rst_n, .rate, .test_length, .sample, .feedback, .hold, .select, .active,
      .cmfb_refresh, .cmfb_transfer, .half, .mod_reset, .channel
  );

  gotsam_model model (
      .clk, .sample, .feedback, .hold, .select, .active, .half, .mod_reset,
      .input0, .input1, .input2, .vm
  );

  // FRAME TABLES
  logic [11:0] table_fast[3072];
  logic [11:0] table_slow[12288];
  logic [11:0] table_test[160];
  string       folder;

  function automatic logic [11:0] expected(input int mode, input int clock);
    return mode == TEST ? table_test[clock] : mode == SLOW ? table_slow[clock] : table_fast[clock];
  endfunction

  function automatic logic [11:0] observed();
    return {sample, feedback, hold, select[0], select[1], select[2], active[0], active[1], active[2],
            cmfb_refresh, cmfb_transfer, mod_reset};
  endfunction

  function automatic string control_name(input int bit_index);
    string names[12] = '{"sample", "feedback", "hold", "select[0]", "select[1]", "select[2]",
                         "active[0]", "active[1]", "active[2]", "cmfb_refresh", "cmfb_transfer", "mod_reset"};
    return names[11 - bit_index];
  endfunction

  // FAILURES
  int failures = 0;

  task automatic fail(input string text);
    failures++;
    if (failures <= LISTED) $display("FAIL at %.3f us: %s", $realtime / 1e3, text);
  endtask

  // SOURCES
  // Each channel moves by up to a few mV a clock, so a sample taken one clock off shows on VM.
  real amplitude[3] = '{0.55, 0.45, 0.35};
  real frequency[3] = '{7.1e3, 11.3e3, 16.7e3};
  real phase[3] = '{0.0, 2.094, 4.189};

  always @(negedge clk) begin
    for (int k = 0; k < 3; k++)
      source[k] = amplitude[k] * $sin(6.283185307 * frequency[k] * $realtime * 1e-9 + phase[k]);
    input0 = source[0];
    input1 = source[1];
    input2 = source[2];
  end

  // FRAME PREDICTION
  // The bench counts clocks on its own from the release of RST_N and takes each frame's mode
  // from the pins at the edge that starts it. The pins never change within 4 clocks of an edge
  // that starts a frame, so the synchronizer's delay does not matter.
  bit   running = 0;
  int   edges = 0;
  int   frames = 0;
  int   completed = 0;
  int   clock = 0;
  int   mode = FAST;
  logic frame_rate = 1'b0;
  int   total_clocks = 0;
  int   completed_in_mode[4] = '{0, 0, 0, 0};  // 4096, 1024, test at 4096, test at 1024
  real  held[3];

  task automatic start_frame();
    clock = 0;
    mode = test_length ? TEST : rate ? SLOW : FAST;
    frame_rate = rate;
    frames++;
  endtask

  always @(posedge clk) begin
    total_clocks++;
    if (rst_n !== 1'b1) begin
      if (running) $display("frame %0d: %s, cut by RST_N at clock %0d", frames, mode_name(mode, frame_rate), clock);
      running = 0;
      edges = 0;
    end else if (!running) begin
      edges++;
      if (edges == RELEASE_EDGES) begin
        running = 1;
        start_frame();
      end
    end else if (clock == frame_clocks(mode) - 1) begin
      completed++;
      completed_in_mode[mode == TEST ? 2 + frame_rate : mode]++;
      $display("frame %0d: %s, %0d clocks", frames, mode_name(mode, frame_rate), frame_clocks(mode));
      start_frame();
    end else clock++;
    if (running && clock == sample_clocks(mode) - 2)
      for (int k = 0; k < 3; k++) held[k] = source[k];
  end

  // RESET STATE
  // In reset the outputs equal clock 0 of every frame, with CHANNEL at 3.
  task automatic check_reset_state(input string where);
    logic [11:0] now = observed();
    for (int b = 0; b < 12; b++)
      if (now[b] !== table_fast[0][b])
        fail($sformatf("%s, %s is %b where the reset state has %b", where, control_name(b), now[b], table_fast[0][b]));
    if (channel !== 2'd3) fail($sformatf("%s, channel is %b where the reset state has 11", where, channel));
  endtask

  // PER-CLOCK CHECKS
  logic [11:0] previous;
  logic [1:0]  previous_channel;
  int          feedback_falls, sample_falls, feedback_fall, sample_fall;
  int          wake[3];
  bit          channel0_awake;
  bit          vm_wrong[3];

  function automatic int rule_channel(input int mode, input int clock);
    if (clock < sample_clocks(mode)) return 3;
    return (clock - sample_clocks(mode)) / slot_clocks(mode);
  endfunction

  task automatic check_clock();
    logic [11:0] now = observed();
    logic [11:0] due = expected(mode, clock);
    string       where = $sformatf("frame %0d (%s) clock %0d", frames, mode_name(mode, frame_rate), clock);
    int          selected = 0;

    // Table
    for (int b = 0; b < 12; b++)
      if (now[b] !== due[b]) fail($sformatf("%s, %s is %b where the table has %b", where, control_name(b), now[b], due[b]));
    if (half !== frame_rate) fail($sformatf("%s, half is %b where the frame's RATE was %b", where, half, frame_rate));
    if (channel !== rule_channel(mode, clock))
      fail($sformatf("%s, channel is %0d where %0d is due", where, channel, rule_channel(mode, clock)));

    // Sample edge
    if (clock == 0) begin
      feedback_falls = 0;
      sample_falls = 0;
      feedback_fall = -1;
      sample_fall = -1;
      wake = '{-1, -1, -1};
      channel0_awake = 1;
    end
    if (previous[10] === 1'b1 && feedback === 1'b0) begin
      feedback_falls++;
      feedback_fall = clock;
    end
    if (previous[11] === 1'b1 && sample === 1'b0) begin
      sample_falls++;
      sample_fall = clock;
    end
    if (feedback === 1'b1 && sample !== 1'b1) fail($sformatf("%s, feedback is closed while sample is open", where));
    if (clock == frame_clocks(mode) - 1) begin
      if (feedback_falls != 1 || sample_falls != 1)
        fail($sformatf("%s, the frame has %0d feedback and %0d sample openings where one of each is due", where,
                       feedback_falls, sample_falls));
      else if (sample_fall - feedback_fall != 1)
        fail($sformatf("%s, feedback opened at clock %0d and sample at clock %0d, not one clock later", where,
                       feedback_fall, sample_fall));
    end

    // Wake-up
    for (int k = 1; k < 3; k++) if (previous[5-k] === 1'b0 && active[k] === 1'b1) wake[k] = clock;
    if ((rule_channel(mode, clock) == 0 || rule_channel(mode, clock) == 3) && active[0] !== 1'b1) channel0_awake = 0;
    if (channel !== previous_channel && (channel === 2'd1 || channel === 2'd2) && clock - wake[channel] != WAKE_CLOCKS)
      fail($sformatf("%s, active[%0d] rose %0d clocks before its slot where %0d are due", where, channel,
                     clock - wake[channel], WAKE_CLOCKS));
    if (channel !== previous_channel && channel === 2'd1 && !channel0_awake)
      fail($sformatf("%s, active[0] dropped between the sample window and the end of slot 0", where));

    // Multiplexer
    // A wrong VM counts once for each selection, at its first clock.
    for (int k = 0; k < 3; k++)
      if (select[k] === 1'b1) begin
        selected++;
        if (previous[8-k] !== 1'b1) vm_wrong[k] = 0;
        if (!vm_wrong[k] && !(vm - held[k] <= TOLERANCE && held[k] - vm <= TOLERANCE)) begin
          vm_wrong[k] = 1;
          fail($sformatf("%s, VM is %.6f V while channel %0d, sampled at %.6f V, is selected", where, vm, k, held[k]));
        end
      end
    if (selected == 0 && vm != 0.0) fail($sformatf("%s, VM is %.6f V with no channel selected", where, vm));
    if (selected > 1) fail($sformatf("%s, %0d channels are selected at once", where, selected));
  endtask

  // DECIMATOR
  // A decimator closes each result when CHANNEL changes and integrates the clocks after MOD_RESET.
  logic [1:0] converting = 2'd3;
  int         reset_count, conversion_count, due_clocks;
  int         results = 0;
  bit         closed[3];

  task automatic clear_decimator();
    converting = 2'd3;
    reset_count = 0;
    conversion_count = 0;
    closed = '{0, 0, 0};
  endtask

  task automatic close_result();
    string where = $sformatf("frame %0d clock %0d", frames, clock);
    if (reset_count != RESET_CLOCKS)
      fail($sformatf("%s, the conversion of channel %0d had %0d clocks of MOD_RESET where %0d are due", where,
                     converting, reset_count, RESET_CLOCKS));
    if (conversion_count != due_clocks)
      fail($sformatf("%s, the conversion of channel %0d ran %0d clocks where %0d are due", where, converting,
                     conversion_count, due_clocks));
    closed[converting] = 1;
    if (converting == 2'd2) begin
      if (clock != 0) fail($sformatf("%s, the conversion of channel 2 closed away from the frame's end", where));
      if (closed[0] && closed[1]) results++;
      else fail($sformatf("%s, the frame closed channel 2 without results for channels 0 and 1", where));
      closed = '{0, 0, 0};
    end
  endtask

  task automatic step_decimator();
    if (channel !== converting) begin
      if (!(converting == 2'd3 ? channel === 2'd0 : converting == 2'd2 ? channel === 2'd3 : channel === converting + 1))
        fail($sformatf("frame %0d clock %0d, channel moved from %0d to %b", frames, clock, converting, channel));
      if (converting != 2'd3) close_result();
      converting = ^channel === 1'bx ? 2'd3 : channel;
      reset_count = 0;
      conversion_count = 0;
      due_clocks = conversion_clocks(mode);
    end
    if (converting != 2'd3) begin
      if (mod_reset === 1'b1) begin
        if (conversion_count > 0)
          fail($sformatf("frame %0d clock %0d, MOD_RESET rose inside the conversion of channel %0d", frames, clock, converting));
        reset_count++;
      end else conversion_count++;
    end
  endtask

  always @(negedge clk) begin
    if (rst_n !== 1'b1) begin
      check_reset_state($sformatf("in reset, clock %0d", total_clocks));
      clear_decimator();
    end else if (!running) begin
      check_reset_state($sformatf("after release, clock %0d", total_clocks));
      clear_decimator();
    end else begin
      check_clock();
      step_decimator();
    end
    previous = observed();
    previous_channel = channel;
  end

  // STIMULUS
  task automatic at_clock(input int frame, input int number);
    wait (running && frames == frame && clock == number);
    @(negedge clk);
  endtask

  task automatic pulse_reset(input logic next_rate, input logic next_length);
    #(PERIOD / 4) rst_n = 1'b0;
    #1 check_reset_state("1 ns after RST_N fell");
    repeat (3) @(negedge clk);
    rate = next_rate;
    test_length = next_length;
    repeat (5) @(negedge clk);
    #(PERIOD / 3) rst_n = 1'b1;
  endtask

  initial begin
    if (!$value$plusargs("tables=%s", folder)) $fatal(1, "the table folder is not given (+tables=FOLDER)");
    $readmemb({folder, "/table_4096.txt"}, table_fast);
    $readmemb({folder, "/table_1024.txt"}, table_slow);
    $readmemb({folder, "/table_test.txt"}, table_test);
    for (int mode = 0; mode < 3; mode++)
      for (int row = 0; row < frame_clocks(mode); row++)
        if (^expected(mode, row) === 1'bx)
          $fatal(1, "row %0d of the %s table is missing or not made of bits", row, mode_name(mode, 0));

    // Power-up in reset, pins unknown at first
    rst_n = 1'b0;
    rate = 1'bx;
    test_length = 1'bx;
    repeat (2) @(negedge clk);
    rate = 1'b0;
    test_length = 1'b1;
    repeat (8) @(negedge clk);
    #(PERIOD / 4) rst_n = 1'b1;

    // Rate changed in slot 1, test length dropped in the sample window
    at_clock(2, 100);
    rate = 1'b1;
    at_clock(3, 20);
    test_length = 1'b0;

    // A pin pulse in the window, then the rate in slot 0, of a 1024 Hz frame
    at_clock(4, 1000);
    test_length = 1'b1;
    at_clock(4, 2000);
    test_length = 1'b0;
    at_clock(4, 3048 + 1500);
    rate = 1'b0;

    // Rate in the 4096 Hz sample window, test length in the 1024 Hz slot 2
    at_clock(5, 300);
    rate = 1'b1;
    at_clock(6, 3048 + 2 * 3080 + 1234);
    test_length = 1'b1;
    at_clock(7, 60);
    rate = 1'b0;
    test_length = 1'b0;

    // Reset in slot 1 of a 4096 Hz frame, released into a 1024 Hz frame
    at_clock(8, 744 + 776 + 300);
    pulse_reset(1'b1, 1'b0);
    at_clock(9, 3048 + 3080 + 100);
    rate = 1'b0;
    test_length = 1'b1;

    // Reset in the sample window of a test frame, released into a 4096 Hz frame
    at_clock(10, 20);
    pulse_reset(1'b0, 1'b0);
    at_clock(11, 744 + 2 * 776 + 50);
    test_length = 1'b1;
    at_clock(12, 100);
    test_length = 1'b0;
    at_clock(14, 4);

    // Coverage
    if (completed_in_mode[FAST] < 2 || completed_in_mode[SLOW] < 2 || completed_in_mode[2] < 2 || completed_in_mode[3] < 1)
      fail($sformatf("too few whole frames ran (%0d at 4096 Hz, %0d at 1024 Hz, %0d and %0d at the test length)",
                     completed_in_mode[FAST], completed_in_mode[SLOW], completed_in_mode[2], completed_in_mode[3]));
    if (results != completed)
      fail($sformatf("%0d whole frames ran but %0d closed all three conversions", completed, results));

    if (failures > LISTED) $display("%0d further failures are not listed", failures - LISTED);
    $display("%0d frames, %0d clocks, %0d of them whole, %0d complete result sets", frames, total_clocks, completed, results);
    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    wait (total_clocks == CLOCK_LIMIT);
    $fatal(1, "the stimulus did not finish within %0d clocks", CLOCK_LIMIT);
  end

endmodule
