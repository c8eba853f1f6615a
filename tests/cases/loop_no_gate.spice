* loop_no_gate: a stage whose TOPP reaches capacitors and a switch drain but no transistor gate

.subckt dac_stage INP INN OUTP OUTN UP DN PS PSD PRD VREFP VREFN VCM VCMI IBIAS VDD VSS
XC1P TOPP B1P sky130_fd_pr__cap_mim_m3_1 w=7.1 l=7.1
XC1N TOPN B1N sky130_fd_pr__cap_mim_m3_1 w=7.1 l=7.1
XSTOPP TOPP PS VCMI VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
XSTOPN TOPN PS VCMI VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
XMINP OUTN TOPN VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5
XMINN OUTP INN VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5
.ends dac_stage
