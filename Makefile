# astutesink build, tests and sign-off

SHELL := /bin/bash
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CORNER ?= tt
CONFIG := signoff/astutesink.toml

LEAVES := unit_sink ref_bias ls_driver range_hold
NETLISTS := $(LEAVES:%=build/xschem/%.spice)
LOGIC := build/logic/dac_logic.spice
LAYOUT := build/layout/unit_array.gds
MODEL := build/model/dac_core.osdi

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
.PHONY: all setup netlists array layout synth model decks test rules check signoff cpu-minutes ramp ramp10 linearity-full crossings vss-drop clean
BENCHES := model rout logic linearity compliance settling power ramp codes refloop startup driver overlap op

all: netlists array layout synth model decks

# PACKAGES
# ngspice, xschem, Yosys and signoff come with the machine; these come from Debian.
setup:
	apt-get update
	DEBIAN_FRONTEND=noninteractive apt-get install -y --no-install-recommends make tcl tcllib coreutils gnuplot-nox
	mkdir -p $(HOME)/.xschem

# LEAF CELLS FROM XSCHEM
netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(CURDIR)/$(@D) -N $(@F) $<
	@grep -q '^\.subckt $*' $@ || { echo "xschem wrote no subcircuit for $*" >&2; rm -f $@; exit 1; }

# UNIT ARRAY NETLIST
# Generated files are committed and typed out again on every build, so a build never runs on a stale copy.
array:
	tclsh scripts/unit_array.tcl array/assignment.txt spice/unit_array.spice

# UNIT ARRAY LAYOUT
# Magic draws the array from the same table and writes its cells and GDS under build/layout; neither is committed.
layout: $(LAYOUT)

$(LAYOUT): layout/unit_array.tcl layout/geometry.tcl array/assignment.txt
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/unit_array.tcl

doc/unit_array.png: $(LAYOUT) layout/plot.py
	klayout -zz -r layout/plot.py -rd gds=$(LAYOUT) -rd png=$@

vss-drop:
	tclsh scripts/vss_drop.tcl array/assignment.txt

# LOGIC SYNTHESIS
synth: $(LOGIC)

$(LOGIC): rtl/dac_logic.sv rtl/synth.tcl scripts/verilog_spice.tcl
	@mkdir -p $(@D)
	TMPDIR=/tmp TERM=xterm yosys -q -l build/logic/yosys.log -c rtl/synth.tcl
	tclsh scripts/verilog_spice.tcl build/logic/dac_logic.v \
	  $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice $@ \
	  dvdd vss clk rst_n 'code[9:0]' range ack 't[15:1]' 'b[3:0]' 'f[1:0]' rng

# VERILOG-A MODEL OF DAC_CORE
model: $(MODEL)

$(MODEL): model/dac_core.va
	@mkdir -p $(@D)
	openvaf $< -o $@

# STOCK OPENROAD FLOW ON THE LOGIC
.PHONY: flow
flow:
	tclsh benches/flow.tcl

# CLOCKED WHOLE-CIRCUIT DECKS
decks:
	tclsh scripts/decks.tcl benches

# TESTS AND SIGN-OFF
test:
	tclsh tests/all.tcl

# KIT RULES ON THE DRAWN ARRAY
rules: $(LAYOUT)
	tclsh scripts/check_rules.tcl $(LAYOUT) unit_array

# One bench at one corner, as bench-NAME CORNER=ss_cold
.PHONY: $(addprefix bench-,$(BENCHES))
$(addprefix bench-,$(BENCHES)): bench-%: all
	signoff sim $(CONFIG) $* --corner $(CORNER)

# The configurations run side by side, each into its own log, which is printed in full when both are done. Every
# command bench runs one simulation at a time but the ramp, which runs two, and each configuration beside the main one
# gets one core, so signoff has the rest of the cores for astutesink.
CORES := $(shell nproc)
SIDE_CONFIGS := $(filter-out $(CONFIG),$(CONFIGS))
MAIN_JOBS := $(shell n=$$(( $(CORES) - $(words $(SIDE_CONFIGS)) - 1 )); echo $$(( n > 1 ? n : 1 )))

signoff: all
	@for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); jobs=1; [ $$config = $(CONFIG) ] && jobs=$(MAIN_JOBS); \
	  (signoff run -j $$jobs $$config > build/signoff-$$name.log 2>&1; echo $$? > build/signoff-$$name.status) & \
	done; wait; status=0; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); echo "signoff run $$config"; cat build/signoff-$$name.log; \
	  [ "$$(cat build/signoff-$$name.status)" = 0 ] || status=1; \
	done; exit $$status

# CPU MINUTES OF EACH BENCH, OUTSIDE CI
# The whole sign-off again, with ngspice and Icarus run under scripts/cpu/clock, which logs each run's CPU time, and
# the flow's minutes from its step logs; the table goes to build/cpu_minutes.txt. signoff's own DRC, LVS and
# extraction are not clocked.
cpu-minutes: all
	@rm -f build/cpu.log
	@start=$$(date +%s); \
	PATH=$(CURDIR)/scripts/cpu:$$PATH CPU_LOG=$(CURDIR)/build/cpu.log $(MAKE) --no-print-directory signoff; status=$$?; \
	echo "wall time: $$(( $$(date +%s) - start )) s"; \
	tclsh scripts/bench_minutes.tcl build/cpu.log build/flow/logs/ihp-sg13g2/dac_logic/base | tee build/cpu_minutes.txt; \
	exit $$status

# MAIN FUNCTION: THE CODE RAMP AT TYPICAL, WITH ITS TRANSFER CURVE
ramp: all
	signoff sim $(CONFIG) ramp --corner tt
	tclsh scripts/plot_transfer.tcl build/signoff/astutesink.sim.ramp/spec/ramp/tt/ramp.txt doc/transfer.png

# THE SAME RAMP THROUGH ALL 1024 10-BIT CODES, OUTSIDE CI
# 32 part-ramps, RAMP_JOBS at a time; the ramp10 row of full/astutesink.toml judges its smallest step.
RAMP_JOBS ?= 8
ramp10: all
	signoff sim full/astutesink.toml ramp10 --corner tt -D ramp_jobs=$(RAMP_JOBS) --out build/ramp10

check: all test rules signoff

# DATASHEET PLOTS
# Each plot is drawn from the files that a signoff run left in PLOT_RUN (its --out folder; build/signoff/astutesink
# after make signoff) at CORNER. The spectrum is drawn from the sine.txt of the model bench's first mismatch sample.
PLOT_RUN ?= build/signoff/astutesink
SINE_TABLE ?= $(or $(firstword $(wildcard $(PLOT_RUN)/spec/model/$(CORNER)_sample_*/sine.txt)),$(PLOT_RUN)/spec/model/$(CORNER)/sine.txt)
RUN_NAME ?= S1
.PHONY: plots plot-transfer plot-linearity plot-compliance plot-settling plot-startup plot-spectrum plot-range-switch error-budget characteristics
plots: plot-transfer plot-linearity plot-compliance plot-settling plot-startup plot-spectrum plot-range-switch error-budget characteristics

plot-transfer:
	tclsh scripts/plot_transfer.tcl $(PLOT_RUN)/spec/ramp/tt/ramp.txt doc/transfer.png

LINEARITY_TABLES = $(or $(wildcard $(PLOT_RUN)/spec/linearity/$(CORNER)_sample_*/linearity.txt),$(PLOT_RUN)/spec/linearity/$(CORNER)/linearity.txt)
plot-linearity:
	tclsh scripts/plot_linearity.tcl $(LINEARITY_TABLES) doc/linearity.png
	tclsh scripts/plot_linearity.tcl -bits 10 $(LINEARITY_TABLES) doc/linearity10.png
	tclsh scripts/plot_linearity.tcl $(subst linearity.txt,linearity_low.txt,$(LINEARITY_TABLES)) doc/linearity_low.png

plot-compliance:
	tclsh scripts/plot_compliance.tcl $(PLOT_RUN)/spec/compliance/$(CORNER)/compliance.txt doc/compliance.png
	tclsh scripts/plot_compliance.tcl $(PLOT_RUN)/spec/compliance/$(CORNER)/compliance_low.txt doc/compliance_low.png

plot-settling:
	tclsh scripts/plot_settling.tcl $(PLOT_RUN)/spec/settling/$(CORNER)/settling.txt doc/settling.png

plot-startup:
	tclsh scripts/plot_startup.tcl $(addprefix $(PLOT_RUN)/spec/startup/$(CORNER)/startup_,together.txt reference_first.txt avdd_first.txt reference_late.txt) doc/startup.png

plot-range-switch:
	tclsh scripts/plot_range_switch.tcl $(PLOT_RUN)/spec/range_switch/$(CORNER)/range_switch.txt doc/range_switch.png

plot-spectrum:
	tclsh scripts/plot_spectrum.tcl $(SINE_TABLE) doc/spectrum.png

# INL budget of unit mismatch and output resistance, from the same run, as a table for the datasheet
error-budget:
	tclsh scripts/error_budget.tcl $(PLOT_RUN) $(RUN_NAME) doc/error_budget.rst

# Every row's limit, its value at tt and its worst, from the same run
characteristics:
	tclsh scripts/characteristics.tcl $(PLOT_RUN) $(RUN_NAME) doc/characteristics.rst


# ALL 256 CODES SWEPT ONE AFTER ANOTHER, OUTSIDE CI
# The linearity row's bench measures 20 codes and builds the rest from its segment currents; this sweeps every code at
# the same corners and samples, for comparison.
LINEARITY_JOBS ?= 8
linearity-full: all
	signoff sim full/astutesink.toml linearity_full -j $(LINEARITY_JOBS) --out build/linearity_full

# CORNER CROSSINGS, OUTSIDE CI
# Each block's shortest bench once at the crossings that the locked corners do not hold; the table goes into
# doc/crossings_table.rst, failures too.
CROSSING_BENCHES ?= refloop driver overlap compliance startup settling range_switch op
CROSSINGS ?=
CROSSING_JOBS ?= 2
crossings: all
	tclsh scripts/crossings.tcl -jobs $(CROSSING_JOBS) $(if $(CROSSINGS),-corners "$(CROSSINGS)") crossings/astutesink.toml build/crossings \
	  $(CROSSING_BENCHES); status=$$?; \
	tclsh scripts/crossings_table.tcl build/crossings doc/crossings_table.rst && exit $$status

clean:
	rm -rf build
