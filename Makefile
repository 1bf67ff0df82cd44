# listune build

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := lna_core tune_gm tune_dac detector comparator bias
NETLISTS := $(patsubst %,build/spice/%.spice,$(CELLS))

.PHONY: all netlist test clean

all: netlist rtl

include rtl/rtl.mk

netlist: $(NETLISTS)

# Netlist a leaf cell as a subcircuit
build/spice/%.spice: design/%.sch
	@mkdir -p build/spice $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build/spice $<
	sed -i 's/^\*\*\.subckt/.subckt/; s/^\*\*\.ends/.ends/' $@
	@grep -q '^\.subckt $*' $@ || { echo "no subcircuit $* in $@"; rm -f $@; exit 1; }

# Run the logic testbench and the measurement tests
test: all rtl-test
	python3 -m pytest tests -q

clean:
	rm -rf build
