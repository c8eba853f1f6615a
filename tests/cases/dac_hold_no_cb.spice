* dac_hold with CB left out

.subckt cap_array_hold CSP_TOP CSP_BOTTOM CSN_TOP CSN_BOTTOM CAP_TOP CAP_BOTTOM CAN_TOP CAN_BOTTOM CBP_TOP CBP_BOTTOM CBN_TOP CBN_BOTTOM VSS
XCAN CAN_TOP CAN_BOTTOM sky130_fd_pr__cap_mim_m3_1 w=7.1 l=7.1
XCAP CAP_TOP CAP_BOTTOM sky130_fd_pr__cap_mim_m3_1 w=7.1 l=7.1
XCSN1 CSN_TOP CSN_BOTTOM sky130_fd_pr__cap_mim_m3_1 w=7.1 l=7.1
XCSN2 CSN_TOP CSN_BOTTOM sky130_fd_pr__cap_mim_m3_1 w=7.1 l=7.1
XCSP1 CSP_TOP CSP_BOTTOM sky130_fd_pr__cap_mim_m3_1 w=7.1 l=7.1
XCSP2 CSP_TOP CSP_BOTTOM sky130_fd_pr__cap_mim_m3_1 w=7.1 l=7.1
XD1 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=7.1 l=7.1
XD2 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=7.1 l=7.1
XD3 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=7.1 l=7.1
XD4 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=7.1 l=7.1
XD5 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=7.1 l=7.1
XD6 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=7.1 l=7.1
XD7 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=7.1 l=7.1
XD8 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=7.1 l=7.1
XD9 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=7.1 l=7.1
XD10 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=7.1 l=7.1
XD11 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=7.1 l=7.1
XD12 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=7.1 l=7.1
XD13 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=7.1 l=7.1
XD14 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=7.1 l=7.1
XD15 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=7.1 l=7.1
XD16 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=7.1 l=7.1
.ends cap_array_hold

.subckt ota_hold_cmfb CMC OUTP OUTN CSPT CSPB CSNT CSNB VSS
XCCN CMC OUTN sky130_fd_pr__cap_mim_m3_1 w=6 l=6
XCCP CMC OUTP sky130_fd_pr__cap_mim_m3_1 w=6 l=6
XCSN CSNT CSNB sky130_fd_pr__cap_mim_m3_1 w=6 l=6
XCSP CSPT CSPB sky130_fd_pr__cap_mim_m3_1 w=6 l=6
XD1 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=6 l=6
XD2 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=6 l=6
XD3 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=6 l=6
XD4 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=6 l=6
XD5 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=6 l=6
XD6 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=6 l=6
XD7 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=6 l=6
XD8 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=6 l=6
XD9 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=6 l=6
XD10 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=6 l=6
XD11 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=6 l=6
XD12 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=6 l=6
.ends ota_hold_cmfb

.subckt ota_hold INP INN OUTP OUTN CMC VCM IBIAS P1 P2 VDD VSS
XMD1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=3.82 l=2 nf=1
XMSINKP FOLDP CMC VSS VSS sky130_fd_pr__nfet_01v8 w=122.24 l=2 nf=32
XMBN IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=6.56 l=2 nf=2
XMBPSINK VBP IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=6.56 l=2 nf=2
XMBPCSINK VBPC IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=6.56 l=2 nf=2
XMSINKN FOLDN CMC VSS VSS sky130_fd_pr__nfet_01v8 w=122.24 l=2 nf=32
XMD2 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=3.82 l=2 nf=1
XMD3 FOLDP FOLDP FOLDP VSS sky130_fd_pr__nfet_01v8 w=3.95 l=1 nf=1
XMCASNP OUTP VBNC FOLDP VSS sky130_fd_pr__nfet_01v8 w=110.6 l=1 nf=28
XMBNC VBNC VBNC VSS VSS sky130_fd_pr__nfet_01v8 w=2.17 l=4 nf=1
XMCASNN OUTN VBNC FOLDN VSS sky130_fd_pr__nfet_01v8 w=110.6 l=1 nf=28
XMD4 FOLDN FOLDN FOLDN VSS sky130_fd_pr__nfet_01v8 w=3.95 l=1 nf=1
XMSOPN CSPB P2 OUTP VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=8
XMSCPN CSPT P2 CMC VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2
XMSCPD CMC P2B CMC VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=2
XMSMPN CSPB P1 VCM VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
XMSBPN CSPT P1 IBIAS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2
XMINV1N P1B P1 VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=3
XMINV2N P2B P2 VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=3
XMSBNN CSNT P1 IBIAS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2
XMSMNN CSNB P1 VCM VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
XMSCNN CSNT P2 CMC VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2
XMSCND CMC P2B CMC VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=2
XMSONN CSNB P2 OUTN VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=8
XMSOPP CSPB P2B OUTP VDD sky130_fd_pr__pfet_01v8 w=35 l=0.15 nf=35
XMSMPP CSPB P1B VCM VDD sky130_fd_pr__pfet_01v8 w=21 l=0.15 nf=21
XMINV1P P1B P1 VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=6
XMINV2P P2B P2 VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=6
XMSMNP CSNB P1B VCM VDD sky130_fd_pr__pfet_01v8 w=21 l=0.15 nf=21
XMSONP CSNB P2B OUTN VDD sky130_fd_pr__pfet_01v8 w=35 l=0.15 nf=35
XMD5 TAIL TAIL TAIL VDD sky130_fd_pr__pfet_01v8 w=3.46 l=0.3 nf=1
XMINP1 FOLDN INP TAIL VDD sky130_fd_pr__pfet_01v8 w=34.6 l=0.25 nf=10
XMINN1 FOLDP INN TAIL VDD sky130_fd_pr__pfet_01v8 w=34.6 l=0.25 nf=10
XMD6 TAIL TAIL TAIL VDD sky130_fd_pr__pfet_01v8 w=3.46 l=0.3 nf=1
XMD7 TAIL TAIL TAIL VDD sky130_fd_pr__pfet_01v8 w=3.46 l=0.3 nf=1
XMINN2 FOLDP INN TAIL VDD sky130_fd_pr__pfet_01v8 w=34.6 l=0.25 nf=10
XMINP2 FOLDN INP TAIL VDD sky130_fd_pr__pfet_01v8 w=34.6 l=0.25 nf=10
XMD8 TAIL TAIL TAIL VDD sky130_fd_pr__pfet_01v8 w=3.46 l=0.3 nf=1
XMD9 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=3.92 l=1 nf=1
XMBP VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=15.68 l=1 nf=4
XMTAIL TAIL VBP VDD VDD sky130_fd_pr__pfet_01v8 w=313.6 l=1 nf=80
XMBNCSRC VBNC VBP VDD VDD sky130_fd_pr__pfet_01v8 w=15.68 l=1 nf=4
XMD10 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=3.92 l=1 nf=1
XMD11 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=3.92 l=1 nf=1
XMSRCP SRCP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=141.12 l=1 nf=36
XMBPC VBPC VBPC VDD VDD sky130_fd_pr__pfet_01v8 w=5.61 l=2 nf=1
XMSRCN SRCN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=141.12 l=1 nf=36
XMD12 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=3.92 l=1 nf=1
XMD13 SRCP SRCP SRCP VDD sky130_fd_pr__pfet_01v8 w=3.99 l=0.5 nf=1
XMCASPP OUTP VBPC SRCP VDD sky130_fd_pr__pfet_01v8 w=111.72 l=0.5 nf=28
XMCASPN OUTN VBPC SRCN VDD sky130_fd_pr__pfet_01v8 w=111.72 l=0.5 nf=28
XMD14 SRCN SRCN SRCN VDD sky130_fd_pr__pfet_01v8 w=3.99 l=0.5 nf=1
XXCMFB CMC OUTP OUTN CSPT CSPB CSNT CSNB VSS ota_hold_cmfb
.ends ota_hold

.subckt sw_in A B EN ENB VDD VSS
XMN A EN B VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=3
XMP A ENB B VDD sky130_fd_pr__pfet_01v8 w=17 l=0.15 nf=17
.ends sw_in

.subckt sw_top A B EN VSS
XMN A EN B VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
.ends sw_top

.subckt sw_fb A B EN ENB VDD VSS
XMN A EN B VSS sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=6
XMP A ENB B VDD sky130_fd_pr__pfet_01v8 w=34 l=0.15 nf=34
.ends sw_fb

.subckt inv_clock A Y VDD VSS
XMNA Y A VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
XMPA Y A VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1
.ends inv_clock

.subckt dac_hold INP INN OUTP OUTN PS PSD PT PTD VCMI VCM IBIAS VDD VSS
XCAP CSPT CSPB CSNT CSNB SUMP OUTP SUMN OUTN CBPT OUTN CBNT OUTP VSS cap_array_hold
XOTA SUMN SUMP OUTP OUTN CMC VCM IBIAS PSD PTD VDD VSS ota_hold
XSINP CSPB INP PSD PSDB VDD VSS sw_in
XSINN CSNB INN PSD PSDB VDD VSS sw_in
XSTOPP CSPT VCMI PS VSS sw_top
XSTOPN CSNT VCMI PS VSS sw_top
XSBIASP CBPT VCMI PS VSS sw_top
XSBIASN CBNT VCMI PS VSS sw_top
XSSUMP CSPT SUMP PT VSS sw_top
XSSUMN CSNT SUMN PT VSS sw_top
XSCBP CBPT SUMP PT VSS sw_top
XSCBN CBNT SUMN PT VSS sw_top
XSFBP CSPB OUTP PTD PTDB VDD VSS sw_fb
XSFBN CSNB OUTN PTD PTDB VDD VSS sw_fb
XIPSD PSD PSDB VDD VSS inv_clock
XIPTD PTD PTDB VDD VSS inv_clock
.ends dac_hold
