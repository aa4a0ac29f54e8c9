PYTHON ?= python3
VENV   := .venv
STAMP  := $(VENV)/.installed
# Run the package from this tree, so that a planted fault in a copy is the code that runs.
NIASET_PY := PYTHONPATH=$(CURDIR) $(VENV)/bin/python
NIASET := $(NIASET_PY) -m niaset

export PDK_ROOT ?= /opt/pdk

.PHONY: all venv netlist layout views extract markers signoff test

all: netlist layout views extract markers signoff

venv: $(STAMP)

$(STAMP): pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/python -m pip install -q -e '.[test]'
	touch $@

netlist: $(STAMP)
	$(NIASET) netlist comparator

layout: $(STAMP)
	$(NIASET) layout comparator

# The LEF abstract; views/comparator.lef is the committed copy of build/views/comparator.lef.
views: $(STAMP)
	$(NIASET) views comparator

# Magic's extracted netlist, then the same with every device's parallel fingers joined,
# which is what signoff/comparator.toml simulates.
extract: $(STAMP)
	signoff extract signoff/comparator.toml -D own=
	$(NIASET_PY) -m niaset.fingers build/extracted/comparator.spice build/extracted/comparator_merged.spice

# The spacing of taps and diffusion to the 3.3 V markers (diff/tap.23, hvntm.6a), which the
# decks of sign-off do not check.
markers: $(STAMP)
	$(NIASET_PY) -m niaset.markers build/comparator/comparator.gds --top comparator

signoff:
	signoff run signoff/comparator.toml

test: $(STAMP)
	PYTHONPATH=$(CURDIR) $(VENV)/bin/python -m pytest -q tests
