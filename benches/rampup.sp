* rampup: vdda ramps at 0.36 V/us with en high, whole macro at trim code 8
.param vddd = 1.8
.include ../spice/cotbias.spice
.include drive.inc
.include loads.inc

* vdda ramp
* 0 to 1.8 V in 5 us from 2 us, then on to the corner's supply at the same slope
.param tramp = 2u
.param slope = 0.36e6
.param vstart = 1.62
vddas vddas 0 pwl(0 0 {tramp} 0 {tramp + vdd/slope} {vdd})
rvdda vddas VDDA 1
cvdda VDDA 0 10p

* start mark
* v(vdda) reaches 1.62 V at a 1.62 V corner only by a numerical overshoot, so the start is timed
* from this source instead, which passes 0.5 V when the ramp source passes vstart
.param tstart = {tramp + vstart/slope}
vmarks mark 0 pwl(0 0 {tstart - 0.5n} 0 {tstart + 0.5n} 1)
rmark mark 0 1meg

vens ens 0 pwl(0 0 0.2u 0 {0.2u+1n} {vddd})
ren ens EN 1k

xdut VDDA VDDD 0 EN CLK TRIM0 TRIM1 TRIM2 TRIM3 READY OUT0 OUT1 OUT2 OUT3 CAL IREF TRIMQ0 TRIMQ1 TRIMQ2 TRIMQ3 SPAN_END cotbias

.control
set num_threads=1
save i(vm0) i(vm1) i(vm2) i(vm3) v(mark) v(READY) v(OUT0) v(OUT1) v(OUT2) v(OUT3) v(xdut.xanalog.vgp) v(xdut.xanalog.vgc) v(xdut.xanalog.vgo) v(xdut.xanalog.vbn) v(xdut.xanalog.vbp) v(xdut.xanalog.vcp) v(xdut.xanalog.vcn)
tran 10n 45u 0 20n
set wr_singlescale
set wr_vecnames
wrdata rampup.txt v(mark) v(READY) i(vm0) i(vm1) i(vm2) i(vm3) v(OUT0) v(OUT1) v(OUT2) v(OUT3) v(xdut.xanalog.vgp) v(xdut.xanalog.vgc) v(xdut.xanalog.vgo) v(xdut.xanalog.vbn) v(xdut.xanalog.vbp) v(xdut.xanalog.vcp) v(xdut.xanalog.vcn)
.endc
.end
