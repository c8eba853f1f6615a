* tgate replaced by an ideal 4 kOhm resistor, for the hand check of the time constant

.subckt tgate_resistor A B EN VDD VSS
R1 A B 4k
.ends tgate_resistor
