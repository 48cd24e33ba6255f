# SEQUENCER FOR D_COSIM
build/gotsam_sequencer.vvp: rtl/gotsam_sequencer.sv rtl/gotsam_sequencer_cosim.sv
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -s gotsam_sequencer_cosim -o $@ $^

build/gotsam_neutral_sequencer.vvp: rtl/gotsam_sequencer.sv rtl/gotsam_neutral_sequencer_cosim.sv
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -s gotsam_neutral_sequencer_cosim -o $@ $^
