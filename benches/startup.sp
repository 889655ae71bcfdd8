* startup: 1 ms vdda ramp with every enable high, analog level at trim code 8
.param vddd = 1.8
.include ../spice/cotbias_analog.spice
.include drive.inc
.include loads.inc

vddas vddas 0 pwl(0 0 1m {vdd})
rvdda vddas VDDA 1
cvdda VDDA 0 10p
ren vddds BIAS_EN 1k
rst vddds STARTUP_EN 1k
rcl vddds CLAMP_N 1k

xdut VDDA VDDD 0 BIAS_EN STARTUP_EN CLAMP_N AVDD_OK CORE_OK TRIM0 TRIM1 TRIM2 TRIM3 OUT0 OUT1 OUT2 OUT3 0 0 IREF CMP cotbias_analog
cak AVDD_OK 0 5f
cck CORE_OK 0 5f

.control
set num_threads=1
save i(vm0) i(vm1) i(vm2) i(vm3)
tran 100n 1.1m 0 1u
set wr_singlescale
set wr_vecnames
wrdata startup.txt i(vm0) i(vm1) i(vm2) i(vm3)
.endc
.end
