* out_mirror
.subckt out_mirror VDDA VSS VGO VCP CLAMP ISTO OUT0 OUT1 OUT2 OUT3

* itrim diode
XD VDDA VGO VCP VGO out_mirror_unit

* outputs and the start-up sense copy
XO0 VDDA VGO VCP OUT0 out_mirror_unit
XO1 VDDA VGO VCP OUT1 out_mirror_unit
XO2 VDDA VGO VCP OUT2 out_mirror_unit
XO3 VDDA VGO VCP OUT3 out_mirror_unit
XO4 VDDA VGO VCP ISTO out_mirror_unit

* output clamps
XK0 OUT0 CLAMP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XK1 OUT1 CLAMP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XK2 OUT2 CLAMP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XK3 OUT3 CLAMP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* gate line decoupling to vdda
* 7 pF and the gates against about 15 fF to vss (the dac cascode's drain and the wiring)
* 8 pF left the line settling after READY with ff devices at 1.62 V
XCD VGO VDDA sky130_fd_pr__cap_mim_m3_1 w=59 l=59

.ends out_mirror

* cascoded unit, 1 ua
.subckt out_mirror_unit VDDA GATE VCP DRAIN
* gm/ID 6, VDSsat 0.28 V (pfet_01v8_lvt, the L=8 density of 0.33 uA/um scaled to L=12 tt)
* 54 um2 gives 1.5 mV sigma VT, about 0.9% a unit. More area would slow the gate line, which only itrim pulls
XMS MID GATE VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=4.5 l=12 ad=1.305 as=1.305 pd=9.58 ps=9.58
* minimum length, and 3 um wide so that its lower vsg leaves the source device 0.36 V at ss_cold (0.30 V at 1 um)
* the output impedance gained outweighs the added drain capacitance, and ripple at 1.1 V fell from 0.47% to 0.43% at ss_cold
XMC DRAIN VCP MID VDDA sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
.ends out_mirror_unit
