* ota_fc, written by akims.circuit

.subckt ota_fc_cmfb CMC OUTP OUTN CSPT CSPB CSNT CSNB VSS
XCCN CMC OUTN sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCCP CMC OUTP sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCSN CSNT CSNB sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCSP CSPT CSPB sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XD1 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XD2 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XD3 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XD4 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XD5 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XD6 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XD7 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XD8 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XD9 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XD10 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XD11 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XD12 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
.ends ota_fc_cmfb

.subckt ota_fc INP INN OUTP OUTN CMC VCM IBIAS P1 P2 VDD VSS
XMD1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=3.395 l=2 nf=1
XMSINKP FOLDP CMC VSS VSS sky130_fd_pr__nfet_01v8 w=27.16 l=2 nf=8
XMBN IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=6.56 l=2 nf=2
XMBPSINK VBP IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=3.28 l=2 nf=2
XMBPCSINK VBPC IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=3.28 l=2 nf=2
XMSINKN FOLDN CMC VSS VSS sky130_fd_pr__nfet_01v8 w=27.16 l=2 nf=8
XMD2 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=3.395 l=2 nf=1
XMD3 FOLDP FOLDP FOLDP VSS sky130_fd_pr__nfet_01v8 w=3.275 l=1 nf=1
XMCASNP OUTP VBNC FOLDP VSS sky130_fd_pr__nfet_01v8 w=19.65 l=1 nf=6
XMBNC VBNC VBNC VSS VSS sky130_fd_pr__nfet_01v8 w=1.115 l=4 nf=1
XMCASNN OUTN VBNC FOLDN VSS sky130_fd_pr__nfet_01v8 w=19.65 l=1 nf=6
XMD4 FOLDN FOLDN FOLDN VSS sky130_fd_pr__nfet_01v8 w=3.275 l=1 nf=1
XMSOPN CSPB P2 OUTP VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=6
XMSCPN CSPT P2 CMC VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
XMSCPD CMC P2B CMC VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1
XMSMPN CSPB P1 VCM VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
XMSBPN CSPT P1 IBIAS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
XMINV1N P1B P1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
XMINV2N P2B P2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
XMSBNN CSNT P1 IBIAS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
XMSMNN CSNB P1 VCM VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
XMSCNN CSNT P2 CMC VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
XMSCND CMC P2B CMC VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1
XMSONN CSNB P2 OUTN VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=6
XMSOPP CSPB P2B OUTP VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=10
XMSMPP CSPB P1B VCM VDD sky130_fd_pr__pfet_01v8 w=9 l=0.15 nf=9
XMINV1P P1B P1 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2
XMINV2P P2B P2 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2
XMSMNP CSNB P1B VCM VDD sky130_fd_pr__pfet_01v8 w=9 l=0.15 nf=9
XMSONP CSNB P2B OUTN VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=10
XMD5 TAIL TAIL TAIL VDD sky130_fd_pr__pfet_01v8 w=2.25 l=0.3 nf=1
XMINP1 FOLDN INP TAIL VDD sky130_fd_pr__pfet_01v8 w=9 l=0.25 nf=4
XMINN1 FOLDP INN TAIL VDD sky130_fd_pr__pfet_01v8 w=9 l=0.25 nf=4
XMD6 TAIL TAIL TAIL VDD sky130_fd_pr__pfet_01v8 w=2.25 l=0.3 nf=1
XMD7 TAIL TAIL TAIL VDD sky130_fd_pr__pfet_01v8 w=2.25 l=0.3 nf=1
XMINN2 FOLDP INN TAIL VDD sky130_fd_pr__pfet_01v8 w=9 l=0.25 nf=4
XMINP2 FOLDN INP TAIL VDD sky130_fd_pr__pfet_01v8 w=9 l=0.25 nf=4
XMD8 TAIL TAIL TAIL VDD sky130_fd_pr__pfet_01v8 w=2.25 l=0.3 nf=1
XMD9 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=3.925 l=1 nf=1
XMBP VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=7.85 l=1 nf=2
XMTAIL TAIL VBP VDD VDD sky130_fd_pr__pfet_01v8 w=81.62 l=1 nf=22
XMBNCSRC VBNC VBP VDD VDD sky130_fd_pr__pfet_01v8 w=7.85 l=1 nf=2
XMD10 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=3.925 l=1 nf=1
XMD11 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=3.14 l=1 nf=1
XMSRCP SRCP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=25.12 l=1 nf=8
XMBPC VBPC VBPC VDD VDD sky130_fd_pr__pfet_01v8 w=1.855 l=2 nf=1
XMSRCN SRCN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=25.12 l=1 nf=8
XMD12 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=3.14 l=1 nf=1
XMD13 SRCP SRCP SRCP VDD sky130_fd_pr__pfet_01v8 w=3.85 l=1 nf=1
XMCASPP OUTP VBPC SRCP VDD sky130_fd_pr__pfet_01v8 w=38.5 l=1 nf=10
XMCASPN OUTN VBPC SRCN VDD sky130_fd_pr__pfet_01v8 w=38.5 l=1 nf=10
XMD14 SRCN SRCN SRCN VDD sky130_fd_pr__pfet_01v8 w=3.85 l=1 nf=1
XXCMFB CMC OUTP OUTN CSPT CSPB CSNT CSNB VSS ota_fc_cmfb
.ends ota_fc
