* settle: 10 MHz settling of the 2-C stage into the next stage

* XDUT is an odd stage: it samples while CLK is high (PS, PSD) and redistributes on PRD, the
* delayed second phase. XNEXT runs on the opposite phases, so XDUT sees the next stage's C1,
* switches and wiring. The input difference and the code change at 75 ns into each period, while
* XDUT redistributes. Four warm-up periods let the common mode settle, then eleven periods are
* measured: full-scale steps of both signs, D = 0, both signs of D with both signs of input, and
* zero output from full-scale input. benches/settle_post.py reads settle.dat.
.param vcmi=0.24 vcm=0.9 vrefp=1.3 vrefn=0.5
VDD vdd 0 {vdd}
VDDN vddn 0 {vdd}
VREFP vrefp 0 {vrefp}
VREFN vrefn 0 {vrefn}
VCM vcm 0 {vcm}
VCMI vcmi 0 {vcmi}
IBIAS vdd ibias 10u
INBIAS vddn nbias 10u

* Phases: early high from 1 ns to 49 ns and 51 ns to 99 ns, delayed 1 ns later
VP1 p1 0 pulse(0 {vdd} 0.95n 0.1n 0.1n 47.9n 100n)
VP1D p1d 0 pulse(0 {vdd} 1.95n 0.1n 0.1n 47.9n 100n)
VP2 p2 0 pulse(0 {vdd} 50.95n 0.1n 0.1n 47.9n 100n)
VP2D p2d 0 pulse(0 {vdd} 51.95n 0.1n 0.1n 47.9n 100n)

* Input difference and code, one entry per period
VIND vind 0 pwl(0 0 175n 0 175.1n 0.2 275n 0.2 275.1n -0.2 375n -0.2 375.1n -0.8 475n -0.8 475.1n 0.8
+ 575n 0.8 575.1n -0.8 675n -0.8 675.1n 0.4 775n 0.4 775.1n 0.8 875n 0.8 875.1n -0.8 975n -0.8
+ 975.1n 0.6 1075n 0.6 1075.1n -0.6 1175n -0.6 1175.1n -0.4 1275n -0.4 1275.1n 0.8 1375n 0.8
+ 1375.1n -0.8)
VUPL upl 0 pwl(0 0 475n 0 475.1n 1 575n 1 575.1n 0 875n 0 875.1n 1 1075n 1 1075.1n 0 1275n 0
+ 1275.1n 1 1375n 1 1375.1n 0)
VDNL dnl 0 pwl(0 0 375n 0 375.1n 1 475n 1 475.1n 0 575n 0 575.1n 1 675n 1 675.1n 0 775n 0 775.1n 1
+ 875n 1 875.1n 0 1075n 0 1075.1n 1 1175n 1 1175.1n 0 1375n 0 1375.1n 1)
BINP inp 0 V = {vcm} + v(vind)/2
BINN inn 0 V = {vcm} - v(vind)/2
BUP up 0 V = {vdd}*v(upl)
BDN dn 0 V = {vdd}*v(dnl)

* Stage under test and its load
XDUT inp inn outp outn up dn p1 p1d p2d vrefp vrefn vcm vcmi ibias vdd 0 dac_stage
XNEXT outp outn nextp nextn 0 0 p2 p2d p1d vrefp vrefn vcm vcmi nbias vddn 0 dac_stage

* Start both stages at the settled common mode
.ic v(outp)=0.9 v(outn)=0.9 v(xdut.cmc)=0.71 v(xdut.topp)={vcmi} v(xdut.topn)={vcmi}
+ v(nextp)=0.9 v(nextn)=0.9 v(xnext.cmc)=0.71 v(xnext.topp)={vcmi} v(xnext.topn)={vcmi}

.control
set num_threads=1
tran 0.1n 1500n 0 0.1n

* Supply of the stage under test over the measured periods, its bias included
meas tran supply_avg avg i(vdd) from=400n to=1500n
let supply_ua = -supply_avg*1e6
print supply_ua

* Write the waveforms for the post script
let vin = v(inp) - v(inn)
let vout = v(outp) - v(outn)
let vref = v(vrefp) - v(vrefn)
let up = v(up)
let dn = v(dn)
let psd = v(p1d)
let prd = v(p2d)
let vdd = v(vdd)
set wr_singlescale
set wr_vecnames
wrdata settle.dat vin vout vref up dn psd prd vdd
.endc
.end
