# orvote: `make` builds the library from source, `make test` runs pytest and then signoff.

PYTHON_BASE ?= python3
VENV := .venv
PYTHON := $(VENV)/bin/python
export PDK_ROOT ?= /opt/pdk

# empty builds every drawn cell (orvote.build.DRAWN)
CELLS ?=

.PHONY: all venv gds views update-lef template test pytest signoff backends clean

all: gds views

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
