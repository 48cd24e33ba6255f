// Frame sequencer that times the sample, hold and conversion phases of three or four channels.

`timescale 1ns / 1ps

module gotsam_sequencer #(
    parameter int CHANNELS = 3  // 4 in the macro with the neutral channel
) (
    input  logic                              clk,
    input  logic                              rst_n,
    input  logic                              rate,           // 1 for the 1024 Hz frame at half bias
    input  logic                              test_length,    // 1 for 32-clock conversions
    output logic                              sample,
    output logic                              feedback,
    output logic                              hold,
    output logic [CHANNELS-1:0]               select,
    output logic [CHANNELS-1:0]               active,
    output logic                              cmfb_refresh,
    output logic                              cmfb_transfer,
    output logic                              half,
    output logic                              mod_reset,
    output logic [$clog2(CHANNELS + 1) - 1:0] channel        // all ones while no channel is on VM
);

  // FRAME LENGTHS
  // Four channels share the same frame, so the sample window and the conversions are shorter.
  localparam int WIDTH = 14;
  localparam int RESET_CLOCKS = 8;
  localparam int WINDOW_FAST = CHANNELS == 4 ? 736 : 744;
  localparam int WINDOW_SLOW = CHANNELS == 4 ? 3040 : 3048;
  localparam int WINDOW_TEST = 40;
  localparam int SLOT_FAST = RESET_CLOCKS + (CHANNELS == 4 ? 576 : 768);
  localparam int SLOT_SLOW = RESET_CLOCKS + (CHANNELS == 4 ? 2304 : 3072);
  localparam int SLOT_TEST = RESET_CLOCKS + 32;
  localparam int WAKE_CLOCKS = 16;  // full bias ahead of every slot but slot 0

  // RESET SYNCHRONIZER
  logic [1:0] reset_sync;
  logic       reset_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_sync <= 2'b00;
    else reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  // FRAME STATE
  localparam int CHANNEL_BITS = $clog2(CHANNELS + 1);

  logic                           rate_sync;
  logic                           length_sync;
  logic                           short_frame;
  logic [WIDTH-1:0]               count;
  logic [WIDTH-1:0]               next_count;
  logic [WIDTH-1:0]               window;
  logic [WIDTH-1:0]               slot1;
  logic [WIDTH-1:0]               slot2;
  logic [WIDTH-1:0]               slot3;  // four channels only
  logic [WIDTH-1:0]               last;

  if (CHANNELS != 3 && CHANNELS != 4) begin : unsupported
    $error("CHANNELS must be 3 or 4");
  end

  // MODE PINS
  // These registers are cleared by RST_N itself, because HALF is an output and would
  // otherwise be unknown for the first clock after power-up. They load again in the two
  // clocks of the synchronizer, so the first frame still has the pins' length.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      rate_sync   <= 1'b0;
      length_sync <= 1'b0;
    end else begin
      rate_sync   <= rate;
      length_sync <= test_length;
    end

  // The count rests at all ones until the synchronizer releases it, past the end of every
  // frame, so the mode registers load on each clock before the first frame and then only
  // at the end of a frame.
  // The all-ones term lets them load while last is still unknown in a gate-level run.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      half        <= 1'b0;
      short_frame <= 1'b0;
    end else if (&count || count >= last) begin
      half        <= rate_sync;
      short_frame <= length_sync;
    end

  // FRAME POINTS
  always_comb
    if (short_frame) begin
      window = WIDTH'(WINDOW_TEST);
      slot1  = WIDTH'(WINDOW_TEST + SLOT_TEST);
      slot2  = WIDTH'(WINDOW_TEST + 2 * SLOT_TEST);
      slot3  = WIDTH'(WINDOW_TEST + 3 * SLOT_TEST);
      last   = WIDTH'(WINDOW_TEST + CHANNELS * SLOT_TEST - 1);
    end else if (half) begin
      window = WIDTH'(WINDOW_SLOW);
      slot1  = WIDTH'(WINDOW_SLOW + SLOT_SLOW);
      slot2  = WIDTH'(WINDOW_SLOW + 2 * SLOT_SLOW);
      slot3  = WIDTH'(WINDOW_SLOW + 3 * SLOT_SLOW);
      last   = WIDTH'(WINDOW_SLOW + CHANNELS * SLOT_SLOW - 1);
    end else begin
      window = WIDTH'(WINDOW_FAST);
      slot1  = WIDTH'(WINDOW_FAST + SLOT_FAST);
      slot2  = WIDTH'(WINDOW_FAST + 2 * SLOT_FAST);
      slot3  = WIDTH'(WINDOW_FAST + 3 * SLOT_FAST);
      last   = WIDTH'(WINDOW_FAST + CHANNELS * SLOT_FAST - 1);
    end

  // PHASE DECODE
  // The slots are written out rather than looped: Icarus runs loops over the channels about
  // twice as slowly, which the model bench and every d_cosim run pay for.
  logic in_window;
  logic in_slot0;
  logic in_slot1;
  logic in_slot2;
  logic in_slot3;

  assign next_count = (count >= last) ? '0 : count + 1'b1;
  assign in_window  = next_count < window;
  assign in_slot0   = !in_window && next_count < slot1;
  assign in_slot1   = next_count >= slot1 && next_count < slot2;
  assign in_slot2   = next_count >= slot2 && (CHANNELS == 3 || next_count < slot3);
  assign in_slot3   = CHANNELS == 4 && next_count >= slot3;

  // Each output is decoded from the count that the edge loads, so every phase
  // boundary is a clock edge. The reset state equals clock 0 of a frame, and the
  // first edge after release starts that clock.
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      count         <= '1;
      sample        <= 1'b0;
      feedback      <= 1'b0;
      hold          <= 1'b0;
      select        <= '0;
      active        <= '1;
      cmfb_refresh  <= 1'b0;
      cmfb_transfer <= 1'b0;
      mod_reset     <= 1'b1;
      channel       <= '1;
    end else begin
      count    <= next_count;
      sample   <= next_count != 0 && next_count <= window - 2;
      feedback <= next_count != 0 && next_count <= window - 3;
      hold     <= !in_window;

      // Every channel but channel 0 goes to full bias WAKE_CLOCKS before its slot, while the
      // previous channel still converts, because the OTA's local bias needs about 1 us at
      // half bias to follow the step and the modulator reset lasts 0.64 us.
      select[0] <= in_slot0 && next_count != window;
      select[1] <= in_slot1 && next_count != slot1;
      select[2] <= in_slot2 && next_count != slot2;
      active[0] <= in_window || in_slot0;
      active[1] <= in_window || in_slot1 || (next_count >= slot1 - WIDTH'(WAKE_CLOCKS) && next_count < slot1);
      active[2] <= in_window || in_slot2 || (next_count >= slot2 - WIDTH'(WAKE_CLOCKS) && next_count < slot2);
      if (CHANNELS == 4) begin
        select[CHANNELS-1] <= in_slot3 && next_count != slot3;
        active[CHANNELS-1] <= in_window || in_slot3 || (next_count >= slot3 - WIDTH'(WAKE_CLOCKS) && next_count < slot3);
      end

      // Every window is a multiple of 4 clocks, so the refresh at window - 7 is the last
      // CMFB phase and its falling edge comes 4 clocks ahead of the feedback edge.
      cmfb_refresh  <= next_count[1:0] == 2'd1 && next_count <= window - 7;
      cmfb_transfer <= (next_count[1:0] == 2'd3 && next_count <= window - 9)
          || next_count >= window + 2;

      mod_reset <= next_count < window + WIDTH'(RESET_CLOCKS)
          || (in_slot1 && next_count < slot1 + WIDTH'(RESET_CLOCKS))
          || (in_slot2 && next_count < slot2 + WIDTH'(RESET_CLOCKS))
          || (in_slot3 && next_count < slot3 + WIDTH'(RESET_CLOCKS));

      if (in_window) channel <= '1;
      else if (in_slot0) channel <= CHANNEL_BITS'(0);
      else if (in_slot1) channel <= CHANNEL_BITS'(1);
      else if (in_slot2 || CHANNELS == 3) channel <= CHANNEL_BITS'(2);
      else channel <= CHANNEL_BITS'(3);
    end

endmodule
