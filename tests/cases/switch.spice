* switch, written by akims.circuit

.subckt switch A B EN ENB VDD VSS
XMN A EN B VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1
XMP A ENB B VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2
.ends switch
