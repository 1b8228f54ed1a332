# divtail build

PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
BUILD := build
CELLS := divtail_bias divtail_follower divtail_shaper divtail_gain divtail_integrator divtail_buffer
CELL_SPICE := $(patsubst %,$(BUILD)/cells/%.spice,$(CELLS))
DRAWN := divtail_follower divtail_shaper
DRAWN_GDS := $(patsubst %,$(BUILD)/layout/%.gds,$(DRAWN))
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
CROSSING_JOBS ?= 4
MARGIN_JOBS ?= 3
MARGIN_SAMPLES ?= 30
MARGINS_OUT ?= doc/records/follower-margins.txt
DATASHEET_RUN ?= build/signoff
DATASHEET_TEXT ?= make signoff in $(DATASHEET_RUN)
PILEUP_PARAMS ?= build/pileup/sim/spec/model/tt/model_params.txt

.PHONY: all setup netlist layout signoff test model-check crossings margins pileup plots datasheet clean

all: netlist layout

# Install what the tests and plots need and check the tools
setup:
	python3 -m pip install --quiet --no-cache-dir --disable-pip-version-check pytest matplotlib
	@for tool in xschem ngspice magic netgen klayout iverilog vvp tclsh signoff; do \
	  command -v $$tool >/dev/null || { echo "error: $$tool is not installed"; exit 1; }; \
	done
	@test -d $(PDK_ROOT)/$(PDK) || { echo "error: no $(PDK) under $(PDK_ROOT)"; exit 1; }

netlist: $(CELL_SPICE)

# Netlist a leaf cell as a subcircuit
$(BUILD)/cells/%.spice: cells/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	@echo "netlist $*"
	@xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o $(abspath $(@D)) $< >$(@D)/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "error: no .subckt $* in $@"; exit 1; }

layout: $(DRAWN_GDS)

# Draw a core cell with its Magic script
$(BUILD)/layout/%.gds: layout/%.tcl layout/primitives.tcl
	@mkdir -p $(@D)
	@echo "layout $*"
	@cd $(@D) && magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath $<) </dev/null >$*.log 2>&1 || { tail -20 $*.log; exit 1; }
	@test -s $@ || { echo "error: magic wrote no $@"; tail -20 $(@D)/$*.log; exit 1; }

CONFIGS := signoff/divtail_core.toml signoff/divtail.toml

# Run every sign-off configuration whole, and time each
signoff: setup netlist layout
	@status=0; for config in $(CONFIGS); do \
	  start=$$(date +%s); \
	  signoff run $$config || status=1; \
	  echo "signoff: $$config took $$(( $$(date +%s) - start )) s"; \
	done; exit $$status

# Run the model's self-check and reset test in Icarus
model-check:
	tclsh tests/model/run.tcl

test: setup netlist layout
	@$(MAKE) --no-print-directory model-check
	python3 -m pytest tests
	@$(MAKE) --no-print-directory signoff

# Run each block bench and the channel's noise bench at the crossings, outside CI
crossings: netlist
	PDK_ROOT=$(PDK_ROOT) PDK=$(PDK) tclsh scripts/crossings.tcl --jobs $(CROSSING_JOBS)

# Record the follower's saturation margins over corners and samples, outside CI
margins: netlist
	PDK_ROOT=$(PDK_ROOT) PDK=$(PDK) tclsh scripts/margins.tcl $(MARGINS_OUT) --samples $(MARGIN_SAMPLES) --jobs $(MARGIN_JOBS)

PLOT_RUNS ?= $(BUILD)/signoff/divtail/spec

# Draw the datasheet plots from the last sign-off run
plots: layout
	@test -n "$(PYTHON_EXE)" || { echo "error: PYTHON_EXE must name a Python with the klayout module"; exit 1; }
	$(PYTHON_EXE) scripts/layout_png.py --gds-dir $(BUILD)/layout --layers $(PDK_ROOT)/$(PDK)/libs.tech/klayout/tech/$(PDK).lyp --out $(BUILD)/plots $(DRAWN)
	python3 scripts/plots.py $(addprefix --runs ,$(PLOT_RUNS)) --pictures $(BUILD)/plots --out doc/plots delta tail noise layout

# Tabulate a finished sign-off run for the datasheet
datasheet:
	tclsh scripts/datasheet.tcl $(DATASHEET_RUN) '$(DATASHEET_TEXT)'

# Record pile-up at rate on the model, outside CI
pileup: netlist layout
	signoff sim signoff/divtail.toml model --corner tt --out $(BUILD)/pileup/sim
	tclsh scripts/pileup.tcl $(PILEUP_PARAMS)
	python3 scripts/plots.py pileup --csv $(BUILD)/pileup/pileup.csv --out doc/plots

clean:
	rm -rf $(BUILD)
