PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/diptych.toml
MODEL_RTL := rtl/dsm.sv model/divider_model.sv
BLOCKS := bias pfd pump dac filter ring buffer divider retimer signdet fcount

.PHONY: all build test test-measure test-dsm signoff lock blocks oscillator behavioural transistor-lock clean

all: build

build: build/model/logic_cosim.vvp build/model/loop_cosim.vvp build/model/loop_model.vvp build/divider_stimulus.vvp

build/model/logic_cosim.vvp: $(MODEL_RTL) model/logic_cosim.sv
	@mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $^

build/model/loop_cosim.vvp: $(MODEL_RTL) model/retimer_model.sv model/loop_cosim.sv
	@mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $^

build/model/loop_model.vvp: $(MODEL_RTL) model/retimer_model.sv model/loop_cosim.sv model/pfd_model.sv model/loop_model.sv
	@mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $^

build/divider_stimulus.vvp: benches/divider_stimulus.sv
	@mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $^

test-measure:
	$(PYTHON) -m pytest -q tests/test_measure.py

test-dsm:
	bash tests/run_dsm_tb.sh

signoff: build
	$(SIGNOFF) run $(CONFIG)

test: build
	@bash scripts/stage.sh "measurement tests" $(MAKE) --no-print-directory test-measure
	@bash scripts/stage.sh "modulator testbench" $(MAKE) --no-print-directory test-dsm
	@bash scripts/stage.sh "signoff run" $(MAKE) --no-print-directory signoff

lock: build
	$(SIGNOFF) sim $(CONFIG) loop --corner tt
	$(PYTHON) scripts/plot_lock.py build/signoff/diptych.sim.loop/spec/loop/tt doc/lock_transient.png \
		"loop bench, schematic, behavioural oscillator and dividers"

blocks: build
	for block in $(BLOCKS); do $(SIGNOFF) sim $(CONFIG) $${block}_block --corner tt || exit 1; done

oscillator:
	$(PYTHON) -m pytest -q tests/test_oscillator.py
	$(SIGNOFF) sim $(CONFIG) oscillator --corner tt
	cp build/signoff/diptych.sim.oscillator/spec/oscillator/tt/tuning_curves.png doc/tuning_curves.png

behavioural: build
	$(SIGNOFF) sim $(CONFIG) behavioural_loop --corner tt

transistor-lock: build
	bash scripts/transistor_lock.sh

clean:
	rm -rf build
