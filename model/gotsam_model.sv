// Real-number model of the three or four sample-and-hold channels and the output multiplexer.

`timescale 1ns / 1ps

module gotsam_model #(
    parameter int CHANNELS = 3  // 3, or 4 with the neutral channel
) (
    input  logic                clk,
    input  logic                sample,
    input  logic                feedback,
    input  logic                hold,
    input  logic [CHANNELS-1:0] select,
    input  logic [CHANNELS-1:0] active,
    input  logic                half,
    input  logic                mod_reset,
    input  real                 input0,    // differential source voltage, V
    input  real                 input1,
    input  real                 input2,
    input  real                 input3,    // unused with three channels
    output real                 vm         // differential VM, V
);

  localparam int PHASES = 64;  // longest residue table

  // PARAMETERS
  // Each channel's held value is v + offset + gain_error * v + curvature * v**2 + cubic * v**3.
  // The static characterisation cannot tell charge injection from the OTA's residual offset and
  // finite gain, so the level-independent injection is inside offset and the level-dependent
  // injection inside gain_error.
  real offset[CHANNELS];
  real gain_error[CHANNELS];
  real curvature[CHANNELS];        // 1/V
  real cubic[CHANNELS];            // 1/V**2
  real droop[CHANNELS];            // V/s, rate of change of the held value at zero input
  real droop_slope[CHANNELS];      // 1/s, its change per volt of held value
  real sample_noise[CHANNELS];     // V rms, frozen on the hold capacitors at the sample instant
  real conversion_noise[CHANNELS]; // V rms, noise in hold as it appears in the mean of one conversion
  real residue[CHANNELS][PHASES];  // per volt of held value, at each conversion phase
  int  residue_phases[CHANNELS];
  int  seed;

  // PARAMETER FILE
  string path;
  string name;
  int    file;
  int    index;
  int    fields;
  real   value;

  initial begin
    if (CHANNELS != 3 && CHANNELS != 4) $fatal(1, "gotsam_model: CHANNELS is %0d, not 3 or 4", CHANNELS);
    for (int k = 0; k < CHANNELS; k++) begin
      offset[k] = 0.0;
      gain_error[k] = 0.0;
      curvature[k] = 0.0;
      cubic[k] = 0.0;
      droop[k] = 0.0;
      droop_slope[k] = 0.0;
      sample_noise[k] = 0.0;
      conversion_noise[k] = 0.0;
      residue_phases[k] = 0;
    end
    if (!$value$plusargs("seed=%d", seed)) seed = 1;
    if ($value$plusargs("parameters=%s", path)) begin
      file = $fopen(path, "r");
      if (file == 0) $fatal(1, "gotsam_model: cannot open %s", path);
      while (!$feof(file)) begin
        fields = $fscanf(file, "%s %d %f\n", name, index, value);
        if (fields == 3) store(name, index, value);
        else if (fields > 0) $fatal(1, "gotsam_model: unreadable line in %s after %s", path, name);
      end
      $fclose(file);
    end
  end

  task automatic store(input string key, input int at, input real number);
    int channel;
    channel = -1;
    for (int k = 0; k < CHANNELS; k++)
      if (key == $sformatf("residue%0d", k)) channel = k;
    if (channel >= 0) begin
      if (at < 0 || at >= PHASES) $fatal(1, "gotsam_model: residue phase %0d out of range", at);
      if (at + 1 > residue_phases[channel]) residue_phases[channel] = at + 1;
      residue[channel][at] = number;
    end else begin
      if (at < 0 || at >= CHANNELS) $fatal(1, "gotsam_model: channel %0d out of range in %s", at, key);
      if (key == "offset") offset[at] = number;
      else if (key == "gain_error") gain_error[at] = number;
      else if (key == "curvature") curvature[at] = number;
      else if (key == "cubic") cubic[at] = number;
      else if (key == "droop") droop[at] = number;
      else if (key == "droop_slope") droop_slope[at] = number;
      else if (key == "sample_noise") sample_noise[at] = number;
      else if (key == "conversion_noise") conversion_noise[at] = number;
      else $fatal(1, "gotsam_model: unknown parameter %s", key);
    end
  endtask

  function automatic real gaussian(input real sigma);
    // $dist_normal works in integers, so draw in millionths of sigma
    if (sigma == 0.0) return 0.0;
    return sigma * $dist_normal(seed, 0, 1000000) / 1.0e6;
  endfunction

  function automatic real sampled(input int k, input real v);
    return v + offset[k] + gain_error[k] * v + curvature[k] * v * v + cubic[k] * v * v * v
        + gaussian(sample_noise[k]);
  endfunction

  function automatic real source(input int k);
    case (k)
      0: return input0;
      1: return input1;
      2: return input2;
      default: return input3;
    endcase
  endfunction

  // The selected channel, or -1 unless exactly one is selected.
  function automatic int selected(input logic [CHANNELS-1:0] bits);
    int found;
    found = -1;
    for (int k = 0; k < CHANNELS; k++)
      if (bits[k]) found = found == -1 ? k : -2;
    return found < 0 ? -1 : found;
  endfunction

  // SAMPLE INSTANT
  // The offset is stored with the sample when feedback opens, one clock before the input switches.
  real held[CHANNELS];
  real level[CHANNELS];    // channel output as VM would see it now
  real instant;

  always @(negedge feedback) begin
    instant = $realtime;
    for (int k = 0; k < CHANNELS; k++) held[k] = sampled(k, source(k));
    for (int k = 0; k < CHANNELS; k++) level[k] = held[k];
  end

  // HOLD
  // Leakage moves the held value from the sample instant on. Each modulator sampling phase of a
  // conversion leaves a residue of the kick of the modulator capacitor, in proportion to the held
  // value; phases past the end of the table keep its last entry. The noise of the OTA and the mux
  // in hold enters only through the modulator's mean over the conversion, so it is drawn once for
  // each conversion at its value in that mean.
  int  phase;
  int  k;
  real settled;
  real start;              // held value of the converting channel
  real rate;               // its droop, V/ns
  real tail;               // residue of the phases past the table
  real noise_draw;

  // The sequencer's outputs change on the clock edge, so the phase is evaluated just after it.
  // Nothing is selected in the sample window, which is skipped.
  always @(posedge clk)
    if (select != '0) begin
      #0.001;
      if (mod_reset) phase = -1;
      else begin
        phase = phase + 1;
        if (phase == 0) begin
          k = selected(select);
          if (k < 0) $fatal(1, "gotsam_model: select is %b at the start of a conversion, not one channel", select);
          start = held[k];
          rate = (droop[k] + droop_slope[k] * held[k]) * 1e-9;
          tail = residue_phases[k] > 0 ? residue[k][residue_phases[k] - 1] : 0.0;
          noise_draw = gaussian(conversion_noise[k]);
        end
        settled = start + rate * ($realtime - instant);
        level[k] = settled * (1.0 + (phase < residue_phases[k] ? residue[k][phase] : tail)) + noise_draw;
      end
    end

  // MULTIPLEXER
  // A loop over the channels here made the model run 16 % slower in Icarus, so the items are
  // written out. The last one can match only with four channels.
  always @*
    case (select)
      'b0001:  vm = level[0];
      'b0010:  vm = level[1];
      'b0100:  vm = level[2];
      'b1000:  vm = level[CHANNELS-1];
      default: vm = 0.0;
    endcase

endmodule
