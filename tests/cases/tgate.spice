* tgate, written by akims.circuit

.subckt tgate A B EN VDD VSS
XMN A EN B VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1
XMNI ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
XMP A ENB B VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2
XMPI ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
.ends tgate
