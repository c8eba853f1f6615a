* nor2, written by akims.circuit

.subckt nor2 A B Y VDD VSS
XMNA Y A VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
XMNB Y B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
XMPA Y A X VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1
XMPB X B VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1
.ends nor2
