* cotbias
.include cotbias_analog.spice
.include ../build/seq/seq.spice

.subckt cotbias VDDA VDDD VSS EN CLK TRIM0 TRIM1 TRIM2 TRIM3 READY OUT0 OUT1 OUT2 OUT3
XANALOG VDDA VDDD VSS BIAS_EN STARTUP_EN CLAMP_N AVDD_OK CORE_OK TRIM0 TRIM1 TRIM2 TRIM3 OUT0 OUT1 OUT2 OUT3 cotbias_analog
XSEQ CLK EN AVDD_OK CORE_OK BIAS_EN STARTUP_EN CLAMP_N READY VDDD VSS seq

* estimated wire loads between the domains
CWBIAS BIAS_EN VSS 10f
CWSTART STARTUP_EN VSS 10f
CWCLAMP CLAMP_N VSS 10f
CWAVDD AVDD_OK VSS 5f
CWCORE CORE_OK VSS 5f
.ends cotbias
