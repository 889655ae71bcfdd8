* selftrim: en rising at 2 us with cal high, at 27 c and vdda 1.8 v, the macro searches its code against 1 ua forced into iref
.param vddd = 1.8
.include ../spice/cotbias.spice
.include drive.inc
.temp 27

vddas vddas 0 1.8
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

* outputs held at the accuracy bench's levels
* The outputs are sources, not the diode loads of the other benches, so that the first kit device
* in the deck is the macro's own and the accuracy bench's dc points see the same mismatch draw.
vo0 OUT0 0 0.3
vo1 OUT1 0 1.1
vo2 OUT2 0 0.3
vo3 OUT3 0 1.1

xdut VDDA VDDD 0 EN CLK TRIM0 TRIM1 TRIM2 TRIM3 READY OUT0 OUT1 OUT2 OUT3 CAL IREF TRIMQ0 TRIMQ1 TRIMQ2 TRIMQ3 SPAN_END cotbias

.control
set num_threads=1
alter vcals dc = $&calhigh
* the tester's own resistance stands in for the open pin's
alter rirf = 1e15
save i(vo0) i(vo1) i(vo2) i(vo3) v(EN) v(READY) v(xdut.cmp_en) v(TRIMQ0) v(TRIMQ1) v(TRIMQ2) v(TRIMQ3) v(SPAN_END)
tran 10n 68u 0 20n
set wr_singlescale
set wr_vecnames
wrdata selftrim.txt v(EN) v(READY) i(vo0) i(vo1) i(vo2) i(vo3) v(xdut.cmp_en) v(TRIMQ0) v(TRIMQ1) v(TRIMQ2) v(TRIMQ3) v(SPAN_END)
.endc
.end
