* diff_pair, written by akims.circuit

.subckt diff_pair INP INN DP DN S VDD VSS
XMD1 S S S VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1
XMB1 DN INN S VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=2
XMA1 DP INP S VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=2
XMD2 S S S VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1
XMD3 S S S VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1
XMA2 DP INP S VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=2
XMB2 DN INN S VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=2
XMD4 S S S VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1
.ends diff_pair
