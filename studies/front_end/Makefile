ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))../..)
JOBS := 4

ALL_CORNERS := tt,ss_lv_cold,ss_lv_hot,ff_hv_cold,ff_hv_hot,sf_lv_cold,fs_hv_hot

# HARDEST CASES
CASES := offset cm kickback delay current offset_mc stress

offset_bench       := offset
offset_corners     := $(ALL_CORNERS)
cm_bench           := cm
cm_corners         := tt,ss_lv_cold,ff_hv_hot
kickback_bench     := kickback_inputs
kickback_corners   := ss_lv_cold,ff_hv_cold,fs_hv_hot
delay_bench        := delay
delay_corners      := ss_lv_cold,ss_lv_hot
current_bench      := current
current_corners    := ff_hv_hot,tt
offset_mc_bench    := offset_mc
offset_mc_corners  := tt
offset_mc_extra    := --samples 20 --seed 11
stress_bench       := stress
stress_corners     := ff_hv_cold

# A missed row makes signoff exit 1, so every case is run and the tables are read afterwards.
run_case = -cd $(ROOT) && signoff sim studies/front_end/front_end_$(1).toml $($(2)_bench) \
	--corner $($(2)_corners) --schematic $($(2)_extra) --out build/niaset/study_$(1)_$(2) -j $(JOBS)

.PHONY: netlist-a netlist-b cases-a cases-b

netlist-a netlist-b: netlist-%:
	$(MAKE) -C $(ROOT) venv
	cd $(ROOT) && PYTHONPATH=$(ROOT) .venv/bin/python -m niaset netlist comparator \
		--sizing designs/front_end_$*.json --out build/studies/front_end_$*/comparator.spice

cases-a cases-b: cases-%: netlist-%
	$(call run_case,$*,offset)
	$(call run_case,$*,cm)
	$(call run_case,$*,kickback)
	$(call run_case,$*,delay)
	$(call run_case,$*,current)
	$(call run_case,$*,offset_mc)
	$(call run_case,$*,stress)
	@echo "Logs and decks: $(ROOT)/build/niaset/study_$*_<case>/spec/<bench>/<corner>/run.log"
	@echo "Tables: $(ROOT)/build/niaset/study_$*_<case>/spec/table.md (cases: $(CASES))"
