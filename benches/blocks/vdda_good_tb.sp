* vdda_good_tb: thresholds of the VDDA-good detector on the running core, trim code 8
* VDDA ramps from 1.42 to 1.64 V and from 1.62 to 1.42 V at 1.25 mV/us. In between it is held at
* 1.8 V and then carries 30 us of 100 mV peak-to-peak 1 MHz ripple about 1.62 V. Enables are high
* throughout.
.param vddd = 1.8
.include ../../spice/cotbias_analog.spice
.include ../../spice/vdda_good.spice
.include ../drive.inc
.include ../loads.inc

* vdda profile
.param t1 = 10u
.param t2 = 186u
.param t3 = 206u
.param t4 = 226u
.param t5 = 246u
.param t6 = 276u
.param t7 = 436u
.param tend = 446u
bvdda VDDA 0 v = pwl(time, 0, 1.42, {t1}, 1.42, {t2}, 1.64, {t3}, 1.8, {t4}, 1.8, {t5}, 1.62, {t6}, 1.62, {t7}, 1.42, {tend}, 1.42)
+ + (time > {t5} && time < {t6} ? 0.05*sin(2*pi*1e6*(time - {t5})) : 0)
ren vddds BIAS_EN 1k
rst vddds STARTUP_EN 1k
rcl vddds CLAMP_N 1k
cak AVDD_OK 0 5f
cck CORE_OK 0 5f

* analog level, flat so that the detector reaches the core's gate lines
XPNP E1F E1S E2 0 pnp_pair
XRES R1F R1S E2 R2F R2S 0 res_r1r2
XA1 VDDA 0 R1S E1S VGP VBT VBP VCP VCN ota_ptat
XA2 VDDA 0 R2S E1S VGC VBN VBP VCP VCN ota_ctat
XCORE VDDA VGP VGC VCP E1F R1F R2F ISUM VBN ISTP ISTC ICP core_mirror
XBIAS VDDA 0 VBN VBP VCP VCN ICP VBT bias
XSUM ISUM VCO TRIM0 TRIM1 TRIM2 TRIM3 0 0 sum_trim
XOUT VDDA 0 VGO VCO CLAMP ISTO OUT0 OUT1 OUT2 OUT3 out_mirror
XSTART VDDA 0 ST_EN ST_EN_B VGP VGC VGO VBP VCP ISTP ISTC ISTO CORE_OK CLAMP startup
XPWR VDDA VDDD 0 BIAS_EN STARTUP_EN CLAMP_N CORE_OK AVDD_OK CORE_OK_D ST_EN ST_EN_B CLAMP VGP VGC VGO ISUM VBP VBN VCP VCN pwr
CWVGP VGP 0 10f
CWVGC VGC 0 10f
CWVGO VGO 0 5f
CWVCO VCO 0 5f
CWVCP VCP 0 15f
CWVCN VCN 0 10f
CWVBN VBN 0 10f
CWVBP VBP 0 10f
CWISUM ISUM 0 10f
CWICP ICP 0 5f
CWVBT VBT 0 5f

* detector on its own supply branch
vdet VDDA VDET 0
XDET VDET 0 VGP VGC VCP ST_EN ST_EN_B VDET GOOD GOOD_CORE vdda_good
CGOOD GOOD 0 5f
.nodeset v(VGP)=0.5 v(VGC)=0.5 v(VGO)=0.5 v(E1F)=0.7 v(R1F)=0.7 v(R2F)=0.7

.control
set num_threads=1
tran 100n 446u 0 1u

* GOOD against half of vdda
let good = v(GOOD) - 0.5*v(VDDA)
meas tran t_rise when good=0 rise=1
meas tran t_fall when good=0 fall=1 from=t_rise
meas tran rise_v find v(VDDA) at=t_rise
meas tran fall_v find v(VDDA) at=t_fall
let hyst_mv = 1e3*(rise_v - fall_v)

* own current at 1.8 V, and GOOD through the ripple
meas tran idd_a avg i(vdet) from=211u to=226u
let idd_ua = 1e6*idd_a
meas tran ripple_good_min min good from=246u to=276u
let ripple_falls = ripple_good_min lt 0
meas tran ref_v find v(xdet.REF) at=226u
print rise_v fall_v hyst_mv idd_ua ripple_falls ref_v
.endc
.end
