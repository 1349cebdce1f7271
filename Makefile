PDK_ROOT ?= /opt/pdk
STDCELL := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
LIBERTY := $(STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
CELL_SPICE := $(STDCELL)/spice/sg13g2_stdcell.spice
CELL_VERILOG := $(STDCELL)/verilog/sg13g2_udp.v $(STDCELL)/verilog/sg13g2_stdcell.v
PYTHON ?= python3

LOGIC_RTL := rtl/clock_gate.sv rtl/code_latch.sv rtl/column_logic.sv
GLOBAL_COUNTER := benches/cosim/global_counter.sv
LOGIC_BUILD := build/logic
COSIM_BUILD := build/cosim
IVERILOG := iverilog -g2012 -Wall

.PHONY: all logic logic-bench cosim cosim-smoke stimulus convert signoff test crossings layout \
	flow flow-bench model-record power-whole gain-record

all: logic flow cosim stimulus layout

# synthesis to the kit cells and the transistor-level netlist
logic: $(LOGIC_BUILD)/column_logic.v $(LOGIC_BUILD)/column_logic.sp

$(LOGIC_BUILD)/column_logic.v $(LOGIC_BUILD)/column_logic.json &: $(LOGIC_RTL) scripts/logic_synth.tcl
	@mkdir -p $(LOGIC_BUILD)
	TMPDIR=/tmp LIBERTY=$(LIBERTY) OUT_DIR=$(LOGIC_BUILD) RTL="$(LOGIC_RTL)" \
		yosys -q -l $(LOGIC_BUILD)/synth.log -c scripts/logic_synth.tcl
	@grep -E 'cells$$|Chip area' $(LOGIC_BUILD)/column_logic.stat | head -2

$(LOGIC_BUILD)/column_logic.sp: $(LOGIC_BUILD)/column_logic.json scripts/logic_spice.py
	$(PYTHON) scripts/logic_spice.py $(LOGIC_BUILD)/column_logic.json $(CELL_SPICE) \
		--top column_logic --subckt column_logic_gates -o $@

# placed, clock tree built and routed on the kit's stock OpenROAD flow
FLOW_HOME ?= /opt/orfs/flow
FLOW_BUILD := build/flow
FLOW_RESULTS := $(FLOW_BUILD)/results/ihp-sg13g2/column_logic/base
FLOW_SPEF := $(FLOW_RESULTS)/6_final.spef
FLOW_FINAL := $(FLOW_RESULTS)/6_final.odb $(FLOW_RESULTS)/6_final.v $(FLOW_SPEF)
FLOW_SOURCES := flow/config.mk flow/constraint.sdc flow/plain_names.tcl flow/make_tracks.tcl \
	flow/fastroute.tcl flow/post_cts.tcl flow/fill.tcl

# The stock make tracks none of the hooks, so every run starts afresh. It runs on
# one job, since its rules race under the jobs of a parallel make.
$(FLOW_FINAL) &: $(LOGIC_BUILD)/column_logic.v $(FLOW_SOURCES)
	@rm -rf $(FLOW_BUILD)/results $(FLOW_BUILD)/logs $(FLOW_BUILD)/reports $(FLOW_BUILD)/objects
	@mkdir -p $(FLOW_BUILD)
	@$(MAKE) -j1 --no-print-directory -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(abspath flow/config.mk) \
		WORK_HOME=$(abspath $(FLOW_BUILD)) FLOW_VARIANT=base finish > $(FLOW_BUILD)/flow.log 2>&1 \
		|| { tail -30 $(FLOW_BUILD)/flow.log; exit 1; }
	@test -s $(FLOW_RESULTS)/6_final.odb && test -s $(FLOW_RESULTS)/6_final.v && test -s $(FLOW_SPEF)

# slack at the slow and fast corners with parasitics extracted afresh, an SDF for
# each, and the routing and antenna violations
FLOW_STA_BUILD := $(FLOW_BUILD)/sta
FLOW_SDF := $(FLOW_STA_BUILD)/column_logic_slow.sdf $(FLOW_STA_BUILD)/column_logic_fast.sdf
FLOW_SAMPLE_DELAY := $(FLOW_STA_BUILD)/sample_delay_slow.txt $(FLOW_STA_BUILD)/sample_delay_fast.txt
flow_sta = mkdir -p $(1) && FLOW_RESULTS=$(FLOW_RESULTS) FLOW_OUT=$(1) \
	FLOW_SDC=flow/constraint.sdc RCX_RULES=$(FLOW_HOME)/platforms/ihp-sg13g2/rcx_patterns.rules \
	SLOW_LIB=$(STDCELL)/lib/sg13g2_stdcell_slow_1p08V_125C.lib \
	FAST_LIB=$(STDCELL)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib \
	openroad -no_splash -no_init -exit flow/sta.tcl > $(1)/sta.log 2>&1 \
	|| { tail -20 $(1)/sta.log >&2; rm -f $(1)/*.sdf $(1)/sample_delay_*.txt; exit 1; }

$(FLOW_SDF) $(FLOW_SAMPLE_DELAY) &: $(FLOW_FINAL) flow/sta.tcl flow/constraint.sdc
	@$(call flow_sta,$(FLOW_STA_BUILD))

# the routed netlist on the kit's cell transistors, with the same signal ports as the
# gates, each net's extracted capacitance to ground, and the clock tree's buffers on a
# supply of their own
ROUTED_JSON := $(LOGIC_BUILD)/column_logic_routed.json
ROUTED_SPICE := $(LOGIC_BUILD)/column_logic_routed.sp

$(ROUTED_JSON): $(FLOW_FINAL)
	@mkdir -p $(LOGIC_BUILD)
	TMPDIR=/tmp yosys -q -p "read_liberty -lib $(LIBERTY); read_verilog $(FLOW_RESULTS)/6_final.v; \
		hierarchy -check -top column_logic; write_json $@"

$(ROUTED_SPICE): $(ROUTED_JSON) $(LOGIC_BUILD)/column_logic.sp scripts/logic_spice.py
	$(PYTHON) scripts/logic_spice.py $(ROUTED_JSON) $(CELL_SPICE) --top column_logic \
		--subckt column_logic_routed --spef $(FLOW_SPEF) \
		--ports-of $(LOGIC_BUILD)/column_logic.sp column_logic_gates \
		--clock-cells '(clkbuf|clkload|delaybuf)_' -o $@

flow: $(FLOW_FINAL) $(FLOW_SDF) $(FLOW_SAMPLE_DELAY) $(ROUTED_SPICE)

# The flow bench times the design into a folder of its own, so that it never
# rewrites the delays that the logic bench may be reading at the same time.
FLOW_BENCH_OUT ?= $(FLOW_BUILD)/sta_bench

flow-bench: $(FLOW_FINAL)
	@$(call flow_sta,$(FLOW_BENCH_OUT))
	@grep -E '^[a-z_]+ = ' $(FLOW_BENCH_OUT)/sta.log

# self-checking bench and reset test in Icarus, on the RTL and on the gates, and the
# bench on the routed netlist with the late delays at slow and the early ones at fast
logic-bench: $(LOGIC_BUILD)/column_logic.v $(FLOW_FINAL) $(FLOW_SDF) $(FLOW_SAMPLE_DELAY)
	@$(IVERILOG) -o $(LOGIC_BUILD)/column_logic_tb.vvp $(LOGIC_RTL) $(GLOBAL_COUNTER) \
		rtl/tb/column_logic_tb.sv > $(LOGIC_BUILD)/column_logic_tb.log 2>&1
	@vvp -n $(LOGIC_BUILD)/column_logic_tb.vvp >> $(LOGIC_BUILD)/column_logic_tb.log 2>&1
	@$(IVERILOG) -o $(LOGIC_BUILD)/reset_tb.vvp $(LOGIC_RTL) $(GLOBAL_COUNTER) \
		rtl/tb/reset_tb.sv > $(LOGIC_BUILD)/reset_tb.log 2>&1
	@vvp -n $(LOGIC_BUILD)/reset_tb.vvp >> $(LOGIC_BUILD)/reset_tb.log 2>&1
	@$(IVERILOG) -o $(LOGIC_BUILD)/gates_tb.vvp $(CELL_VERILOG) $(LOGIC_BUILD)/column_logic.v \
		$(GLOBAL_COUNTER) rtl/tb/column_logic_tb.sv > $(LOGIC_BUILD)/gates_tb.log 2>&1
	@vvp -n $(LOGIC_BUILD)/gates_tb.vvp >> $(LOGIC_BUILD)/gates_tb.log 2>&1
	@$(IVERILOG) -o $(LOGIC_BUILD)/gates_reset_tb.vvp $(CELL_VERILOG) $(LOGIC_BUILD)/column_logic.v \
		$(GLOBAL_COUNTER) rtl/tb/reset_tb.sv > $(LOGIC_BUILD)/gates_reset_tb.log 2>&1
	@vvp -n $(LOGIC_BUILD)/gates_reset_tb.vvp >> $(LOGIC_BUILD)/gates_reset_tb.log 2>&1
	@$(call routed_run,slow,max)
	@$(call routed_run,fast,min)
	@$(call add_figure,failures,$(LOGIC_BUILD)/column_logic_tb.log $(LOGIC_BUILD)/gates_tb.log \
		$(LOGIC_BUILD)/routed_slow_tb.log $(LOGIC_BUILD)/routed_fast_tb.log)
	@$(call add_figure,unknown_outputs,$(LOGIC_BUILD)/reset_tb.log $(LOGIC_BUILD)/gates_reset_tb.log)

# Icarus applies the SDF's path and wire delays but none of its timing checks, so
# the warnings about those are the only ones let through.
routed_run = $(IVERILOG) -gspecify -ginterconnect -T$(2) -o $(LOGIC_BUILD)/routed_$(1)_tb.vvp \
	$(CELL_VERILOG) $(FLOW_RESULTS)/6_final.v $(GLOBAL_COUNTER) rtl/tb/column_logic_tb.sv \
	> $(LOGIC_BUILD)/routed_$(1)_tb.log 2>&1 && \
	vvp -n $(LOGIC_BUILD)/routed_$(1)_tb.vvp +sdf=$(FLOW_STA_BUILD)/column_logic_$(1).sdf \
	+sample_delay=$$(cat $(FLOW_STA_BUILD)/sample_delay_$(1).txt) >> $(LOGIC_BUILD)/routed_$(1)_tb.log 2>&1 && \
	! grep -E '^(SDF ERROR|SDF WARNING|ERROR)' $(LOGIC_BUILD)/routed_$(1)_tb.log \
	| grep -v 'TIMINGCHECK not supported'

# sum of one figure over logs that must each print it once
add_figure = awk -v name=$(1) '$$0 ~ "^" name " = [0-9]+$$" {sum += $$3; seen++} \
	END {if (seen != $(words $(2))) exit 1; print name " = " sum}' $(2)

# libvvp holds one simulation a process, so the column image carries the counter
cosim: $(COSIM_BUILD)/column_logic_cosim.vvp $(COSIM_BUILD)/global_counter_cosim.vvp

$(COSIM_BUILD)/column_logic_cosim.vvp: $(LOGIC_RTL) $(GLOBAL_COUNTER) benches/cosim/column_logic_cosim.sv
	@mkdir -p $(COSIM_BUILD)
	$(IVERILOG) -s column_logic_cosim -o $@ $^

$(COSIM_BUILD)/global_counter_cosim.vvp: $(GLOBAL_COUNTER) benches/cosim/global_counter_cosim.sv
	@mkdir -p $(COSIM_BUILD)
	$(IVERILOG) -s global_counter_cosim -o $@ $^

cosim-smoke: cosim
	ngspice -b benches/cosim/smoke.sp > $(COSIM_BUILD)/smoke.log 2>&1
	@grep -E '^smoke_[a-z_]+ = ' $(COSIM_BUILD)/smoke.log

# global count bus for the power bench, which runs without XSPICE
# The first window edge is the signal ramp's start (3.35 us) plus d = 15 clocks
# and the clock's 5 ns phase, so it must move whenever d is taken again.
SIGNAL_FIRST_EDGE_NS := 3505
COUNT_DELAY_NS := 1.0

# The power bench runs at gain 1, so the count's pedestal must follow gain 1's
# pedestal in benches/ramp_settings.sp.
COUNT_PEDESTAL := 2

stimulus: build/power/global_count.sp

build/power/global_count.sp: scripts/global_count_pwl.py Makefile
	@mkdir -p build/power
	$(PYTHON) scripts/global_count_pwl.py $@ --first-edge-ns $(SIGNAL_FIRST_EDGE_NS) \
		--delay-ns $(COUNT_DELAY_NS) --pedestal $(COUNT_PEDESTAL)

# column core from the kit's device generators. the old GDS is removed first so that
# a script that stops early leaves none behind.
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT_BUILD := build/layout

layout: $(LAYOUT_BUILD)/core.gds

$(LAYOUT_BUILD)/core.gds: layout/core.tcl
	@mkdir -p $(LAYOUT_BUILD)
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/core.tcl < /dev/null > $(LAYOUT_BUILD)/core.log 2>&1
	@test -s $@ || { tail -20 $(LAYOUT_BUILD)/core.log; exit 1; }

# one line of a dark and a 100 mV column at typical, ending with its three figures
CONVERT_BUILD := build/convert

convert: all
	signoff sim signoff/boncolumn.toml conversion --corner tt --samples 0 --out $(CONVERT_BUILD)
	@awk -F ' = ' '/^dark_code = /{dark = $$2} /^step_code = /{step = $$2} /^step_mv = /{mv = $$2} \
		END {if (dark == "" || step == "" || mv == "") exit 1; \
		printf "dark code %d, step code %d, measured step %.2f mV\n", dark, step, mv}' \
		$(CONVERT_BUILD)/spec/conversion/tt/run.log

signoff: all
	signoff run signoff/boncolumn.toml

test:
	$(PYTHON) -m pytest -q tests

# the model against the transistors at more column steps, every gain and corner, outside CI.
# MODEL_RECORD_JOBS sets how many benches run at once.
model-record: all
	@$(PYTHON) scripts/model_record.py $(if $(MODEL_RECORD_JOBS),--jobs $(MODEL_RECORD_JOBS)) \
		> build/model_record.log 2>&1; status=$$?; \
		cat build/model_record.log; exit $$status

# the power line in one transistor run, the reference for the power bench's two parts,
# outside CI
power-whole: all
	signoff sim signoff/records/records.toml power_whole --corner tt --samples 0 --out build/records/power_whole

# each block's shortest bench at the crossings of the specification's ranges, outside CI
CROSSING_CORNERS := ss_cold ff_hot_low ss_bcs ff_wcs
CROSSING_BENCHES := readout fd_droop autozero stability conversion full_scale model row

# the deck can't know its process, so the full-scale charge overshoots the range at
# fast devices with the low supply and at slow devices with fast passives
CROSSING_LOW_CHARGE := ff_hot_low ss_bcs

crossings: all
	@mkdir -p build/crossings
	@for bench in $(CROSSING_BENCHES); do for corner in $(CROSSING_CORNERS); do \
		echo "$$bench $$corner"; done; done | xargs -P 6 -n 2 sh -c \
		'signoff sim signoff/crossings/crossings.toml $$0 --corner $$1 --samples 0 \
		--out build/crossings/$$0_$$1 > build/crossings/$$0_$$1.log 2>&1; \
		echo "$$0 $$1 exit $$?"' | sort > build/crossings/status.txt
	@for corner in $(CROSSING_LOW_CHARGE); do echo $$corner; done | xargs -P 2 -n 1 sh -c \
		'signoff sim signoff/crossings/crossings.toml full_scale --corner $$0 --samples 0 \
		--at full_electrons=7300 --out build/crossings/full_scale_low_$$0 \
		> build/crossings/full_scale_low_$$0.log 2>&1; \
		echo "full_scale (7300 e-) $$0 exit $$?"' >> build/crossings/status.txt
	@cat build/crossings/status.txt
	@grep -h -E '^[a-z_]+ [a-z_]+: |^row ' build/crossings/*.log > build/crossings/summary.txt || true
	@cat build/crossings/summary.txt

# the reset crossing at 8x: the dark bench's mismatch samples at every corner, two runs at a
# time, and the conversion and full-scale benches at the crossing corners, one at a time,
# outside CI
GAIN_RECORD := build/gain_record
SAMPLE_CORNERS := tt ss_hot ss_cold ff_hot

gain-record: all
	@rm -rf $(GAIN_RECORD) && mkdir -p $(GAIN_RECORD)
	@(for corner in $(SAMPLE_CORNERS); do echo "signoff/boncolumn.toml dark $$corner 30 2"; done; \
		for corner in $(CROSSING_CORNERS); do for bench in conversion full_scale; do \
		echo "signoff/crossings/crossings.toml $$bench $$corner 0 1"; done; done) | xargs -P 6 -n 5 sh -c \
		'signoff sim $$0 $$1 --corner $$2 --samples $$3 -j $$4 --at gain=8 --out $(GAIN_RECORD)/$$1_$$2 \
		> $(GAIN_RECORD)/$$1_$$2.log 2>&1; echo "$$1 $$2 exit $$?"' | sort > $(GAIN_RECORD)/status.txt
	@cat $(GAIN_RECORD)/status.txt
	@grep -h -E '^[a-z_]+ [a-z_]+ gain=|^row (gain|reset)' $(GAIN_RECORD)/*.log || true
	$(PYTHON) scripts/reset_spread.py $(GAIN_RECORD)/dark_*
