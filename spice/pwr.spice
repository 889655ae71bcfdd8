* pwr

* level shifter into VDDA
* The pull-down on the complement side takes its gate from a VDDA inverter of IN, not from
* a VDDD inverter, so the latch falls to OUT low when VDDD is at 0 V and every input reads low.
.subckt pwr_shift VDDA VSS IN OUT OUTB
* input inverter, logic
XMPI inb IN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNI inb IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* latch, pull-downs win over the long pull-ups
XMN1 side_a IN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN2 side_b inb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP1 side_a side_b VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP2 side_b side_a VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output buffers, sized for the switch gate load
XMPO OUT side_a VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNO OUT side_a VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPB OUTB side_b VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNB OUTB side_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends pwr_shift

* schmitt input into VDDD
.subckt pwr_schmitt VDDD VSS IN OUT
* input stack, logic
XMP1 p_mid IN VDDD VDDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP2 flip IN p_mid VDDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN2 flip IN n_mid VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN1 n_mid IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* hysteresis feedback
XMP3 p_mid flip VSS VDDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN3 n_mid flip VDDD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output inverter, logic
XMPO OUT flip VDDD VDDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNO OUT flip VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends pwr_schmitt

.subckt pwr VDDA VDDD VSS BIAS_EN STARTUP_EN CLAMP_N CORE_OK AVDD_OK_D CORE_OK_D ST_EN ST_EN_B
+ CLAMP VGP VGC VGO VGN VBP VBN VCP VCN

* enables into VDDA
Xbias VDDA VSS BIAS_EN bias_on bias_off pwr_shift
Xstart VDDA VSS STARTUP_EN ST_EN ST_EN_B pwr_shift
Xclamp VDDA VSS CLAMP_N release CLAMP pwr_shift

* parking switches to VDDA
* W=8 l=0.5: 16.8 uA/um at VSG 1.57 V, gm/ID 4 (pfet_01v8 L=0.5 ss), about 2 kohm at VDDA 1.62 V
XPGP VGP bias_on VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPGC VGC bias_on VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPGO VGO bias_on VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPBP VBP bias_on VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPCN VCN bias_on VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* parking switches to VSS
* W=2 l=0.5: 57.8 uA/um at VGS 1.13 V, gm/ID 4 (nfet_01v8 L=0.5 ss), about 1 kohm at VDDA 1.62 V
XNGN VGN bias_off VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNBN VBN bias_off VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNCP VCP bias_off VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* avdd_ok sense, output follows VDDA
* The inverter input is tied to VSS so that its PMOS conducts from the first millivolts of a
* ramp. Only leakage flows from VDDA, into the schmitt gates.
XPSE avdd_sense VSS VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNSE avdd_sense VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* flags into VDDD
Xavdd_ok VDDD VSS avdd_sense AVDD_OK_D pwr_schmitt
Xcore_ok VDDD VSS CORE_OK CORE_OK_D pwr_schmitt
.ends pwr
