// Driver of the real-number model over 50 Hz three-phase sines in 4096 Hz frames.

`timescale 1ns / 1fs

module gotsam_model_tb;

  localparam real PERIOD = 1.0e9 / 12.582912e6;  // ns
  localparam real PI = 3.14159265358979323846;
  localparam real AMPLITUDE = 0.6 * 0.89125093813374556;  // -1 dBFS of 1.2 Vpp differential, V
  localparam real MAINS = 50.0;  // Hz

  // SEQUENCER AND MODEL
  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       test_length = 1'b0;  // +test_length, for comparisons with test-length transistor runs
  logic       sample;
  logic       feedback;
  logic       hold;
  logic [2:0] select;
  logic [2:0] active;
  logic       cmfb_refresh;
  logic       cmfb_transfer;
  logic       half;
  logic       mod_reset;
  logic [1:0] channel;
  real        input0 = 0.0;
  real        input1 = 0.0;
  real        input2 = 0.0;
  real        vm;

  gotsam_sequencer sequencer (
      .clk, .rst_n, .rate(1'b0), .test_length, .sample, .feedback, .hold, .select, .active,
      .cmfb_refresh, .cmfb_transfer, .half, .mod_reset, .channel
  );

  gotsam_model model (
      .clk, .sample, .feedback, .hold, .select, .active, .half, .mod_reset,
      .input0, .input1, .input2, .vm
  );

  always #(PERIOD / 2) clk = ~clk;

  // CONVERSIONS
  // VM is read at the end of each modulator sampling phase (CLK high) of a conversion, and its
  // mean is what the modulator integrates. A conversion ends when CHANNEL changes.
  int    frames;
  int    written;
  int    output_file;
  string output_path;
  int    current = 3;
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
      if (current == 2) frame++;
    end
    clocks = 0;
    total = 0.0;
  endtask

  // SOURCES
  // In the sample window the inputs are set half a clock ahead to their value at the next rising
  // edge, where feedback may open, so the model holds each sine exactly at its sample instant.
  // A levels file replaces the sines by one line of three levels for each frame.
  always @(negedge clk)
    if (feedback) begin
      if (steps.size() > 0) begin
        input0 = steps[3 * frame];
        input1 = steps[3 * frame + 1];
        input2 = steps[3 * frame + 2];
      end else begin
        angle = 2.0 * PI * MAINS * ($realtime + PERIOD / 2) * 1e-9;
        input0 = AMPLITUDE * $sin(angle);
        input1 = AMPLITUDE * $sin(angle - 2.0 * PI / 3.0);
        input2 = AMPLITUDE * $sin(angle + 2.0 * PI / 3.0);
      end
    end else begin
      if (channel != current) begin
        flush();
        current = channel;
        if (written == 3 * frames) $finish;
      end
      if (!mod_reset && channel != 3) begin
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
      if (steps.size() == 0 || steps.size() % 3 != 0)
        $fatal(1, "gotsam_model_tb: %s holds %0d levels, not three for each frame", levels_path, steps.size());
      frames = steps.size() / 3;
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
