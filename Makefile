# atazero-receiver build

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := bias lna eq ceq_bank buffer step_source sampler preamp latch
SCHEMATICS := $(wildcard $(addprefix xschem/,$(addsuffix .sch,$(CELLS))))
NETLISTS := $(patsubst xschem/%.sch,build/xschem/%.spice,$(SCHEMATICS))

.PHONY: all netlist clean test signoff demo reltol-check

all: netlist rtl

# Everything CI runs: unit tests of the logic and measurements, then the sign-off
test: all test-rtl test-cosim test-tcl signoff

signoff: all
	signoff run signoff/receiver.toml

# Calibrate at typical with the large diode, print the code and figures, plot the response
demo: all
	bash .ci/install
	signoff sim signoff/receiver.toml receiver --corner tt --at cpd=2e-12 --out build/demo
	tclsh tcl/plot_response.tcl build/demo doc/response_tt.png

# Recorded outside CI: the decisions must not change at a ten times tighter tolerance
reltol-check: all
	signoff sim signoff/receiver.toml decide --corner tt -D reltol=1e-5 --out build/reltol

netlist: $(NETLISTS)

# Concurrent xschem runs need their own undo store and an existing ~/.xschem.
build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem --rcfile $(XSCHEMRC) -n -s -q -x --tcl 'set undo_type memory' \
	  -o $(abspath $(@D)) -N $(@F) $<
	@grep -q '^\*\*\.subckt $*' $@ || { echo "netlist of $* has no subcircuit"; rm -f $@; exit 1; }

clean:
	rm -rf build

# Calibration sequencer and Tcl measurement library

.PHONY: rtl test-rtl test-cosim test-tcl

COSIM_DIR := build/cosim

rtl: build/rtl/cal_seq.vvp

build/rtl/cal_seq.vvp: rtl/cal_seq.sv rtl/cal_seq_cosim.sv
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -s cal_seq_cosim -o $@ $^

build/rtl/cal_seq_tb.vvp: rtl/cal_seq.sv tests/rtl/cal_seq_tb.sv
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -s cal_seq_tb -o $@ $^

# The last line of the log must report no failure.
test-rtl: build/rtl/cal_seq_tb.vvp
	vvp -n $< > build/rtl/cal_seq_tb.log 2>&1; status=$$?; cat build/rtl/cal_seq_tb.log; \
	  test $$status -eq 0 && tail -n 1 build/rtl/cal_seq_tb.log | grep -Eq '^[1-9][0-9]* passed, 0 failed$$'

# d_cosim finds the vvp in the working folder, so each run gets its own folder with a link.
test-cosim: build/rtl/cal_seq.vvp
	rm -rf $(COSIM_DIR)
	for level in 1 0; do \
	  mkdir -p $(COSIM_DIR)/comp_$$level && \
	  ln -s $(abspath build/rtl/cal_seq.vvp) $(COSIM_DIR)/comp_$$level/cal_seq.vvp && \
	  ( cd $(COSIM_DIR)/comp_$$level && \
	    /usr/bin/time -f 'user_s = %U\nsystem_s = %S' -o time.log \
	      ngspice -n -b -D comp_level=$$level $(abspath tests/cosim/cal_seq_smoke.spice) \
	      > ngspice.log 2>&1 ) || exit 1; \
	done
	tclsh tests/cosim/check_smoke.tcl $(COSIM_DIR)/comp_1 31 $(COSIM_DIR)/comp_0 1

test-tcl:
	tclsh tcl/tests/all.tcl
