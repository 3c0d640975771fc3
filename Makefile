# orvote: `make` builds the library from source, `make test` runs pytest and then signoff.

PYTHON_BASE ?= python3
VENV := .venv
PYTHON := $(VENV)/bin/python
export PDK_ROOT ?= /opt/pdk
export FLOW_HOME ?= /opt/orfs/flow

# empty builds every drawn cell (orvote.build.DRAWN)
CELLS ?=

.PHONY: all venv gds views lib block benches leakage datasheets update-datasheets tfilt-ff mux2n-pass-level \
	update-lef \
	update-lib template test pytest signoff backends clean

# the drawn cells, read once the venv exists
DRAWN = $(shell $(PYTHON) -c 'from orvote.build import DRAWN; print(*DRAWN)')

all: gds views lib block benches leakage datasheets

venv: $(VENV)/installed

$(VENV)/installed: pyproject.toml
	$(PYTHON_BASE) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet -e ".[test]"
	touch $@

gds: venv
	$(PYTHON) -m orvote.build gds $(CELLS)

views: venv
	$(PYTHON) -m orvote.build lef $(CELLS)

# Liberty at every corner, characterised on the netlists that signoff extracts
lib: gds
	for cell in $(or $(CELLS),$(DRAWN)); do signoff extract signoff/orvote.toml $$cell || exit 1; done
	$(PYTHON) -m orvote.char $(CELLS)

# copy the rebuilt Liberty over the committed one and renew the Verilog specify blocks from it
update-lib: lib
	cp build/lib/*.lib lib/
	$(PYTHON) -m orvote.views.specify lib/orvote_tt.lib verilog

# copy the rebuilt LEF over the committed one, after a change that moves it
update-lef: views
	cp $(if $(CELLS),$(foreach cell,$(CELLS),build/lef/$(cell).lef),build/lef/*.lef) lef/

# orvote_tmr4 placed and routed by OpenROAD-flow-scripts; the final odb, GDS and netlist are
# copied to where signoff's [routed] section and the block's bench read them, and the build
# fails if the routed netlist lost an orvote instance of the elaborated design
BLOCK_RESULTS = build/block/results/ihp-sg13g2/orvote_tmr4/base

# (Yosys's ABC has hung where TERM is unset and TMPDIR is long, so TMPDIR is set short). The
# flow starts from an empty build/block: it keeps its KLayout technology file, with the list of
# LEF files, from the run before, and a cell added since then was merged as an empty dummy macro.
block: gds
	rm -rf build/block
	mkdir -p build/block
	TMPDIR=/tmp $(MAKE) -C build/block -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/block/config.mk
	cp $(BLOCK_RESULTS)/6_final.odb $(BLOCK_RESULTS)/6_final.gds $(BLOCK_RESULTS)/6_final.v build/block/
	$(PYTHON) -m orvote.block $(BLOCK_RESULTS)/1_1_yosys_canonicalize.rtlil build/block/6_final.v

# the generated bench decks, rebuilt for signoff's comparison with the committed ones; the
# leakage decks of the kit netlists need the Yosys mapping that `make leakage` writes
benches: leakage
	$(PYTHON) -m orvote.standby --write build/benches/leakage
	$(PYTHON) -m orvote.bench.voter --out build/benches/voter
	$(PYTHON) -m orvote.bench.passlevel --write build/benches/mux2n_pass_level

# standby power of every drawn cell and its kit counterpart at every corner, in build/leakage
leakage: lib
	$(PYTHON) -m orvote.leakage

# one-page datasheets from the committed views, the GDS and the leakage results
datasheets: gds leakage
	$(PYTHON) -m orvote.datasheet $(CELLS) --out build/datasheets

# copy the rebuilt datasheets over the committed ones
update-datasheets: datasheets
	mkdir -p doc/datasheets
	cp $(if $(CELLS),$(foreach cell,$(CELLS),build/datasheets/$(cell).md build/datasheets/$(cell).png),build/datasheets/*.md build/datasheets/*.png) doc/datasheets/

# the filter bench at ff, 1.32 V, -40 C, where the delay line is shortest and which signoff does not judge
tfilt-ff: lib
	signoff extract signoff/orvote.toml sg13g2_buf_1
	$(PYTHON) -m orvote.bench.tfilt

# the pass node of or_mux2n_x1 against its output inverter's trip at ss, 1.08 V, 125 C and -40 C,
# which signoff does not judge
mux2n-pass-level: gds
	for cell in or_mux2n_x1 sg13g2_mux2_1 sg13g2_buf_1; do signoff extract signoff/orvote.toml $$cell || exit 1; done
	$(PYTHON) -m orvote.bench.passlevel

template: venv
	$(PYTHON) -m orvote.template

backends: venv
	$(PYTHON) -m orvote.backends README.md

test: all tfilt-ff mux2n-pass-level pytest signoff

pytest: venv
	$(PYTHON) -m pytest -q

# signoff prints its own open rows; the project's own rows follow
signoff:
	signoff run signoff/orvote.toml
	@echo "Open rows of the project's own (signoff/pending):"
	@grep -v -e '^#' -e '^orvote:' signoff/pending || echo '(none)'
	@$(PYTHON) -m orvote.leakage --list

clean:
	rm -rf build
