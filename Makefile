VENV := build/venv
PYTHON := $(VENV)/bin/python
SIGNOFF ?= signoff
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
CONFIG := signoff/diptych.toml
ANALOG := signoff/pump_dac.toml
COSIM_SOURCES := $(wildcard rtl/*.sv) model/divider_model.sv model/retimer_model.sv model/fcount_model.sv \
	model/pll_cosim.sv
BLOCKS := bias pfd pump dac filter ring buffer divider retimer signdet fcount slowtune

.PHONY: all build layout test test-measure test-model test-dsm signoff lock loop-words cycles-words match-words loop-trim blocks oscillator behavioural transistor-lock logic-bench logic-synth flow cold-starts noise cancel-off crossings-blocks ring-start-crossings clean

all: build

$(VENV)/ready: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

build: $(VENV)/ready build/model/pll_cosim.vvp build/model/loop_model.vvp build/divider_stimulus.vvp \
	build/model/vco.osdi build/gds/pump_dac.gds build/extracted/pump_dac_merged.spice

layout: build/gds/pump_dac.gds
	$(PYTHON) layout/pump_dac_png.py $< doc/pump_dac_layout.png

build/gds/pump_dac.gds: layout/pump_dac.py $(VENV)/ready
	@mkdir -p $(dir $@)
	$(PYTHON) layout/pump_dac.py $@

build/extracted/pump_dac_merged.spice: build/gds/pump_dac.gds spice/pump_dac.spice scripts/merge_parallel.py
	$(SIGNOFF) extract layout/extract.toml pump_dac
	$(PYTHON) scripts/merge_parallel.py build/extracted/pump_dac.spice $@

build/model/pll_cosim.vvp: $(COSIM_SOURCES)
	@mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $^

build/model/loop_model.vvp: $(COSIM_SOURCES) model/pfd_model.sv model/loop_model.sv
	@mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $^

build/model/vco.osdi: model/vco.va
	@mkdir -p $(dir $@)
	openvaf $< -o $@

build/divider_stimulus.vvp: benches/divider_stimulus.sv
	@mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $^

test-measure:
	$(PYTHON) -m pytest -q tests

test-model:
	$(PYTHON) -m pytest -q tests/test_model.py

test-dsm:
	bash tests/run_dsm_tb.sh

logic-bench:
	bash benches/logic/run.sh

logic-synth:
	@mkdir -p build/logic
	yosys -q -l build/logic/synth.log -p "read_slang rtl/*.sv; synth -top pll_ctrl; dfflibmap -liberty $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib; abc -liberty $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib; opt_clean; stat -liberty $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
	grep -E "cells|Chip area" build/logic/synth.log | tail -3

flow:
	$(SIGNOFF) sim $(CONFIG) flow --corner tt

# one configuration after the other, each on every core that the machine gives: signoff's time-outs
# are wall time, so no bench may wait on the other configuration's CPU
signoff: build
	@status=0; \
	$(SIGNOFF) run $(CONFIG) || status=1; \
	$(SIGNOFF) run $(ANALOG) || status=1; \
	exit $$status

RUN_ANALOG = bash scripts/stage.sh "signoff run $(ANALOG)" $(SIGNOFF) run $(ANALOG)

test: build
	@bash scripts/stage.sh "python tests" $(MAKE) --no-print-directory test-measure
	@bash scripts/stage.sh "modulator testbench" $(MAKE) --no-print-directory test-dsm
	@status=0; analog=; mkdir -p build; \
	if [ "$$(nproc)" -ge 8 ]; then \
	  nice -n 5 $(RUN_ANALOG) > build/signoff_analog.log 2>&1 & analog=$$!; \
	fi; \
	bash scripts/stage.sh "signoff run $(CONFIG)" $(SIGNOFF) run $(CONFIG) || status=1; \
	if [ -n "$$analog" ]; then \
	  wait $$analog || status=1; cat build/signoff_analog.log; \
	else \
	  $(RUN_ANALOG) || status=1; \
	fi; \
	exit $$status

# the plot is drawn from the run even where a row misses; the target still fails then
lock: build
	status=0; $(SIGNOFF) sim $(CONFIG) loop --corner tt || status=$$?; \
	$(PYTHON) scripts/plot_lock.py build/signoff/diptych.sim.loop/spec/loop/tt doc/lock_transient.png \
		"loop bench, 300 ps step after 25 cycles in lock" && exit $$status

LOOP_WORDS := 11.0625 13.0 15.5 17.6 21.999
LOOP_CORNERS := tt ss ff
LOOP_FIGURES := lock_ppm agreement_pct band pump_code vctrl_preset_v ring_kvco_mhz_per_v ref_from_r3_periods first_error_periods
LOOP_RUN ?= 1
LOOP_JOBS ?= 3

# the commit that a record's runs were made at, with the files that differed from it outside runs/
RUN_COMMIT = $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- . ':(exclude)runs' || echo ", with local changes in $$(git diff --name-only HEAD -- . ':(exclude)runs' | paste -sd ' ')")

# LOOP_JOBS benches at a time; LOOP_RUN=0 writes the record from the last runs
loop-words: build
	@mkdir -p build/signoff
	[ "$(LOOP_RUN)" = 0 ] || echo "$(RUN_COMMIT)" > build/signoff/loop_words.commit
	@test -f build/signoff/loop_words.commit || { echo "no loop-words runs to record"; exit 1; }
	[ "$(LOOP_RUN)" = 0 ] || for corner in $(LOOP_CORNERS); do for word in $(LOOP_WORDS); do echo $$corner $$word; done; done | \
		xargs -P $(LOOP_JOBS) -L 1 sh -c '$(SIGNOFF) sim $(CONFIG) loop --corner $$0 -D word=$$1 \
			--out build/signoff/loop_$$0_$$1 > build/signoff/loop_$$0_$$1.log 2>&1; echo "exit status $$?" >> build/signoff/loop_$$0_$$1.log'
	@{ echo "loop bench away from the nominal word: extracted pump_dac, schematic charge path, behavioural"; \
	  echo "oscillator and dividers fitted at the corner, against the model fitted at the corner"; \
	  echo "command: make loop-words (signoff sim $(CONFIG) loop --corner C -D word=N for each)"; \
	  echo "runs of commit: $$(cat build/signoff/loop_words.commit)"; \
	  echo "generated by the Makefile's loop-words target; rows: lock_ppm at most 100, agreement_pct at most 20"; echo; \
	  printf "%-6s %-8s" corner N; for name in $(LOOP_FIGURES) exit; do printf " %s" $$name; done; echo; \
	  for corner in $(LOOP_CORNERS); do for word in $(LOOP_WORDS); do \
		log=build/signoff/loop_$${corner}_$$word/spec/loop/$$corner/command.log; \
		printf "%-6s %-8s" $$corner $$word; \
		for name in $(LOOP_FIGURES); do \
			value=$$(awk -v name=$$name '$$1 == name && $$2 == "=" {v = $$3} END {print v == "" ? "-" : v}' $$log 2>/dev/null); \
			printf " %*s" $${#name} "$${value:--}"; \
		done; \
		printf " %s\n" "$$(awk '/^exit status/ {print $$3}' build/signoff/loop_$${corner}_$$word.log 2>/dev/null)"; \
	done; done; } > runs/loop_words.txt
	cat runs/loop_words.txt
	@! grep -E "^(tt|ss|ff) " runs/loop_words.txt | grep -qE " [1-9][0-9]*$$| $$"

cycles-words: build
	status=0; for word in 15.5 11.3; do \
		{ echo "record of the cycles bench at N = $$word, tt, schematic with every block on transistors"; \
		  echo "command: make cycles-words, commit $$(git rev-parse --short HEAD); generated by the Makefile"; echo; \
		  $(SIGNOFF) sim $(CONFIG) cycles --corner tt -D word=$$word --out build/signoff/cycles_$$word 2>&1; } \
			> runs/cycles_tt_n$$word.txt || status=1; \
	done; exit $$status

match-words: build
	status=0; for word in 11.3 22; do \
		{ echo "record of the match bench at N = $$word, tt, extracted pump_dac with schematic signdet, retimer, pfd and filter"; \
		  echo "command: make match-words, commit $$(git rev-parse --short HEAD); generated by the Makefile"; echo; \
		  $(SIGNOFF) sim $(ANALOG) match --corner tt -D word=$$word -j 2 --out build/signoff/match_$$word 2>&1; } \
			> runs/match_tt_n$$word.txt || status=1; \
	done; exit $$status

TRIM ?= 1
loop-trim: build
	$(SIGNOFF) sim $(CONFIG) loop --corner tt -D trim=$(TRIM) --out build/signoff/loop_trim \
		> runs/loop_tt_trim$(TRIM).txt 2>&1

blocks: build
	for block in $(BLOCKS); do $(SIGNOFF) sim $(CONFIG) $${block}_block --corner tt || exit 1; done

oscillator: build
	$(PYTHON) -m pytest -q tests/test_oscillator.py
	$(SIGNOFF) sim $(CONFIG) oscillator --corner tt
	cp build/signoff/diptych.sim.oscillator/spec/oscillator/tt/tuning_curves.png doc/tuning_curves.png

behavioural: build
	$(SIGNOFF) sim $(CONFIG) behavioural_loop --corner tt

COLD_NOMINAL := 19.3125
COLD_WORDS := 11.0 11.1 11.2 11.25 11.3 11.35 11.4 11.5 11.7 12.0 12.2 12.5 13.0 13.5 14.0 14.5 15.0 15.5 16.0 16.5 17.0 17.5 18.0 18.5 19.0 19.5 \
	20.0 20.5 21.0 21.5 22.0
COLD_CORNERS := tt ss ff
COLD_DIR := build/signoff/cold

# the model bench fits once per corner at the nominal word and saves the fit; the cold start at
# every other word runs on that fit, three benches at a time. A run that fails still leaves its
# line, with its missing figures as "-"; COLD_RUN=0 writes the record from the last runs
COLD_RUN ?= 1
COLD_JOBS ?= 3
cold-starts: build
	@mkdir -p $(COLD_DIR)
	[ "$(COLD_RUN)" = 0 ] || echo "$(RUN_COMMIT)" > $(COLD_DIR)/cold_starts.commit
	@test -f $(COLD_DIR)/cold_starts.commit || { echo "no cold-starts runs to record"; exit 1; }
	[ "$(COLD_RUN)" = 0 ] || for corner in $(COLD_CORNERS); do echo $$corner; done | \
		xargs -P $(COLD_JOBS) -L 1 sh -c '$(SIGNOFF) sim $(CONFIG) model --corner $$0 -D word=$(COLD_NOMINAL) \
			-D "model_options=--save-fit $(CURDIR)/$(COLD_DIR)/fit_$$0.json" \
			--out $(COLD_DIR)/$${0}_$(COLD_NOMINAL) > $(COLD_DIR)/$${0}_$(COLD_NOMINAL).log 2>&1; true'
	[ "$(COLD_RUN)" = 0 ] || for corner in $(COLD_CORNERS); do for word in $(COLD_WORDS); do echo $$corner $$word; done; done | \
		xargs -P $(COLD_JOBS) -L 1 sh -c '$(SIGNOFF) sim $(CONFIG) model --corner $$0 -D word=$$1 \
			-D "model_options=--fit $(CURDIR)/$(COLD_DIR)/fit_$$0.json" \
			--out $(COLD_DIR)/$${0}_$$1 > $(COLD_DIR)/$${0}_$$1.log 2>&1; true'
	{ echo "cold starts of the model, model fitted to schematic blocks at each corner"; \
	  echo "command: make cold-starts; at each corner signoff sim $(CONFIG) model --corner C at N = $(COLD_NOMINAL)"; \
	  echo "  with -D model_options=--save-fit, then at each other N with -D word=N -D model_options=--fit"; \
	  echo "runs of commit: $$(cat $(COLD_DIR)/cold_starts.commit)"; \
	  echo "generated by the Makefile's cold-starts target"; \
	  echo "fitted once per corner, at N = $(COLD_NOMINAL): the ring's 32 bands at the three presets, the detailed"; \
	  echo "  curve and cubic term at the band that the search keeps there, pump, DAC and filter load at that band's"; \
	  echo "  lock point and pump code, the slow path at that band, the pfd and the ring's start from rest;"; \
	  echo "  at every other N the cold start runs on that fit, and the filter's impedance is taken again"; \
	  echo "  at the band and pump code that the logic left, at that band's lock point, for the loop figures"; \
	  echo "band_fit, icp_code_fit: band and pump code that the fitted curves give through the logic's rules"; \
	  echo "lock_time_us: the record runs until calibration has frozen and 1 us more, and every window of it is judged"; \
	  echo "ppm_after_lock_worst: worst 16-cycle frequency error over the windows from the lock flag to the end"; \
	  echo; \
	  $(PYTHON) scripts/cold_starts.py $(foreach corner,$(COLD_CORNERS),$(foreach word,$(sort $(COLD_WORDS) $(COLD_NOMINAL)),\
		$(corner):$(word):$(COLD_DIR)/$(corner)_$(word)/spec/model/$(corner))); } > runs/model_cold_starts.txt
	cat runs/model_cold_starts.txt

# the plot is copied even where the jitter row misses; the target still fails then.
# NOISE_OPTIONS=--no-modulator runs the device noise alone, without jitter_ps
NOISE_DIR := build/signoff/diptych.sim.noise/spec/noise/tt
NOISE_OPTIONS ?=
noise: build
	$(PYTHON) -m pytest -q tests/test_noise_budget.py
	status=0; $(SIGNOFF) sim $(CONFIG) noise --corner tt $(if $(NOISE_OPTIONS),-D "noise_options=$(NOISE_OPTIONS)") \
		|| status=$$?; \
	cp $(NOISE_DIR)/phase_noise.png doc/phase_noise.png && exit $$status

# loop and cycles benches with the DAC code held at 32, side by side, against the tt figures of
# .ci/run of b26ed33 with cancellation on
cancel-off: build
	@status=0; pids=""; \
	for bench in loop cycles; do \
		( echo "record of the $$bench bench with cancellation off (-D cancel=0) at N = 19.3125, tt"; \
		  echo "source: extracted pump_dac, schematic of every other block, as in the bench's row"; \
		  echo "command: $(SIGNOFF) sim $(CONFIG) $$bench --corner tt -D cancel=0 (make cancel-off), commit $$(git rev-parse --short HEAD)"; \
		  echo "generated by the Makefile's cancel-off target"; \
		  case $$bench in \
			loop) echo "with cancellation on, tt, .ci/run of b26ed33: lock_ppm 35.1, agreement_pct 14.6";; \
			cycles) echo "with cancellation on, tt, .ci/run of b26ed33: errors 0, power_mw 5.37";; \
		  esac; echo; \
		  $(SIGNOFF) sim $(CONFIG) $$bench --corner tt -D cancel=0 --out build/signoff/$${bench}_cancel_off 2>&1; \
		  result=$$?; echo "exit status $$result"; exit $$result ) > runs/$${bench}_tt_cancel_off.txt & \
		pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	cat runs/loop_tt_cancel_off.txt runs/cycles_tt_cancel_off.txt; exit $$status

CROSS_DIR := build/crossings
CROSS_BENCHES := bias_block pfd_block pump_block filter_block buffer_block buffer divider_block retimer_block \
	fcount_block slowtune_block ring_block signdet_block
PASSIVE_BENCHES := bias_block pump_block dac_block filter_block buffer_block buffer ring_block slowtune_block signdet_block
ALL_BENCHES := $(CROSS_BENCHES) $(filter-out $(CROSS_BENCHES),$(PASSIVE_BENCHES))
SLOW_COLD := --corner ss --at vdd=1.71 --at temp=-40
FAST_HOT := --corner ff --at vdd=1.71 --at temp=125

# bench, condition, signoff options
define cross_sim
	-$(SIGNOFF) sim $(CONFIG) $(1) $(3) --out $(CROSS_DIR)/$(1)_$(2) > $(CROSS_DIR)/$(1)_$(2).txt 2>&1; \
		echo "exit status $$?" >> $(CROSS_DIR)/$(1)_$(2).txt

endef

# bench, transistor corner, passive corner. signoff sets res and cap only through a corner of the
# locked limits file, so the corner's own decks are run again by ngspice with the passive lines
# swapped, under the .spiceinit that signoff wrote for the corner's run
define cross_passive
	-for run in $(CROSS_DIR)/$(1)_$(2)/spec/$(1)/*/; do \
		copy=$(CROSS_DIR)/$(1)_$(2)_rc_$(3)/$$(basename $$run); \
		mkdir -p $$copy && cp $$run/cells.spice $$run/run.sp $$copy/ && \
		sed -i -e 's/parameters_res_[a-z]*\.spice/parameters_res_$(3).spice/' \
			-e 's/parameters_cap_[a-z]*\.spice/parameters_cap_$(3).spice/' \
			-e 's/rescap\/res_[a-z]*__cap_[a-z]*/rescap\/res_$(3)__cap_$(3)/' \
			-e '1s/res [a-z]*, cap [a-z]*/res $(3), cap $(3)/' $$copy/run.sp && \
		(cd $$copy && SPICE_USERINIT_DIR=$(CURDIR)/$(CROSS_DIR)/$(1)_$(2)/spice ngspice -b run.sp > run.log 2>&1; \
			echo "exit status $$?" >> run.log); \
	done

endef

# the ring's start from rest at the passive crossings, which signoff cannot reach: the ss and ff
# decks of ring_start run again with the other resistor and capacitor corner
ring-start-crossings: build
	rm -rf $(CROSS_DIR)/ring_start_*
	@mkdir -p $(CROSS_DIR)
	$(call cross_sim,ring_start,ss,--corner ss)
	$(call cross_sim,ring_start,ff,--corner ff)
	$(call cross_passive,ring_start,ss,low)
	$(call cross_passive,ring_start,ff,high)
	@{ echo "ring started from rest in every band at the passive crossings (benches/ring_start.spice)"; \
	  echo "command: make ring-start-crossings, commit $(RUN_COMMIT)"; \
	  echo "generated by the Makefile's ring-start-crossings target; ss_rc_low and ff_rc_high are the ss and ff"; \
	  echo "decks run again by ngspice -b with the kit's low or high resistor and capacitor corner"; \
	  for run in $(CROSS_DIR)/ring_start_ss/spec/ring_start/ss $(CROSS_DIR)/ring_start_ff/spec/ring_start/ff \
		$(CROSS_DIR)/ring_start_ss_rc_low/ss $(CROSS_DIR)/ring_start_ff_rc_high/ff; do \
		echo; echo "$$run"; grep -E '^(bands_started|bands_at_rest|ramp_swing_b0_v) = |at rest|^error|exit status' $$run/run.log \
			|| echo "  no figures: see $$run/run.log"; \
	done; } > runs/ring_start_crossings.txt
	cat runs/ring_start_crossings.txt

# one bench at a time; CROSS_RUN=0 writes the record from the last runs
CROSS_RUN ?= 1
crossings-blocks: build
ifeq ($(CROSS_RUN),1)
	rm -rf $(CROSS_DIR)
	@mkdir -p $(CROSS_DIR)
	$(foreach bench,$(CROSS_BENCHES),$(call cross_sim,$(bench),tt,--corner tt))
	$(foreach bench,$(CROSS_BENCHES),$(call cross_sim,$(bench),slow_cold,$(SLOW_COLD)))
	$(foreach bench,$(CROSS_BENCHES),$(call cross_sim,$(bench),fast_hot,$(FAST_HOT)))
	$(foreach bench,$(PASSIVE_BENCHES),$(call cross_sim,$(bench),ss,--corner ss))
	$(foreach bench,$(PASSIVE_BENCHES),$(call cross_sim,$(bench),ff,--corner ff))
	$(foreach bench,$(PASSIVE_BENCHES),$(call cross_passive,$(bench),ss,low))
	$(foreach bench,$(PASSIVE_BENCHES),$(call cross_passive,$(bench),ff,high))
endif
	@{ echo "block benches at tt and at the crossings of the ranges, raw figures"; \
	  echo "command: make crossings-blocks CROSS_RUN=$(CROSS_RUN), commit $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- spice benches || echo ", with local changes in spice or benches")"; \
	  $(if $(filter 0,$(CROSS_RUN)),echo "written from the runs already in $(CROSS_DIR)";) \
	  echo "source: schematic of every block except pump_dac, which is its extracted layout"; \
	  echo "generated by the Makefile's crossings-blocks target; the readings are in runs/crossings.txt"; \
	  echo "conditions: tt (--corner tt), slow_cold ($(SLOW_COLD)), fast_hot ($(FAST_HOT)), ss and ff as"; \
	  echo "defined, ss_rc_low and ff_rc_high (the ss and ff decks rerun by ngspice -b with the kit's low or"; \
	  echo "high resistor and capacitor corner in place of the corner's own)"; } > runs/crossings_blocks.txt
	@for bench in $(ALL_BENCHES); do for condition in tt slow_cold fast_hot ss ff; do \
		out=$(CROSS_DIR)/$${bench}_$$condition.txt; [ -f $$out ] || continue; \
		{ echo; echo "$$bench $$condition"; sed 's/^/  /' $$out; } >> runs/crossings_blocks.txt; \
		for run in $(CROSS_DIR)/$${bench}_$$condition/spec/$$bench/*/; do \
			echo "  $$(basename $$run): $$(grep -E '^[A-Za-z0-9_]+ = ' $$run/run.log | sed 's/ = /=/' | tr '\n' ' ')"; \
		done >> runs/crossings_blocks.txt; \
	done; \
	for condition in ss_rc_low ff_rc_high; do \
		[ -d $(CROSS_DIR)/$${bench}_$$condition ] || continue; \
		echo; echo "$$bench $$condition (ngspice -b on the $${condition%%_*} decks)"; \
		for run in $(CROSS_DIR)/$${bench}_$$condition/*/; do \
			echo "  $$(basename $$run): $$(grep -E '^[A-Za-z0-9_]+ = ' $$run/run.log | sed 's/ = /=/' | tr '\n' ' ')"; \
			grep -h -i "^exit status\|error" $$run/run.log | grep -v "exit status 0" | sed 's/^/  /'; \
		done; \
	done >> runs/crossings_blocks.txt; done
	@echo "runs/crossings_blocks.txt written"

transistor-lock: build
	bash scripts/transistor_lock.sh

clean:
	rm -rf build
