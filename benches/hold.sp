* hold: 10 MHz sample and transfer of the Nicollini hold behind stage 8

.param vcmi=0.24 vcm=0.9 vrefp=1.3 vrefn=0.5
VDD vdd 0 {vdd}
VDD8 vdd8 0 {vdd}
VREFP vrefp 0 {vrefp}
VREFN vrefn 0 {vrefn}
VCM vcm 0 {vcm}
VCMI vcmi 0 {vcmi}
IBIAS vdd ibias 10u
IBIAS8 vdd8 bias8 10u

* Phases: early high from 1 ns to 49 ns and 51 ns to 99 ns, delayed 1 ns later
VP1 p1 0 pulse(0 {vdd} 0.95n 0.1n 0.1n 47.9n 100n)
VP1D p1d 0 pulse(0 {vdd} 1.95n 0.1n 0.1n 47.9n 100n)
VP2 p2 0 pulse(0 {vdd} 50.95n 0.1n 0.1n 47.9n 100n)
VP2D p2d 0 pulse(0 {vdd} 51.95n 0.1n 0.1n 47.9n 100n)

* Input difference and code of stage 8, one entry per period
* They change at 25 ns, while stage 8 redistributes, so they stay steady through its sampling phase
* until PSD falls at 100 ns. The step also comes 24 ns before the hold's top plates open at 49 ns,
* so what it couples through the open input switches has settled by then.
VIND vind 0 pwl(0 0 125n 0 125.1n 0.4 225n 0.4 225.1n -0.8 325n -0.8 325.1n 0.8 425n 0.8 425.1n -0.8
+ 525n -0.8 525.1n 0.8 725n 0.8 725.1n 0 825n 0 825.1n -0.8 1025n -0.8 1025.1n 0 1225n 0 1225.1n 0.4
+ 1325n 0.4 1325.1n -0.4)
VUPL upl 0 pwl(0 0 325n 0 325.1n 1 425n 1 425.1n 0 525n 0 525.1n 1 625n 1 625.1n 0 725n 0 725.1n 1
+ 825n 1 825.1n 0 925n 0 925.1n 1 1025n 1 1025.1n 0 1225n 0 1225.1n 1 1325n 1 1325.1n 0)
VDNL dnl 0 pwl(0 0 225n 0 225.1n 1 325n 1 325.1n 0 425n 0 425.1n 1 525n 1 525.1n 0 625n 0 625.1n 1
+ 725n 1 725.1n 0 825n 0 825.1n 1 925n 1 925.1n 0 1025n 0 1025.1n 1 1125n 1 1125.1n 0)
BINP in8p 0 V = {vcm} + v(vind)/2
BINN in8n 0 V = {vcm} - v(vind)/2
BUP up 0 V = {vdd}*v(upl)
BDN dn 0 V = {vdd}*v(dnl)

* Stage 8 on the even phases, the hold under test and its loads
* Stage 8 redistributes on the delayed phase 1 while the hold samples it, so it carries the hold's CS.
XSTAGE8 in8p in8n inp inn up dn p2 p2d p1d vrefp vrefn vcm vcmi bias8 vdd8 0 dac_stage
XDUT inp inn outp outn p1 p1d p2 p2d vcmi vcm ibias vdd 0 dac_hold
CLP outp 0 1p
CLN outn 0 1p

* Start both at the settled common mode
.ic v(inp)=0.9 v(inn)=0.9 v(xstage8.cmc)=0.71 v(xstage8.topp)={vcmi} v(xstage8.topn)={vcmi}
+ v(outp)=0.9 v(outn)=0.9 v(xdut.cmc)=0.71 v(xdut.sump)={vcmi} v(xdut.sumn)={vcmi}

.control
set num_threads=1
tran 0.1n 1452n 0 0.1n

* Supply of the hold alone over the measured periods, its bias included
meas tran supply_avg avg i(vdd) from=400n to=1400n
let supply_ua = -supply_avg*1e6
print supply_ua

* Write the waveforms for benches/hold_post.py
let vin8 = v(in8p) - v(in8n)
let v8 = v(inp) - v(inn)
let vout = v(outp) - v(outn)
let vref = v(vrefp) - v(vrefn)
let up = v(up)
let dn = v(dn)
let ps = v(p1)
let psd = v(p1d)
let ptd = v(p2d)
let psd8 = v(p2d)
let prd8 = v(p1d)
let vdd = v(vdd)
set wr_singlescale
set wr_vecnames
wrdata hold.dat vin8 v8 vout vref up dn ps psd ptd psd8 prd8 vdd
.endc
.end
