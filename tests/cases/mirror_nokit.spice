* mirror calling a device from a kit that does not exist

.subckt mirror_nokit IN OUT1 OUT2 VSS
XMIN IN IN VSS VSS nokit_nfet w=2 l=1 nf=2
XMOUT1 OUT1 IN VSS VSS nokit_nfet w=2 l=1 nf=2
XMOUT2 OUT2 IN VSS VSS nokit_nfet w=4 l=1 nf=4
.ends mirror_nokit
