// Vector-port wrapper of the four-channel sequencer for the d_cosim device in ngspice.

`timescale 1ns / 1ps

// d_cosim fills each vector from its most significant bit in the order of the
// a-device's node list, so bit 3 of pins is CLK and bit 17 of phases is SAMPLE.
module gotsam_neutral_sequencer_cosim (
    input  wire [3:0]  pins,    // CLK RST_N RATE TEST_LENGTH
    output wire [17:0] phases   // SAMPLE FEEDBACK HOLD SEL0-3 ACTIVE0-3 REFRESH TRANSFER HALF MOD_RESET CHANNEL0-2
);

  gotsam_sequencer #(
      .CHANNELS(4)
  ) sequencer (
      .clk          (pins[3]),
      .rst_n        (pins[2]),
      .rate         (pins[1]),
      .test_length  (pins[0]),
      .sample       (phases[17]),
      .feedback     (phases[16]),
      .hold         (phases[15]),
      .select       ({phases[11], phases[12], phases[13], phases[14]}),
      .active       ({phases[7], phases[8], phases[9], phases[10]}),
      .cmfb_refresh (phases[6]),
      .cmfb_transfer(phases[5]),
      .half         (phases[4]),
      .mod_reset    (phases[3]),
      .channel      ({phases[0], phases[1], phases[2]})
  );

endmodule
