* ota_ptat
.subckt ota_ptat VDDA VSS INP INN OUT VBN VBP VCP VCN

* offset budget at tt, sigma of each share referred to the input
* pair 0.24 mV, folding sources about 0.2 mV, folding mirror under 0.1 mV; the extracted cell
* reads 0.34 to 0.36 mV over 100 samples

* tail, 2 ua
* ten units of the bias block's tail diode (2/8 nfet_01v8 at 0.2 uA), which a copy of vbp feeds
XMT TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 m=10 mult=10 ad=0.58 as=0.58 pd=4.58 ps=4.58

* input pair, 1 ua a side
* gm/ID 24, 0.016 uA/um (nfet_01v8_lvt L=16 tt); 1024 um2 a side, 0.24 mV of the offset sigma
* The low threshold leaves the tail in saturation at ff_hot, where the common mode is 0.61 V.
XMP FOLDL INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=64 l=16 ad=18.56 as=18.56 pd=128.58 ps=128.58
XMN FOLDR INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=64 l=16 ad=18.56 as=18.56 pd=128.58 ps=128.58

* folding sources, 2.8 ua, 1.4 times the tail
* Seven stacks of two 4/20 a side, against seven such stacks in the bias block's vbp diode and
* five in the copy that sets the tail, so the ratio is set by unit counts. The model bins stop
* at L = 20 um, hence the stacks. pfet_01v8 matches 1.8 times better than the lvt device.
* gm/ID 7 (pfet_01v8 tt); 1120 um2 a side, about 0.2 mV of the offset sigma
XMFL1 FL VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=20 m=7 mult=7 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMFL FOLDL VBP FL VDDA sky130_fd_pr__pfet_01v8 w=4 l=20 m=7 mult=7 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMFR1 FR VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=20 m=7 mult=7 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMFR FOLDR VBP FR VDDA sky130_fd_pr__pfet_01v8 w=4 l=20 m=7 mult=7 ad=1.16 as=1.16 pd=8.58 ps=8.58

* pmos cascodes, 1.8 ua
* gm/ID 16, 0.045 uA/um (pfet_01v8_lvt L=2 tt); wide for a low vsg, which leaves the folding
* sources their room at ff_hot, where out sits 0.69 V below vdda
XMCL MIR VCP FOLDL VDDA sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMCR OUT VCP FOLDR VDDA sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58

* nmos cascodes
* gm/ID 15, 0.23 uA/um (nfet_01v8 L=2 tt)
XMNL MIR VCN NL VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMNR OUT VCN NR VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* folding mirror, two 8/20 in series a side
* 320 um2 of nfet_01v8 keeps its offset share under 0.1 mV at 1.8 uA
XMBL NLM MIR VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMBL2 NL MIR NLM VSS sky130_fd_pr__nfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMBR NRM MIR VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMBR2 NR MIR NRM VSS sky130_fd_pr__nfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58

* compensation and vgp decoupling
* dominant pole at the output, taken to vdda so that the gate line follows the supply
* 8.7 pF puts the crossover near 78 kHz with ss devices when cold (80 degrees of margin). 4.2 pF
* recovered faster from a supply dip but slowed the wake-up with fs devices at 85 C and 1.62 V
* (1.11% at READY), where A1 swung vgp back up once the kick ended. The sequencer waits on two
* more held edges after a dip instead.
XCC OUT VDDA sky130_fd_pr__cap_mim_m3_1 w=66 l=66

.ends ota_ptat
