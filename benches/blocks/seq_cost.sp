* seq_cost: sequencer gate netlist alone, woken with CAL low, for its simulation cost
.include ../../build/seq/seq.spice
.option reltol=1e-4
.param vddd = 1.8
.param tclk = 1u
.param ten = 2u

vddds VDDD 0 {vddd}
vclk CLK 0 pulse(0 {vddd} 0.5u 1n 1n {tclk/2-1n} {tclk})
ven EN 0 pwl(0 0 {ten} 0 {ten+1n} {vddd})
vavdd AVDD_OK 0 {vddd}
vcore CORE_OK 0 pwl(0 0 6u 0 6.001u {vddd})
vcal CAL 0 0
vcmp CMP 0 0
vtrim0 TRIM0 0 0
vtrim1 TRIM1 0 0
vtrim2 TRIM2 0 0
vtrim3 TRIM3 0 {vddd}

xseq CLK EN AVDD_OK CORE_OK BIAS_EN STARTUP_EN CLAMP_N READY CAL CMP TRIM0 TRIM1 TRIM2 TRIM3
+ CODE0 CODE1 CODE2 CODE3 HALF CMP_EN TRIMQ0 TRIMQ1 TRIMQ2 TRIMQ3 SPAN_END VDDD 0 seq

* next-stage inputs on every output
cbias BIAS_EN 0 5f
cstartup STARTUP_EN 0 5f
cclamp CLAMP_N 0 5f
cready READY 0 5f
ccode0 CODE0 0 5f
ccode1 CODE1 0 5f
ccode2 CODE2 0 5f
ccode3 CODE3 0 5f
chalf HALF 0 5f
ccmp CMP_EN 0 5f
ctrimq0 TRIMQ0 0 5f
ctrimq1 TRIMQ1 0 5f
ctrimq2 TRIMQ2 0 5f
ctrimq3 TRIMQ3 0 5f
cspan SPAN_END 0 5f

.control
set num_threads=1
tran 10n 50u 0 20n
meas tran ready_at when v(READY)=0.9 rise=1
meas tran code3 find v(CODE3) at=49u
.endc
.end
