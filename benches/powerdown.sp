* powerdown: vdda current with en low, and with vddd at 0 V
.param vddd = 1.8
.include ../spice/cotbias.spice
.include drive.inc
.include loads.inc

* en low, vddd on
vddas vddas 0 {vdd}
rvdda vddas VDDA 1
cvdda VDDA 0 10p
ren 0 EN 1k
xdut VDDA VDDD 0 EN CLK TRIM0 TRIM1 TRIM2 TRIM3 READY OUT0 OUT1 OUT2 OUT3 CAL IREF TRIMQ0 TRIMQ1 TRIMQ2 TRIMQ3 SPAN_END cotbias

* vddd at 0 V, vdda on
vddas2 vddas2 0 {vdd}
rvdda2 vddas2 VDDA2 1
cvdda2 VDDA2 0 10p
rvddd2 0 VDDD2 1
* The analog level alone: the unpowered sequencer's outputs sit at VDDD2, which is VSS. The
* sequencer's logic view can be instanced once a run.
xdut2 VDDA2 VDDD2 0 VDDD2 VDDD2 VDDD2 AVDD_OK2 CORE_OK2 VDDD2 VDDD2 VDDD2 VDDD2 P0 P1 P2 P3 VDDD2 VDDD2 IREF2 CMP2 cotbias_analog
cak2 AVDD_OK2 0 5f
cck2 CORE_OK2 0 5f
ccmp2 CMP2 0 5f
rirf2 IREF2 0 1g
vp0 P0 q0 0
xq0 q0 q0 low 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
cp1 P1 0 100f
cp2 P2 0 100f
cp3 P3 0 100f

.control
set num_threads=1
save i(vddas) i(vddas2) i(vp0)
tran 20n 20u 0 100n
set wr_singlescale
set wr_vecnames
wrdata powerdown.txt i(vddas) i(vddas2) i(vp0)
.endc
.end
