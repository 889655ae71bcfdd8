* stability: loop gain of the ptat and ctat loops by voltage and current injection at each amplifier output
.param vddd = 1.8
.include ../spice/cotbias_analog.spice
.include drive.inc
.include loads.inc

vddas VDDA 0 {vdd}
ren vddds BIAS_EN 1k
rst vddds STARTUP_EN 1k
rcl vddds CLAMP_N 1k
cak AVDD_OK 0 5f
cck CORE_OK 0 5f

* analog level opened at both amplifier outputs
* the same blocks and wire loads as cotbias_analog, with an injection pair between each amplifier and its gate line
XPNP E1F E1S E2 0 pnp_pair
XRES R1F R1S E2 R2F R2S 0 res_r1r2
XA1 VDDA 0 R1S E1S A1OUT VBT VBP VCP VCN ota_ptat
XA2 VDDA 0 R2S E1S A2OUT VBN VBP VCP VCN ota_ctat
XCORE VDDA VGP VGC VCP E1F R1F R2F ISUM VBN ISTP ISTC ICP core_mirror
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
CWICP ICP 0 5f
CWVBT VBT 0 5f
CWVBN VBN 0 10f
CWVBP VBP 0 10f
CWISUM ISUM 0 10f

* injection
vip VGP A1OUT dc 0 ac 0
iip 0 A1OUT dc 0 ac 0
vic VGC A2OUT dc 0 ac 0
iic 0 A2OUT dc 0 ac 0
.nodeset v(VGP)={vdd-0.8} v(VGC)={vdd-0.8} v(VGO)={vdd-0.8} v(E1F)=0.7 v(R1F)=0.7 v(R2F)=0.7

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
print i(vm0) i(vm1) v(VGP) v(VGC) v(VCP) v(VCN) v(VBN) v(VBP) v(E1S) v(R1S) v(R2S)

alter @vip[acmag] = 1
ac dec 20 10 100meg
let tv_re = real(-v(A1OUT)/v(VGP))
let tv_im = imag(-v(A1OUT)/v(VGP))
alter @vip[acmag] = 0
alter @iip[acmag] = 1
ac dec 20 10 100meg
let load = -i(vip)
let ti = (1 - load)/load
let ti_re = real(ti)
let ti_im = imag(ti)
let tv_re = ac1.tv_re
let tv_im = ac1.tv_im
wrdata stability_ptat.txt tv_re tv_im ti_re ti_im
alter @iip[acmag] = 0

alter @vic[acmag] = 1
ac dec 20 10 100meg
let tv_re = real(-v(A2OUT)/v(VGC))
let tv_im = imag(-v(A2OUT)/v(VGC))
alter @vic[acmag] = 0
alter @iic[acmag] = 1
ac dec 20 10 100meg
let load = -i(vic)
let ti = (1 - load)/load
let ti_re = real(ti)
let ti_im = imag(ti)
let tv_re = ac3.tv_re
let tv_im = ac3.tv_im
wrdata stability_ctat.txt tv_re tv_im ti_re ti_im
.endc
.end
