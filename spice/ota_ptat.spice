* ota_ptat
.subckt ota_ptat VDDA VSS INP INN OUT VBN VBP VCP VCN

* tail, 2 ua
* gm/ID 10, 0.5 uA/um, VDSsat 0.18 V (nfet_01v8 L=8 tt)
XMT TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* input pair, 1 ua a side
* gm/ID 24, 0.02 uA/um (nfet_01v8_lvt L=16 tt); 768 um2 a side, about 0.2 mV of the offset sigma
* The low threshold leaves the tail in saturation at ff_hot, where the common mode is 0.61 V.
XMP FOLDL INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=48 l=16 ad=13.92 as=13.92 pd=96.58 ps=96.58
XMN FOLDR INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=48 l=16 ad=13.92 as=13.92 pd=96.58 ps=96.58

* folding sources, 1.4 ua, two in series for an effective 15.5/26.6
* 0.58 squares against the bias diode's 0.375 at 1 ua; the longer model bin gives 1.42 ua at tt, gm/ID 6
* Their gates load vbp, which the bias block pulls down with 1 uA at wake-up, so the area is
* held to 412 um2 a side and the folding current is cut to keep their offset share near 0.19 mV.
XMFL FL VBP VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=15.5 l=13.3 ad=4.495 as=4.495 pd=31.58 ps=31.58
XMFL2 FOLDL VBP FL VDDA sky130_fd_pr__pfet_01v8_lvt w=15.5 l=13.3 ad=4.495 as=4.495 pd=31.58 ps=31.58
XMFR FR VBP VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=15.5 l=13.3 ad=4.495 as=4.495 pd=31.58 ps=31.58
XMFR2 FOLDR VBP FR VDDA sky130_fd_pr__pfet_01v8_lvt w=15.5 l=13.3 ad=4.495 as=4.495 pd=31.58 ps=31.58

* pmos cascodes, 0.4 ua
* gm/ID 18, 0.02 uA/um (pfet_01v8_lvt L=2 tt); the low vsg leaves the folding sources 0.45 V at ff_hot
XMCL MIR VCP FOLDL VDDA sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMCR OUT VCP FOLDR VDDA sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58

* nmos cascodes
* gm/ID 24, 0.05 uA/um (nfet_01v8 L=2 tt)
XMNL MIR VCN NL VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMNR OUT VCN NR VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* folding mirror, two in series for an effective 4/24
* gm/ID 9 in the lower device (nfet_01v8 tt), which runs near triode; both sides share one drain level
* Its gate capacitance makes a pole-zero pair near the crossover, so it is kept narrow.
XMBL NLM MIR VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMBL2 NL MIR NLM VSS sky130_fd_pr__nfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMBR NRM MIR VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMBR2 NR MIR NRM VSS sky130_fd_pr__nfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58

* compensation and vgp decoupling
* dominant pole at the output, taken to vdda so that the gate line follows the supply
* 7.2 pF holds the crossover near 125 kHz at tt against the pair's gate capacitance on r1's top,
* and is well over 400 times the line's capacitance to vss
XCC OUT VDDA sky130_fd_pr__cap_mim_m3_1 w=60 l=60

.ends ota_ptat
