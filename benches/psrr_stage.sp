* psrr_stage: supply rejection of the 2-C stage at 1 MHz

* XDUT is an odd stage loaded by XNEXT on the opposite phases, as in the settle bench, and both
* run from VDD with a 20 mV sine at 1 MHz on it from t = 0. The phases and the code follow the
* rippled VDD, as a buffer on that rail would drive them, while VREFP, VREFN, VCM, VCMI and both
* IBIAS currents are ideal. Three constant levels run one after the other: D = +1 with +0.8 V in,
* D = -1 with -0.8 V in, and D = 0 with 0 V in. Each runs 1 us of warm-up and two ripple periods,
* and benches/psrr_stage_post.py reads psrr_pos.dat, psrr_neg.dat and psrr_zero.dat.
.param vcmi=0.24 vcm=0.9 vrefp=1.3 vrefn=0.5
.param ripple=20m
.param cmc0=0.71
.param vdiff=0.8 uplevel=1 dnlevel=0

* Keep the simulator's own noise well under the output tone, which is 2 uV to 10 uV with the CMFB
* on the sinks. At reltol 1e-5 the noise was about 0.5 uV, which moved the tone at ss_hot by 1.5 dB.
.options reltol=1e-6

* Ripple the supply, and keep the references and both bias currents clean
VDD vdd 0 sin({vdd} {ripple} 1meg 0 0)
VREFP vrefp 0 {vrefp}
VREFN vrefn 0 {vrefn}
VCM vcm 0 {vcm}
VCMI vcmi 0 {vcmi}
IBIAS vdd ibias 10u
INBIAS vdd nbias 10u

* Scale unit-level phases by VDD: early high from 1 ns to 49 ns and 51 ns to 99 ns, delayed 1 ns later
VP1U p1u 0 pulse(0 1 0.95n 0.1n 0.1n 47.9n 100n)
VP1DU p1du 0 pulse(0 1 1.95n 0.1n 0.1n 47.9n 100n)
VP2U p2u 0 pulse(0 1 50.95n 0.1n 0.1n 47.9n 100n)
VP2DU p2du 0 pulse(0 1 51.95n 0.1n 0.1n 47.9n 100n)
BP1 p1 0 V = v(vdd)*v(p1u)
BP1D p1d 0 V = v(vdd)*v(p1du)
BP2 p2 0 V = v(vdd)*v(p2u)
BP2D p2d 0 V = v(vdd)*v(p2du)

* Hold the input and the code, the code scaled by VDD
VINP inp 0 {vcm + vdiff/2}
VINN inn 0 {vcm - vdiff/2}
BUP up 0 V = {uplevel}*v(vdd)
BDN dn 0 V = {dnlevel}*v(vdd)

* Load the stage under test with the next stage
XDUT inp inn outp outn up dn p1 p1d p2d vrefp vrefn vcm vcmi ibias vdd 0 dac_stage
XNEXT outp outn nextp nextn 0 0 p2 p2d p1d vrefp vrefn vcm vcmi nbias vdd 0 dac_stage

* Start both stages at the settled common mode
.ic v(outp)=0.9 v(outn)=0.9 v(xdut.cmc)={cmc0} v(xdut.topp)={vcmi} v(xdut.topn)={vcmi}
+ v(nextp)=0.9 v(nextn)=0.9 v(xnext.cmc)={cmc0} v(xnext.topp)={vcmi} v(xnext.topn)={vcmi}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Run D = +1 with +0.8 V in
tran 0.1n 3050n 0 0.1n
let vout = v(outp) - v(outn)
let vocm = (v(outp) + v(outn))/2
let cmc = v(xdut.cmc)
let vdd = v(vdd)
let ps_next = v(p2)
wrdata psrr_pos.dat vout vocm cmc vdd ps_next

* Run D = -1 with -0.8 V in
alterparam vdiff=-0.8
alterparam uplevel=0
alterparam dnlevel=1
reset
tran 0.1n 3050n 0 0.1n
let vout = v(outp) - v(outn)
let vocm = (v(outp) + v(outn))/2
let cmc = v(xdut.cmc)
let vdd = v(vdd)
let ps_next = v(p2)
wrdata psrr_neg.dat vout vocm cmc vdd ps_next

* Run D = 0 with 0 V in
alterparam vdiff=0
alterparam uplevel=0
alterparam dnlevel=0
reset
tran 0.1n 3050n 0 0.1n
let vout = v(outp) - v(outn)
let vocm = (v(outp) + v(outn))/2
let cmc = v(xdut.cmc)
let vdd = v(vdd)
let ps_next = v(p2)
wrdata psrr_zero.dat vout vocm cmc vdd ps_next
.endc
.end
