VENV := build/venv
PYTHON := $(VENV)/bin/python
SIGNOFF ?= signoff
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
CONFIG := signoff/diptych.toml
COSIM_SOURCES := $(wildcard rtl/*.sv) model/divider_model.sv model/retimer_model.sv model/fcount_model.sv \
	model/pll_cosim.sv
BLOCKS := bias pfd pump dac filter ring buffer divider retimer signdet fcount slowtune

.PHONY: all build test test-measure test-model test-dsm signoff lock loop-words cycles-words loop-trim blocks oscillator behavioural transistor-lock logic-bench logic-synth clean

all: build

$(VENV)/ready: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

build: $(VENV)/ready build/model/pll_cosim.vvp build/model/loop_model.vvp build/divider_stimulus.vvp \
	build/model/vco.osdi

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

signoff: build
	$(SIGNOFF) run $(CONFIG)

test: build
	@bash scripts/stage.sh "python tests" $(MAKE) --no-print-directory test-measure
	@bash scripts/stage.sh "modulator testbench" $(MAKE) --no-print-directory test-dsm
	@bash scripts/stage.sh "signoff run" $(MAKE) --no-print-directory signoff

# the plot is drawn from the run even where a row misses; the target still fails then
lock: build
	status=0; $(SIGNOFF) sim $(CONFIG) loop --corner tt || status=$$?; \
	$(PYTHON) scripts/plot_lock.py build/signoff/diptych.sim.loop/spec/loop/tt doc/lock_transient.png \
		"loop bench, schematic, behavioural oscillator and dividers, 300 ps step" && exit $$status

loop-words: build
	status=0; for word in 11.0625 15.5 17.6 21.999; do \
		$(SIGNOFF) sim $(CONFIG) loop --corner tt -D word=$$word --out build/signoff/loop_$$word \
			> runs/loop_tt_n$$word.txt 2>&1 || status=1; \
	done; exit $$status

cycles-words: build
	status=0; for word in 15.5 11.3; do \
		$(SIGNOFF) sim $(CONFIG) cycles --corner tt -D word=$$word --out build/signoff/cycles_$$word \
			> runs/cycles_tt_n$$word.txt 2>&1 || status=1; \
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

transistor-lock: build
	bash scripts/transistor_lock.sh

clean:
	rm -rf build
