* balance_stage_flat: the stage of balance_stage.spice in the extracted form, flat, with the elements
* renumbered, X1/N written as x1_n, the inner nets in lower case and the port list split

.subckt dac_stage INP INN OUTP OUTN UP DN PS PSD PRD
* supplies and references
+ VREFP VREFN VCM VCMI IBIAS VDD VSS
R0 VDD xcore_xloadp_mid 50k
R1 xcore_xloadp_mid OUTP 50k
G0 OUTP VSS cmc VSS 10u
R2 VDD xcore_xloadn_mid 50k
R3 xcore_xloadn_mid OUTN 50k
G1 OUTN VSS cmc VSS 10u
R4 topp VCMI 10k
R5 topn VCMI 10k
C0 topp VSS 200f
C1 topn VSS 195f
C2 OUTP cmc 10f
C3 OUTN cmc 10f
R6 OUTP OUTN 2k
R7 IBIAS VSS 70k
C4 cmc VSS 10f
C5 OUTP VSS 50f
C6 OUTN VSS 53f
C7 topp OUTN 1f
R8 INP b1p 1k
R9 INN b1n 1k
C8 b1p topp 31f
C9 b1n topn 28f
.ends dac_stage
