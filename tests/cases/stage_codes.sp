* stage_codes: reference currents of the 2-C stage over three periods at one code
* The test prepends the models, the stage and XDUT, and sets the code levels up and dn.
VREFP vrefp 0 1.3
VREFN vrefn 0 0.5
VCM vcm 0 0.9
VCMI vcmi 0 0.24
IBIAS vdd ibias 10u
VP1 p1 0 pulse(0 1.8 0.95n 0.1n 0.1n 47.9n 100n)
VP1D p1d 0 pulse(0 1.8 1.95n 0.1n 0.1n 47.9n 100n)
VP2D p2d 0 pulse(0 1.8 51.95n 0.1n 0.1n 47.9n 100n)
VUP up 0 {up}
VDN dn 0 {dn}
BINP inp 0 V = 0.9 + 0.2*sin(2*pi*3meg*time)
BINN inn 0 V = 0.9 - 0.2*sin(2*pi*3meg*time)
CLP outp 0 0.1p
CLN outn 0 0.1p
.ic v(outp)=0.9 v(outn)=0.9 v(xdut.cmc)=0.71 v(xdut.topp)=0.24 v(xdut.topn)=0.24

.control
set num_threads=1
tran 0.1n 300n 0 0.1n
let refp_ua = 1e6*abs(i(vrefp))
let refn_ua = 1e6*abs(i(vrefn))
meas tran refp_peak_ua max refp_ua from=1n to=300n
meas tran refn_peak_ua max refn_ua from=1n to=300n
print refp_peak_ua refn_peak_ua
.endc
.end
