* ota_ctat
.subckt ota_ctat VDDA VSS INP INN OUT VBN VBP VCP VCN

* tail, 0.5 ua
* gm/ID 10, 0.5 uA/um (nfet_01v8 L=8 tt)
XMT TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* input pair, 0.25 ua a side
* gm/ID 9, 0.6 uA/um (nfet_01v8_lvt L=8 tt); narrow and long to keep gm near 2 uS, because the
* ctat loop factor is about fifteen times the ptat one
XMP FOLDL INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMN FOLDR INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42

* folding sources, 0.5 ua
* gm/ID 6, 0.33 uA/um (pfet_01v8_lvt L=8 tt)
XMFL FOLDL VBP VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=1.5 l=8 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMFR FOLDR VBP VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=1.5 l=8 ad=0.435 as=0.435 pd=3.58 ps=3.58

* pmos cascodes, 0.25 ua
* gm/ID 12, 0.33 uA/um (pfet_01v8_lvt L=1 tt)
XMCL MIR VCP FOLDL VDDA sky130_fd_pr__pfet_01v8_lvt w=0.75 l=1 ad=0.218 as=0.218 pd=2.08 ps=2.08
XMCR OUT VCP FOLDR VDDA sky130_fd_pr__pfet_01v8_lvt w=0.75 l=1 ad=0.218 as=0.218 pd=2.08 ps=2.08

* nmos cascodes
* gm/ID 16, 0.25 uA/um (nfet_01v8 L=1 tt)
XMNL MIR VCN NL VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNR OUT VCN NR VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* folding mirror
* gm/ID 10, 0.5 uA/um (nfet_01v8 L=8 tt)
XMBL NL MIR VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMBR NR MIR VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58

* compensation and vgc decoupling
* 7 pF holds the ctat crossover below 200 kHz, under the pole that r2's own capacitance makes
XCC OUT VDDA sky130_fd_pr__cap_mim_m3_1 w=59 l=59

.ends ota_ctat
