* res_r1r2
.subckt res_r1r2 R1F R1S R1B R2F R2S VSS

* unit segment 25 kohm, w 1.41 um (head 0.22 kohm, body 325 ohm/sq)
* r1 = 2 units and r2 = 28 units in one interleaved array, so r2/r1 = 14 tracks over process
XR1A R1TOP R1MID VSS sky130_fd_pr__res_high_po w=1.41 l=107.2
XR1B R1MID R1B VSS sky130_fd_pr__res_high_po w=1.41 l=107.2

XR2A R2TOP R2N1 VSS sky130_fd_pr__res_high_po w=1.41 l=107.2
XR2B R2N1 R2N2 VSS sky130_fd_pr__res_high_po w=1.41 l=107.2
XR2C R2N2 R2N3 VSS sky130_fd_pr__res_high_po w=1.41 l=107.2
XR2D R2N3 R2N4 VSS sky130_fd_pr__res_high_po w=1.41 l=107.2
XR2E R2N4 R2N5 VSS sky130_fd_pr__res_high_po w=1.41 l=107.2
XR2F R2N5 R2N6 VSS sky130_fd_pr__res_high_po w=1.41 l=107.2
XR2G R2N6 R2N7 VSS sky130_fd_pr__res_high_po w=1.41 l=107.2
XR2H R2N7 R2N8 VSS sky130_fd_pr__res_high_po w=1.41 l=107.2
XR2I R2N8 R2N9 VSS sky130_fd_pr__res_high_po w=1.41 l=107.2
XR2J R2N9 R2N10 VSS sky130_fd_pr__res_high_po w=1.41 l=107.2
XR2K R2N10 R2N11 VSS sky130_fd_pr__res_high_po w=1.41 l=107.2
XR2L R2N11 R2N12 VSS sky130_fd_pr__res_high_po w=1.41 l=107.2
XR2M R2N12 R2N13 VSS sky130_fd_pr__res_high_po w=1.41 l=107.2
XR2N R2N13 R2N14 VSS sky130_fd_pr__res_high_po w=1.41 l=107.2
XR2O R2N14 R2N15 VSS sky130_fd_pr__res_high_po w=1.41 l=107.2
XR2P R2N15 R2N16 VSS sky130_fd_pr__res_high_po w=1.41 l=107.2
XR2Q R2N16 R2N17 VSS sky130_fd_pr__res_high_po w=1.41 l=107.2
XR2R R2N17 R2N18 VSS sky130_fd_pr__res_high_po w=1.41 l=107.2
XR2S R2N18 R2N19 VSS sky130_fd_pr__res_high_po w=1.41 l=107.2
XR2T R2N19 R2N20 VSS sky130_fd_pr__res_high_po w=1.41 l=107.2
XR2U R2N20 R2N21 VSS sky130_fd_pr__res_high_po w=1.41 l=107.2
XR2V R2N21 R2N22 VSS sky130_fd_pr__res_high_po w=1.41 l=107.2
XR2W R2N22 R2N23 VSS sky130_fd_pr__res_high_po w=1.41 l=107.2
XR2X R2N23 R2N24 VSS sky130_fd_pr__res_high_po w=1.41 l=107.2
XR2Y R2N24 R2N25 VSS sky130_fd_pr__res_high_po w=1.41 l=107.2
XR2Z R2N25 R2N26 VSS sky130_fd_pr__res_high_po w=1.41 l=107.2
XR2AA R2N26 R2N27 VSS sky130_fd_pr__res_high_po w=1.41 l=107.2
XR2AB R2N27 VSS VSS sky130_fd_pr__res_high_po w=1.41 l=107.2

* end dummies
XDUMA VSS VSS VSS sky130_fd_pr__res_high_po w=1.41 l=107.2
XDUMB VSS VSS VSS sky130_fd_pr__res_high_po w=1.41 l=107.2

* top straps, force and sense apart
RF1 R1F R1TOP sky130_fd_pr__res_generic_m1 w=0.5 l=4
RS1 R1TOP R1S sky130_fd_pr__res_generic_m1 w=0.3 l=4
RF2 R2F R2TOP sky130_fd_pr__res_generic_m1 w=0.5 l=4
RS2 R2TOP R2S sky130_fd_pr__res_generic_m1 w=0.3 l=4

.ends res_r1r2
