* bias
.subckt bias VDDA VSS VBN VBP VCP VCN

* tail reference, diode of the ip copy
* gm/ID 10, 0.5 uA/um, VDSsat 0.18 V (nfet_01v8 L=8 tt)
XMBN VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* folding source gate, 1 ua
* the core mirror's unit, so vbp sits near vgp
XSBP VBP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBP VBP VBP VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58

* pmos cascode gate, 0.5 ua
* The diode's source is fed through a wide device on vbp instead of from vdda. It works in
* triode when enabled, and it opens the branch in power-down, when vcp is parked at vss.
* diode at 0.6 uA/um (pfet_01v8_lvt L=8): vsg 0.9 V tt, 1.12 V ss, 0.7 V ff
XSCP VCP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCP VCP VCP CPS VDDA sky130_fd_pr__pfet_01v8_lvt w=0.84 l=8 ad=0.244 as=0.244 pd=2.26 ps=2.26
XWCP CPS VBP VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=6 l=8 ad=1.74 as=1.74 pd=12.58 ps=12.58

* nmos cascode gate, 0.5 ua
* same arrangement from below, opened in power-down by vbn at vss while vcn is parked at vdda
* diode at 1.2 uA/um (nfet_01v8 L=8): vgs 0.83 V tt
XSCN VCN VBP VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=1.5 l=8 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMCN VCN VCN CNS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XWCN CNS VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* pmos gate lines follow vdda
XCBP VBP VDDA sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCCP VCP VDDA sky130_fd_pr__cap_mim_m3_1 w=22 l=22

.ends bias
