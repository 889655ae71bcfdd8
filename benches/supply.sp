* supply: vdda current with the macro enabled and settled, trim code 8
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
save i(vddas) v(READY)
tran 20n 30u 0 50n
set wr_singlescale
set wr_vecnames
wrdata supply.txt i(vddas) v(READY)
.endc
.end
