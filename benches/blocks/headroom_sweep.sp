* headroom_sweep: the VDDA at which an output at 1.1 V has lost 1% of its current
* sum_trim and out_mirror as in out_tb.sp, ISUM ideal at 1.6, 2.0 and 2.4 uA, trim code 8.
* Each output's current is referred to its own value at VDDA 1.98 V; the figure is the
* highest crossing over the four outputs and the three currents.
.include ../../spice/sum_trim.spice
.include ../../spice/out_mirror.spice

vsup VDDA 0 1.8
vlo TLO 0 0
vhi THI 0 1.8
iisum VDDA ISUM 2u

xsum ISUM VCO TLO TLO TLO THI TLO 0 sum_trim
xout VDDA 0 VGO VCO TLO ISTO OUT0 OUT1 OUT2 OUT3 out_mirror

vo0 OUT0 0 1.1
vo1 OUT1 0 1.1
vo2 OUT2 0 1.1
vo3 OUT3 0 1.1
vsto ISTO 0 1.1

.control
set num_threads=1
let head_v = 0
let low_v = 10
foreach isum 1.6e-6 2.0e-6 2.4e-6
  alter iisum dc = $isum
  dc vsup 1.2 1.98 2m
  foreach out vo0 vo1 vo2 vo3
    let iout = i($out)
    let full = iout[length(iout) - 1]
    let limit = 0.99 * full
    meas dc cross_v when iout = $&limit cross=last
    if cross_v > head_v
      let head_v = cross_v
    end
    if cross_v < low_v
      let low_v = cross_v
    end
  end
end
print head_v low_v
.endc
.end
