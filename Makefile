# rungyro: build, test and sign-off
# Every simulation runs through signoff, which owns the corners:
#   signoff sim signoff/rungyro.toml BENCH --corner C
# signoff runs the command benches as "python3 benches/...", so the venv that
# .ci/setup makes comes first on PATH for every recipe and for signoff
export PATH := $(CURDIR)/build/venv/bin:$(PATH)
PYTHON ?= python3
CONFIG := signoff/rungyro.toml
SIM := signoff sim $(CONFIG)
RUNS := build/signoff
CORNERS := tt ss ff
LOCK_TARGETS := $(addprefix lock-,$(CORNERS))
CORNER ?= tt
BLOCK_BENCHES ?= div2 cml2cmos counter bias cp pfd
PDK_ROOT ?= /opt/pdk
export PYTHONPATH := $(CURDIR)
export PDK_ROOT

# libraries that the model's decks load
OSDI := build/model/vco.osdi
COSIM := build/cosim/rungyro_cosim.so
LIBRARIES := $(OSDI) $(COSIM)
LOGIC_RTL := $(shell cat rtl/rungyro_logic.f)

.PHONY: all build parse test signoff check $(LOCK_TARGETS) loop-full tuning-plot dr4 divider-chain \
	bias-settle blocks cost logic logic-synth logic-cosim model-osdi area clean

all: build

# What CI needs built from source: the Python compiles, every leaf and the
# top level parse and expand in ngspice, the logic synthesises and its d_cosim
# library builds.
build: parse logic-synth logic-cosim model-osdi
	$(PYTHON) -m compileall -q rungyro benches model tests

# OpenVAF compiles the model's oscillator
model-osdi: $(OSDI)

$(OSDI): model/vco.va
	mkdir -p $(@D)
	openvaf $< -o $@

parse:
	$(SIM) parse --corner tt

test: $(LIBRARIES)
	$(PYTHON) -m pytest -q

signoff: $(LIBRARIES)
	signoff run $(CONFIG)

# What CI runs: build, tests, the whole sign-off, the pending list and the verdict.
check: build test
	@rm -f build/signoff.log
	signoff run $(CONFIG) 2>&1 | tee build/signoff.log
	@echo "---- signoff/pending ----"
	@cat signoff/pending
	@tail -n 1 build/signoff.log | grep -Eq '^SIGNOFF (PASS|OPEN)( |$$)'

# The whole transistor loop through the 100 ps phase step and the model's
# step beside it, one corner a target, each in its own folder so that
# make -j3 loop-full runs the corners side by side. The log, both
# phase-error traces and the lock plot are kept even when the corner fails,
# and the target then fails.
$(LOCK_TARGETS): lock-%: $(LIBRARIES)
	mkdir -p build/runs doc/plots
	status=0; $(SIM) loop_full --corner $* --out $(RUNS)/loop_full_$* || status=1; \
	run=$(RUNS)/loop_full_$*/spec/loop_full/$*; \
	cp $$run/command.log build/runs/loop_full_$*.log || status=1; \
	cp $$run/phase_error.csv build/runs/loop_full_$*.csv || true; \
	cp $$run/model_phase_error.csv build/runs/loop_full_model_$*.csv || true; \
	cp $$run/lock.png doc/plots/lock_$*.png || status=1; \
	exit $$status

loop-full: $(LOCK_TARGETS)

# DR-8: the dividers behind the VCO at band 15, its calibrated trim and the top of the control.
divider-chain:
	mkdir -p build/runs
	status=0; for c in $(CORNERS); do \
	  $(SIM) divchain --corner $$c || status=1; \
	  cp $(RUNS)/rungyro.sim.divchain/spec/divchain/$$c/command.log build/runs/divchain_$$c.log; \
	done; exit $$status

# ngspice's cost per device-timepoint on this kit (21-stage ring, 42 devices)
cost:
	$(SIM) ring_cost --corner tt
	grep -E "Transient timepoints|Transient analysis time" $(RUNS)/rungyro.sim.ring_cost/spec/ring_cost/tt/run.log

tuning-plot:
	mkdir -p build/runs
	$(SIM) vco --corner tt || true
	cp $(RUNS)/rungyro.sim.vco/spec/vco/tt/command.log build/runs/vco_tt.txt
	$(PYTHON) benches/tuning_plot.py build/runs/vco_tt.txt doc/plots/tuning_tt.png

# Resistor spread alone, at tt.
dr4:
	$(SIM) vco --corner tt --at res_scale=0.85,1.15

bias-settle:
	status=0; for c in $(CORNERS); do $(SIM) bias --corner $$c || status=1; done; exit $$status

blocks:
	status=0; for b in $(BLOCK_BENCHES); do $(SIM) $$b --corner $(CORNER) || status=1; done; exit $$status

# Calibration logic: the logic bench (Verilator testbench, Icarus reset test, d_cosim deck)
logic:
	$(PYTHON) benches/logic_bench.py --strict

# Yosys synthesis of the logic; fails on a latch
logic-synth:
	mkdir -p build/logic
	yosys -q -l build/logic/synth.log -p "read_slang $(LOGIC_RTL); synth -top rungyro_logic; check -assert; select -assert-none t:\$$dlatch t:\$$adlatch t:\$$dlatchsr t:\$$_DLATCH_* t:\$$_DLATCHSR_* t:\$$sr t:\$$_SR_*; tee -o build/logic/synth_stat.txt stat"

# d_cosim library of the logic for the model's decks
logic-cosim: $(COSIM)

$(COSIM): rtl/rungyro_cosim.v rtl/rungyro_logic.f $(LOGIC_RTL)
	rm -rf build/cosim && mkdir -p build/cosim
	cd build/cosim && ngspice -- /usr/local/share/ngspice/scripts/vlnggen -sv --top-module rungyro_cosim ../../rtl/rungyro_cosim.v $(addprefix ../../,$(LOGIC_RTL))
	test -f $@

# area estimate by block from circuits/*.sp, the datasheet's table
area:
	$(PYTHON) benches/area.py > doc/area.rst

clean:
	rm -rf build
