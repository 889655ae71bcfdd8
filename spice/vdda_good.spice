* vdda_good
.subckt vdda_good VDDA VSS VGP VGC VCP ENABLE ENABLE_B CORE_RUN GOOD CORE_OK

* reference, an eighth of ip and a sixth of ic into a resistor of r1's kind
* The drop is set by ratios to R1 and R2, not by sheet resistance. Equal shares of ip and ic would
* keep the current flat and leave the drop with res_high_po's +514 ppm/K, some 1.9% from 27 to 85 C;
* the larger ic share makes the drop itself nearly flat.
XCP VDDA VGP VCP REF vdda_good_eighth
XCC VDDA VGC VCP REF vdda_good_sixth
* 0.29 uA into 70 segments of R1's own unit (w 1.41, 25 kohm), about 0.5 V at tt
* The pair needs this common mode. At 0.3 V its source sat only 30 mV above the mirror's drains
* with fs devices at 85 C, and the divider's gain on the pair's offset was 5 in place of 3.
XRR1 REF RR1 VSS vdda_good_res
XRR2 RR1 RR2 VSS vdda_good_res
XRR3 RR2 RR3 VSS vdda_good_res
XRR4 RR3 RR4 VSS vdda_good_res
XRR5 RR4 RR5 VSS vdda_good_res
XRR6 RR5 RR6 VSS vdda_good_res
XRR7 RR6 RR7 VSS vdda_good_res
XRR8 RR7 RR8 VSS vdda_good_res
XRR9 RR8 RR9 VSS vdda_good_res
XRR10 RR9 RR10 VSS vdda_good_res
XRR11 RR10 RR11 VSS vdda_good_res
XRR12 RR11 RR12 VSS vdda_good_res
XRR13 RR12 RR13 VSS vdda_good_res
XRR14 RR13 RR14 VSS vdda_good_res
XRR15 RR14 RR15 VSS vdda_good_res
XRR16 RR15 RR16 VSS vdda_good_res
XRR17 RR16 RR17 VSS vdda_good_res
XRR18 RR17 RR18 VSS vdda_good_res
XRR19 RR18 RR19 VSS vdda_good_res
XRR20 RR19 RR20 VSS vdda_good_res
XRR21 RR20 RR21 VSS vdda_good_res
XRR22 RR21 RR22 VSS vdda_good_res
XRR23 RR22 RR23 VSS vdda_good_res
XRR24 RR23 RR24 VSS vdda_good_res
XRR25 RR24 RR25 VSS vdda_good_res
XRR26 RR25 RR26 VSS vdda_good_res
XRR27 RR26 RR27 VSS vdda_good_res
XRR28 RR27 RR28 VSS vdda_good_res
XRR29 RR28 RR29 VSS vdda_good_res
XRR30 RR29 RR30 VSS vdda_good_res
XRR31 RR30 RR31 VSS vdda_good_res
XRR32 RR31 RR32 VSS vdda_good_res
XRR33 RR32 RR33 VSS vdda_good_res
XRR34 RR33 RR34 VSS vdda_good_res
XRR35 RR34 VSS VSS vdda_good_res

* divided vdda
* res_xhigh_po 0.69/400, about 1.2 Mohm a unit, whose ratio is all that counts here: 22 units draw
* 0.07 uA at 1.8 V. The width is twice the minimum because each unit's sigma is 4.6%/sqrt(w l).
XPE DT ENABLE_B VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XD1 DT D1 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=400
XD2 D1 D2 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=400
XD3 D2 D3 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=400
XD4 D3 D4 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=400
XD5 D4 D5 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=400
XD6 D5 D6 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=400
XD7 D6 D7 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=400
XD8 D7 D8 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=400
XD9 D8 D9 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=400
XD10 D9 D10 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=400
XD11 D10 D11 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=400
XD12 D11 D12 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=400
XD13 D12 D13 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=400
XD14 D13 D14 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=400
* a partial unit sets the rising threshold near 1.55 V at tt
XDT D14 TAP VSS sky130_fd_pr__res_xhigh_po w=0.69 l=288
XB1 TAP B1 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=400
XB2 B1 B2 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=400
XB3 B2 B3 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=400
XB4 B3 B4 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=400
XB5 B4 B5 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=400
XB6 B5 B6 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=400
XB7 B6 HYS VSS sky130_fd_pr__res_xhigh_po w=0.69 l=400

* hysteresis
* shorted while GOOD is low; once GOOD is high it lifts the tap by about 2%, which lowers the
* falling threshold by some 30 mV
XDH HYS VSS VSS sky130_fd_pr__res_xhigh_po w=0.69 l=88
XSH HYS GOODB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* comparator
* tail, a sixteenth of ip
XTL VDDA VGP CS vdda_good_sixteenth
* pfet_01v8_lvt 10/10, 3 nA/um a side, gm/ID 16 (fs, 85 C) to 20 (ss, -40 C); sigma VT 1.1 mV, which the divider multiplies by 3
XIT DA TAP CS CS sky130_fd_pr__pfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XIR A REF CS CS sky130_fd_pr__pfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
* nfet_01v8_lvt 4/16, 8 nA/um, gm/ID near 22, long for matching
* The lvt diode needs about 0.36 V with fs devices at 85 C, where an nfet_01v8 diode sat at 0.50 V
* and left the pair no drain voltage.
XLD DA DA VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLM A DA VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58

* second stage, the load a thirty-second of ip
* Keep this device small. With a 4/16 device on A, the first stage's 1 nA of difference current
* took some 40 us to move A, and on a 1.25 mV/us ramp the thresholds lagged by 50 mV.
* lvt, so that A need not climb far above the mirror's diode to take B low
XNB B A VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPB VDDA VGP B vdda_good_thirtysecond

* parking while disabled
XOA A ENABLE_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XOB B ENABLE VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* output
XNO B ENABLE_B GOOD VDDA VSS vdda_good_nor2
XIG GOOD GOODB VDDA VSS vdda_good_inv

* the start-up's core_ok, passed on only with GOOD
XOK CORE_RUN GOOD CORE_OK VDDA VSS vdda_good_and2

.ends vdda_good

* fractions of a core mirror unit, cascoded as the unit is
.subckt vdda_good_eighth VDDA GATE VCP DRAIN
* eight 3/8 units in series, 3/64 at the unit's density (gm/ID 6); 192 um2 for sigma VT 0.8 mV
XS1 S1 GATE VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
XS2 S2 GATE S1 VDDA sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
XS3 S3 GATE S2 VDDA sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
XS4 S4 GATE S3 VDDA sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
XS5 S5 GATE S4 VDDA sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
XS6 S6 GATE S5 VDDA sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
XS7 S7 GATE S6 VDDA sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
XS8 MID GATE S7 VDDA sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
* 1/1 at the unit cascode's density, 0.13 uA/um
XC DRAIN VCP MID VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends vdda_good_eighth

.subckt vdda_good_sixth VDDA GATE VCP DRAIN
* six 3/8 units in series, 3/48; sigma VT 0.9 mV
XS1 S1 GATE VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
XS2 S2 GATE S1 VDDA sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
XS3 S3 GATE S2 VDDA sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
XS4 S4 GATE S3 VDDA sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
XS5 S5 GATE S4 VDDA sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
XS6 MID GATE S5 VDDA sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
* 1/1 at the unit cascode's density, 0.13 uA/um
XC DRAIN VCP MID VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends vdda_good_sixth

* a sixteenth of ip, bias only
.subckt vdda_good_sixteenth VDDA GATE DRAIN
* four 0.75/8 in series, 0.75/32
XS1 S1 GATE VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.75 l=8 ad=0.218 as=0.218 pd=2.08 ps=2.08
XS2 S2 GATE S1 VDDA sky130_fd_pr__pfet_01v8_lvt w=0.75 l=8 ad=0.218 as=0.218 pd=2.08 ps=2.08
XS3 S3 GATE S2 VDDA sky130_fd_pr__pfet_01v8_lvt w=0.75 l=8 ad=0.218 as=0.218 pd=2.08 ps=2.08
XS4 DRAIN GATE S3 VDDA sky130_fd_pr__pfet_01v8_lvt w=0.75 l=8 ad=0.218 as=0.218 pd=2.08 ps=2.08
.ends vdda_good_sixteenth

* a thirty-second of ip, bias only
.subckt vdda_good_thirtysecond VDDA GATE DRAIN
* eight 0.75/8 in series, 0.75/64
XS1 S1 GATE VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.75 l=8 ad=0.218 as=0.218 pd=2.08 ps=2.08
XS2 S2 GATE S1 VDDA sky130_fd_pr__pfet_01v8_lvt w=0.75 l=8 ad=0.218 as=0.218 pd=2.08 ps=2.08
XS3 S3 GATE S2 VDDA sky130_fd_pr__pfet_01v8_lvt w=0.75 l=8 ad=0.218 as=0.218 pd=2.08 ps=2.08
XS4 S4 GATE S3 VDDA sky130_fd_pr__pfet_01v8_lvt w=0.75 l=8 ad=0.218 as=0.218 pd=2.08 ps=2.08
XS5 S5 GATE S4 VDDA sky130_fd_pr__pfet_01v8_lvt w=0.75 l=8 ad=0.218 as=0.218 pd=2.08 ps=2.08
XS6 S6 GATE S5 VDDA sky130_fd_pr__pfet_01v8_lvt w=0.75 l=8 ad=0.218 as=0.218 pd=2.08 ps=2.08
XS7 S7 GATE S6 VDDA sky130_fd_pr__pfet_01v8_lvt w=0.75 l=8 ad=0.218 as=0.218 pd=2.08 ps=2.08
XS8 DRAIN GATE S7 VDDA sky130_fd_pr__pfet_01v8_lvt w=0.75 l=8 ad=0.218 as=0.218 pd=2.08 ps=2.08
.ends vdda_good_thirtysecond

* two segments of R1's unit
.subckt vdda_good_res TOP BOTTOM VSS
XR1 TOP MID VSS sky130_fd_pr__res_high_po w=1.41 l=107.2
XR2 MID BOTTOM VSS sky130_fd_pr__res_high_po w=1.41 l=107.2
.ends vdda_good_res

* logic on vdda, long channels against crowbar current while B slews
.subckt vdda_good_inv A Y VDDA VSS
XP Y A VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends vdda_good_inv

.subckt vdda_good_nor2 A B Y VDDA VSS
XPA N1 A VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPB Y B N1 VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNA Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNB Y B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends vdda_good_nor2

.subckt vdda_good_and2 A B Y VDDA VSS
XPA YB A VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPB YB B VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNA YB A MID VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNB MID B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPO Y YB VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNO Y YB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends vdda_good_and2
