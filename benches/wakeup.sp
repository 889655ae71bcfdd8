* wakeup: en rising at 2 us, whole macro at trim code 8
.param vddd = 1.8
.include ../spice/cotbias.spice
.include drive.inc
.include loads.inc

vddas vddas 0 {vdd}
rvdda vddas VDDA 1
cvdda VDDA 0 10p
vens ens 0 pwl(0 0 {ten} 0 {ten+1n} {vddd})
ren ens EN 1k

xdut VDDA VDDD 0 EN CLK TRIM0 TRIM1 TRIM2 TRIM3 READY OUT0 OUT1 OUT2 OUT3 CAL IREF TRIMQ0 TRIMQ1 TRIMQ2 TRIMQ3 SPAN_END cotbias

.control
set num_threads=1
save i(vm0) i(vm1) i(vm2) i(vm3) v(EN) v(READY) v(OUT0) v(OUT1) v(OUT2) v(OUT3) v(xdut.xanalog.vgp) v(xdut.xanalog.vgc) v(xdut.xanalog.vgo) v(xdut.xanalog.vbn) v(xdut.xanalog.vbp) v(xdut.xanalog.vcp) v(xdut.xanalog.vcn)
tran 10n 50u 0 20n
set wr_singlescale
set wr_vecnames
wrdata wakeup.txt v(EN) v(READY) i(vm0) i(vm1) i(vm2) i(vm3) v(OUT0) v(OUT1) v(OUT2) v(OUT3) v(xdut.xanalog.vgp) v(xdut.xanalog.vgc) v(xdut.xanalog.vgo) v(xdut.xanalog.vbn) v(xdut.xanalog.vbp) v(xdut.xanalog.vcp) v(xdut.xanalog.vcn)
.endc
.end
