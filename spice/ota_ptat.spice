* ota_ptat
.subckt ota_ptat VDDA VSS INP INN OUT VBN VBP VCP VCN

* tail, 1 ua
* gm/ID 10, 0.5 uA/um, VDSsat 0.18 V (nfet_01v8 L=8 tt); leaves 0.1 V spare at ff_hot
XMT TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* input pair, 0.5 ua a side
* gm/ID 22, 0.025 uA/um (nfet_01v8_lvt L=8 tt); 160 um2 a side keeps the offset sigma near 0.4 mV
XMP FOLDL INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMN FOLDR INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58

* folding sources, 1 ua
* gm/ID 6, 0.33 uA/um, VDSsat 0.28 V (pfet_01v8_lvt L=8 tt), the core mirror's unit
XMFL FOLDL VBP VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMFR FOLDR VBP VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58

* pmos cascodes, 0.5 ua
* gm/ID 12, 0.33 uA/um (pfet_01v8_lvt L=1 tt)
XMCL MIR VCP FOLDL VDDA sky130_fd_pr__pfet_01v8_lvt w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMCR OUT VCP FOLDR VDDA sky130_fd_pr__pfet_01v8_lvt w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58

* nmos cascodes
* gm/ID 16, 0.25 uA/um (nfet_01v8 L=1 tt)
XMNL MIR VCN NL VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNR OUT VCN NR VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* folding mirror
* gm/ID 10, 0.5 uA/um, VDSsat 0.18 V (nfet_01v8 L=8 tt); long for a low offset share
XMBL NL MIR VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBR NR MIR VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* compensation and vgp decoupling
* dominant pole at the output, taken to vdda so that the gate line follows the supply
XCC OUT VDDA sky130_fd_pr__cap_mim_m3_1 w=30 l=30

.ends ota_ptat
