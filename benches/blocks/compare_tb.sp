* trim_compare against out_mirror and sum_trim: trip point, decision time, off currents and the dac's half unit
.param vddd = 1.8
.param isum_nom = 2.0526u
.include ../../spice/sum_trim.spice
.include ../../spice/out_mirror.spice
.include ../../spice/pwr.spice
.include ../../spice/trim_compare.spice

vsup VDDA 0 {vdd}
vdddsrc VDDD 0 {vddd}

* isum, with a step source in fractions of its nominal value
* The nominal 2.0526 uA gives 1 uA an output at code 8, 38/39 of it halved.
iisum VDDA ISUM {isum_nom}
gstep VDDA ISUM STEP 0 {isum_nom}
vstep STEP 0 dc 0 pwl(0 -0.02 10u -0.02 10.01u 0.01 30u 0.01 30.01u 0.02 40u 0.02 40.01u -0.01
+ 60u -0.01 60.01u 0.005 80u 0.005 80.01u 0.02 90u 0.02 90.01u -0.005)

* trim code 8, from vddd through 1 kohm
vtr0s tr0s 0 0
vhalfs halfs 0 0
vhis his 0 {vddd}
rtr0 tr0s TRIM0 1k
rhalf halfs HALF 1k
rhi his TRIM3 1k
rlo 0 TLO 1k

vmsum ISUM ISUM_IN 0
vmtrim VCO ITR 0
xsum ISUM_IN ITR TRIM0 TLO TLO TRIM3 HALF 0 sum_trim
xout VDDA 0 VGO VCO TLO ISTO OUT0 OUT1 OUT2 OUT3 out_mirror

* outputs at both ends of their range, the start-up sense copy at its resistor's level
vo0 OUT0 0 0.3
vo1 OUT1 0 1.1
vo2 OUT2 0 0.3
vo3 OUT3 0 1.1
vsto ISTO 0 1.1

* tester: 1 uA with 1 Gohm across it, 1 kohm of lead and 10 pF at the pin
iiref 0 TESTER 1u
rpar TESTER 0 1g
rlead TESTER PIN 1k
vmref PIN IREF 0
cpin PIN 0 10p

* enables from VDDA-domain logic through 1 kohm
ven ens 0 {vdd}
venb enbs 0 0
ren ens EN 1k
renb enbs ENB 1k

vmon VDDA VDDA_ON 0
xcmp VDDA_ON 0 VGO VCO IREF EN ENB RESULT_A trim_compare
xres VDDD 0 RESULT_A RESULT pwr_schmitt
cres RESULT 0 5f

* second copy held off, pin forced to VDDA
vmoff VDDA VDDA_OFF 0
voffpin IREF_OFF 0 {vdd}
vlow OFF_LO 0 0
xoff VDDA_OFF 0 VGO VCO IREF_OFF OFF_LO VDDA RESULT_A_OFF trim_compare
xresoff VDDD 0 RESULT_A_OFF RESULT_OFF pwr_schmitt

.control
set num_threads=1
* figures live in the const plot, so every analysis can update them
let trip_err_pct = 0
let trip_err_out0_pct = 0
let trip_node_v = 0
let settle_us = 0
let settle_half_us = 0
let wrong_decisions = 0
let off_vdda_na = 0
let off_iref_na = 0
let off_result_v = 0
let on_vdda_ua = 0
let half_step = 0
let half_err_step = 0
let logic_high = 0
let logic_mid = 0
let iout = 0
let iout0 = 0
let ipin = 0
let itrim8 = 0
let itrim_half = 0
let lo = 0
let hi = 0
let st = 0
let isum_bal = 0
let isum_op = 0
let itrip_ua = 0
let rise = 0
let fall = 0

* operating point at code 8
op
let logic_high = v(VDDD)
let logic_mid = v(VDDD) / 2
let iout = (i(vo0) + i(vo1) + i(vo2) + i(vo3)) / 4
let iout0 = i(vo0)
let itrim8 = i(vmtrim)
let ipin = i(vmref)
let isum_op = i(vmsum)
let on_vdda_ua = 1e6 * i(vmon)
let off_vdda_na = 1e9 * abs(i(vmoff))
let off_iref_na = 1e9 * abs(i(voffpin))
let off_result_v = v(RESULT_OFF)

* dac: half unit against the code 8 to 9 step
alter vhalfs dc = $&logic_high
op
let itrim_half = i(vmtrim)
alter vhalfs dc = 0
alter vtr0s dc = $&logic_high
op
let half_step = (itrim_half - itrim8) / (i(vmtrim) - itrim8)
let half_err_step = half_step - 0.5
alter vtr0s dc = 0

* trip point, iref swept at the nominal isum
let lo = 0.96 * iout
let hi = 1.04 * iout
let st = 2e-5 * iout
dc iiref $&lo $&hi $&st
meas dc itrip find i(vmref) when v(RESULT)=$&logic_mid cross=1
meas dc node_trip find v(xcmp.CMP) when v(RESULT)=$&logic_mid cross=1
let trip_err_pct = 100 * (iout / itrip - 1)
let trip_err_out0_pct = 100 * (iout0 / itrip - 1)
let trip_node_v = node_trip

* decisions, isum stepped about its balance against 1 uA from the tester
let itrip_ua = 1e6 * itrip
let isum_bal = isum_op * ipin / itrip
alter iisum dc = $&isum_bal
alter gstep gain = $&isum_bal
tran 10n 100u
meas tran rise_p1 when v(RESULT)=$&logic_mid rise=1
meas tran fall_m1 when v(RESULT)=$&logic_mid fall=1
meas tran rise_p05 when v(RESULT)=$&logic_mid rise=2
meas tran fall_m05 when v(RESULT)=$&logic_mid fall=2
meas tran at_m2 find v(RESULT) at=9.9u
meas tran at_p1 find v(RESULT) at=29.9u
meas tran at_p2 find v(RESULT) at=39.9u
meas tran at_m1 find v(RESULT) at=59.9u
meas tran at_p05 find v(RESULT) at=79.9u
meas tran at_m05 find v(RESULT) at=99.9u
let rise = 1e6 * (rise_p1 - 10u)
let fall = 1e6 * (fall_m1 - 40u)
let settle_us = rise
if fall > rise
  let settle_us = fall
end
let rise = 1e6 * (rise_p05 - 60u)
let fall = 1e6 * (fall_m05 - 90u)
let settle_half_us = rise
if fall > rise
  let settle_half_us = fall
end
let wrong_decisions = (at_m2 gt logic_mid) + (at_p1 lt logic_mid) + (at_p2 lt logic_mid) + (at_m1 gt logic_mid) + (at_p05 lt logic_mid) + (at_m05 gt logic_mid)

setplot const
print trip_err_pct trip_err_out0_pct trip_node_v settle_us settle_half_us wrong_decisions
print off_vdda_na off_iref_na off_result_v on_vdda_ua half_step half_err_step
.endc
.end
