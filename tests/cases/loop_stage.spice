* loop_stage: a small stage for the loopgain bench tests, a kit input pair followed by ideal gain

.subckt loop_array TOPP TOPN C1P C2P C1N C2N VSS
XC1P TOPP C1P sky130_fd_pr__cap_mim_m3_1 w=7.1 l=7.1
XC2P TOPP C2P sky130_fd_pr__cap_mim_m3_1 w=7.1 l=7.1
XC1N TOPN C1N sky130_fd_pr__cap_mim_m3_1 w=7.1 l=7.1
XC2N TOPN C2N sky130_fd_pr__cap_mim_m3_1 w=7.1 l=7.1
XD1 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=7.1 l=7.1
.ends loop_array

.subckt loop_pair INP INN DP DN TAIL VDD
XMP1 DN INP TAIL VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=2
XMP2 DP INN TAIL VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=2
.ends loop_pair

.subckt loop_ota INP INN OUTP OUTN CMC VDD VSS
XPAIR INP INN DP DN TAIL VDD loop_pair
ITAIL VDD TAIL 20u
RDP DP VSS 20k
RDN DN VSS 20k
GOUTP VSS OUTP DP DN 20u
GOUTN VSS OUTN DN DP 20u
ROP OUTP CMC 50meg
RON OUTN CMC 50meg
RVB1 VDD VBP 100k
RVB2 VBP VSS 100k
.ends loop_ota

.subckt dac_stage INP INN OUTP OUTN UP DN PS PSD PRD VREFP VREFN VCM VCMI IBIAS VDD VSS
XCAP TOPP TOPN B1P B2P B1N B2N VSS loop_array
XOTA TOPN TOPP OUTP OUTN CMC VDD VSS loop_ota
* top-plate switches, whose drains stay on the summing nets
XSTOPP TOPP PS VCMI VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
XSTOPN TOPN PS VCMI VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
XSINP B1P PSD INP VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
XSINN B1N PSD INN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
XSREFP B2P PSD VREFP VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
XSREFN B2N PSD VREFN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
XSCM B2P UP VCM VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
XSFB1P B1P PRD OUTP VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
XSFB2P B2P PRD OUTP VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
XSFB1N B1N PRD OUTN VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
XSFB2N B2N PRD OUTN VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
XMB IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1
XMDN VSS DN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends dac_stage
