# ============================================================================
# Makefile   netlists, benches and sign-off of licwave
# ============================================================================

SHELL   := /bin/bash
PYTHON  ?= python3
CONFIG  := signoff/licwave.toml
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
MAGICRC  := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
KLAYOUT  := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
VDD     ?= 2.25
TEMP    ?= -40
JOBS    ?=

# simulations at a time; signoff takes every core when JOBS is empty
JOBS_FLAG := $(if $(JOBS),-j $(JOBS))

LEAVES  := lna_stage vga_stage bias_mirror gain_switch power_detector
NETLISTS := $(patsubst %,build/xschem/%.spice,$(LEAVES))

BENCHES := sparam codes p1db testmode channel dc power
CORNERS := typical,slow_cold,slow_hot,fast_cold
PIP_PACKAGES := numpy scipy scikit-rf matplotlib pytest klayout

.PHONY: all install netlist logic layout asdrawn core plots sheets typical corners mc testmode crossed test check clean

all: netlist logic layout asdrawn

# ----------------------------------------------------------------------------
# Schematic netlists
# ----------------------------------------------------------------------------

# the drawn leaves without their estimated wire loads, for LVS and extraction
LVS_NETLISTS := $(patsubst %,build/xschem/%.lvs.spice,lna_stage vga_stage bias_mirror gain_switch) \
                build/spice/licwave_core.lvs.spice

netlist: $(NETLISTS) $(LVS_NETLISTS)

build/xschem/%.lvs.spice: build/xschem/%.spice
	grep -v '^C' $< > $@

build/spice/licwave_core.lvs.spice: spice/licwave_core.spice
	@mkdir -p build/spice
	grep -v '^C' $< > $@

# xschem runs started together can exit with no netlist unless undo stays in memory
build/xschem/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(CURDIR)/build/xschem $< > build/xschem/$*.xschem.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "no subckt in $@"; exit 1; }

# ----------------------------------------------------------------------------
# Test-access register as sg13g2 cells
# ----------------------------------------------------------------------------

logic: build/logic/licwave_tar.spice

# abc hangs where TMPDIR is long, so it is pinned
build/logic/licwave_tar.spice: rtl/licwave_tar.sv logic/synth.tcl logic/netlist_to_spice.py
	@mkdir -p build/logic
	TMPDIR=/tmp yosys -q -l build/logic/synth.log -c logic/synth.tcl
	$(PYTHON) logic/netlist_to_spice.py build/logic/licwave_tar.json $@

# ----------------------------------------------------------------------------
# Drawn core
# ----------------------------------------------------------------------------

layout: build/layout/licwave_core.gds build/layout/gain_switch.gds

NPN_CELLS := $(patsubst %,build/layout/npn13G2_nx%.gds,1 5 7 10) build/layout/npn13G2_dummy.gds

# one KLayout process a PCell, each with its own TMPDIR: the kit's PCell
# library writes its preprocessed modules under fixed names there
build/layout/npn13G2_nx%.gds: layout/npn_cell.py
	@mkdir -p build/layout/tmp_nx$*
	TMPDIR=$(CURDIR)/build/layout/tmp_nx$* KLAYOUT_PATH=$(KLAYOUT) NX=$* OUT=$@ klayout -zz -r layout/npn_cell.py > build/layout/npn13G2_nx$*.log 2>&1
	@test -s $@ || { echo "no $@, see build/layout/npn13G2_nx$*.log"; exit 1; }

build/layout/npn13G2_dummy.gds: layout/npn_cell.py
	@mkdir -p build/layout/tmp_dummy
	TMPDIR=$(CURDIR)/build/layout/tmp_dummy KLAYOUT_PATH=$(KLAYOUT) NX=dummy OUT=$@ klayout -zz -r layout/npn_cell.py > build/layout/npn13G2_dummy.log 2>&1
	@test -s $@ || { echo "no $@, see build/layout/npn13G2_dummy.log"; exit 1; }

# Magic reaches its prompt after a Tcl error, so the closing line is required
build/layout/licwave_core.gds: layout/licwave_core.tcl layout/extblock.py $(NPN_CELLS)
	rm -f $@
	cd build/layout && PDK=ihp-sg13g2 magic -dnull -noconsole -rcfile $(MAGICRC) \
	  $(CURDIR)/layout/licwave_core.tcl < /dev/null > magic.log 2>&1
	@grep -q '^licwave_core.gds written' build/layout/magic.log || { echo "Magic stopped, see build/layout/magic.log"; exit 1; }
	$(PYTHON) layout/extblock.py $@

build/layout/gain_switch.gds: layout/gain_switch.tcl layout/extblock.py build/layout/npn13G2_nx1.gds
	rm -f $@
	cd build/layout && PDK=ihp-sg13g2 magic -dnull -noconsole -rcfile $(MAGICRC) \
	  $(CURDIR)/layout/gain_switch.tcl < /dev/null > gain_switch.log 2>&1
	@grep -q '^gain_switch.gds written' build/layout/gain_switch.log || { echo "Magic stopped, see build/layout/gain_switch.log"; exit 1; }
	$(PYTHON) layout/extblock.py $@

# the sign-off's extraction keeps parallel Nx = 1 units merged, so every
# bench simulates this copy with each unit split back as drawn; it stays out
# of make layout, whose LVS fails under the undrawn-unit fault
asdrawn: build/asdrawn/licwave_core.spice

CORE_SCHEMATIC := build/spice/licwave_core.lvs.spice,build/xschem/lna_stage.lvs.spice,build/xschem/vga_stage.lvs.spice,build/xschem/bias_mirror.lvs.spice

build/asdrawn/licwave_core.spice: build/layout/licwave_core.gds layout/asdrawn.py $(LVS_NETLISTS)
	@mkdir -p build/asdrawn
	signoff extract $(JOBS_FLAG) signoff/licwave_core.toml -D asdrawn= licwave_core > build/asdrawn/extract.log 2>&1 || { cat build/asdrawn/extract.log; exit 1; }
	$(PYTHON) layout/asdrawn.py build/extracted/licwave_core.spice $(CORE_SCHEMATIC) licwave_core $@

core: all
	signoff run $(JOBS_FLAG) signoff/licwave_core.toml
	signoff sim $(JOBS_FLAG) $(CONFIG) sparam --corner typical
	$(PYTHON) layout/render.py build/layout/licwave_core.gds doc/plots/core_layout.png
	$(PYTHON) layout/render.py build/layout/gain_switch.gds doc/plots/gain_switch_layout.png

# ----------------------------------------------------------------------------
# Sheet pictures for the datasheet
# ----------------------------------------------------------------------------

# doc/plots/gain_typical.png is generated here, from the extracted core
plots: all
	signoff sim $(JOBS_FLAG) $(CONFIG) sparam --corner typical --samples 0 --out build/plots
	$(PYTHON) -m licwave.plots gain build/plots/spec/sparam/typical doc/plots/gain_typical.png \
	  --title "extracted core, typical, signoff sim signoff/licwave.toml sparam, $$(date +%F)"

# doc/plots/lna_stage_sheet.png and vga_stage_sheet.png are generated here
SHEETS := $(patsubst %,doc/plots/%_sheet.png,lna_stage vga_stage)

sheets: $(SHEETS)

# xschem prints PNG only through an X server, so xvfb-run lends it one, and
# PDK is set because the kit's xschemrc stops at a dialog for any other kit
doc/plots/%_sheet.png: xschem/%.sch xschem/%.sym xschem/print_sheet.tcl
	@mkdir -p build/sheets $(HOME)/.xschem
	cd xschem && PDK=ihp-sg13g2 xvfb-run -a xschem --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set dark_colorscheme 0; set sheet_png $(CURDIR)/build/sheets/$*.png' \
	  --script $(CURDIR)/xschem/print_sheet.tcl $*.sch < /dev/null > $(CURDIR)/build/sheets/$*.log 2>&1
	magick build/sheets/$*.png -trim +repage -bordercolor white -border 20 -colors 16 -strip PNG8:$@

# ----------------------------------------------------------------------------
# Benches while designing
# ----------------------------------------------------------------------------

# --samples 0 leaves out the mismatch rows, so codes prints each code's gain
typical: all
	signoff sim $(JOBS_FLAG) $(CONFIG) sparam codes --corner typical --samples 0

# the mismatch set stays with make mc, so codes runs once a corner here
corners: all
	signoff sim $(JOBS_FLAG) $(CONFIG) $(BENCHES) --corner $(CORNERS) --samples 0

mc: all
	signoff sim $(JOBS_FLAG) $(CONFIG) codes --corner typical --samples 30 --at vdd=$(VDD) --at temp=$(TEMP)

testmode: all
	signoff sim $(JOBS_FLAG) $(CONFIG) testmode --corner typical

# each block's shortest bench at the crossings that no locked corner reaches
CROSSINGS := fast_low_hot,fast_high_hot,slow_high_cold,slow_passives,fast_passives

crossed: all
	signoff sim $(JOBS_FLAG) benches/crossed_corners.toml dc stage_gain codes det_step \
	  --corner $(CROSSINGS) --samples 0 --out build/crossed

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------

install:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check $(PIP_PACKAGES)

test:
	$(PYTHON) -m pytest -q tests

# only SIGNOFF PASS is signed off; OPEN exits 0 with its open rows listed
# both configurations run even when the first fails
check: install all test
	@status=0; \
	for config in $(CONFIG) signoff/licwave_core.toml; do signoff run $(JOBS_FLAG) $$config || status=1; done; \
	echo "---- signoff/pending ----"; cat signoff/pending; exit $$status

clean:
	rm -rf build
