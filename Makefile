# ============================================================================
# Makefile   netlists, benches and sign-off of licwave
# ============================================================================

SHELL   := /bin/bash
PYTHON  ?= python3
CONFIG  := signoff/licwave.toml
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
VDD     ?= 2.25
TEMP    ?= -40

LEAVES  := lna_stage vga_stage bias_mirror gain_switch power_detector
NETLISTS := $(patsubst %,build/xschem/%.spice,$(LEAVES))

.PHONY: all netlist logic typical corners mc testmode check clean

all: netlist logic

# ----------------------------------------------------------------------------
# Schematic netlists
# ----------------------------------------------------------------------------

netlist: $(NETLISTS)

# xschem runs started together can exit with no netlist unless undo stays in memory
build/xschem/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(CURDIR)/build/xschem $< > build/xschem/$*.xschem.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "no subckt in $@"; exit 1; }

clean:
	rm -rf build
