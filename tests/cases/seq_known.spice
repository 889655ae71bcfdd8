* tiny from seq_known.v
.subckt tiny CK A B RN Q S VDDD VSS
X_1_ A B bits_0_ bits_1_ VSS VSS VDDD VDDD S sky130_fd_sc_hd__a2bb2o_1
X_2_ CK S RN VSS VSS VDDD VDDD Q sky130_fd_sc_hd__dfrtp_1
X_3_ Q A VSS VSS VDDD VDDD n_3__COUT bits_0_ sky130_fd_sc_hd__ha_1
X_4_ S VSS VSS VDDD VDDD bits_1_ sky130_fd_sc_hd__inv_1
.ends
