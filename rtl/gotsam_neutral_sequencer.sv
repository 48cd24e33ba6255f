// Frame sequencer of the four-channel macro with the neutral channel.

`timescale 1ns / 1ps

module gotsam_neutral_sequencer (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       rate,
    input  logic       test_length,
    output logic       sample,
    output logic       feedback,
    output logic       hold,
    output logic [3:0] select,
    output logic [3:0] active,
    output logic       cmfb_refresh,
    output logic       cmfb_transfer,
    output logic       half,
    output logic       mod_reset,
    output logic [2:0] channel
);

  gotsam_sequencer #(
      .CHANNELS(4)
  ) sequencer (
      .clk, .rst_n, .rate, .test_length, .sample, .feedback, .hold, .select, .active,
      .cmfb_refresh, .cmfb_transfer, .half, .mod_reset, .channel
  );

endmodule
