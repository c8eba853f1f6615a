* balance_no_topp: the stage of balance_stage_flat.spice with its P summing net named SUMP, so it has no TOPP

.subckt dac_stage INP INN OUTP OUTN UP DN PS PSD PRD VREFP VREFN VCM VCMI IBIAS VDD VSS
R0 VDD OUTP 100k
G0 OUTP VSS CMC VSS 10u
R1 VDD OUTN 100k
G1 OUTN VSS CMC VSS 10u
R2 SUMP VCMI 10k
R3 TOPN VCMI 10k
C0 SUMP VSS 200f
C1 TOPN VSS 195f
C2 OUTP CMC 10f
C3 OUTN CMC 10f
R4 OUTP OUTN 2k
R5 IBIAS VSS 70k
C4 CMC VSS 10f
.ends dac_stage
