* dac_clock, written by akims.circuit

.subckt clk_inv A Y VDD VSS
XMNA Y A VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
XMPA Y A VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1
.ends clk_inv

.subckt clk_nor A B Y VDD VSS
XMNA Y A VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
XMNB Y B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
XMPA Y A X VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1
XMPB X B VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1
.ends clk_nor

.subckt clk_stage A Y VDD VSS
XMNA Y A VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1
XMPA Y A VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1
.ends clk_stage

.subckt clk_driver A Y VDD VSS
XMNA Y A VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4
XMPA Y A VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=0.15 nf=8
.ends clk_driver

.subckt clk_delay A Y VDD VSS
XMNA Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.45 nf=1
XMPA Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.45 nf=1
.ends clk_delay

.subckt dac_clock CLK P1 P2 P1D P2D VDD VSS
XICLK CLK CLKB VDD VSS clk_inv
XNOR1 CLKB F2 N1 VDD VSS clk_nor
XIB1_1 N1 B1_1 VDD VSS clk_stage
XIB1_2 B1_1 G1 VDD VSS clk_stage
XIG1 G1 G1B VDD VSS clk_stage
XDRV1 G1B P1 VDD VSS clk_driver
XID1_1 G1 D1_1 VDD VSS clk_delay
XID1_2 D1_1 D1_2 VDD VSS clk_delay
XID1_3 D1_2 D1_3 VDD VSS clk_delay
XID1_4 D1_3 F1 VDD VSS clk_delay
XIE1_1 D1_2 H1 VDD VSS clk_stage
XDRVD1 H1 P1D VDD VSS clk_driver
XNOR2 CLK F1 N2 VDD VSS clk_nor
XIB2_1 N2 B2_1 VDD VSS clk_stage
XIB2_2 B2_1 G2 VDD VSS clk_stage
XIG2 G2 G2B VDD VSS clk_stage
XDRV2 G2B P2 VDD VSS clk_driver
XID2_1 G2 D2_1 VDD VSS clk_delay
XID2_2 D2_1 D2_2 VDD VSS clk_delay
XID2_3 D2_2 D2_3 VDD VSS clk_delay
XID2_4 D2_3 F2 VDD VSS clk_delay
XIE2_1 D2_2 H2 VDD VSS clk_stage
XDRVD2 H2 P2D VDD VSS clk_driver
.ends dac_clock
