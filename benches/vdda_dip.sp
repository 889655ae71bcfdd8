* vdda_dip: vdda falls to 1.05 V for 10 us with en high and the outputs settled, whole macro at trim code 8
.param vddd = 1.8
.include ../spice/cotbias.spice
.include drive.inc
.include loads.inc

* vdda interruption
* 2 us edges, so that the bench's 10 pF and the macro's decoupling follow the supply
.param vdip = 1.05
.param tdip = 30u
.param tedge = 2u
.param thold = 10u
vddas vddas 0 pwl(0 {vdd} {tdip} {vdd} {tdip+tedge} {vdip} {tdip+tedge+thold} {vdip} {tdip+2*tedge+thold} {vdd})
rvdda vddas VDDA 1
cvdda VDDA 0 10p
vens ens 0 pwl(0 0 {ten} 0 {ten+1n} {vddd})
ren ens EN 1k

xdut VDDA VDDD 0 EN CLK TRIM0 TRIM1 TRIM2 TRIM3 READY OUT0 OUT1 OUT2 OUT3 CAL IREF TRIMQ0 TRIMQ1 TRIMQ2 TRIMQ3 SPAN_END cotbias

.control
set num_threads=1
save i(vm0) i(vm1) i(vm2) i(vm3) v(VDDA) v(READY) v(xdut.avdd_ok) v(xdut.core_ok)
tran 10n 80u 0 20n
set wr_singlescale
set wr_vecnames
wrdata vdda_dip.txt v(VDDA) v(READY) i(vm0) i(vm1) i(vm2) i(vm3) v(xdut.avdd_ok) v(xdut.core_ok)
.endc
.end
