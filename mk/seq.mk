PDK_ROOT ?= /opt/pdk
PYTHON ?= python3
YOSYS ?= yosys
IVERILOG ?= iverilog
VVP ?= vvp

SEQ_BUILD := build/seq
SEQ_KIT := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
SEQ_LIBERTY := sky130_fd_sc_hd__tt_025C_1v80.lib
SEQ_PORTS := CLK EN AVDD_OK CORE_OK BIAS_EN STARTUP_EN CLAMP_N READY
SEQ_GATE_MODELS := $(SEQ_KIT)/verilog/primitives.v $(SEQ_KIT)/verilog/sky130_fd_sc_hd.v

.PHONY: seq seq-sim

seq: $(SEQ_BUILD)/seq.spice

# yosys scripts can't read the environment, so the liberty is linked in
$(SEQ_BUILD)/$(SEQ_LIBERTY):
	mkdir -p $(@D)
	ln -sfn $(SEQ_KIT)/lib/$(SEQ_LIBERTY) $@

# abc can hang with the default TMPDIR
$(SEQ_BUILD)/seq.v: rtl/seq.sv scripts/seq_synth.ys | $(SEQ_BUILD)/$(SEQ_LIBERTY)
	TMPDIR=/tmp $(YOSYS) -q -l $(SEQ_BUILD)/synth.log -s scripts/seq_synth.ys

$(SEQ_BUILD)/seq.spice: $(SEQ_BUILD)/seq.v scripts/seq2spice.py
	$(PYTHON) scripts/seq2spice.py $< --out $@ --cells $(SEQ_KIT)/spice/sky130_fd_sc_hd.spice --ports "$(SEQ_PORTS)"

seq-sim: $(SEQ_BUILD)/seq.v
	$(IVERILOG) -g2012 -o $(SEQ_BUILD)/seq_tb_rtl.vvp tests/seq_tb.sv rtl/seq.sv
	$(VVP) -n $(SEQ_BUILD)/seq_tb_rtl.vvp > $(SEQ_BUILD)/seq_tb_rtl.log
	cat $(SEQ_BUILD)/seq_tb_rtl.log
	tail -n 1 $(SEQ_BUILD)/seq_tb_rtl.log | grep -Eq '^[1-9][0-9]* passed, 0 failed$$'
	$(IVERILOG) -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -o $(SEQ_BUILD)/seq_tb_gate.vvp \
		$(SEQ_GATE_MODELS) $(SEQ_BUILD)/seq.v tests/seq_tb.sv
	$(VVP) -n $(SEQ_BUILD)/seq_tb_gate.vvp > $(SEQ_BUILD)/seq_tb_gate.log
	cat $(SEQ_BUILD)/seq_tb_gate.log
	tail -n 1 $(SEQ_BUILD)/seq_tb_gate.log | grep -Eq '^[1-9][0-9]* passed, 0 failed$$'
