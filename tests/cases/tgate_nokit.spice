* tgate calling a device from a kit that does not exist

.subckt tgate_nokit A B EN VDD VSS
XMN A EN B VSS nokit_nfet w=2 l=0.15 nf=1
.ends tgate_nokit
