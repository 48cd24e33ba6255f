SIGNOFF ?= signoff
SYSTEM_PYTHON ?= python3
VENV := build/venv
PYTHON := $(VENV)/bin/python
PYTHON_EXE ?= /opt/eda/bin/python3
PDK_ROOT ?= /opt/pdk
FLOW_HOME ?= /opt/orfs/flow
export FLOW_HOME
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

# The post scripts of the benches run as python3, so the environment's comes first.
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all layout model logic flow datasheet frame neutral test pytest signoff phases ron crossings slots clean

all: build/gotsam_sequencer.vvp build/gotsam_neutral_sequencer.vvp build/layout/gotsam_channel.gds

include rtl/build.mk

# PYTHON ENVIRONMENT
$(VENV)/ready: requirements.txt
	$(SYSTEM_PYTHON) -m venv $(VENV)
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	@touch $@

# DRAWN CHANNEL AND ITS MERGED EXTRACTION
# The GDS is removed again when the extraction or its check fails, so that make retries both.
MERGE_SCRIPTS := scripts/netlist.py scripts/merge_fingers.py scripts/check_merge.py

build/layout/gotsam_channel.gds: $(wildcard layout/*.tcl) $(MERGE_SCRIPTS)
	@mkdir -p $(@D)
	@rm -f $@ build/layout/gotsam_channel.*.spice
	$(MAGIC) layout/gotsam_channel.tcl > build/layout/magic.log 2>&1 || { tail -20 build/layout/magic.log; exit 1; }
	@test -s $@
	$(MAGIC) layout/gotsam_channel_extract.tcl > build/layout/extract.log 2>&1 || { tail -20 build/layout/extract.log; rm -f $@; exit 1; }
	python3 scripts/merge_fingers.py build/layout/gotsam_channel.magic_merged.spice build/layout/gotsam_channel.fingers.spice \
		build/layout/gotsam_channel.merged.spice || { rm -f $@; exit 1; }
	python3 scripts/check_merge.py build/layout/gotsam_channel.merged.spice build/layout/gotsam_channel.fingers.spice || { rm -f $@; exit 1; }

layout: build/layout/gotsam_channel.gds
	$(PYTHON_EXE) scripts/plot_layout.py $< doc/channel_layout.png

# MODEL AT TYPICAL, WITH THE SPECTRUM OF CHANNEL 0
model: all $(VENV)/ready
	$(SIGNOFF) sim signoff/gotsam.toml model --corner tt --out build/model
	$(PYTHON) scripts/plot_spectrum.py build/model/spec/model/tt/conversions.txt doc/model_spectrum.png --channel 0

# SEQUENCER LOGIC BENCH AND RESET TEST
logic: $(VENV)/ready
	$(PYTHON) scripts/logic_bench.py
	$(PYTHON) scripts/logic_bench.py --channels 4

# SEQUENCER THROUGH THE STOCK FLOW
flow:
	flow/run.sh
	$(PYTHON_EXE) scripts/plot_layout.py build/flow/results/sky130hd/gotsam_sequencer/base/6_final.gds doc/sequencer_layout.png 600
	flow/run.sh neutral

# DATASHEET CURVES FROM THE RUNS OF MAKE TEST
RUNS ?= build/signoff/gotsam/spec

datasheet: build/layout/gotsam_channel.gds $(VENV)/ready
	$(PYTHON) scripts/plot_frame.py $(RUNS)/frame/tt_fullscale_1_rate_0 doc/frame_tt.png
	$(PYTHON) scripts/plot_settling.py doc/settling.png $(RUNS)/settling/tt_rate_0 $(RUNS)/settling/ss_cold_rate_1 $(RUNS)/settling/ff_hot_rate_1
	$(PYTHON) scripts/plot_sample_error.py doc/sample_error.png $(RUNS)/model/tt $(RUNS)/model/ss_cold $(RUNS)/model/ff_hot
	$(PYTHON) scripts/plot_spectrum.py $(RUNS)/model/tt/conversions.txt doc/model_spectrum.png --channel 0
	$(PYTHON_EXE) scripts/plot_layout.py build/layout/gotsam_channel.gds doc/channel_layout.png
	$(PYTHON_EXE) scripts/plot_layout.py $(RUNS)/flow/tt/flow/results/sky130hd/gotsam_sequencer/base/6_final.gds doc/sequencer_layout.png 600

# GENERATED BENCH PHASES
PHASES := benches/settling_phases.sp benches/sample_error_phases.sp benches/skew_phases.sp \
	benches/droop_phases.sp benches/channel_phases.sp
NEUTRAL_PHASES := benches/neutral/settling_phases.sp benches/neutral/sample_error_phases.sp \
	benches/neutral/skew_phases.sp benches/neutral/droop_phases.sp

phases: $(PHASES) $(NEUTRAL_PHASES)

benches/neutral/%_phases.sp: scripts/phases.py | $(VENV)/ready
	$(PYTHON) scripts/phases.py $* --channels 4 > $@

benches/%_phases.sp: scripts/phases.py | $(VENV)/ready
	$(PYTHON) scripts/phases.py $* > $@

# WHOLE FRAME AT TYPICAL
frame: all $(VENV)/ready
	$(SIGNOFF) sim signoff/gotsam.toml frame --corner tt --at rate=0 --at fullscale=1
	$(PYTHON) scripts/plot_frame.py build/signoff/gotsam.sim.frame build/frame.png

# EVERY ROW OF THE THREE-CHANNEL CONFIGURATION ON THE FOUR-CHANNEL MACRO, OUTSIDE CI
NEUTRAL_BENCHES := frame power startup sample_error droop settling psrr stability skew model logic flow

neutral: all $(VENV)/ready
	@mkdir -p build
	$(SIGNOFF) sim benches/neutral/sweep.toml $(NEUTRAL_BENCHES) -j 8 --out build/neutral | tee build/neutral.log

# SWITCH ON-RESISTANCE AT SS_COLD AND TT
ron: all $(VENV)/ready
	$(SIGNOFF) sim signoff/gotsam.toml switch_ron --corner ss_cold | tee build/switch_ron_ss_cold.log
	$(SIGNOFF) sim signoff/gotsam.toml switch_ron --corner tt | tee build/switch_ron_tt.log

# FULL SLOTS AT FF_HOT, OUTSIDE CI
build/slot_%_phases.sp: scripts/phases.py | $(VENV)/ready
	@mkdir -p $(@D)
	$(PYTHON) scripts/phases.py slot_$* > $@

slots: all $(VENV)/ready build/slot_4096_phases.sp build/slot_1024_phases.sp
	$(SIGNOFF) sim signoff/gotsam.toml settling_slot_4096 settling_slot_1024 --corner ff_hot \
		--out build/slots | tee build/slots.log

# CROSSINGS OF THE RANGES, OUTSIDE CI
CROSSING_BENCHES := switch_ron stability sample_error startup
CROSSING_CORNERS := ss_cold,ss_cold_passives_low,ff_hot_passives_high,sf_cold,sf_hot,fs_cold,fs_hot

crossings: all $(VENV)/ready
	@mkdir -p build
	$(SIGNOFF) sim benches/crossings.toml $(CROSSING_BENCHES) -j 3 --samples 0 --corner $(CROSSING_CORNERS) \
		--out build/crossings | tee build/crossings.log
	$(SIGNOFF) sim signoff/gotsam.toml $(CROSSING_BENCHES) -j 3 --samples 0 --corner ff_hot --at vdd=1.62 \
		--out build/crossings_ff_hot_low_supply | tee build/crossings_ff_hot_low_supply.log

# TESTS AND SIGN-OFF
test: pytest signoff

pytest: $(VENV)/ready
	$(PYTHON) -m pytest -q tests

# The configurations run side by side, and GNU time records each one's CPU time.
TIME := /usr/bin/time

signoff: all $(VENV)/ready
	@mkdir -p build
	@test -x $(TIME) || { echo "signoff: $(TIME) is missing, so no CPU time can be recorded" >&2; exit 1; }
	@for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		( $(TIME) -v -o build/signoff-$$name.time $(SIGNOFF) run $$config > build/signoff-$$name.log 2>&1; \
		  echo $$? > build/signoff-$$name.status ) & \
	done; wait; \
	status=0; \
	for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		echo "== $$config"; cat build/signoff-$$name.log; \
		grep -E "User time|System time|Elapsed" build/signoff-$$name.time || status=1; \
		[ "$$(cat build/signoff-$$name.status)" = 0 ] || status=1; \
	done; \
	exit $$status

clean:
	rm -rf build
