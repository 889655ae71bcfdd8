PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
export PDK_ROOT

include mk/seq.mk
include mk/layout.mk
include mk/model.mk
include mk/flow.mk

.PHONY: all gmid models test sim slowramp crossings montecarlo range range-wake range-bias plots clean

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

# 1 ms vdda ramp with en high through the whole macro; records the vdda at which ready rises
SLOWRAMP_CORNERS := tt:1.8 ss:1.62 ff:1.98
SLOWRAMP_CELLS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
slowramp: seq models
	mkdir -p build/slowramp
	rm -f build/slowramp/results.txt
	for entry in $(SLOWRAMP_CORNERS); do \
		corner=$${entry%%:*}; supply=$${entry##*:}; mkdir -p build/slowramp/$$corner; \
		{ echo "* slowramp at $$corner"; echo ".include $(CURDIR)/build/models/$$corner.spice"; \
		  echo ".include $(SLOWRAMP_CELLS)"; echo ".param vdd=$$supply"; \
		  sed -e '1d' -e "s|\.\./spice/|$(CURDIR)/spice/|" -e "s|^\.include \([a-z]*\.inc\)|.include $(CURDIR)/benches/\1|" \
			benches/slowramp.sp; } > build/slowramp/$$corner/run.sp; \
		(cd build/slowramp/$$corner && ngspice -b run.sp > run.log 2>&1 && \
			SIGNOFF_DIR=. SIGNOFF_VDDD=1.8 SIGNOFF_VDD=$$supply $(PYTHON) $(CURDIR)/scripts/post.py slowramp > result.txt) || exit 1; \
		sed "s/^/$$corner: /" build/slowramp/$$corner/result.txt >> build/slowramp/results.txt; \
	done
	cat build/slowramp/results.txt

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

# datasheet plots from the last sign-off run and the model sweep, outside ci
plots:
	$(PYTHON) scripts/plots.py

clean:
	rm -rf build
