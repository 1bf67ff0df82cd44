# listune build

ifeq ($(strip $(PDK_ROOT)),)
ifneq ($(MAKECMDGOALS),clean)
$(error PDK_ROOT is not set; point it at the folder that holds ihp-sg13g2)
endif
endif

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := lna_core tune_gm tune_dac detector comparator bias
NETLISTS := $(patsubst %,build/spice/%.spice,$(CELLS))

.PHONY: all netlist layout rules plots test clean crossings logic flow linearity

all: netlist rtl

include rtl/rtl.mk

netlist: $(NETLISTS)

XSCHEM_HOME := $(CURDIR)/build/home

# Netlist a leaf cell as a subcircuit
# xschem keeps its state under HOME and can exit 1 with no netlist when
# HOME/.xschem is missing, so each call gets its own HOME under build/.
build/spice/%.spice: design/%.sch
	@mkdir -p build/spice $(XSCHEM_HOME)/.xschem
	HOME=$(XSCHEM_HOME) xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build/spice $<
	sed -i 's/^\*\*\.subckt/.subckt/; s/^\*\*\.ends/.ends/' $@
	@grep -q '^\.subckt $*' $@ || { echo "no subcircuit $* in $@"; rm -f $@; exit 1; }

# Draw each core from its Magic script
# Magic writes poly resistors without EXTBlock, so the GDS gets it afterwards.
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUTS := $(patsubst layout/%.tcl,build/gds/%.gds,$(filter-out layout/draw.tcl,$(wildcard layout/*.tcl)))

layout: $(LAYOUTS)
all: layout

build/gds/%.gds: layout/%.tcl layout/draw.tcl layout/extblock.py
	@mkdir -p build/gds
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null
	@test -s $@ || { echo "magic wrote no $@"; exit 1; }
	python3 layout/extblock.py $@

# Print the kit-rule margins of the drawn cores
RULES_PYTHON := $(or $(PYTHON_EXE),python3)

rules: $(LAYOUTS)
	$(RULES_PYTHON) layout/rules.py $(LAYOUTS)

# Draw a layout snapshot for the documents
doc/%_layout.png: build/gds/%.gds layout/snapshot.py
	python3 layout/snapshot.py $< $@ --width 600 --height 900

# Run each block's shortest bench at the crossings of the specification's ranges
# These runs are records outside CI; doc/crossings.rst keeps their results.
CROSS_CORNERS := ff_hot_low ss_bcs ff_wcs
CROSS_BENCHES := sparam noise kick dac bias detector offset cosim calibrate
CROSS_RUNS := $(foreach corner,$(CROSS_CORNERS),$(foreach bench,$(CROSS_BENCHES),$(bench).$(corner))) \
	sparam.ss_hot.hot_coil noise.ss_hot.hot_coil calibrate.ss_hot.hot_coil \
	calibrate.tt.gate_cap_low calibrate.tt.gate_cap_high \
	calibrate.tt.release_60 calibrate.tt.release_100 calibrate.tt.release_140

CROSS_AT_hot_coil := --at coil_rscale=1.33
CROSS_AT_gate_cap_low := --at gate_cap_delta=-60f
CROSS_AT_gate_cap_high := --at gate_cap_delta=60f
CROSS_AT_release_60 := --at reset_release_ns=60
CROSS_AT_release_100 := --at reset_release_ns=100
CROSS_AT_release_140 := --at reset_release_ns=140

crossings: all $(patsubst %,build/crossings/%.log,$(CROSS_RUNS))

build/crossings/%.log:
	@mkdir -p build/crossings
	$(eval parts := $(subst ., ,$*))
	signoff sim crossings/listune.toml $(word 1,$(parts)) --corner $(word 2,$(parts)) --samples 0 \
	    $(CROSS_AT_$(word 3,$(parts))) --out build/crossings/$* > $@.part 2>&1; \
	    status=$$?; mv $@.part $@; exit $$status

# Draw the datasheet curves from one run of each bench at each corner
# These runs are records outside CI; run them with make -j2 plots.
PLOT_CORNERS := tt ss_hot ss_cold ff_cold
PLOT_RUNS := $(foreach corner,$(PLOT_CORNERS),sparam.$(corner) noise.$(corner) calibrate.$(corner))
PLOT_LOGS := $(patsubst %,build/plots/%.log,$(PLOT_RUNS))
PLOTS := $(patsubst %,doc/plot_%.png,sparam nf gain s11 calibration)

plots: $(PLOTS)

$(PLOTS) &: doc/plots.py $(PLOT_LOGS)
	python3 doc/plots.py build/plots doc

$(PLOT_LOGS): | all

# A missed row (beta_phase at ss_hot, for one) ends signoff sim with status 1
# although its data files are whole, so the status is logged and plots.py
# refuses a run folder whose files are missing or garbled.
build/plots/%.log:
	@mkdir -p build/plots
	$(eval parts := $(subst ., ,$*))
	rm -rf build/plots/$*
	/usr/bin/time -f "$* %U s user %S s system" signoff sim signoff/listune.toml $(word 1,$(parts)) \
	    --corner $(word 2,$(parts)) --samples 0 --out build/plots/$* > $@.part 2>&1; \
	    echo "signoff sim exit status $$?" >> $@.part; mv $@.part $@

# Run the logic bench with the real-number model, and the reset test
logic:
	python3 benches/logic.py

# Route the calibration logic through the stock OpenROAD flow
flow:
	bash flow/run.sh

# Record two-tone linearity over every code against the model, outside CI
# The record runs three decks at once; doc/linearity.rst keeps its results.
LINEARITY_CORNER ?= tt

linearity: all
	@mkdir -p build/linearity
	signoff sim signoff/listune.toml linearity --corner $(LINEARITY_CORNER) --samples 0 \
	    --out build/linearity/$(LINEARITY_CORNER) > build/linearity/$(LINEARITY_CORNER).log 2>&1; \
	    status=$$?; cat build/linearity/$(LINEARITY_CORNER).log; exit $$status

# Run the logic testbench and the measurement tests
test: all rtl-test rules
	python3 -m pytest tests -q

clean:
	rm -rf build
