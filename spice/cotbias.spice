* cotbias
.include cotbias_analog.spice
.include ../build/seq/seq_event.spice

.subckt cotbias VDDA VDDD VSS EN CLK TRIM0 TRIM1 TRIM2 TRIM3 READY OUT0 OUT1 OUT2 OUT3 CAL IREF TRIMQ0 TRIMQ1 TRIMQ2 TRIMQ3 SPAN_END
XANALOG VDDA VDDD VSS BIAS_EN STARTUP_EN CLAMP_N AVDD_OK CORE_OK CODE0 CODE1 CODE2 CODE3 OUT0 OUT1 OUT2 OUT3 HALF CMP_EN IREF CMP cotbias_analog
XSEQ CLK EN AVDD_OK CORE_OK BIAS_EN STARTUP_EN CLAMP_N READY CAL CMP TRIM0 TRIM1 TRIM2 TRIM3 CODE0 CODE1 CODE2 CODE3
+ HALF CMP_EN TRIMQ0 TRIMQ1 TRIMQ2 TRIMQ3 SPAN_END VDDD VSS seq

* estimated wire loads between the domains
CWBIAS BIAS_EN VSS 10f
CWSTART STARTUP_EN VSS 10f
CWCLAMP CLAMP_N VSS 10f
CWAVDD AVDD_OK VSS 5f
CWCORE CORE_OK VSS 5f
CWCMP CMP VSS 5f
CWCMPEN CMP_EN VSS 10f
CWHALF HALF VSS 10f
CWCODE0 CODE0 VSS 10f
CWCODE1 CODE1 VSS 10f
CWCODE2 CODE2 VSS 10f
CWCODE3 CODE3 VSS 10f
.ends cotbias
