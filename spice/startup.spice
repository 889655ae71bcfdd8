* startup
.subckt startup VDDA VSS ST_EN ST_EN_B VGP VGC VGO VBP VCP ISTP ISTC ISTO CORE_OK CLAMP

* current detectors
XDP ISTP VGP ST_EN_B DONE_B VDDA VSS startup_sink
XDC ISTC VGC ST_EN_B DONE_B VDDA VSS startup_sink

* itrim headroom check
* The itrim sense copy feeds 1.2 Mohm over an nmos diode, so it must carry half its current with
* its drain near 1.2 V, as an output at the top of its range does. Its mirrored current is weighed
* against isum/4 twice. DETF rises within about a microsecond once the copy loses. DETS carries
* 1.5 pF and falls a few microseconds after the copy wins again, so that after a supply dip core_ok
* returns only once the gate lines have recovered.
* four 300 kohm segments (res_high_po w=0.35)
XRH1 ISTO RH1 VSS sky130_fd_pr__res_high_po w=0.35 l=300
XRH2 RH1 RH2 VSS sky130_fd_pr__res_high_po w=0.35 l=300
XRH3 RH2 RH3 VSS sky130_fd_pr__res_high_po w=0.35 l=300
XRH4 RH3 OD VSS sky130_fd_pr__res_high_po w=0.35 l=300
* weak inversion, 0.3 uA/um at 0.6 uA (nfet_01v8_lvt L=2): vgs 0.56 V ss, 0.47 V tt, 0.42 V ff.
* With the drop of isum/4 in 1.2 Mohm (about 0.6 V, set by a resistor ratio), the trip point
* sits near 1.2 V, a little higher when cold.
XOD OD OD VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XOMF DETF OD VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XOMS DETS OD VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* a quarter unit on vgp and one on vgc, isum/4 or about half of itrim, flat over temperature
XORFP DETF VGP VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.75 l=8 ad=0.218 as=0.218 pd=2.08 ps=2.08
XORFC DETF VGC VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.75 l=8 ad=0.218 as=0.218 pd=2.08 ps=2.08
XORSP DETS VGP VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.75 l=8 ad=0.218 as=0.218 pd=2.08 ps=2.08
XORSC DETS VGC VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.75 l=8 ad=0.218 as=0.218 pd=2.08 ps=2.08
XCH DETS VSS sky130_fd_pr__cap_mim_m3_1 w=27 l=27
* both held high while the start-up is off
XOPF DETF ST_EN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XOPS DETS ST_EN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* core_ok and the active window
* ISTO itself, high once the copy drives the resistor, stands for itrim in the nand. The ties
* follow the currents alone, and only until all three are first present, or at the latest until
* the outputs are released. DONE then holds them open until startup_en falls, so a supply dip that
* takes core_ok down does not tie the lines again.
* The release also settles the latch in an operating point, where it would otherwise be bistable.
XNA ISTP ISTC ISTO NOT_OK VDDA VSS startup_nand3
XIO NOT_OK PRESENT VDDA VSS startup_inv
XNO NOT_OK DETF DETS CORE_OK VDDA VSS startup_nor3
XIR CLAMP RELEASED VDDA VSS startup_inv
XLB PRESENT DONE RELEASED DONE_B VDDA VSS startup_nor3
XLS ST_EN_B DONE_B DONE VDDA VSS startup_nor2
XNR ST_EN_B DONE ACTIVE VDDA VSS startup_nor2
XIA ACTIVE ACTIVE_B VDDA VSS startup_inv
XNK ST_EN_B ISTP KICK VDDA VSS startup_nor2

* vgp kick
* about 18 uA while the ip copy is below its detector's start level. The kick ends on ip alone, because
* a1 can't hold vgp against it and would leave vgp, vgc and the output gate near vss.
* It moves the tied lines, some 20 pF with the gates, most of the way to their final values within
* 2 us, so that gate lines with several times their present gate area still settle before READY.
XK VGP KICK VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=8 ad=0.365 as=0.365 pd=2.5 ps=2.5

* pmos cascode line to its far rail while the kick runs
* When the enables are already high on a slow vdda ramp, nothing parks vcp and its decoupling
* carries it up with vdda, which holds every pmos cascode off against the kick.
XKC VCP KICK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* pre-charge ties of vgc and the output mirror gate to vgp
* The ties are lvt. At ss_cold the lines sit near 0.7 V, where an nfet_01v8 with vdda on its gate
* and a pfet_01v8 with vss on its gate hardly conduct, and the lines hung 0.1 to 0.2 V apart past READY.
* nfet_01v8_lvt L=0.5 ss: vgs 0.82 to 0.89 V at 20 to 33 uA/um; pfet_01v8_lvt L=0.5 ss: vsg 0.87 V at 4.5 uA/um
XTCN VGC ACTIVE VGP VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTCP VGC ACTIVE_B VGP VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTON VGO ACTIVE VGP VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTOP VGO ACTIVE_B VGP VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* folding source gate to vss until the currents are present
* vbp sits some 1.35 V below vdda, and its sink is slow to pull it down from vdda or from where
* a supply step leaves it. Held low, the folding sources carry more than the tails, and the diode
* brings vbp up from below once ip, ic and itrim are present, at wake-up and after a dip.
XTBN VBP NOT_OK TBS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XTBP TBS ST_EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

.ends startup

* reference sink and reset
* The sink mirrors an eighth of the current it judges: a half unit on the same gate line into a
* diode of four units, one unit of which pulls the node down. The decision in steady state is then
* a device ratio of eight, the same at every corner.
.subckt startup_sink NODE GATE ST_EN_B DONE_B VDDA VSS

* half core mirror unit on the copy's own gate line
* uncascoded, its drain sits one diode drop above vss
XRH REF GATE VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=1.5 l=8 ad=0.435 as=0.435 pd=3.58 ps=3.58

* floor for the zero-current state
* With no current on the gate line the mirror draws nothing, so a weak stack feeds the diode and
* the node falls. A quarter of it reaches the node.
XF1 F1 ST_EN_B VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XF2 F2 ST_EN_B F1 VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XF3 F3 ST_EN_B F2 VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XF4 F4 ST_EN_B F3 VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XF5 F5 ST_EN_B F4 VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XF6 F6 ST_EN_B F5 VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XF7 F7 ST_EN_B F6 VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XF8 F8 ST_EN_B F7 VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XF9 F9 ST_EN_B F8 VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XF10 F10 ST_EN_B F9 VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XF11 F11 ST_EN_B F10 VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XF12 F12 ST_EN_B F11 VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XF13 F13 ST_EN_B F12 VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XF14 F14 ST_EN_B F13 VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XF15 F15 ST_EN_B F14 VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XF16 REF ST_EN_B F15 VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42

* 4:1 mirror
* gm/ID near 19 at 0.16 uA/um (nfet_01v8 L=8 tt), sigma VT 1.3 mV a unit
XRD REF REF VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=8 m=4 mult=4 ad=0.244 as=0.244 pd=2.26 ps=2.26
XRM NODE REF VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=8 ad=0.244 as=0.244 pd=2.26 ps=2.26

* start level until the currents are first present
* Fourteen long devices in series draw 0.26 to 0.97 uA with the node at vdda/2 over the range, so
* that the kick carries the tied lines close to their final values. They are off once DONE is set,
* and the decision is then the mirror's ratio alone.
XS1 NODE DONE_B N1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XS2 N1 DONE_B N2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XS3 N2 DONE_B N3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XS4 N3 DONE_B N4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XS5 N4 DONE_B N5 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XS6 N5 DONE_B N6 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XS7 N6 DONE_B N7 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XS8 N7 DONE_B N8 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XS9 N8 DONE_B N9 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XS10 N9 DONE_B N10 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XS11 N10 DONE_B N11 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XS12 N11 DONE_B N12 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XS13 N12 DONE_B N13 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XS14 N13 DONE_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42

* reset
XR NODE ST_EN_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends startup_sink

* logic on vdda
* long channels limit the crowbar current while a detector node crosses mid-rail
.subckt startup_inv A Y VDDA VSS
XP Y A VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends startup_inv

.subckt startup_nand3 A B C Y VDDA VSS
XPA Y A VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPB Y B VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPC Y C VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNA Y A N1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNB N1 B N2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNC N2 C VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends startup_nand3

.subckt startup_nor2 A B Y VDDA VSS
XPA N1 A VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPB Y B N1 VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNA Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNB Y B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends startup_nor2

.subckt startup_nor3 A B C Y VDDA VSS
XPA N1 A VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPB N2 B N1 VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPC Y C N2 VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNA Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNB Y B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNC Y C VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends startup_nor3
