* dac_stage, written by akims.circuit

.subckt cap_array TOPP TOPN C1P C2P C1N C2N VSS
XC1N TOPN C1N sky130_fd_pr__cap_mim_m3_1 w=7.1 l=7.1
XC1P TOPP C1P sky130_fd_pr__cap_mim_m3_1 w=7.1 l=7.1
XC2N TOPN C2N sky130_fd_pr__cap_mim_m3_1 w=7.1 l=7.1
XC2P TOPP C2P sky130_fd_pr__cap_mim_m3_1 w=7.1 l=7.1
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
.ends cap_array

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

.subckt sw_top A B EN VSS
XMN A EN B VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
.ends sw_top

.subckt sw_in A B EN ENB VDD VSS
XMN A EN B VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=3
XMP A ENB B VDD sky130_fd_pr__pfet_01v8 w=17 l=0.15 nf=17
.ends sw_in

.subckt sw_refp A B EN ENB VDD VSS
XMN A EN B VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
XMP A ENB B VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1
.ends sw_refp

.subckt sw_refn A B EN VSS
XMN A EN B VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
.ends sw_refn

.subckt sw_refm A B EN ENB VDD VSS
XMN A EN B VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1
XMP A ENB B VDD sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=40
.ends sw_refm

.subckt sw_fb A B EN ENB VDD VSS
XMN A EN B VSS sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=6
XMP A ENB B VDD sky130_fd_pr__pfet_01v8 w=34 l=0.15 nf=34
.ends sw_fb

.subckt sw_reset A B EN ENB VDD VSS
XMN A EN B VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1
XMP A ENB B VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1
.ends sw_reset

.subckt inv_code A Y VDD VSS
XMNA Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1
XMPA Y A VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1
.ends inv_code

.subckt nor2_code A B Y VDD VSS
XMNA Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1
XMNB Y B VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1
XMPA Y A X VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1
XMPB X B VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1
.ends nor2_code

.subckt nand2_code A B Y VDD VSS
XMNA Y A X VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
XMNB X B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
XMPA Y A VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1
XMPB Y B VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1
.ends nand2_code

.subckt inv_select A Y VDD VSS
XMNA Y A VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
XMPA Y A VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1
.ends inv_select

.subckt inv_clock A Y VDD VSS
XMNA Y A VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
XMPA Y A VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1
.ends inv_clock

.subckt inv_feedback A Y VDD VSS
XMNA Y A VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1
XMPA Y A VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2
.ends inv_feedback

.subckt dac_stage INP INN OUTP OUTN UP DN PS PSD PRD VREFP VREFN VCM VCMI IBIAS VDD VSS
XCAP TOPP TOPN B1P B2P B1N B2N VSS cap_array
XOTA TOPN TOPP OUTP OUTN CMC VCM IBIAS PSD PRD VDD VSS ota_fc
XSTOPP TOPP VCMI PS VSS sw_top
XSTOPN TOPN VCMI PS VSS sw_top
XSINP B1P INP PSD PSDB VDD VSS sw_in
XSINN B1N INN PSD PSDB VDD VSS sw_in
XSREFPP B2P VREFP SPOS SPOSB VDD VSS sw_refp
XSREFNP B2P VREFN SNEG VSS sw_refn
XSCMP B2P VCM SZERO SZEROB VDD VSS sw_refm
XSREFNN B2N VREFN SPOS VSS sw_refn
XSREFPN B2N VREFP SNEG SNEGB VDD VSS sw_refp
XSCMN B2N VCM SZERO SZEROB VDD VSS sw_refm
XSFB1P B1P OUTP PRD PRDB VDD VSS sw_fb
XSFB2P B2P OUTP PRD PRDB VDD VSS sw_fb
XSFB1N B1N OUTN PRD PRDB VDD VSS sw_fb
XSFB2N B2N OUTN PRD PRDB VDD VSS sw_fb
XSRESET OUTP OUTN PSD PSDB VDD VSS sw_reset
XIUP UP UPB VDD VSS inv_code
XIDN DN DNB VDD VSS inv_code
XNPOS UPB DN DPOS VDD VSS nor2_code
XNNEG DNB UP DNEG VDD VSS nor2_code
XNZERO DPOS DNEG DZERO VDD VSS nor2_code
XAPOS DPOS PSD SPOSB VDD VSS nand2_code
XANEG DNEG PSD SNEGB VDD VSS nand2_code
XAZERO DZERO PSD SZEROB VDD VSS nand2_code
XIPOS SPOSB SPOS VDD VSS inv_select
XINEG SNEGB SNEG VDD VSS inv_select
XIZERO SZEROB SZERO VDD VSS inv_select
XIPSD PSD PSDB VDD VSS inv_clock
XIPRD PRD PRDB VDD VSS inv_feedback
.ends dac_stage
