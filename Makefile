# orvote: `make` builds the library from source, `make test` runs pytest and then signoff.

PYTHON_BASE ?= python3
VENV := .venv
PYTHON := $(VENV)/bin/python
export PDK_ROOT ?= /opt/pdk

# empty builds every drawn cell (orvote.build.DRAWN)
CELLS ?=

.PHONY: all venv gds views lib update-lef update-lib template test pytest signoff backends clean

# the drawn cells, read once the venv exists
DRAWN = $(shell $(PYTHON) -c 'from orvote.build import DRAWN; print(*DRAWN)')

all: gds views lib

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

template: venv
	$(PYTHON) -m orvote.template

backends: venv
	$(PYTHON) -m orvote.backends README.md

test: all pytest signoff

pytest: venv
	$(PYTHON) -m pytest -q

# signoff prints its own open rows; the project's own rows follow
signoff:
	signoff run signoff/orvote.toml
	@echo "Open rows of the project's own (signoff/pending):"
	@grep -v -e '^#' -e '^orvote:' signoff/pending || echo '(none)'

clean:
	rm -rf build
