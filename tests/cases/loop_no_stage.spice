* loop_no_stage: a capacitor array with no dac_stage around it

.subckt cap_array TOPP TOPN C1P C2P C1N C2N VSS
XC1P TOPP C1P sky130_fd_pr__cap_mim_m3_1 w=7.1 l=7.1
XC2P TOPP C2P sky130_fd_pr__cap_mim_m3_1 w=7.1 l=7.1
XC1N TOPN C1N sky130_fd_pr__cap_mim_m3_1 w=7.1 l=7.1
XC2N TOPN C2N sky130_fd_pr__cap_mim_m3_1 w=7.1 l=7.1
.ends cap_array
