* ota_ctat
.subckt ota_ctat VDDA VSS INP INN OUT VBN VBP VCP VCN

* tail, 0.2 ua
* one unit of the vbn diode, which runs ten at two ip copies
* The current is cut so that the weak-inversion pair keeps gm near 2 uS, which with XCC sets the crossover.
XMT TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* input pair, 0.1 ua a side
* gm/ID 23, 0.023 uA/um (nfet_01v8_lvt L=8 tt); vgs 0.46 V at tt, 0.41 to 0.45 V at 85 C
* Weak inversion leaves the tail about 0.2 V at 85 C, where the common mode falls to 0.63 V.
XMP FOLDL INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN FOLDR INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* folding sources, 0.4 ua
* one stack of A1's folding source unit a side, twice the tail
XMFL FL VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMFL2 FOLDL VBP FL VDDA sky130_fd_pr__pfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMFR FR VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMFR2 FOLDR VBP FR VDDA sky130_fd_pr__pfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58

* pmos cascodes, 0.16 ua
* gm/ID 17, 0.02 uA/um (pfet_01v8_lvt L=4 tt)
* OUT sits one core-mirror vsg below VDDA, and that vsg is largest with slow pmos devices when cold.
* An operating point read VGC at 0.552 V with sf devices at -40 C and 0.639 V at ss_cold. The low vsg
* of this cascode leaves the folding sources their room there.
* Its gate area loads vcp, which settles at wake-up with the core mirror. At 12/8 the settle error
* at READY rose from 0.26% to 0.9% with ff devices, high resistors and 1.62 V.
XMCL MIR VCP FOLDL VDDA sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMCR OUT VCP FOLDR VDDA sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* nmos cascodes
* gm/ID 21, 0.16 uA/um (nfet_01v8 L=1 tt)
XMNL MIR VCN NL VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNR OUT VCN NR VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* folding mirror
* gm/ID 18, 0.08 uA/um, VDSsat 0.08 V (nfet_01v8 L=8 tt); stays saturated below VCN at ff_hot
XMBL NL MIR VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBR NR MIR VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* compensation and vgc decoupling
* 7 pF holds the ctat crossover below 200 kHz, under the pole that r2's own capacitance makes
XCC OUT VDDA sky130_fd_pr__cap_mim_m3_1 w=59 l=59

.ends ota_ctat
