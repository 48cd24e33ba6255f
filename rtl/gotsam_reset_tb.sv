// Reset test of the sequencer that counts unknown or floating output bits at every clock.

`timescale 1ns / 1ps

module gotsam_reset_tb #(
    parameter int CHANNELS = 3
);

  localparam real PERIOD = 1e3 / 12.582912;  // ns
  localparam int LISTED = 100;  // unknown bits printed in full
  localparam int MINIMUM_CLOCKS = 20000;
  localparam int CHANNEL_BITS = $clog2(CHANNELS + 1);
  localparam int OUTPUTS = 2 * CHANNELS + 7 + CHANNEL_BITS;

  // DEVICE
  logic                    clk;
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

  gotsam_sequencer #(.CHANNELS(CHANNELS)) sequencer (
      .clk, .rst_n, .rate, .test_length, .sample, .feedback, .hold, .select, .active,
      .cmfb_refresh, .cmfb_transfer, .half, .mod_reset, .channel
  );

  // Every input starts unknown, and the clock starts after the pins are driven.
  initial begin
    clk = 1'bx;
    #10 clk = 1'b0;
    forever #(PERIOD / 2) clk = ~clk;
  end

  // CHECK
  int    unknown_outputs = 0;
  int    checked = 0;
  int    clocks = 0;
  bit    checking = 0;
  string phase_name = "power-up";

  function automatic string output_name(input int bit_index);
    string names[7] = '{"mod_reset", "half", "cmfb_transfer", "cmfb_refresh", "hold", "feedback", "sample"};
    int    rest = bit_index - CHANNEL_BITS;
    if (rest < 0) return $sformatf("channel[%0d]", bit_index);
    if (rest < 4) return names[rest];
    if (rest < 4 + CHANNELS) return $sformatf("active[%0d]", rest - 4);
    if (rest < 4 + 2 * CHANNELS) return $sformatf("select[%0d]", rest - 4 - CHANNELS);
    return names[rest - 2 * CHANNELS];
  endfunction

  task automatic check(input string where);
    logic [OUTPUTS-1:0] bits = {sample, feedback, hold, select, active, cmfb_refresh, cmfb_transfer, half, mod_reset, channel};
    checked++;
    for (int b = 0; b < OUTPUTS; b++)
      if (bits[b] !== 1'b0 && bits[b] !== 1'b1) begin
        unknown_outputs++;
        if (unknown_outputs <= LISTED)
          $display("UNKNOWN %s, %s: %s is %b", phase_name, where, output_name(b), bits[b]);
      end
  endtask

  always @(posedge clk) clocks++;

  always @(negedge clk) if (checking) check($sformatf("clock %0d", clocks));

  // RESET AND MODES
  task automatic run(input int count);
    repeat (count) @(negedge clk);
  endtask

  task automatic reset_into(input string name, input logic next_rate, input logic next_length);
    #(PERIOD / 4) rst_n = 1'b0;
    phase_name = name;
    #1 check("1 ns after RST_N fell");
    run(3);
    rate = next_rate;
    test_length = next_length;
    run(5);
    #(PERIOD / 3) rst_n = 1'b1;
  endtask

  initial begin
    rst_n = 1'b0;
    rate = 1'bx;
    test_length = 1'bx;
    #5 rate = 1'b0;
    test_length = 1'b1;
    @(posedge clk) checking = 1;
    run(20);
    #(PERIOD / 4) rst_n = 1'b1;
    run(2000);

    reset_into("4096 Hz after a reset in a test frame", 1'b0, 1'b0);
    run(4000);
    reset_into("1024 Hz after a reset in a 4096 Hz frame", 1'b1, 1'b0);
    run(13000);
    reset_into("test length after a reset in a 1024 Hz frame", 1'b1, 1'b1);
    run(2000);

    if (checked < MINIMUM_CLOCKS) $fatal(1, "only %0d clocks were checked", checked);
    if (unknown_outputs > LISTED) $display("%0d further unknown bits are not listed", unknown_outputs - LISTED);
    $display("%0d clocks checked after reset", checked);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
