# divtail build

PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
BUILD := build
CELLS := divtail_bias divtail_follower divtail_shaper divtail_gain divtail_integrator divtail_buffer
CELL_SPICE := $(patsubst %,$(BUILD)/cells/%.spice,$(CELLS))

.PHONY: all setup netlist signoff test clean

all: netlist

# Install what the tests need and check the tools
setup:
	python3 -m pip install --quiet --no-cache-dir --disable-pip-version-check pytest
	@for tool in xschem ngspice signoff; do \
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

signoff: setup netlist
	signoff run signoff/divtail.toml

test: setup netlist
	python3 -m pytest tests
	signoff run signoff/divtail.toml

clean:
	rm -rf $(BUILD)
