* core_mirror
.subckt core_mirror VDDA VGP VGC VCP E1F R1F R2F ISUM IBIAS ISTP ISTC ICP

* ip sources: 7 units to q1, 1 to r1
XP1 VDDA VGP VCP E1F core_mirror_unit
XP2 VDDA VGP VCP E1F core_mirror_unit
XP3 VDDA VGP VCP E1F core_mirror_unit
XP4 VDDA VGP VCP E1F core_mirror_unit
XP5 VDDA VGP VCP E1F core_mirror_unit
XP6 VDDA VGP VCP E1F core_mirror_unit
XP7 VDDA VGP VCP E1F core_mirror_unit
XP8 VDDA VGP VCP R1F core_mirror_unit

* ip copies
XP9 VDDA VGP VCP ISUM core_mirror_unit
XP10 VDDA VGP VCP IBIAS core_mirror_unit
XB4 VDDA VGP VCP IBIAS core_mirror_unit
XP11 VDDA VGP VCP ISTP core_mirror_unit

* ic source and copies
XC1 VDDA VGC VCP R2F core_mirror_unit
XC2 VDDA VGC VCP ISUM core_mirror_unit
XC3 VDDA VGC VCP ISTC core_mirror_unit

* ip + ic for the pmos cascode gate
XB1 VDDA VGP VCP ICP core_mirror_unit
XB2 VDDA VGC VCP ICP core_mirror_unit

.ends core_mirror

* cascoded unit, 1 ua
.subckt core_mirror_unit VDDA GATE VCP DRAIN
* gm/ID 6, 0.33 uA/um, VDSsat 0.28 V (pfet_01v8_lvt L=8 tt); long for matching
XMS MID GATE VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
* gm/ID above 15, 0.13 uA/um (pfet_01v8_lvt L=1 tt)
* wide for a low vsg, because vcp follows vdda and the source device keeps only vdda - vcp - vsg
* at 1.5 um the source device sat in triode at ss_cold, and the cascode's own offset gave copy errors of up to 3.8% that changed with temperature
XMC DRAIN VCP MID VDDA sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends core_mirror_unit
