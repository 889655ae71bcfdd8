* cotbias_analog
.include pnp_pair.spice
.include res_r1r2.spice
.include ota_ptat.spice
.include ota_ctat.spice
.include core_mirror.spice
.include bias.spice
.include startup.spice
.include sum_trim.spice
.include out_mirror.spice
.include pwr.spice
.include trim_compare.spice

.subckt cotbias_analog VDDA VDDD VSS BIAS_EN STARTUP_EN CLAMP_N AVDD_OK_D CORE_OK_D TRIM0 TRIM1 TRIM2 TRIM3 OUT0 OUT1 OUT2 OUT3
+ HALF CMP_EN IREF CMP_D

* front end
XPNP E1F E1S E2 VSS pnp_pair
XRES R1F R1S E2 R2F R2S VSS res_r1r2
XA1 VDDA VSS R1S E1S VGP VBT VBP VCP VCN ota_ptat
XA2 VDDA VSS R2S E1S VGC VBN VBP VCP VCN ota_ctat
XCORE VDDA VGP VGC VCP E1F R1F R2F ISUM VBN ISTP ISTC ICP core_mirror
XBIAS VDDA VSS VBN VBP VCP VCN ICP VBT bias

* trim and outputs
XSUM ISUM VCO TRIM0 TRIM1 TRIM2 TRIM3 HALF VSS sum_trim
XOUT VDDA VSS VGO VCO CLAMP ISTO OUT0 OUT1 OUT2 OUT3 out_mirror

* self-trim comparison
XCMPS VDDA VSS CMP_EN CMP_ON CMP_ON_B pwr_shift
XCMP VDDA VSS VGO VCO IREF CMP_ON CMP_ON_B CMP_A trim_compare
XCMPR VDDD VSS CMP_A CMP_D pwr_schmitt

* start-up and power control
XSTART VDDA VSS ST_EN ST_EN_B VGP VGC VGO VBP VCP ISTP ISTC ISTO CORE_OK CLAMP startup
XPWR VDDA VDDD VSS BIAS_EN STARTUP_EN CLAMP_N CORE_OK AVDD_OK_D CORE_OK_D ST_EN ST_EN_B CLAMP VGP VGC VGO ISUM VBP VBN VCP VCN pwr

* estimated wire loads
* gate and bias lines run across the macro; the drawn core carries its own extracted wiring
CWVGP VGP VSS 10f
CWVGC VGC VSS 10f
CWVGO VGO VSS 5f
CWVCO VCO VSS 5f
CWVCP VCP VSS 15f
CWVCN VCN VSS 10f
CWICP ICP VSS 5f
CWVBT VBT VSS 5f
CWVBN VBN VSS 10f
CWVBP VBP VSS 10f
CWISUM ISUM VSS 10f
CWOUT0 OUT0 VSS 10f
CWOUT1 OUT1 VSS 10f
CWOUT2 OUT2 VSS 10f
CWOUT3 OUT3 VSS 10f

.ends cotbias_analog
