* dac_bias stand-in for the bias bench with OUT9 missing from its ports
.subckt dac_bias IIN OUT1 OUT2 OUT3 OUT4 OUT5 OUT6 OUT7 OUT8 VDD VSS
RIN IIN VSS 70k
I1 VDD OUT1 10u
I2 VDD OUT2 10u
I3 VDD OUT3 10u
I4 VDD OUT4 10u
I5 VDD OUT5 10u
I6 VDD OUT6 10u
I7 VDD OUT7 10u
I8 VDD OUT8 10u
.ends dac_bias
