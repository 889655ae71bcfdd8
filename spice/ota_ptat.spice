* ota_ptat
.subckt ota_ptat VDDA VSS INP INN OUT VBN VBP VCP VCN

* tail, 2 ua
* gm/ID 10, 0.5 uA/um, VDSsat 0.18 V (nfet_01v8 L=8 tt); leaves 0.1 V spare at ff_hot
XMT TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* input pair, 1 ua a side
* gm/ID 21, 0.05 uA/um (nfet_01v8_lvt L=8 tt); 160 um2 a side keeps the offset sigma near 0.4 mV
* The tail current sets gm for a loop time constant near 1 us, so that vgp settles from the
* kick's end to 1% before ready.
XMP FOLDL INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMN FOLDR INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58

* folding sources, 2 ua
* gm/ID 6, 0.33 uA/um, VDSsat 0.28 V (pfet_01v8_lvt L=8 tt), the core mirror's density
XMFL FOLDL VBP VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=6 l=8 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMFR FOLDR VBP VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=6 l=8 ad=1.74 as=1.74 pd=12.58 ps=12.58

* pmos cascodes, 1 ua
* gm/ID 12, 0.33 uA/um (pfet_01v8_lvt L=1 tt)
XMCL MIR VCP FOLDL VDDA sky130_fd_pr__pfet_01v8_lvt w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMCR OUT VCP FOLDR VDDA sky130_fd_pr__pfet_01v8_lvt w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* nmos cascodes
* gm/ID 16, 0.25 uA/um (nfet_01v8 L=1 tt)
XMNL MIR VCN NL VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNR OUT VCN NR VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* folding mirror
* gm/ID 10, 0.5 uA/um, VDSsat 0.18 V (nfet_01v8 L=8 tt); long for a low offset share
XMBL NL MIR VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBR NR MIR VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* compensation and vgp decoupling
* dominant pole at the output, taken to vdda so that the gate line follows the supply
* 6 pF with the gates is 400 times the line's 15 fF to vss
XCC OUT VDDA sky130_fd_pr__cap_mim_m3_1 w=50 l=50

.ends ota_ptat
