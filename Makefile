PYTHON ?= python3
VENV   := .venv
STAMP  := $(VENV)/.installed
# Run the package from this tree, so that a planted fault in a copy is the code that runs.
NIASET := PYTHONPATH=$(CURDIR) $(VENV)/bin/python -m niaset

export PDK_ROOT ?= /opt/pdk

.PHONY: all venv netlist layout signoff test

all: netlist layout signoff

venv: $(STAMP)

$(STAMP): pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/python -m pip install -q -e '.[test]'
	touch $@

netlist: $(STAMP)
	$(NIASET) netlist comparator

layout: $(STAMP)
	$(NIASET) layout comparator

signoff:
	signoff run signoff/comparator.toml

test: $(STAMP)
	PYTHONPATH=$(CURDIR) $(VENV)/bin/python -m pytest -q tests
