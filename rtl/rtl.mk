# Calibration logic build and tests

IVERILOG ?= iverilog
VVP      ?= vvp
YOSYS    ?= yosys

RTL_BUILD   := build/rtl
RTL_SOURCES := rtl/cal_fsm.sv

.PHONY: rtl rtl-test rtl-synth

rtl: $(RTL_BUILD)/cal_fsm_cosim.vvp

# Compile the d_cosim image
$(RTL_BUILD)/cal_fsm_cosim.vvp: $(RTL_SOURCES) rtl/cal_fsm_cosim.sv
	mkdir -p $(RTL_BUILD)
	$(IVERILOG) -g2012 -Wall -s cal_fsm_cosim -o $@ $^

# Compile the testbench
$(RTL_BUILD)/cal_fsm_tb.vvp: $(RTL_SOURCES) tests/cal_fsm_tb.sv benches/cal_fsm_harness.svh
	mkdir -p $(RTL_BUILD)
	$(IVERILOG) -g2012 -I benches -s cal_fsm_tb -o $@ $(RTL_SOURCES) tests/cal_fsm_tb.sv

# Run the testbench and fail on a missing summary, a failed check or a crash
rtl-test: $(RTL_BUILD)/cal_fsm_tb.vvp rtl-synth rtl
	{ $(VVP) -n $(RTL_BUILD)/cal_fsm_tb.vvp; echo "vvp exit $$?"; } | tee $(RTL_BUILD)/cal_fsm_tb.log
	awk '/^vvp exit 0$$/ { clean = 1 } /^[0-9]+ passed, [0-9]+ failed$$/ { summary = 1; failed = $$3 } \
	    END { exit !(clean && summary && failed == 0) }' $(RTL_BUILD)/cal_fsm_tb.log

# Synthesise and refuse any latch or loop
rtl-synth: $(RTL_SOURCES)
	mkdir -p $(RTL_BUILD)
	$(YOSYS) -q -l $(RTL_BUILD)/cal_fsm_synth.log \
	    -p 'read_slang $(RTL_SOURCES); synth -top cal_fsm; check -assert; select -assert-none t:$$_DLATCH* t:$$_SR_* t:$$dlatch t:$$sr; stat'
