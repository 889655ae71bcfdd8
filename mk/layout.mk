PDK_ROOT ?= /opt/pdk
PYTHON ?= python3
PYTHON_EXE ?= python3
export PDK_ROOT

LAYOUT_BUILD := build/layout
LAYOUT_CELLS := pnp_pair res_r1r2 ota_ptat
LAYOUT_GDS := $(addprefix $(LAYOUT_BUILD)/,$(addsuffix .gds,$(LAYOUT_CELLS)))

.PHONY: layout layout-png

layout: $(LAYOUT_GDS)

$(LAYOUT_GDS) &: layout/core.py
	$(PYTHON) layout/core.py --out $(LAYOUT_BUILD)

# committed picture; klayout's python renders it
layout-png: doc/layout.png

doc/layout.png: layout/png.py $(LAYOUT_GDS)
	$(PYTHON_EXE) layout/png.py --gds $(LAYOUT_BUILD) --out $@
