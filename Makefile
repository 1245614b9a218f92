PYTHON := .venv/bin/python
SIGNOFF := PATH="$(CURDIR)/.venv/bin:$$PATH" signoff
# a progress line on stderr every 45 s from the ngspice logs under the folders named before --
PROGRESS := $(PYTHON) scripts/progress.py
LOGIC_RTL := rtl/reset_sync.sv rtl/registers.sv rtl/loop_filter.sv rtl/sequencer.sv \
	rtl/lock_detector.sv rtl/gain_servo.sv rtl/echlock_logic.sv
RTL := $(LOGIC_RTL) rtl/cosim_loop.sv

.PHONY: all venv build test dtc-sweep flow layout-plot lock dco behavioural logic-checks band-starts dj-step-check lock-whole crossings wire-loads plots signoff netlist-sim logic-power servo-study flow-reroute clean

all: build test

venv: .venv/stamp

.venv/stamp: requirements.txt
	python3 -m venv .venv
	$(PYTHON) -m pip install -q -r requirements.txt
	touch $@

build: venv build/rtl/loop.vvp build/rtl/echlock_logic.json

build/rtl/loop.vvp: $(RTL)
	mkdir -p build/rtl
	iverilog -g2012 -Wall -s cosim_loop -o $@ $(RTL)
	verilator --lint-only -Wall -Wno-DECLFILENAME $(LOGIC_RTL) --top-module echlock_logic
	verilator --lint-only -Wall -Wno-DECLFILENAME -Wno-UNUSEDPARAM $(RTL) --top-module cosim_loop

# generic synthesis, to keep the loop logic synthesisable
build/rtl/echlock_logic.json: $(LOGIC_RTL)
	mkdir -p build/rtl
	yosys -q -l build/rtl/synth.log -p "read_slang $(LOGIC_RTL); synth -top echlock_logic; check -assert; write_json $@"

test: build
	$(PYTHON) -m pytest -q tests

# the logic through the kit's stock OpenROAD flow, from scratch; slack and violations are the flow bench's
FLOW_HOME ?= /opt/orfs/flow
NUM_CORES ?= $(shell nproc)
FLOW_WORK := build/flow
# Idle OpenMP threads sleep rather than spin: at eight threads global placement took ten
# times the CPU with spinning threads, for the same result.
flow: export OMP_WAIT_POLICY = PASSIVE
flow:
	rm -rf $(FLOW_WORK)
	mkdir -p $(FLOW_WORK)
	cd $(FLOW_WORK) && $(MAKE) -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/flow/config.mk \
		WORK_HOME=$(CURDIR)/$(FLOW_WORK) NUM_CORES=$(NUM_CORES) > flow.log 2>&1 \
		|| { tail -n 40 flow.log >&2; echo "flow: the stock flow stopped, see $(FLOW_WORK)/flow.log" >&2; exit 1; }

# Detailed routing and the steps after it again, on the global route that make flow left in
# build/flow, for a change that touches only those steps. The stages before it are not rerun.
flow-reroute: export OMP_WAIT_POLICY = PASSIVE
flow-reroute:
	@[ -f $(FLOW_WORK)/results/asap7/echlock_logic/base/5_1_grt.odb ] \
		|| { echo "flow-reroute: no global route in $(FLOW_WORK), run make flow first" >&2; exit 1; }
	cd $(FLOW_WORK) && $(MAKE) -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/flow/config.mk \
		WORK_HOME=$(CURDIR)/$(FLOW_WORK) NUM_CORES=$(NUM_CORES) \
		do-5_2_route do-5_3_fillcell do-5_route do-5_route.sdc do-finish > reroute.log 2>&1 \
		|| { tail -n 40 reroute.log >&2; echo "flow-reroute: the stock flow stopped, see $(FLOW_WORK)/reroute.log" >&2; exit 1; }

# picture of the routed logic from the flow's GDS, in KLayout's Python
PYTHON_EXE ?= /opt/eda/bin/python3
layout-plot:
	$(PYTHON_EXE) scripts/plot_layout.py --gds $(FLOW_WORK)/results/asap7/echlock_logic/base/6_final.gds

# tt lock on transistors at ratio N, then the lock transient plot
N ?= 18
lock: build
	ECHLOCK_RATIO=$(N) $(PROGRESS) build/signoff/echlock.sim.lock -- env $(SIGNOFF) sim signoff/echlock.toml lock --corner tt
	$(PYTHON) scripts/plot_lock.py build/signoff/echlock.sim.lock/spec/lock/tt/lock --ratio $(N)

# the lock bench at every ratio and corner from one block measurement a corner, outside CI
LOCK_RATIOS ?= 12 13 14 15 16 17 18
LOCK_CORNERS ?= tt ss ff
LOCK_JOBS ?= 4
lock-ratios: build
	$(PROGRESS) build/lock_ratios -- $(PYTHON) scripts/lock_ratios.py --ratios $(LOCK_RATIOS) --corners $(LOCK_CORNERS) \
		--jobs $(LOCK_JOBS)

dco: build
	$(SIGNOFF) sim signoff/echlock.toml dco --corner tt
	$(PYTHON) scripts/plot_tuning.py build/signoff/echlock.sim.dco/spec/dco/tt --output doc/img/dco_tuning_tt.png

behavioural: build
	$(PYTHON) benches/behavioural/run.py build/behavioural

# quick loop checks of the logic's twin on typed-in plants
logic-checks: venv
	$(PYTHON) scripts/logic_checks.py all

# whole-loop start-up at eight band codes; fails if any run stops short
band-starts: build
	$(PYTHON) scripts/band_starts.py --corner tt

# each block's shortest bench at the crossings of the corners, two runs at once
CROSSING_BLOCKS ?= dco sampler counter outbuf
CROSSING_JOBS ?= 2
crossings: venv
	$(PROGRESS) build/crossings -- $(PYTHON) scripts/crossings.py --blocks $(CROSSING_BLOCKS) --jobs $(CROSSING_JOBS)

# every row bench again with cwire doubled, against a whole signoff run
WIRE_BENCHES ?= lock model dco mismatch
WIRE_JOBS ?= 4
WIRE_BASELINE ?= build/signoff/echlock
wire-loads: build
	$(PROGRESS) build/wire_loads -- $(PYTHON) scripts/wire_loads.py --only $(WIRE_BENCHES) --jobs $(WIRE_JOBS) \
		--baseline $(WIRE_BASELINE)

# every code of the DTC at each corner, about 40 CPU-minutes a corner, outside CI
DTC_CORNERS ?= tt ss ff
dtc-sweep: build
	$(PROGRESS) build/dtc_sweep -- $(PYTHON) scripts/dtc_sweep.py --corners $(DTC_CORNERS)

# datasheet plots from the run folders of a signoff run and of make dtc-sweep
RUNS ?= build/signoff/echlock/spec
DCO_RUNS ?= $(RUNS)/dco/tt $(RUNS)/dco/ss $(RUNS)/dco/ff
LOCK_RUN ?= $(RUNS)/lock/tt/lock
MODEL_RUN ?= $(RUNS)/model/ss
DTC_RUNS ?= build/dtc_sweep/tt/dtc build/dtc_sweep/ss/dtc build/dtc_sweep/ff/dtc
plots: venv
	$(PYTHON) scripts/plot_tuning.py $(DCO_RUNS)
	$(PYTHON) scripts/plot_lock.py $(LOCK_RUN)
	$(PYTHON) scripts/plot_noise.py $(MODEL_RUN)
	$(PYTHON) scripts/plot_dtc.py $(DTC_RUNS)

# sign and dither correlation of the lock pair against its bandwidth, from model bench runs
SERVO_BLOCKS ?= $(RUNS)/model/tt/blocks/blocks.json $(RUNS)/model/ss/blocks/blocks.json \
	$(RUNS)/model/ff/blocks/blocks.json
servo-study: venv
	$(PYTHON) scripts/servo_study.py $(SERVO_BLOCKS)

# deterministic jitter at 4 ps against 1.1 ps steps over ten locked cycles, about an hour of CPU
dj-step-check: build
	$(PYTHON) scripts/dj_step_check.py --corner tt

# the whole loop on transistors, settling and holding lock at one corner, outside CI
CORNER ?= tt
lock-whole: build
	$(PROGRESS) build/lock_whole -- $(PYTHON) scripts/lock_whole.py --corner $(CORNER)

# RTL against the routed netlist on the lock run's inputs, from the flow's results as they are
FLOW_RESULTS ?= build/flow/results/asap7/echlock_logic/base
NETLIST_SIM ?= build/flow/netlist_sim
netlist-sim: venv
	$(PYTHON) scripts/netlist_sim.py --results $(FLOW_RESULTS) --output $(NETLIST_SIM)

# the routed logic's power at tt, with the activity of its own replay of the run in lock
logic-power: venv
	$(PYTHON) benches/logic_power.py --results $(FLOW_RESULTS) --work build/flow/logic_power

signoff: build
	$(SIGNOFF) run signoff/echlock.toml

clean:
	rm -rf build
