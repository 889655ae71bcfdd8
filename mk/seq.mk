PDK_ROOT ?= /opt/pdk
PYTHON ?= python3
YOSYS ?= yosys

SEQ_BUILD := build/seq
SEQ_KIT := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
SEQ_LIBERTY := sky130_fd_sc_hd__tt_025C_1v80.lib
SEQ_PORTS := CLK EN AVDD_OK CORE_OK BIAS_EN STARTUP_EN CLAMP_N READY CAL CMP TRIM0 TRIM1 TRIM2 TRIM3 \
	CODE0 CODE1 CODE2 CODE3 HALF CMP_EN TRIMQ0 TRIMQ1 TRIMQ2 TRIMQ3 SPAN_END

.PHONY: seq seq-sim seq-cost

seq: $(SEQ_BUILD)/seq.spice $(SEQ_BUILD)/seq_event.spice

# yosys scripts can't read the environment, so the liberty is linked in
$(SEQ_BUILD)/$(SEQ_LIBERTY):
	mkdir -p $(@D)
	ln -sfn $(SEQ_KIT)/lib/$(SEQ_LIBERTY) $@

# abc can hang with the default TMPDIR
$(SEQ_BUILD)/seq.v: rtl/seq.sv rtl/trim_search.sv scripts/seq_synth.ys | $(SEQ_BUILD)/$(SEQ_LIBERTY)
	TMPDIR=/tmp $(YOSYS) -q -l $(SEQ_BUILD)/synth.log -s scripts/seq_synth.ys

# blackbox cells in the kit's spice pin order, for write_spice
$(SEQ_BUILD)/seq_cells.v: $(SEQ_BUILD)/seq.v scripts/seq_cells.py
	$(PYTHON) scripts/seq_cells.py $< --cells $(SEQ_KIT)/spice/sky130_fd_sc_hd.spice --out $@

$(SEQ_BUILD)/seq.spice: $(SEQ_BUILD)/seq.v $(SEQ_BUILD)/seq_cells.v scripts/seq_spice.tcl
	$(YOSYS) -q -c scripts/seq_spice.tcl -- $< $(SEQ_BUILD)/seq_cells.v $@ seq $(SEQ_PORTS)

# gate netlist in Icarus for the macro benches, under ngspice's d_cosim
# The kit's cell models are taken at 1 ns precision. At 1 ps, a transient step that ngspice
# rejects just after an input edge is reported by the shim as a time reversal and fails the run.
# ngspice loads the image by its path from each run folder, so the path is absolute.
$(SEQ_BUILD)/cells_1ns.v: $(SEQ_KIT)/verilog/primitives.v $(SEQ_KIT)/verilog/sky130_fd_sc_hd.v
	mkdir -p $(@D)
	sed 's|^`timescale 1ns / 1ps|`timescale 1ns / 1ns|' $^ > $@

$(SEQ_BUILD)/seq_event.vvp: benches/seq_event.v $(SEQ_BUILD)/seq.v $(SEQ_BUILD)/cells_1ns.v
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -s seq_event -o $@ $^

$(SEQ_BUILD)/seq_event.spice: benches/seq_event.spice.in $(SEQ_BUILD)/seq_event.vvp
	sed "s|@VVP@|$(CURDIR)/$(SEQ_BUILD)/seq_event.vvp|" $< > $@

seq-sim: $(SEQ_BUILD)/seq.v
	$(PYTHON) scripts/seqbench.py --dir $(SEQ_BUILD)/bench

# gate netlist alone at tt, woken with CAL low; prints ngspice's CPU time
SEQ_COST := $(SEQ_BUILD)/cost
seq-cost: $(SEQ_BUILD)/seq.spice benches/blocks/seq_cost.sp
	mkdir -p $(SEQ_COST)
	{ echo "* seq_cost at tt"; echo ".include $(CURDIR)/build/models/tt.spice"; \
	  echo ".include $(SEQ_KIT)/spice/sky130_fd_sc_hd.spice"; \
	  sed -e '1d' -e "s|\.\./\.\./build/|$(CURDIR)/build/|" benches/blocks/seq_cost.sp; } > $(SEQ_COST)/run.sp
	cd $(SEQ_COST) && /usr/bin/time -f "cpu_s = %U" -o time.txt ngspice -b run.sp > run.log 2>&1
	grep -h "^ready_at\|^code3" $(SEQ_COST)/run.log
	cat $(SEQ_COST)/time.txt
