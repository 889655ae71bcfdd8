* bias
.subckt bias VDDA VSS VBN VBP VCP VCN ICP VBT

* tail reference, diode of two ip copies
* ten 2/8 units at 0.2 uA, gm/ID 18 (nfet_01v8 L=8 tt); every tail and sink on vbn is drawn from the same unit
XMBN VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 m=10 mult=10 ad=0.58 as=0.58 pd=4.58 ps=4.58

* folding source gate, 2.8 ua
* seven stacks of A1's folding source unit; vbp sits 1.35 V below vdda at tt and 0.15 V above vss
* with sf devices at -40 C and 1.62 V, where the weak-inversion sink still holds its current
XSBP VBP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 m=28 mult=28 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBP1 BPS VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=20 m=14 mult=14 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMBP VBP VBP BPS VDDA sky130_fd_pr__pfet_01v8 w=4 l=20 m=14 mult=14 ad=1.16 as=1.16 pd=8.58 ps=8.58

* A1's tail gate, 0.8 ua
* Two stacks of the folding source unit into four vbn units, so A1's ten-unit tail carries five
* stacks' worth against its seven a side. The tail follows vbp, and the folding sources keep 1.4
* times the tail while vbp settles, which is slow from above with its gate load.
XSBT1 BTS VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=20 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSBT VBT VBP BTS VDDA sky130_fd_pr__pfet_01v8 w=4 l=20 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMBT VBT VBT VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 m=4 mult=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ip + ic from the core mirror, about 2 ua
* The pmos cascode gate follows the sum, which is nearly flat over temperature, because ic is
* largest when cold, where the core mirror's ic units need the most room.
XMSD ICP ICP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 m=4 mult=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* pmos cascode gate, (ip + ic)/4
* The diode's source is fed through a wide device on vbp instead of from vdda. It works in
* triode when enabled, and it opens the branch in power-down, when vcp is parked at vss.
XSCP VCP ICP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCP VCP VCP CPS VDDA sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8 ad=0.174 as=0.174 pd=1.78 ps=1.78
XWCP CPS VBP VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=6 l=8 ad=1.74 as=1.74 pd=12.58 ps=12.58

* nmos cascode gate, 0.4 ua
* one stack of the folding source unit feeds a long diode, so vcn holds while vgp moves at wake-up
* and after a supply dip. An ip copy here let vcn fall with ip, and A1 then lost its pull-down.
* opened in power-down by vbn at vss while vcn is parked at vdda
XSCN1 CNP VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSCN VCN VBP CNP VDDA sky130_fd_pr__pfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMCN VCN VCN CNM VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMCN2 CNM VCN CNS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XWCN CNS VBN VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* pmos gate lines follow vdda
XCBP VBP VDDA sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCCP VCP VDDA sky130_fd_pr__cap_mim_m3_1 w=22 l=22

.ends bias
