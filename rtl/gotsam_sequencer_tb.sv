// Self-checking testbench of the sequencer driving the real-number model at both rates and the test length.

`timescale 1ns / 1ps

module gotsam_sequencer_tb #(
    parameter int CHANNELS = 3
);

  // TIMING AND MODES
  localparam real PERIOD = 1e3 / 12.582912;  // ns
  localparam int RESET_CLOCKS = 8;
  localparam int WAKE_CLOCKS = 16;
  localparam int RELEASE_EDGES = 3;  // rising edges from RST_N release to clock 0
  localparam int LISTED = 200;  // failures printed in full
  localparam int CLOCK_LIMIT = 80000;
  localparam real TOLERANCE = 1e-6;  // V
  localparam int CONTROLS = 2 * CHANNELS + 6;  // bits of a table row
  localparam int CHANNEL_BITS = $clog2(CHANNELS + 1);
  localparam int NONE = 2 ** CHANNEL_BITS - 1;  // CHANNEL while no channel is on VM

  localparam int FAST = 0;  // 4096 Hz
  localparam int SLOW = 1;  // 1024 Hz
  localparam int TEST = 2;  // test length

  function automatic int sample_clocks(input int mode);
    if (mode == TEST) return 40;
    if (CHANNELS == 4) return mode == SLOW ? 3040 : 736;
    return mode == SLOW ? 3048 : 744;
  endfunction

  function automatic int conversion_clocks(input int mode);
    if (mode == TEST) return 32;
    if (CHANNELS == 4) return mode == SLOW ? 2304 : 576;
    return mode == SLOW ? 3072 : 768;
  endfunction

  function automatic int slot_clocks(input int mode);
    return RESET_CLOCKS + conversion_clocks(mode);
  endfunction

  function automatic int frame_clocks(input int mode);
    return sample_clocks(mode) + CHANNELS * slot_clocks(mode);
  endfunction

  function automatic string mode_name(input int mode, input logic frame_rate);
    if (mode == TEST) return frame_rate ? "test length at 1024 Hz" : "test length at 4096 Hz";
    return mode == SLOW ? "1024 Hz" : "4096 Hz";
  endfunction

  // DEVICES
  logic                    clk = 1'b0;
  logic                    rst_n;
  logic                    rate;
  logic                    test_length;
  wire                     sample;
  wire                     feedback;
  wire                     hold;
  wire  [CHANNELS-1:0]     select;
  wire  [CHANNELS-1:0]     active;
  wire                     cmfb_refresh;
  wire                     cmfb_transfer;
  wire                     half;
  wire                     mod_reset;
  wire  [CHANNEL_BITS-1:0] channel;
  real                     source[4];
  real                     input0;
  real                     input1;
  real                     input2;
  real                     input3;
  wire real                vm;

  always #(PERIOD / 2) clk = ~clk;

  gotsam_sequencer #(.CHANNELS(CHANNELS)) sequencer (
      .clk, .rst_n, .rate, .test_length, .sample, .feedback, .hold, .select, .active,
      .cmfb_refresh, .cmfb_transfer, .half, .mod_reset, .channel
  );

  gotsam_model #(.CHANNELS(CHANNELS)) model (
      .clk, .sample, .feedback, .hold, .select, .active, .half, .mod_reset,
      .input0, .input1, .input2, .input3, .vm
  );

  // FRAME TABLES
  // Rows hold sample, feedback, hold, each select, each active, refresh, transfer and
  // mod_reset, from the most significant bit down.
  logic [CONTROLS-1:0] table_fast[3072];
  logic [CONTROLS-1:0] table_slow[12288];
  logic [CONTROLS-1:0] table_test[40 + CHANNELS * 40];
  string               folder;

  function automatic logic [CONTROLS-1:0] expected(input int mode, input int clock);
    return mode == TEST ? table_test[clock] : mode == SLOW ? table_slow[clock] : table_fast[clock];
  endfunction

  function automatic logic [CONTROLS-1:0] observed();
    logic [CONTROLS-1:0] bits;
    bits[CONTROLS-1 -: 3] = {sample, feedback, hold};
    for (int k = 0; k < CHANNELS; k++) begin
      bits[CONTROLS-4-k] = select[k];
      bits[CONTROLS-4-CHANNELS-k] = active[k];
    end
    bits[2:0] = {cmfb_refresh, cmfb_transfer, mod_reset};
    return bits;
  endfunction

  function automatic string control_name(input int bit_index);
    int column = CONTROLS - 1 - bit_index;
    if (column < 3) return column == 0 ? "sample" : column == 1 ? "feedback" : "hold";
    if (column < 3 + CHANNELS) return $sformatf("select[%0d]", column - 3);
    if (column < 3 + 2 * CHANNELS) return $sformatf("active[%0d]", column - 3 - CHANNELS);
    return bit_index == 2 ? "cmfb_refresh" : bit_index == 1 ? "cmfb_transfer" : "mod_reset";
  endfunction

  // FAILURES
  int failures = 0;

  task automatic fail(input string text);
    failures++;
    if (failures <= LISTED) $display("FAIL at %.3f us: %s", $realtime / 1e3, text);
  endtask

  // SOURCES
  // Each channel moves by up to a few mV a clock, so a sample taken one clock off shows on VM.
  // The fourth source feeds input3, which the model ignores with three channels.
  real amplitude[4] = '{0.55, 0.45, 0.35, 0.25};
  real frequency[4] = '{7.1e3, 11.3e3, 16.7e3, 13.9e3};
  real phase[4] = '{0.0, 2.094, 4.189, 1.047};

  always @(negedge clk) begin
    for (int k = 0; k < 4; k++)
      source[k] = amplitude[k] * $sin(6.283185307 * frequency[k] * $realtime * 1e-9 + phase[k]);
    input0 = source[0];
    input1 = source[1];
    input2 = source[2];
    input3 = source[3];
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
  real  held[CHANNELS];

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
      for (int k = 0; k < CHANNELS; k++) held[k] = source[k];
  end

  // RESET STATE
  // In reset the outputs equal clock 0 of every frame, with CHANNEL all ones.
  task automatic check_reset_state(input string where);
    logic [CONTROLS-1:0] now = observed();
    for (int b = 0; b < CONTROLS; b++)
      if (now[b] !== table_fast[0][b])
        fail($sformatf("%s, %s is %b where the reset state has %b", where, control_name(b), now[b], table_fast[0][b]));
    if (channel !== CHANNEL_BITS'(NONE))
      fail($sformatf("%s, channel is %b where the reset state has %b", where, channel, CHANNEL_BITS'(NONE)));
  endtask

  // PER-CLOCK CHECKS
  logic                    previous_sample;
  logic                    previous_feedback;
  logic [CHANNELS-1:0]     previous_select;
  logic [CHANNELS-1:0]     previous_active;
  logic [CHANNEL_BITS-1:0] previous_channel;
  int                      feedback_falls, sample_falls, feedback_fall, sample_fall;
  int                      wake[CHANNELS];
  bit                      channel0_awake;
  bit                      vm_wrong[CHANNELS];

  function automatic int rule_channel(input int mode, input int clock);
    if (clock < sample_clocks(mode)) return NONE;
    return (clock - sample_clocks(mode)) / slot_clocks(mode);
  endfunction

  task automatic check_clock();
    logic [CONTROLS-1:0] now = observed();
    logic [CONTROLS-1:0] due = expected(mode, clock);
    string               where = $sformatf("frame %0d (%s) clock %0d", frames, mode_name(mode, frame_rate), clock);
    int                  selected = 0;

    // Table
    for (int b = 0; b < CONTROLS; b++)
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
      for (int k = 0; k < CHANNELS; k++) wake[k] = -1;
      channel0_awake = 1;
    end
    if (previous_feedback === 1'b1 && feedback === 1'b0) begin
      feedback_falls++;
      feedback_fall = clock;
    end
    if (previous_sample === 1'b1 && sample === 1'b0) begin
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
    for (int k = 1; k < CHANNELS; k++) if (previous_active[k] === 1'b0 && active[k] === 1'b1) wake[k] = clock;
    if ((rule_channel(mode, clock) == 0 || rule_channel(mode, clock) == NONE) && active[0] !== 1'b1) channel0_awake = 0;
    for (int k = 1; k < CHANNELS; k++)
      if (channel !== previous_channel && channel === CHANNEL_BITS'(k) && clock - wake[k] != WAKE_CLOCKS)
        fail($sformatf("%s, active[%0d] rose %0d clocks before its slot where %0d are due", where, k,
                       clock - wake[k], WAKE_CLOCKS));
    if (channel !== previous_channel && channel === CHANNEL_BITS'(1) && !channel0_awake)
      fail($sformatf("%s, active[0] dropped between the sample window and the end of slot 0", where));

    // Multiplexer
    // A wrong VM counts once for each selection, at its first clock.
    for (int k = 0; k < CHANNELS; k++)
      if (select[k] === 1'b1) begin
        selected++;
        if (previous_select[k] !== 1'b1) vm_wrong[k] = 0;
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
  int converting = NONE;
  int reset_count, conversion_count, due_clocks;
  int results = 0;
  bit closed[CHANNELS];

  task automatic clear_decimator();
    converting = NONE;
    reset_count = 0;
    conversion_count = 0;
    for (int k = 0; k < CHANNELS; k++) closed[k] = 0;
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
    if (converting == CHANNELS - 1) begin
      bit every = 1;
      for (int k = 0; k < CHANNELS; k++) every &= closed[k];
      if (clock != 0)
        fail($sformatf("%s, the conversion of channel %0d closed away from the frame's end", where, converting));
      if (every) results++;
      else fail($sformatf("%s, the frame closed channel %0d without a result for every channel before it", where,
                          converting));
      for (int k = 0; k < CHANNELS; k++) closed[k] = 0;
    end
  endtask

  task automatic step_decimator();
    if (channel !== CHANNEL_BITS'(converting)) begin
      if (channel !== CHANNEL_BITS'(converting == NONE ? 0 : converting == CHANNELS - 1 ? NONE : converting + 1))
        fail($sformatf("frame %0d clock %0d, channel moved from %0d to %b", frames, clock, converting, channel));
      if (converting != NONE) close_result();
      converting = ^channel === 1'bx ? NONE : channel;
      reset_count = 0;
      conversion_count = 0;
      due_clocks = conversion_clocks(mode);
    end
    if (converting != NONE) begin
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
    previous_sample = sample;
    previous_feedback = feedback;
    previous_select = select;
    previous_active = active;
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
    at_clock(4, sample_clocks(SLOW) + 1500);
    rate = 1'b0;

    // Rate in the 4096 Hz sample window, test length in the 1024 Hz slot 2
    at_clock(5, 300);
    rate = 1'b1;
    at_clock(6, sample_clocks(SLOW) + 2 * slot_clocks(SLOW) + 1234);
    test_length = 1'b1;
    at_clock(7, 60);
    rate = 1'b0;
    test_length = 1'b0;

    // Reset in slot 1 of a 4096 Hz frame, released into a 1024 Hz frame
    at_clock(8, sample_clocks(FAST) + slot_clocks(FAST) + 300);
    pulse_reset(1'b1, 1'b0);
    at_clock(9, sample_clocks(SLOW) + slot_clocks(SLOW) + 100);
    rate = 1'b0;
    test_length = 1'b1;

    // Reset in the sample window of a test frame, released into a 4096 Hz frame
    at_clock(10, 20);
    pulse_reset(1'b0, 1'b0);
    at_clock(11, sample_clocks(FAST) + 2 * slot_clocks(FAST) + 50);
    test_length = 1'b1;
    at_clock(12, 100);
    test_length = 1'b0;
    at_clock(14, 4);

    // Coverage
    if (completed_in_mode[FAST] < 2 || completed_in_mode[SLOW] < 2 || completed_in_mode[2] < 2 || completed_in_mode[3] < 1)
      fail($sformatf("too few whole frames ran (%0d at 4096 Hz, %0d at 1024 Hz, %0d and %0d at the test length)",
                     completed_in_mode[FAST], completed_in_mode[SLOW], completed_in_mode[2], completed_in_mode[3]));
    if (results != completed)
      fail($sformatf("%0d whole frames ran but %0d closed all %0d conversions", completed, results, CHANNELS));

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
