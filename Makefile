PYTHON ?= python3
BUILD := build
CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(addprefix $(BUILD)/netlist/,$(addsuffix .spice,$(CELLS)))
XSCHEM_HOME := $(CURDIR)/$(BUILD)/xschem_home
OSDI := $(BUILD)/osdi/oscillator.osdi

export SPICE_USERINIT_DIR := $(CURDIR)/$(BUILD)/spiceinit

.PHONY: all netlists corners osdi rtl test clean loop-tt phases-tt loop-full plots crossings crossings-record

all: netlists osdi corners rtl

osdi: $(if $(wildcard models/oscillator.va),$(OSDI))

$(OSDI): models/oscillator.va
	@mkdir -p $(@D)
	openvaf $< -o $@

SELECT_RTL := rtl/mash11.sv rtl/select_accum.sv rtl/spread_select.sv rtl/select_cosim.sv

LOGIC_RTL := $(filter-out %_cosim.sv,$(wildcard rtl/*.sv)) rtl/logic_cosim.sv

rtl: $(BUILD)/rtl/select_cosim.mod $(BUILD)/rtl/logic_cosim.mod

$(BUILD)/rtl/select_cosim.vvp: $(SELECT_RTL)
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -s select_cosim -o $@ $^

# vvp opens the compiled file from the run folder, so the model card is written with its absolute path
$(BUILD)/rtl/select_cosim.mod: $(BUILD)/rtl/select_cosim.vvp
	printf '.model select_rtl d_cosim simulation="ivlng" delay=1e-11 sim_args=["%s"]\n' '$(abspath $<)' > $@

$(BUILD)/rtl/logic_cosim.vvp: $(LOGIC_RTL)
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -s logic_cosim -o $@ $^

$(BUILD)/rtl/logic_cosim.mod: $(BUILD)/rtl/logic_cosim.vvp
	printf '.model logic_rtl d_cosim simulation="ivlng" delay=1e-11 sim_args=["%s"]\n' '$(abspath $<)' > $@

test: all
	$(PYTHON) -m pytest -q tests

# BENCHES
loop-tt: all
	$(PYTHON) -m banspread.bench loop --corner tt

phases-tt: all
	$(PYTHON) -m banspread.bench phases --corner tt

# The whole loop on transistors from a 50 ps phase error. The plan expects well over an hour of CPU.
FULL_NS ?= 1500
loop-full: all
	$(PYTHON) -m banspread.bench full --corner tt --nanoseconds $(FULL_NS) | tee $(BUILD)/loop_full.txt

crossings: all
	$(PYTHON) -m banspread.crossings

# The whole blocks bench at every crossing, RECORD_WORKERS crossings side by side, each running two decks at once
RECORD_WORKERS ?= 2
crossings-record: all
	$(PYTHON) -m banspread.record doc/crossings.rst --workers $(RECORD_WORKERS) $(CROSSINGS)

plots:
	$(PYTHON) -m banspread.plots

netlists: $(BUILD)/netlist/cells.spice

$(BUILD)/netlist/cells.spice: $(NETLISTS)
	@mkdir -p $(@D)
	cat /dev/null $^ > $@

# xschem needs a writable ~/.xschem, and drops runs started together unless undo is kept in memory.
# Subcells sit in xschem/sym beside their symbols, so only their parents netlist them and cells.spice holds each once.
$(BUILD)/netlist/%.spice: xschem/%.sch $(wildcard xschem/sym/*.sym xschem/sym/*.sch) xschem/xschemrc
	@mkdir -p $(@D) $(XSCHEM_HOME)/.xschem
	HOME=$(XSCHEM_HOME) xschem --rcfile xschem/xschemrc -n -s -q -x -o $(@D) --tcl 'set undo_type memory' $<
	@test -s $@ && grep -q '^\.subckt $*' $@

# cheap, so always remade: it picks up the oscillator model once that is built
corners:
	$(PYTHON) -m banspread.corners $(BUILD) --osdi $(OSDI)

clean:
	rm -rf $(BUILD)
