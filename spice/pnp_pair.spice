* pnp_pair
.subckt pnp_pair E1F E1S E2 VSS

* q1 at 7 ip, q2 at ip, identical so that dvbe = vt ln 7
XQ1 VSS VSS EMITTER1 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2 VSS VSS EMITTER2 sky130_fd_pr__pnp_05v5_W3p40L3p40

* emitter straps
* the sense taps carry no current, so the amplifiers see the emitters without the strap drop
RF1 E1F EMITTER1 sky130_fd_pr__res_generic_m1 w=0.5 l=4
RS1 EMITTER1 E1S sky130_fd_pr__res_generic_m1 w=0.3 l=4
RF2 E2 EMITTER2 sky130_fd_pr__res_generic_m1 w=0.5 l=4

.ends pnp_pair
