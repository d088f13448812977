# rungyro: build, test and sign-off
PYTHON ?= python3
CORNER ?= tt
PDK_ROOT ?= /opt/pdk
export PYTHONPATH := $(CURDIR)
export PDK_ROOT

.PHONY: all build test signoff check lock-tt tuning-plot dr4 divider-chain bias-settle blocks cost clean

all: build

# Every leaf and the top level parse in ngspice at tt.
build:
	$(PYTHON) -m compileall -q rungyro benches
	$(PYTHON) -m rungyro.parse_check

test:
	$(PYTHON) -m pytest -q

signoff:
	signoff run signoff/rungyro.toml

# What CI runs: build, tests, the whole sign-off, the pending list and the verdict.
check: build test
	@rm -f build/signoff.log
	signoff run signoff/rungyro.toml 2>&1 | tee build/signoff.log
	@echo "---- signoff/pending ----"
	@cat signoff/pending
	@tail -n 1 build/signoff.log | grep -Eq '^SIGNOFF (PASS|OPEN)( |$$)'

# The main job: the whole transistor loop through a phase step at tt, and its plot.
lock-tt:
	$(PYTHON) benches/loop_bench.py --corner tt --plot doc/plots/lock_tt.png

# ngspice's cost per device-timepoint on this kit (21-stage ring, 42 devices)
cost:
	$(PYTHON) -m rungyro.bench benches/ring_cost.sp --corner tt
	grep -E "Transient timepoints|Transient analysis time" build/bench/ring_cost/tt/ring_cost.log

tuning-plot:
	mkdir -p build
	$(PYTHON) benches/vco_bench.py --corner tt > build/vco_tt.txt || true
	$(PYTHON) benches/tuning_plot.py build/vco_tt.txt doc/plots/tuning_tt.png

# Resistor spread alone, at tt.
dr4:
	status=0; for r in 0.85 1.15; do $(PYTHON) benches/vco_bench.py --corner tt --res-scale $$r || status=1; done; exit $$status

# every corner runs; the target fails if any of them did
divider-chain:
	status=0; for c in tt ss ff; do $(PYTHON) benches/divider_chain.py --corner $$c || status=1; done; exit $$status

bias-settle:
	for c in tt ss ff; do $(PYTHON) -m rungyro.bench benches/bias_tb.sp --corner $$c || exit 1; done

blocks:
	for b in bias vco div2 cml2cmos counter pfd cp; do \
	  $(PYTHON) -m rungyro.bench benches/$${b}_tb.sp --corner $(CORNER) || exit 1; done

clean:
	rm -rf build
