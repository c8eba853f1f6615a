* loop_garbled: a stage netlist cut off in the middle of a line

.subckt cap_array TOPP TOPN C1P C2P C1N C2N VSS
XC1P TOPP C1P sky130_fd_pr__cap_mim_m3_1 w=7.1 l=7.1
XC2P TOPP C2P sky130_fd_pr__cap_mim_m3_1 w=7.1 l=7.1
XC1N TOPN C1N sky130_fd_pr__cap_mim_m3_1 w=7.1 l=7.1
XC2N TOPN C2N sky130_fd_pr__cap_mim_m3_1 w=7.1 l=7.1
.ends cap_array

.subckt dac_stage INP INN OUTP OUTN UP DN PS PSD PRD VREFP VREFN VCM VCMI IBIAS VDD VSS
XCAP TOPP TOPN B1P B2P B1N B2N VSS cap_array
XMINN1 FOLDP TOPP TAIL VDD sky130_fd
