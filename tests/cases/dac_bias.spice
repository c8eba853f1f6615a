* dac_bias, written by akims.circuit

.subckt dac_bias IIN OUT1 OUT2 OUT3 OUT4 OUT5 OUT6 OUT7 OUT8 OUT9 VDD VSS
XMD1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=3 nf=1
XMBNC1 VBNC VBNC VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=3 nf=1
XMBPCSINK1 VBPC IIN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2
XMBPSINK1 SINKREF IIN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2
XMBN1 SINKIN IIN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2
XMCASNR1 VBP VBNC SINKREF VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2
XMD2 SINKREF SINKREF SINKREF VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1
XMD3 SINKIN SINKIN SINKIN VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1
XMCASNI1 IIN VBNC SINKIN VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2
XMBN2 SINKIN IIN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2
XMBPSINK2 SINKREF IIN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2
XMBPCSINK2 VBPC IIN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2
XMBNC2 VBNC VBNC VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=3 nf=1
XMD4 VBNC VBNC VBNC VSS sky130_fd_pr__nfet_01v8 w=0.5 l=3 nf=1
XMD5 SRC0 SRC0 SRC0 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.35 nf=1
XMCAS0_1 VBP VBPC SRC0 VDD sky130_fd_pr__pfet_01v8 w=8 l=0.35 nf=2
XMCAS1_1 OUT1 VBPC SRC1 VDD sky130_fd_pr__pfet_01v8 w=8 l=0.35 nf=2
XMCAS2_1 OUT2 VBPC SRC2 VDD sky130_fd_pr__pfet_01v8 w=8 l=0.35 nf=2
XMCAS3_1 OUT3 VBPC SRC3 VDD sky130_fd_pr__pfet_01v8 w=8 l=0.35 nf=2
XMCAS4_1 OUT4 VBPC SRC4 VDD sky130_fd_pr__pfet_01v8 w=8 l=0.35 nf=2
XMBPC1 VBPC VBPC VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 nf=2
XMBNCSRC1 VBNC VBPC VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 nf=2
XMCAS5_1 OUT5 VBPC SRC5 VDD sky130_fd_pr__pfet_01v8 w=8 l=0.35 nf=2
XMCAS6_1 OUT6 VBPC SRC6 VDD sky130_fd_pr__pfet_01v8 w=8 l=0.35 nf=2
XMCAS7_1 OUT7 VBPC SRC7 VDD sky130_fd_pr__pfet_01v8 w=8 l=0.35 nf=2
XMCAS8_1 OUT8 VBPC SRC8 VDD sky130_fd_pr__pfet_01v8 w=8 l=0.35 nf=2
XMCAS9_1 OUT9 VBPC SRC9 VDD sky130_fd_pr__pfet_01v8 w=8 l=0.35 nf=2
XMD6 SRC9 SRC9 SRC9 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.35 nf=1
XMD7 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1
XMSRC9_1 SRC9 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2
XMSRC8_1 SRC8 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2
XMSRC7_1 SRC7 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2
XMSRC6_1 SRC6 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2
XMSRC5_1 SRC5 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2
XMSRC4_1 SRC4 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2
XMSRC3_1 SRC3 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2
XMSRC2_1 SRC2 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2
XMSRC1_1 SRC1 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2
XMSRC0_1 SRC0 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2
XMD8 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1
XMD9 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1
XMSRC0_2 SRC0 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2
XMSRC1_2 SRC1 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2
XMSRC2_2 SRC2 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2
XMSRC3_2 SRC3 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2
XMSRC4_2 SRC4 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2
XMSRC5_2 SRC5 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2
XMSRC6_2 SRC6 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2
XMSRC7_2 SRC7 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2
XMSRC8_2 SRC8 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2
XMSRC9_2 SRC9 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2
XMD10 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1
.ends dac_bias
