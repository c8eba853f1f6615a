* small_cell, written by akims.circuit

.subckt unit_pair TOP A B
XCA TOP A sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCB TOP B sky130_fd_pr__cap_mim_m3_1 w=2 l=2
.ends unit_pair

.subckt small_cell IN OUT TOP VDD VSS
XMN OUT IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP OUT IN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XPAIR TOP OUT VSS unit_pair
.ends small_cell
