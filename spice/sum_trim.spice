* sum_trim
.subckt sum_trim ISUM ITRIM TRIM0 TRIM1 TRIM2 TRIM3 HALF VSS

* isum diode, 39 units
* cascode gates sit on the diode line itself; the lvt cascode runs about 0.15 V below the units' vgs and holds their drains there
* gm/ID above 20, 0.13 uA/um (nfet_01v8_lvt L=1 tt, beyond the table's weak-inversion end)
XCD ISUM ISUM DIODE VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
* gm/ID 18, 0.12 uA/um, VDSsat near 0.1 V (nfet_01v8 L=8 tt); 51 nA a unit
* 39 units give an itrim of about 2 uA, which the output mirror halves into each output. They centre
* the trim codes over every process and resistor corner, from code 2 with low resistors to code 14
* with high ones, so that a 3-sigma part stays inside codes 0 to 15.
XUD DIODE ISUM VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 m=39 mult=39 ad=0.122 as=0.122 pd=1.42 ps=1.42

* dac, 30 + code units
* the single cascode keeps the 45 unit drains off the out_mirror gate line
* same current density as the diode cascode
XCT ITRIM ISUM DAC VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XUF DAC ISUM VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 m=30 mult=30 ad=0.122 as=0.122 pd=1.42 ps=1.42
XU0 DAC ISUM S0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XU1 DAC ISUM S1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 m=2 mult=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
XU2 DAC ISUM S2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 m=4 mult=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XU3 DAC ISUM S3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 m=8 mult=8 ad=0.122 as=0.122 pd=1.42 ps=1.42

* half unit for the self-trim search
* two units in series act as one 0.42/16 device and carry half a unit's current at the same vgs
XUH1 DAC ISUM HM VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XUH2 HM ISUM SH VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ground-side trim switches, one 1/0.5 device for each unit of its bit
* Every switched unit then sees the same drop, 0.06 mV at 27 C, and sits within 0.15% of a fixed unit.
* A single 0.42/0.5 switch under bit 3 dropped 1.1 mV at tt and cost its eight units 2.4% of their current.
XS0 S0 TRIM0 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS1 S1 TRIM1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS2 S2 TRIM2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 m=4 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS3 S3 TRIM3 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 m=8 mult=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSH SH HALF VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends sum_trim
