# atazero-receiver build

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := bias lna dc_restore eq level ceq_bank buffer step_source sampler preamp latch
SCHEMATICS := $(wildcard $(addprefix xschem/,$(addsuffix .sch,$(CELLS))))
NETLISTS := $(patsubst xschem/%.sch,build/xschem/%.spice,$(SCHEMATICS))

.PHONY: all netlist clean test signoff demo reltol-check light-plot

all: netlist rtl

# Everything CI runs: unit tests of the logic and measurements, then the sign-off
test: all test-rtl test-cosim test-tcl signoff

# Every configuration in signoff/, the drawn blocks first; a failed one fails the target after the rest ran
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

signoff: all layout
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

# Calibrate at typical with the large diode, print the code and figures, plot the response
demo: all layout
	bash .ci/install
	signoff sim signoff/receiver.toml receiver --corner tt --at cpd=2e-12 --out build/demo
	tclsh tcl/plot_response.tcl build/demo doc/response_tt.png

# Transimpedance and flatness against average light at typical, both diodes, for the datasheet
LIGHT_PLOT_LEVELS := 0 1e-6 2e-6 5e-6 10e-6 20e-6 30e-6 40e-6 50e-6

light-plot: all layout
	rm -rf build/light_plot
	LIGHT_LEVELS="$(LIGHT_PLOT_LEVELS)" signoff sim signoff/receiver.toml light --corner tt --out build/light_plot
	tclsh tcl/plot_light.tcl build/light_plot doc/light_tt.png

# Recorded outside CI: the decisions must not change at a ten times tighter tolerance and
# 0.05 ns steps
reltol-check: all layout
	MAX_STEP=0.05n signoff sim signoff/receiver.toml decide --corner tt -D reltol=1e-5 --out build/reltol

# Recorded outside CI: block benches, receiver and thd at the crossings in bench/crossings.toml,
# and the receiver under mismatch. A failed run is kept and shows as "no value" in the table,
# and the target fails after writing it.

# Simulations at a time in the recorded runs
RECORD_JOBS ?= 2

CROSSINGS := fast_hot_low_supply slow_hot_low_supply slow_bcs_cold_low_supply fast_wcs_cold_high_supply \
  fast_wcs_hot_low_supply slow_wcs_hot_low_supply
CROSSING_BLOCKS := comparator buffer_loop bias_startup step_loop level_loop
DIODES := cpd=5.2e-13 cpd=2e-12

.PHONY: crossings mismatch diode-scan

, := ,
space := $(subst ,, )
# record_sim OUT, ARGUMENTS: one signoff sim with its log beside its runs
record_sim = signoff sim $(2) -j $(RECORD_JOBS) --out $(1) > $(1).log 2>&1 \
  || echo "signoff sim exited with $$?" >> $(1).log

# crossing_sim CORNER, GROUP, BENCHES, OPTIONS
crossing_sim = $(call record_sim,build/crossings/$(1)-$(2),bench/crossings.toml $(3) --corner $(1) --samples 0 $(4))

crossings: all layout
	rm -rf build/crossings
	mkdir -p build/crossings
	$(MAKE) $(foreach group,receiver thd blocks,$(addprefix crossing-$(group)-,$(CROSSINGS)))
	tclsh tcl/figure_table.tcl crossings "make crossings" build/crossings "$(CROSSINGS)" \
	  "$(CROSSING_BLOCKS) $(addprefix receiver:,$(DIODES)) thd:cpd=2e-12" > doc/crossings.rst

# One run folder for each crossing and group, so that make -j N crossings runs N of them at a time
crossing-blocks-%:
	$(call crossing_sim,$*,blocks,$(CROSSING_BLOCKS),)
crossing-receiver-%:
	$(call crossing_sim,$*,receiver,receiver,--at cpd=5.2e-13$(,)2e-12)
crossing-thd-%:
	$(call crossing_sim,$*,thd,thd,--at cpd=2e-12)

# Recorded outside CI: bias start-up from VDDA ramps of 10 ns to 100 us at both ends of the supply
# and temperature ranges and at room, at each process and passive corner that the sign-off corners
# and the crossings hold
.PHONY: bias-ramps

BIAS_RAMP_CORNERS := tt slow_cold fast_hot fast_hot_low_supply slow_hot_low_supply slow_bcs_cold_low_supply \
  fast_wcs_cold_high_supply
BIAS_RAMP_SWEEPS := temp=-40,27,105 vdd=1.08,1.2,1.32 ramp=1e-8,1e-6,2e-6,5e-6,2e-5,1e-4

bias-ramps: netlist
	rm -rf build/bias_ramps
	mkdir -p build/bias_ramps
	$(call record_sim,build/bias_ramps/runs,bench/crossings.toml bias_ramp --corner $(subst $(space),$(,),$(BIAS_RAMP_CORNERS)) \
	  --samples 0 $(foreach sweep,$(BIAS_RAMP_SWEEPS),--at $(sweep)))
	tclsh tcl/figure_table.tcl sweep \
	  "make bias-ramps at commit $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- || echo ' plus uncommitted changes')" \
	  build/bias_ramps/runs bias_ramp \
	  "$(BIAS_RAMP_CORNERS)" "$(BIAS_RAMP_SWEEPS)" "vgs_error_pct beta_error_pct startup_gate_mv vgs_iout_ua beta_iout_ua" \
	  > doc/bias_ramps.rst

# Recorded outside CI: calibration at tt with each diode scaled over one code step (6.5 %) in ten
# steps, the receiver bench stopping after its calibration figures (CALIBRATION_ONLY)
SCAN_CPD := $(shell tclsh tcl/diode_scan.tcl 5.2e-13 2e-12)

diode-scan: all layout
	rm -rf build/diode_scan
	mkdir -p build/diode_scan
	CALIBRATION_ONLY=1 $(call record_sim,build/diode_scan/runs,signoff/receiver.toml receiver --corner tt \
	  --at cpd=$(subst $(space),$(,),$(SCAN_CPD)))
	tclsh tcl/figure_table.tcl scan "make diode-scan" build/diode_scan/runs tt receiver cpd \
	  "$(SCAN_CPD)" "code best_code code_error_lsb flatness_db" > doc/diode_scan.rst

mismatch: all layout
	rm -rf build/mismatch
	mkdir -p build/mismatch
	CALIBRATION_ONLY=1 $(call record_sim,build/mismatch/runs,signoff/receiver.toml receiver --corner tt \
	  --samples 10 --at cpd=5.2e-13$(,)2e-12)
	tclsh tcl/figure_table.tcl mismatch "make mismatch" build/mismatch/runs tt 10 \
	  "$(addprefix receiver:,$(DIODES))" "code best_code code_error_lsb flatness_db" > doc/mismatch.rst

# The model's typical parameters for the logic bench and the records: the model bench at tt with
# the 2.0 pF diode, lna, eq and ceq_bank extracted
.PHONY: model-params model-records

model-params: all layout
	rm -rf build/model_params
	$(call record_sim,build/model_params,signoff/receiver.toml model --corner tt --at cpd=2e-12)
	cp build/model_params/spec/model/tt_cpd_2e-12/rx_params.sv model/rx_params_tt.sv

# Recorded outside CI, for the datasheet: calibration of the model over diodes from 0.4 to
# 2.2 pF, its code against temperature (the model bench at each temperature, both diodes) and
# eye diagrams of PRBS-7 at 125 Mb/s
MODEL_TEMPERATURES := -40,0,27,65,105

model-records: all layout
	rm -rf build/model build/model_temperature
	mkdir -p build/model
	$(call record_sim,build/model_temperature,signoff/receiver.toml model --corner tt \
	  --at cpd=5.2e-13$(,)2e-12 --at temp=$(MODEL_TEMPERATURES))
	tclsh tcl/model_records.tcl model/rx_params_tt.sv build/model_temperature build/model \
	  "make model-records at commit $$(git rev-parse --short HEAD)"

# Recorded outside CI: the model calibrated YIELD_CALIBRATIONS times for each corner and diode,
# seeds 1 to N, with Gaussian noise at the latch and its parameters from the model bench at that
# corner and diode. Sigma is decision_noise_uv of the receiver runs in SIGMA_RUN, a sign-off build
# or a signoff sim folder. SIGMA overrides it in uV, as one number for every case or as
# CORNER:CPD=UV pairs (SIGMA="tt:2e-12=205 tt:5.2e-13=180"). A case left without a sigma fails
# the target before anything runs.
.PHONY: decision-yield

YIELD_CORNERS := tt slow_cold fast_hot
YIELD_CALIBRATIONS ?= 300
SIGMA_RUN ?=
SIGMA ?=
YIELD_OPTIONS = -corners "$(YIELD_CORNERS)" -diodes "2e-12 5.2e-13" -sigma-run "$(SIGMA_RUN)" -sigma '$(SIGMA)'

decision-yield: all layout
	tclsh tcl/decision_yield.tcl sigmas $(YIELD_OPTIONS)
	rm -rf build/decision_yield
	mkdir -p build/decision_yield
	$(call record_sim,build/decision_yield/model,signoff/receiver.toml model \
	  --corner $(subst $(space),$(,),$(YIELD_CORNERS)) --at cpd=5.2e-13$(,)2e-12)
	tclsh tcl/decision_yield.tcl record $(YIELD_OPTIONS) -models build/decision_yield/model \
	  -calibrations $(YIELD_CALIBRATIONS) -jobs $(RECORD_JOBS) -out doc/decision_yield.rst \
	  -commit "$$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- || echo ' plus uncommitted changes')"

# Recorded outside CI: the power-up bench at slow_cold under 50 uA of average light, both diodes,
# RST_N released LIGHT_DELAYS_US after the ramp. One run folder each, on one core with its CPU
# time beside it, so that make -j 2 light-powerup runs two at a time.
.PHONY: light-powerup light-step

LIGHT_DELAYS_US := 2 4 8 16
LIGHT_DIODES := 5.2e-13 2e-12
LIGHT_POWERUP_RUNS := $(foreach delay,$(LIGHT_DELAYS_US),$(addprefix $(delay)us-,$(LIGHT_DIODES)))

# timed_sim OUT, ARGUMENTS: one signoff sim on one core, its CPU time in OUT.time
timed_sim = /usr/bin/time -f 'user_s = %U\nsystem_s = %S' -o $(1).time signoff sim $(2) -j 1 --out $(1) \
  > $(1).log 2>&1 || echo "signoff sim exited with $$?" >> $(1).log

# light_tree FOLDER: the commit and the working tree's changes in FOLDER/tree.txt
# light_summary FOLDER, BENCH, RUNS: each run's figures and CPU time on one line in FOLDER/summary.txt
light_tree = { git rev-parse --short HEAD; git status --short; } > $(1)/tree.txt
light_summary = for run in $(3); do \
  echo "$$run: $$(cat $(1)/$$run/spec/$(2)/*/command.log $(1)/$$run.time 2>/dev/null | tr '\n' ' ')"; \
  done > $(1)/summary.txt; cat $(1)/summary.txt

# light_record NAME, BENCH, RUNS: build/NAME emptied, the tree, make NAME-RUN for each run, the summary
define light_record
rm -rf build/$(1)
mkdir -p build/$(1)
$(call light_tree,build/$(1))
$(MAKE) $(addprefix $(subst _,-,$(1))-,$(3))
$(call light_summary,build/$(1),$(2),$(3))
endef

light-powerup: all layout
	$(call light_record,light_powerup,powerup,$(LIGHT_POWERUP_RUNS))

light-powerup-%:
	@mkdir -p build/light_powerup
	PHOTOCURRENT=50e-6 RELEASE_DELAY=$(word 1,$(subst us-, ,$*))e-6 $(call timed_sim,build/light_powerup/$*,\
	  signoff/receiver.toml powerup --corner slow_cold --at cpd=$(word 2,$(subst us-, ,$*)))

# Recorded outside CI: light steps of 50 uA on and off after a calibration in the dark at tt, both
# diodes, through bench/light_step.toml
light-step: all layout
	$(call light_record,light_step,light_step,$(LIGHT_DIODES))

light-step-%:
	@mkdir -p build/light_step
	$(call timed_sim,build/light_step/$*,bench/light_step.toml light_step --corner tt --at cpd=$*)

# The datasheet from a finished sign-off build, the model's records and the decision yield record,
# which is required. DATASHEET_RUN names the run that made SIGNOFF_BUILD, for example "bash .ci/run
# on a clean clone of commit 70b9d13", and the GDS must be the one that run simulated.
SIGNOFF_BUILD ?= build/signoff
MODEL_BUILD ?= build/model
LAYOUT_BUILD ?= $(dir $(patsubst %/,%,$(SIGNOFF_BUILD)))layout
YIELD_RECORD ?= doc/decision_yield.rst
DATASHEET_RUN ?=

.PHONY: datasheet

datasheet:
	bash .ci/install
	tclsh tcl/datasheet.tcl -signoff $(SIGNOFF_BUILD) -model $(MODEL_BUILD) -layout $(LAYOUT_BUILD) \
	  -yield $(YIELD_RECORD) -python $(PYTHON_EXE) -run "$(DATASHEET_RUN)" -out doc/datasheet.rst \
	  -work build/datasheet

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
	tclsh tests/cosim/check_smoke.tcl $(COSIM_DIR)/comp_1 31 $(COSIM_DIR)/comp_0 0

test-tcl:
	tclsh tcl/tests/all.tcl

# Layouts: one Magic script a block writes build/layout/CELL.gds, and a picture of it for the docs

MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUTS := $(patsubst layout/%.tcl,%,$(wildcard layout/*.tcl))

.PHONY: layout pictures

layout: $(patsubst %,build/layout/%.gds,$(LAYOUTS))

# The receiver simulates each drawn block from Magic's extraction with its fingers joined,
# which keeps every net and capacitor and takes the channel from about 850 devices to 600.
MERGED := $(patsubst %,build/merged/%.spice,$(LAYOUTS))

layout: $(MERGED)

build/merged/%.spice: build/layout/%.gds tcl/merge_fingers.tcl
	@mkdir -p $(@D)
	signoff extract signoff/$*.toml $*
	tclsh tcl/merge_fingers.tcl build/extracted/$*.spice > $@

build/layout/%.gds: layout/%.tcl
	@mkdir -p $(@D)
	cd $(@D) && magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath $<) < /dev/null > $*.log 2>&1
	@test -s $@ || { echo "magic wrote no $@: see $(@D)/$*.log"; exit 1; }

# The bank's layout script reads its sizes from the schematic writer's file
build/layout/ceq_bank.gds: xschem/ceq_bank_sizes.tcl

# The picture needs a Python with KLayout's module.
PYTHON_EXE ?= python3

pictures: $(patsubst %,doc/layout_%.png,$(LAYOUTS))

doc/layout_%.png: build/layout/%.gds layout/picture.py
	$(PYTHON_EXE) layout/picture.py $< $@

# The input stage is nearly square, so a narrower picture keeps its file small.
doc/layout_lna.png: build/layout/lna.gds layout/picture.py
	$(PYTHON_EXE) layout/picture.py $< $@ 1100

# The equalizer too: at the default width its picture is about 480 kB.
doc/layout_eq.png: build/layout/eq.gds layout/picture.py
	$(PYTHON_EXE) layout/picture.py $< $@ 1000
