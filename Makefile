# niaset: sizing -> netlist -> layout -> sign-off.
#   make         the whole chain to sign-off (netlist layout signoff)
#   make test    the tests

PYTHON ?= python3
VENV   := .venv
STAMP  := $(VENV)/.installed
NIASET := $(VENV)/bin/niaset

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
	$(VENV)/bin/python -m pytest -q tests
