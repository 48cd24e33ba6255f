* FOUR-CHANNEL SEQUENCER IN D_COSIM
.subckt gotsam_neutral_sequencer_cosim VDD CLK RST_N RATE TEST_LENGTH SAMPLE FEEDBACK HOLD SEL0 SEL1 SEL2 SEL3
+ ACTIVE0 ACTIVE1 ACTIVE2 ACTIVE3 REFRESH TRANSFER HALF MOD_RESET CHANNEL0 CHANNEL1 CHANNEL2

* input thresholds
* VDD is not connected inside, because the bridges take their levels from the vdd parameter.
ainputs [CLK RST_N RATE TEST_LENGTH] [clk_d rst_n_d rate_d length_d] input_bridge
.model input_bridge adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p

* Icarus core
* The node lists fill the wrapper's vectors from the most significant bit down.
* The adc_bridge and d_cosim delays default to 1 ns each, so they are set here to
* give the 0.3 ns clock-to-output of a kit flip-flop.
asequencer [clk_d rst_n_d rate_d length_d]
+ [sample_d feedback_d hold_d sel0_d sel1_d sel2_d sel3_d active0_d active1_d active2_d active3_d
+ refresh_d transfer_d half_d mod_reset_d channel0_d channel1_d channel2_d] sequencer
.model sequencer d_cosim simulation="ivlng" delay=0.3n
+ sim_args=["$ROOT/build/gotsam_neutral_sequencer.vvp"]

* standard-cell output edges
aoutputs [sample_d feedback_d hold_d sel0_d sel1_d sel2_d sel3_d active0_d active1_d active2_d active3_d
+ refresh_d transfer_d half_d mod_reset_d channel0_d channel1_d channel2_d]
+ [SAMPLE FEEDBACK HOLD SEL0 SEL1 SEL2 SEL3 ACTIVE0 ACTIVE1 ACTIVE2 ACTIVE3
+ REFRESH TRANSFER HALF MOD_RESET CHANNEL0 CHANNEL1 CHANNEL2] output_bridge
.model output_bridge dac_bridge out_low=0 out_high={vdd} t_rise=0.2n t_fall=0.2n
.ends gotsam_neutral_sequencer_cosim
