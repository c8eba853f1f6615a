* nand2, written by akims.circuit

.subckt nand2 A B Y VDD VSS
XMNA Y A X VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1
XMNB X B VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1
XMPA Y A VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1
XMPB Y B VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1
.ends nand2
