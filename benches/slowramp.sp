* slowramp: vdda ramped over 1 ms with en high, the vdda at which ready rises
.param vddd = 1.8
.include ../spice/cotbias.spice
.include drive.inc
.include loads.inc

vddas vddas 0 pwl(0 0 1m {vdd})
rvdda vddas VDDA 1
cvdda VDDA 0 10p
vens ens 0 pwl(0 0 0.2u 0 {0.2u+1n} {vddd})
ren ens EN 1k

xdut VDDA VDDD 0 EN CLK TRIM0 TRIM1 TRIM2 TRIM3 READY OUT0 OUT1 OUT2 OUT3 CAL IREF TRIMQ0 TRIMQ1 TRIMQ2 TRIMQ3 SPAN_END cotbias

.control
set num_threads=1
save v(VDDA) v(READY)
tran 50n 1.02m 0 100n
set wr_singlescale
set wr_vecnames
wrdata slowramp.txt v(VDDA) v(READY)
.endc
.end
