* trim_compare
.subckt trim_compare VDDA VSS VGO VCO IREF ENABLE ENABLE_B RESULT

* output unit copy
* The cascode gate is switched rather than the drain, so the copy's drain meets the comparison node
* exactly as an output meets its load.
* the devices of out_mirror_unit, drawn beside the outputs' array
XCS1 copy_src vgo_copy VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=30 l=16 ad=8.7 as=8.7 pd=60.58 ps=60.58
XCS2 copy_mid vgo_copy copy_src VDDA sky130_fd_pr__pfet_01v8_lvt w=30 l=16 ad=8.7 as=8.7 pd=60.58 ps=60.58
XCC CMP vco_copy copy_mid VDDA sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=4 ad=0.58 as=0.58 pd=0.58 ps=4.58

* source gate switch
* The copy's 960 um2 of gate would add some 5 pF to the output gate line and slow every wake-up,
* so its gate leaves VGO and sits at VDDA while the block is off.
XTNG VGO ENABLE vgo_copy VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTPG VGO ENABLE_B vgo_copy VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPG vgo_copy ENABLE VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* cascode gate switch
* transmission gate, no dc current; it only charges the cascode gate
XTNC VCO ENABLE vco_copy VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTPC VCO ENABLE_B vco_copy VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPC vco_copy ENABLE VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* iref input switch
* on the pin's side of the diode, so its drop never reaches the mirror
XTNI IREF ENABLE iref_in VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTPI IREF ENABLE_B iref_in VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNI iref_in ENABLE_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* iref diode
* cascode gate on the diode line, as in sum_trim; 4/1 lvt at 0.25 uA/um, weak inversion, vgs near 0.5 V
XDC iref_in iref_in ref_mid VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* six 10/16 in series, one 10/96 device of 960 um2 at gm/ID 7 (nfet_01v8, about 9.3 uA a square at L=16 tt)
* the area of an output's source pair, so the mirror adds less to the comparison's spread than the copy
XD1 ref_mid iref_in ref1 VSS sky130_fd_pr__nfet_01v8 w=10 l=16 ad=2.9 as=2.9 pd=20.58 ps=20.58
XD2 ref1 iref_in ref2 VSS sky130_fd_pr__nfet_01v8 w=10 l=16 ad=2.9 as=2.9 pd=20.58 ps=20.58
XD3 ref2 iref_in ref3 VSS sky130_fd_pr__nfet_01v8 w=10 l=16 ad=2.9 as=2.9 pd=20.58 ps=20.58
XD4 ref3 iref_in ref4 VSS sky130_fd_pr__nfet_01v8 w=10 l=16 ad=2.9 as=2.9 pd=20.58 ps=20.58
XD5 ref4 iref_in ref5 VSS sky130_fd_pr__nfet_01v8 w=10 l=16 ad=2.9 as=2.9 pd=20.58 ps=20.58
XD6 ref5 iref_in VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=16 ad=2.9 as=2.9 pd=20.58 ps=20.58

* iref mirror, 1:1
XMC CMP iref_in sink_mid VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM1 sink_mid iref_in sink1 VSS sky130_fd_pr__nfet_01v8 w=10 l=16 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM2 sink1 iref_in sink2 VSS sky130_fd_pr__nfet_01v8 w=10 l=16 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM3 sink2 iref_in sink3 VSS sky130_fd_pr__nfet_01v8 w=10 l=16 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM4 sink3 iref_in sink4 VSS sky130_fd_pr__nfet_01v8 w=10 l=16 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM5 sink4 iref_in sink5 VSS sky130_fd_pr__nfet_01v8 w=10 l=16 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM6 sink5 iref_in VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=16 ad=2.9 as=2.9 pd=20.58 ps=20.58

* low swing limit of the comparison node
* A copy of the sink's cascode from VDDA holds the node near the cascode's own source, so the sink
* stack stays in saturation. Without it the stack's channel charge kicked iref_in by 0.6 mV, 0.4% of
* the mirrored current, and the pin's 10 pF with the stacks' gates took several us to recover.
XKN VDDA iref_in CMP VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* comparison node held at VDDA while disabled
* The copy's lvt cascode leaks 9 nA at ff, 85 C with its gate at VDDA, and the node at VDDA
* leaves it no drain voltage to leak across.
XPR CMP ENABLE VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* comparator, inverter and nor with ENABLE_B
* The first stage trips at 0.63 to 0.94 V over the corners, where both mirrors stay saturated.
* Its pfet is not lvt, which leaked 2.4 nA at ff, 85 C with the node at VDDA.
XP1 cmp_b CMP VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN1 cmp_b CMP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP2 nor_mid cmp_b VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.42 ps=2.42
XP3 RESULT ENABLE_B nor_mid VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.42 ps=2.42
XN2 RESULT cmp_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN3 RESULT ENABLE_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends trim_compare
