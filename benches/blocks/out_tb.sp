* out_mirror with sum_trim: headroom of the output stack at the ripple trough, outputs at 1.1 V
* ISUM is an ideal source at 1.6, 2.0 and 2.4 uA, the spread that the resistor corners give it,
* trim code 8, VDDA 50 mV below the corner's supply. Each figure is the least over the three currents.
.include ../../spice/sum_trim.spice
.include ../../spice/out_mirror.spice

vsup VDDA 0 {vdd - 0.05}
vlo TLO 0 0
vhi THI 0 {vdd}
iisum VDDA ISUM 2u

xsum ISUM VCO TLO TLO TLO THI TLO 0 sum_trim
xout VDDA 0 VGO VCO TLO ISTO OUT0 OUT1 OUT2 OUT3 out_mirror

* outputs held at the top of their range, the start-up sense copy at its resistor's level
vo0 OUT0 0 1.1
vo1 OUT1 0 1.1
vo2 OUT2 0 1.1
vo3 OUT3 0 1.1
vsto ISTO 0 1.1

.control
set num_threads=1
let src_margin_mv = 1e9
let cas_margin_mv = 1e9
let dac_margin_mv = 1e9
let vgo_v = 10
foreach isum 1.6e-6 2.0e-6 2.4e-6
  alter iisum dc = $isum
  op
  * the upper source device of each output's series pair is the one that saturates
  let m0 = abs(@m.xout.xo0.xms2.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xout.xo0.xms2.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let m1 = abs(@m.xout.xo1.xms2.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xout.xo1.xms2.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let m2 = abs(@m.xout.xo2.xms2.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xout.xo2.xms2.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let m3 = abs(@m.xout.xo3.xms2.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xout.xo3.xms2.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let src_now = 1e3 * m0
  if 1e3 * m1 < src_now
    let src_now = 1e3 * m1
  end
  if 1e3 * m2 < src_now
    let src_now = 1e3 * m2
  end
  if 1e3 * m3 < src_now
    let src_now = 1e3 * m3
  end
  let cas_now = 1e3 * (abs(@m.xout.xo0.xmc.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xout.xo0.xmc.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
  let dac_now = 1e3 * (@m.xsum.xct.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xsum.xct.msky130_fd_pr__nfet_01v8_lvt[vdsat])
  if src_now < src_margin_mv
    let src_margin_mv = src_now
  end
  if cas_now < cas_margin_mv
    let cas_margin_mv = cas_now
  end
  if dac_now < dac_margin_mv
    let dac_margin_mv = dac_now
  end
  if v(VGO) < vgo_v
    let vgo_v = v(VGO)
  end
end
print src_margin_mv cas_margin_mv dac_margin_mv vgo_v
.endc
.end
