// Driver of the real-number model over 50 Hz three-phase and neutral sines in 4096 Hz frames.

`timescale 1ns / 1fs

module gotsam_model_tb #(
    parameter int CHANNELS = 3
);

  localparam real PERIOD = 1.0e9 / 12.582912e6;  // ns
  localparam real PI = 3.14159265358979323846;
  localparam real AMPLITUDE = 0.6 * 0.89125093813374556;  // -1 dBFS of 1.2 Vpp differential, V
  localparam real MAINS = 50.0;  // Hz
  localparam real NEUTRAL_PHASE = PI / 2;  // channel 3 leads channel 0
  localparam int CHANNEL_BITS = $clog2(CHANNELS + 1);
  localparam int NONE = (1 << CHANNEL_BITS) - 1;  // CHANNEL while no channel is on VM

  // SEQUENCER AND MODEL
  logic                    clk = 1'b0;
  logic                    rst_n = 1'b0;
  logic                    test_length = 1'b0;  // +test_length, for comparisons with test-length transistor runs
  logic                    sample;
  logic                    feedback;
  logic                    hold;
  logic [CHANNELS-1:0]     select;
  logic [CHANNELS-1:0]     active;
  logic                    cmfb_refresh;
  logic                    cmfb_transfer;
  logic                    half;
  logic                    mod_reset;
  logic [CHANNEL_BITS-1:0] channel;
  real                     input0 = 0.0;
  real                     input1 = 0.0;
  real                     input2 = 0.0;
  real                     input3 = 0.0;
  real                     vm;

  gotsam_sequencer #(.CHANNELS(CHANNELS)) sequencer (
      .clk, .rst_n, .rate(1'b0), .test_length, .sample, .feedback, .hold, .select, .active,
      .cmfb_refresh, .cmfb_transfer, .half, .mod_reset, .channel
  );

  gotsam_model #(.CHANNELS(CHANNELS)) model (
      .clk, .sample, .feedback, .hold, .select, .active, .half, .mod_reset,
      .input0, .input1, .input2, .input3, .vm
  );

  always #(PERIOD / 2) clk = ~clk;

  // CONVERSIONS
  // VM is read at the end of each modulator sampling phase (CLK high) of a conversion, and its
  // mean is what the modulator integrates. A conversion ends when CHANNEL changes.
  int    frames;
  int    written;
  int    output_file;
  string output_path;
  int    current = NONE;
  int    clocks;
  real   total;
  int    frame;
  real   angle;
  real   steps[$];
  string levels_path;
  int    levels_file;
  real   step;

  task flush();
    if (clocks > 0) begin
      $fwrite(output_file, "%0d %0d %.12e %0d\n", frame, current, total / clocks, clocks);
      written++;
      if (current == CHANNELS - 1) frame++;
    end
    clocks = 0;
    total = 0.0;
  endtask

  // SOURCES
  // In the sample window the inputs are set half a clock ahead to their value at the next rising
  // edge, where feedback may open, so the model holds each sine exactly at its sample instant.
  // A levels file replaces the sines by one line of levels for each frame, one a channel.
  always @(negedge clk)
    if (feedback) begin
      if (steps.size() > 0) begin
        input0 = steps[CHANNELS * frame];
        input1 = steps[CHANNELS * frame + 1];
        input2 = steps[CHANNELS * frame + 2];
        if (CHANNELS > 3) input3 = steps[CHANNELS * frame + 3];
      end else begin
        angle = 2.0 * PI * MAINS * ($realtime + PERIOD / 2) * 1e-9;
        input0 = AMPLITUDE * $sin(angle);
        input1 = AMPLITUDE * $sin(angle - 2.0 * PI / 3.0);
        input2 = AMPLITUDE * $sin(angle + 2.0 * PI / 3.0);
        if (CHANNELS > 3) input3 = AMPLITUDE * $sin(angle + NEUTRAL_PHASE);
      end
    end else begin
      if (channel != current) begin
        flush();
        current = channel;
        if (written == CHANNELS * frames) $finish;
      end
      if (!mod_reset && channel != NONE) begin
        total += vm;
        clocks++;
      end
    end

  initial begin
    if (!$value$plusargs("frames=%d", frames)) frames = 4096;
    if ($test$plusargs("test_length")) test_length = 1'b1;
    if ($value$plusargs("levels=%s", levels_path)) begin
      levels_file = $fopen(levels_path, "r");
      if (levels_file == 0) $fatal(1, "gotsam_model_tb: cannot open %s", levels_path);
      while ($fscanf(levels_file, "%f", step) == 1) steps.push_back(step);
      $fclose(levels_file);
      if (steps.size() == 0 || steps.size() % CHANNELS != 0)
        $fatal(1, "gotsam_model_tb: %s holds %0d levels, not %0d for each frame", levels_path, steps.size(), CHANNELS);
      frames = steps.size() / CHANNELS;
    end
    if (!$value$plusargs("output=%s", output_path)) output_path = "conversions.txt";
    output_file = $fopen(output_path, "w");
    if (output_file == 0) $fatal(1, "gotsam_model_tb: cannot write %s", output_path);
    written = 0;
    frame = 0;
    clocks = 0;
    total = 0.0;
    #(3.5 * PERIOD) rst_n = 1'b1;
  end

  final $fclose(output_file);

endmodule
