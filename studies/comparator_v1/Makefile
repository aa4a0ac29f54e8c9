ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))../..)
JOBS := 4
ATTEMPT ?= v1
SAMPLES ?= 40

ALL_CORNERS := tt,ss_lv_cold,ss_lv_hot,ff_hv_cold,ff_hv_hot,sf_lv_cold,fs_hv_hot

# CASES
offset_corners    := $(ALL_CORNERS)
cm_corners        := $(ALL_CORNERS)
kickback_corners  := $(ALL_CORNERS)
delay_corners     := ss_lv_cold,ss_lv_hot
current_corners   := $(ALL_CORNERS)
offset_mc_corners := tt
offset_mc_extra   := --samples $(SAMPLES)
stress_corners    := ff_hv_cold
CASES := offset cm kickback delay current offset_mc stress

SIZING  ?= studies/comparator_v1/attempts/$(ATTEMPT).json
NETLIST := build/studies/comparator_v1/$(ATTEMPT)/comparator.spice

.PHONY: netlist all $(CASES)

netlist:
	$(MAKE) -C $(ROOT) venv
	cd $(ROOT) && PYTHONPATH=$(ROOT) .venv/bin/python -m niaset netlist comparator \
		--sizing $(SIZING) --out $(NETLIST)

# A missed row makes signoff exit 1, so every case runs and the tables are read afterwards.
$(CASES): netlist
	-cd $(ROOT) && signoff sim studies/comparator_v1/attempts.toml $@ -D attempt=$(ATTEMPT) \
		--corner $($@_corners) --schematic $($@_extra) --out build/niaset/v1_$(ATTEMPT)_$@ -j $(JOBS)

all: $(CASES)
