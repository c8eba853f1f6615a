* balance_stage: a stage of ideal elements and known capacitors for the stage_balance bench tests

.subckt balance_load OUT CMC VDD VSS
RLOAD1 VDD MID 50k
RLOAD2 MID OUT 50k
GSINK OUT VSS CMC VSS 10u
.ends balance_load

.subckt balance_core TOPP TOPN OUTP OUTN CMC VCMI VDD VSS
XLOADP OUTP CMC VDD VSS balance_load
XLOADN OUTN CMC VDD VSS balance_load
RTOPP TOPP VCMI 10k
RTOPN TOPN VCMI 10k
CTOPP TOPP VSS 200f
CTOPN TOPN VSS 195f
CAVGP OUTP CMC 10f
CAVGN OUTN CMC 10f
.ends balance_core

.subckt dac_stage INP INN OUTP OUTN UP DN PS PSD PRD VREFP VREFN VCM VCMI IBIAS VDD VSS
XCORE TOPP TOPN OUTP OUTN CMC VCMI VDD VSS balance_core
RRESET OUTP OUTN 2k
RBIAS IBIAS VSS 70k
CCMC CMC VSS 10f
COUTP OUTP VSS 50f
COUTN OUTN VSS 53f
CCROSS TOPP OUTN 1f
RINP INP B1P 1k
RINN INN B1N 1k
C1P B1P TOPP 31f
C1N B1N TOPN 28f
.ends dac_stage
