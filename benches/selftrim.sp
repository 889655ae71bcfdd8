* selftrim: en rising at 2 us with cal high, the macro searches its code against 1 ua forced into iref
.param vddd = 1.8
.include ../spice/cotbias.spice
.include drive.inc
.include loads.inc

vddas vddas 0 {vdd}
rvdda vddas VDDA 1
cvdda VDDA 0 10p
vens ens 0 pwl(0 0 {ten} 0 {ten+1n} {vddd})
ren ens EN 1k

* tester
* a 1 ua source of 1 Gohm output resistance, 1 kohm of probe and cable, probe and pin capacitance
itester 0 TESTER 1u
rtester TESTER 0 1g
ctester TESTER 0 10p
rprobe TESTER IREF 1k
cpin IREF 0 2p

* cal from the start
.csparam calhigh = {vddd}

xdut VDDA VDDD 0 EN CLK TRIM0 TRIM1 TRIM2 TRIM3 READY OUT0 OUT1 OUT2 OUT3 CAL IREF TRIMQ0 TRIMQ1 TRIMQ2 TRIMQ3 SPAN_END cotbias

.control
set num_threads=1
alter vcals dc = $&calhigh
save i(vm0) i(vm1) i(vm2) i(vm3) v(EN) v(READY) v(xdut.cmp_en) v(xdut.cmp) v(TRIMQ0) v(TRIMQ1) v(TRIMQ2) v(TRIMQ3) v(SPAN_END)
tran 10n 90u 0 20n
set wr_singlescale
set wr_vecnames
wrdata selftrim.txt v(EN) v(READY) i(vm0) i(vm1) i(vm2) i(vm3) v(xdut.cmp_en) v(xdut.cmp) v(TRIMQ0) v(TRIMQ1) v(TRIMQ2) v(TRIMQ3) v(SPAN_END)
.endc
.end
