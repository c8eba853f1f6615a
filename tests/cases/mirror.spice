* mirror, written by akims.circuit

.subckt mirror IN OUT1 OUT2 VSS
XMD1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1
XMOUT2_1 OUT2 IN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=2
XMIN1 IN IN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=2
XMOUT1_1 OUT1 IN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=2
XMOUT2_2 OUT2 IN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=2
XMOUT2_3 OUT2 IN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=2
XMOUT1_2 OUT1 IN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=2
XMIN2 IN IN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=2
XMOUT2_4 OUT2 IN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=2
XMD2 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1
.ends mirror
