* loop_stage_flat: the small stage of loop_stage.spice in the extracted form, flat, with the devices
* renumbered, X1/N written as x1_n and the inner nets in lower case

.subckt dac_stage INP INN OUTP OUTN UP DN PS PSD PRD VREFP VREFN VCM VCMI IBIAS VDD VSS
X0 topp b1p sky130_fd_pr__cap_mim_m3_1 w=7.1 l=7.1
X1 topp b2p sky130_fd_pr__cap_mim_m3_1 w=7.1 l=7.1
X2 topn b1n sky130_fd_pr__cap_mim_m3_1 w=7.1 l=7.1
X3 topn b2n sky130_fd_pr__cap_mim_m3_1 w=7.1 l=7.1
X4 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=7.1 l=7.1
X5 xota_dn topn xota_tail VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=2
X6 xota_dp topp xota_tail VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=2
I0 VDD xota_tail 20u
R0 xota_dp VSS 20k
R1 xota_dn VSS 20k
G0 VSS OUTP xota_dp xota_dn 20u
G1 VSS OUTN xota_dn xota_dp 20u
R2 OUTP cmc 50meg
R3 OUTN cmc 50meg
R4 VDD xota_vbp 100k
R5 xota_vbp VSS 100k
X7 topp PS VCMI VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
X8 topn PS VCMI VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
X9 b1p PSD INP VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
X10 b1n PSD INN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
X11 b2p PSD VREFP VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
X12 b2n PSD VREFN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
X13 b2p UP VCM VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
X14 b1p PRD OUTP VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
X15 b2p PRD OUTP VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
X16 b1n PRD OUTN VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
X17 b2n PRD OUTN VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
X18 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1
X19 VSS DN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
Cw0 topp OUTN 0.4f
Cw1 topn OUTP 0.4f
Cw2 topp VSS 1.5f
Cw3 topn VSS 1.5f
.ends dac_stage
