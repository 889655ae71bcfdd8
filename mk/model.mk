PYTHON ?= python3

MODELSWEEP_RUN := build/signoff/modelsweep
MODELSWEEP_PARAMS := $(MODELSWEEP_RUN)/spec/model/tt/model_params.json

.PHONY: modelsweep

# every trim code over temperature and supply on the model fitted at tt, outside ci
modelsweep: layout
	signoff sim signoff/cotbias.toml model --corner tt -j 2 --out $(MODELSWEEP_RUN)
	$(PYTHON) scripts/model_sweep.py --params $(MODELSWEEP_PARAMS) --out build/modelsweep
	cat build/modelsweep/trim.csv
