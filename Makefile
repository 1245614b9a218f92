PYTHON := .venv/bin/python
SIGNOFF := PATH="$(CURDIR)/.venv/bin:$$PATH" signoff
RTL := rtl/loop_filter.sv rtl/cosim_loop.sv

.PHONY: all venv build test lock dco behavioural signoff clean

all: build test

venv: .venv/stamp

.venv/stamp: requirements.txt
	python3 -m venv .venv
	$(PYTHON) -m pip install -q -r requirements.txt
	touch $@

build: venv build/rtl/loop.vvp build/rtl/loop_filter.json

build/rtl/loop.vvp: $(RTL)
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $(RTL)
	verilator --lint-only -Wall -Wno-DECLFILENAME -Wno-UNUSEDPARAM $(RTL) --top-module cosim_loop

# generic synthesis, to keep the loop logic synthesisable
build/rtl/loop_filter.json: rtl/loop_filter.sv
	mkdir -p build/rtl
	yosys -q -l build/rtl/synth.log -p "read_slang rtl/loop_filter.sv; synth -top echlock_loop_filter; check -assert; write_json $@"

test: build
	$(PYTHON) -m pytest -q tests

# tt lock on transistors, then the lock transient plot
lock: build
	$(SIGNOFF) sim signoff/echlock.toml lock --corner tt
	$(PYTHON) scripts/plot_lock.py build/signoff/echlock.sim.lock/spec/lock/tt

dco: build
	$(SIGNOFF) sim signoff/echlock.toml dco --corner tt
	$(PYTHON) scripts/plot_tuning.py build/signoff/echlock.sim.dco/spec/dco/tt/dco_tuning.txt

behavioural: build
	$(PYTHON) benches/behavioural/run.py build/behavioural

signoff: build
	$(SIGNOFF) run signoff/echlock.toml

clean:
	rm -rf build
