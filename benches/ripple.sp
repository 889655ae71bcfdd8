* ripple: 100 mV peak-to-peak 1 MHz on vdda after wake-up, whole macro at trim code 8
.param vddd = 1.8
.include ../spice/cotbias.spice
.include drive.inc
.include loads.inc

* supply with ripple from 26 us
vddas vddas 0 dc {vdd} sin({vdd} 0.05 1meg 26u 0 0)
rvdda vddas VDDA 1
cvdda VDDA 0 10p
vens ens 0 pwl(0 0 {ten} 0 {ten+1n} {vddd})
ren ens EN 1k

xdut VDDA VDDD 0 EN CLK TRIM0 TRIM1 TRIM2 TRIM3 READY OUT0 OUT1 OUT2 OUT3 CAL IREF TRIMQ0 TRIMQ1 TRIMQ2 TRIMQ3 SPAN_END cotbias

.control
set num_threads=1
save i(vm0) i(vm1) i(vm2) i(vm3) v(EN) v(READY)
tran 5n 34u 0 5n
set wr_singlescale
set wr_vecnames
wrdata ripple.txt v(EN) v(READY) i(vm0) i(vm1) i(vm2) i(vm3)
.endc
.end
