* dac_bias stand-in for the bias bench: ideal output currents of 10 uA, each off by its own
* fraction error1 to error9 and moving with VDD by its own fraction slope1 to slope9 per volt
.param error1=0 error2=0 error3=0 error4=0 error5=0 error6=0 error7=0 error8=0 error9=0
.param slope1=0 slope2=0 slope3=0 slope4=0 slope5=0 slope6=0 slope7=0 slope8=0 slope9=0

.subckt dac_bias IIN OUT1 OUT2 OUT3 OUT4 OUT5 OUT6 OUT7 OUT8 OUT9 VDD VSS
RIN IIN VSS 70k
B1 VDD OUT1 I = 10u * (1 + error1 + slope1 * (v(VDD) - vdd))
B2 VDD OUT2 I = 10u * (1 + error2 + slope2 * (v(VDD) - vdd))
B3 VDD OUT3 I = 10u * (1 + error3 + slope3 * (v(VDD) - vdd))
B4 VDD OUT4 I = 10u * (1 + error4 + slope4 * (v(VDD) - vdd))
B5 VDD OUT5 I = 10u * (1 + error5 + slope5 * (v(VDD) - vdd))
B6 VDD OUT6 I = 10u * (1 + error6 + slope6 * (v(VDD) - vdd))
B7 VDD OUT7 I = 10u * (1 + error7 + slope7 * (v(VDD) - vdd))
B8 VDD OUT8 I = 10u * (1 + error8 + slope8 * (v(VDD) - vdd))
B9 VDD OUT9 I = 10u * (1 + error9 + slope9 * (v(VDD) - vdd))
.ends dac_bias
