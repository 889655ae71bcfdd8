* bias with ota_ctat: A2's tail current from the vbn diode at the macro's bias currents
.include ../../spice/bias.spice
.include ../../spice/ota_ctat.spice

vsup VDDA 0 {vdd}

* the core mirror's copies as ideal currents at their design values: two ip units into vbn
* and ip + ic into icp
iref VDDA VBN 2u
iicp VDDA ICP 2u
xgp VGPL VGPL VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
igp VGPL 0 1u
xbias VDDA 0 VBN VBP VCP VCN ICP VBT bias

* inputs at VBE1, output held at the vgc level
bcm CM 0 v = 0.712 - 1.76e-3*(temper - 27)
rcm CM 0 1meg
ehold OUT 0 VGPL 0 1
xa2 VDDA 0 CM CM OUT VBN VBP VCP VCN ota_ctat

.control
set num_threads=1
op
let a2_tail_ua = 1e6*@m.xa2.xmt.msky130_fd_pr__nfet_01v8[id]
print a2_tail_ua
.endc
.end
