include $(dir $(lastword $(MAKEFILE_LIST)))../config.mk

export DESIGN_NAME   = gotsam_neutral_sequencer
export VERILOG_FILES = $(SEQUENCER_ROOT)/rtl/gotsam_sequencer.sv $(SEQUENCER_ROOT)/rtl/gotsam_neutral_sequencer.sv
