set layout [readnet spice gaybo_cal_fsm.spice]
set source [readnet spice $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice]
readnet verilog gaybo_cal_fsm.v $source
lvs "$layout gaybo_cal_fsm" "$source gaybo_cal_fsm" $::env(PDK_ROOT)/sky130A/libs.tech/netgen/sky130A_setup.tcl lvs.rpt -json
