* startup_tb: margin of each start-up detector with the core up, analog level at trim code 8
* The ip and ic sense copies are opened. Each copy is held at vdda/2, where the detector decides,
* and the detector input at vdda, where it sits once the core is up, so that the logic keeps its
* settled state. The itrim check is read in place.
.param vddd = 1.8
.include ../../spice/cotbias_analog.spice
.include ../drive.inc
.include ../loads.inc

vddas VDDA 0 {vdd}
ren vddds BIAS_EN 1k
rst vddds STARTUP_EN 1k
rcl vddds CLAMP_N 1k
cak AVDD_OK 0 5f
cck CORE_OK 0 5f

* analog level opened at the ip and ic sense copies
* the same blocks and wire loads as cotbias_analog
XPNP E1F E1S E2 0 pnp_pair
XRES R1F R1S E2 R2F R2S 0 res_r1r2
XA1 VDDA 0 R1S E1S VGP VBT VBP VCP VCN ota_ptat
XA2 VDDA 0 R2S E1S VGC VBN VBP VCP VCN ota_ctat
XCORE VDDA VGP VGC VCP E1F R1F R2F ISUM VBN COPYP COPYC ICP core_mirror
XBIAS VDDA 0 VBN VBP VCP VCN ICP VBT bias
XSUM ISUM VCO TRIM0 TRIM1 TRIM2 TRIM3 0 0 sum_trim
XOUT VDDA 0 VGO VCO CLAMP ISTO OUT0 OUT1 OUT2 OUT3 out_mirror
XCMPS VDDA 0 0 CMP_ON CMP_ON_B pwr_shift
XCMP VDDA 0 VGO VCO IREF CMP_ON CMP_ON_B CMP trim_compare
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

* copies at the decision level, detector inputs at the settled level
vcopyp COPYP 0 {vdd/2}
vcopyc COPYC 0 {vdd/2}
vsinkp ISTP 0 {vdd}
vsinkc ISTC 0 {vdd}
.nodeset v(VGP)={vdd-0.8} v(VGC)={vdd-0.8} v(VGO)={vdd-0.8} v(E1F)=0.7 v(R1F)=0.7 v(R2F)=0.7

.control
set num_threads=1
op

* currents in na; the itrim copy is the detector's own diode, mirrored 1:1 against isum/4
let ip_copy_na = i(vcopyp)*1e9
let ic_copy_na = i(vcopyc)*1e9
let ip_sink_na = -i(vsinkp)*1e9
let ic_sink_na = -i(vsinkc)*1e9
let itrim_copy_na = @m.xstart.xod.msky130_fd_pr__nfet_01v8_lvt[id]*1e9
let itrim_ref_na = abs(@m.xstart.xorfp.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xstart.xorfc.msky130_fd_pr__pfet_01v8_lvt[id])*1e9

let ip_ratio = ip_copy_na/ip_sink_na
let ic_ratio = ic_copy_na/ic_sink_na
let itrim_ratio = itrim_copy_na/itrim_ref_na
let detector_ratio_min = ip_ratio
if ic_ratio < detector_ratio_min
  let detector_ratio_min = ic_ratio
end
let core_ok_v = v(CORE_OK)
let done_v = v(xstart.done)
print ip_copy_na ip_sink_na ic_copy_na ic_sink_na itrim_copy_na itrim_ref_na
print ip_ratio ic_ratio itrim_ratio detector_ratio_min core_ok_v done_v
.endc
.end
