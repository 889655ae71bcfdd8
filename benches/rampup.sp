* rampup: vdda ramps at 0.36 V/us with en high, whole macro at trim code 8
.param vddd = 1.8
.include ../spice/cotbias.spice
.include drive.inc
.include loads.inc

* vdda ramp
* 0 to 1.8 V in 5 us from 2 us, then on to the corner's supply at the same slope
.param tramp = 2u
vddas vddas 0 pwl(0 0 {tramp} 0 {tramp + vdd/0.36e6} {vdd})
rvdda vddas VDDA 1
cvdda VDDA 0 10p
vens ens 0 pwl(0 0 0.2u 0 {0.2u+1n} {vddd})
ren ens EN 1k

xdut VDDA VDDD 0 EN CLK TRIM0 TRIM1 TRIM2 TRIM3 READY OUT0 OUT1 OUT2 OUT3 cotbias

.control
set num_threads=1
save i(vm0) i(vm1) i(vm2) i(vm3) v(VDDA) v(READY) v(OUT0) v(OUT1) v(OUT2) v(OUT3) v(xdut.xanalog.vgc) v(xdut.xanalog.vgo) v(xdut.xanalog.vgp)
tran 10n 45u 0 20n
set wr_singlescale
set wr_vecnames
wrdata rampup.txt v(VDDA) v(READY) i(vm0) i(vm1) i(vm2) i(vm3) v(OUT0) v(OUT1) v(OUT2) v(OUT3) v(xdut.xanalog.vgp) v(xdut.xanalog.vgc) v(xdut.xanalog.vgo)
.endc
.end
