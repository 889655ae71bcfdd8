PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
export PDK_ROOT

include mk/seq.mk
include mk/layout.mk
include mk/model.mk
include mk/flow.mk

.PHONY: all gmid models test sim slowramp crossings montecarlo range range-wake range-bias vdda-good trim-span plots clean

all: seq gmid models layout

gmid: build/gmid/gmid_table.txt

build/gmid/gmid_table.txt: scripts/gmid.py
	$(PYTHON) scripts/gmid.py --out build/gmid

models: build/models/tt.spice

build/models/tt.spice: scripts/models.py
	$(PYTHON) scripts/models.py --out build/models

test: seq
	$(PYTHON) -m pytest -q tests

# whole macro at typical, from enable to ready
sim: seq
	signoff sim signoff/cotbias.toml wakeup --corner tt

# 1 ms vdda ramp with en high through the whole macro at every corner of the whole range, outside ci
slowramp: JOBS = 8
slowramp: seq layout
	signoff run signoff/parts/slowramp.toml -j $(JOBS)

# every macro bench once at the crossings of the specification's ranges, outside ci
crossings: seq
	scripts/crossings.sh

# accuracy bench with mismatch at the locked corners, outside ci
SAMPLES ?= 100
SEED ?= 7
MC_CORNERS ?= tt,ss_cold,ff_hot
montecarlo: JOBS = 8
montecarlo: seq layout
	rm -rf build/montecarlo
	mkdir -p build/montecarlo
	signoff sim signoff/cotbias.toml accuracy --corner $(MC_CORNERS) --samples $(SAMPLES) --seed $(SEED) \
		-j $(JOBS) --out build/montecarlo/run > build/montecarlo/sim.txt 2>&1; \
		echo "signoff sim exited $$?" | tee -a build/montecarlo/sim.txt
	$(PYTHON) scripts/montecarlo.py --run build/montecarlo/run --log build/montecarlo/sim.txt \
		--corners $(MC_CORNERS) --samples $(SAMPLES) --out build/montecarlo

# chosen benches at every corner of the whole range, one run a job, outside ci
RANGE_BENCHES ?= ripple stability
RANGE_CORNERS ?=
range: JOBS = 6
range: seq layout
	$(PYTHON) scripts/range.py --config signoff/parts/range.toml --benches "$(RANGE_BENCHES)" \
		--corners "$(RANGE_CORNERS)" --jobs $(JOBS) --out build/range

# wakeup and rampup rows at every corner of the whole range, 120 runs, outside ci
range-wake: JOBS = 8
range-wake: seq layout
	signoff run signoff/parts/range_wake.toml -j $(JOBS)

# core bias, detectors, stability and ripple rows at every corner of the whole range, outside ci
range-bias: JOBS = 8
range-bias: seq layout
	signoff run signoff/parts/range_bias.toml -j $(JOBS)

# vdda-good detector's thresholds at every corner of the whole range and with mismatch, outside ci
vdda-good: JOBS = 8
vdda-good: seq layout
	signoff run signoff/parts/vdda_good.toml -j $(JOBS)

# trim span's margin at every process and resistor corner, and the self-trim at its ends, with mismatch, outside ci
trim-span: JOBS = 8
trim-span: seq layout
	signoff run signoff/parts/trim_span.toml -j $(JOBS)
	signoff run signoff/parts/selftrim_span.toml -j $(JOBS)

# datasheet plots from the last sign-off run and the model sweep, outside ci
plots:
	$(PYTHON) scripts/plots.py

clean:
	rm -rf build
