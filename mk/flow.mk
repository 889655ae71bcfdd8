PYTHON ?= python3
PYTHON_EXE ?= python3

FLOW_BUILD := build/seqflow
FLOW_SOURCES := rtl/seq.sv rtl/trim_search.sv flow/seq/config.mk flow/seq/constraint.sdc flow/seq/sta.tcl scripts/seqflow.py

.PHONY: seqflow

seqflow: $(FLOW_BUILD)/seq.gds doc/seqflow.png
	cat $(FLOW_BUILD)/figures.txt

# the figures are written only when every report was read
$(FLOW_BUILD)/seq.gds: $(FLOW_SOURCES)
	mkdir -p $(FLOW_BUILD)
	rm -f $(FLOW_BUILD)/figures.txt $@
	$(PYTHON) scripts/seqflow.py --work $(FLOW_BUILD) > $(FLOW_BUILD)/figures.tmp
	mv $(FLOW_BUILD)/figures.tmp $(FLOW_BUILD)/figures.txt
	cp $(FLOW_BUILD)/results/sky130hd/seq/base/6_final.gds $@

doc/seqflow.png: flow/seq/picture.py layout/png.py $(FLOW_BUILD)/seq.gds
	$(PYTHON_EXE) flow/seq/picture.py $(FLOW_BUILD)/seq.gds --out $@
