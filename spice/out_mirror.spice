* out_mirror
.subckt out_mirror VDDA VSS VGO VCO CLAMP ISTO OUT0 OUT1 OUT2 OUT3

* itrim input, two quarter-area copies of the output unit at 2 ua
* The trim dac sinks itrim from VCO, the cascode gate line. Its drop of itrim times R above VCO
* gives the source devices their drain voltage, which tracks the cascode's own vsg at every corner.
* Twice the output current doubles the input's gm, which the 20 pF output gate line needs to
* settle before READY with ff devices at 1.62 V.
XDA VDDA VGO VCO VGO out_mirror_copy
XDB VDDA VGO VCO VGO out_mirror_copy
* res_high_po 0.35/60, about 60 kohm: 0.12 V at 2 uA splits the stack's headroom at the 1.57 V ripple
* trough between the source devices and the cascodes (benches/blocks/out_tb.sp over the range);
* 65 kohm left the cascodes 17 mV with fs devices at 85 C, where the outputs at 1.1 V rippled 0.40%
XR VGO VCO VSS sky130_fd_pr__res_high_po w=0.35 l=60

* outputs
XO0 VDDA VGO VCO OUT0 out_mirror_unit
XO1 VDDA VGO VCO OUT1 out_mirror_unit
XO2 VDDA VGO VCO OUT2 out_mirror_unit
XO3 VDDA VGO VCO OUT3 out_mirror_unit

* start-up sense copy
XO4 VDDA VGO VCO ISTO out_mirror_copy

* output clamps
XK0 OUT0 CLAMP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XK1 OUT1 CLAMP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XK2 OUT2 CLAMP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XK3 OUT3 CLAMP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* cascode gate line follows vdda
* The gate line VGO needs no capacitor of its own: some 20 pF of source gate area lies between it and VDDA.
XCV VCO VDDA sky130_fd_pr__cap_mim_m3_1 w=20 l=20

.ends out_mirror

* cascoded output unit, 1 ua
.subckt out_mirror_unit VDDA GATE VCO DRAIN
* two 30/16 in series, one 30/32 device of 960 um2 at gm/ID 9 (pfet_01v8_lvt, 0.033 uA/um at L=32 tt)
* sigma VT 0.35 mV; gm/ID 9 rather than 6 for a VDSsat near 0.2 V, which outputs at 1.1 V need at VDDA 1.57 V
XMS1 SRC GATE VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=30 l=16 ad=8.7 as=8.7 pd=60.58 ps=60.58
XMS2 MID GATE SRC VDDA sky130_fd_pr__pfet_01v8_lvt w=30 l=16 ad=8.7 as=8.7 pd=60.58 ps=60.58
* 8/1 in four 2 um fingers, gm/ID 15, VDSsat near 0.1 V; drains on the two inner diffusions
* L = 1 rather than 0.35 for four times the intrinsic gain, which ripple at VDDA 1.62 V needs
XMC DRAIN VCO MID VDDA sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=4 ad=0.58 as=0.58 pd=0.58 ps=4.58
.ends out_mirror_unit

* quarter-area copy: 15/16 has the series pair's W/L
.subckt out_mirror_copy VDDA GATE VCO DRAIN
XMS MID GATE VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=15 l=16 ad=4.35 as=4.35 pd=30.58 ps=30.58
XMC DRAIN VCO MID VDDA sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=4 ad=0.58 as=0.58 pd=0.58 ps=4.58
.ends out_mirror_copy
