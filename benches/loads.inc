* output loads
* diode-connected nfet_01v8 with 100 fF on each output; the sources sit where each diode's vgs at 1 uA
* puts two outputs at 0.3 V and two at 1.1 V (the low pair's sources lie below vss)
* each body sits on its own source, as in an isolated well, so that vgs at 1 uA is the same at both levels
.param vgsd = {vdd < 1.7 ? 0.732 : (vdd > 1.9 ? 0.606 : 0.664)}
.param vlow = {0.3 - vgsd}
.param vhigh = {1.1 - vgsd}
vlow low 0 {vlow}
vhigh high 0 {vhigh}
vm0 OUT0 m0 0
vm1 OUT1 m1 0
vm2 OUT2 m2 0
vm3 OUT3 m3 0
xd0 m0 m0 low low sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd1 m1 m1 high high sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd2 m2 m2 low low sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd3 m3 m3 high high sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
cl0 OUT0 0 100f
cl1 OUT1 0 100f
cl2 OUT2 0 100f
cl3 OUT3 0 100f
