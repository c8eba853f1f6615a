* settle_ideal: behavioural 2-C stage on the ideal 10 MHz phases, with an output offset

* The input is held when PS falls and the code when PSD falls. While PRD is high the differential
* output settles through 0.5 ns to (vin + D vref)/2, and the OTA reset brings it back to zero while
* PRD is low. The offset is added to the differential output in both phases.
.param offset=0
.model hold sw vt=0.9 vh=0.05 ron=1 roff=1e12

* Supplies and references
VDD vdd 0 1.8
VREFP vrefp 0 1.3
VREFN vrefn 0 0.5
VCM vcm 0 0.9

* Phases
VPS ps 0 PULSE(0 1.8 1n 0.1n 0.1n 47.9n 100n)
VPSD psd 0 PULSE(0 1.8 2n 0.1n 0.1n 47.9n 100n)
VPRD prd 0 PULSE(0 1.8 52n 0.1n 0.1n 47.9n 100n)

* Input and code, changed at 75 ns of each period while the stage redistributes
VDIFF vdiff 0 PWL(0 0
+ 75n 0 76n 0.4
+ 175n 0.4 176n -0.4
+ 275n -0.4 276n 0.8
+ 475n 0.8 476n -0.8
+ 575n -0.8 576n 0.8
+ 675n 0.8 676n -0.8
+ 775n -0.8 776n 0.8
+ 875n 0.8 876n -0.4
+ 975n -0.4 976n 0.4
+ 1075n 0.4 1076n -0.8
+ 1175n -0.8 1176n 0.3
+ 1275n 0.3 1276n 0.5
+ 1375n 0.5 1376n -0.6
+ 1475n -0.6 1476n -0.8)
VUP up 0 PWL(0 0
+ 75n 0 75.1n 1.8
+ 175n 1.8 175.1n 0
+ 475n 0 475.1n 1.8
+ 675n 1.8 675.1n 0
+ 875n 0 875.1n 1.8
+ 975n 1.8 975.1n 0
+ 1175n 0 1175.1n 1.8
+ 1375n 1.8 1375.1n 0
+ 1475n 0 1475.1n 1.8)
VDN dn 0 PWL(0 0
+ 175n 0 175.1n 1.8
+ 275n 1.8 275.1n 0
+ 375n 0 375.1n 1.8
+ 475n 1.8 475.1n 0
+ 675n 0 675.1n 1.8
+ 775n 1.8 775.1n 0
+ 975n 0 975.1n 1.8
+ 1075n 1.8 1075.1n 0
+ 1175n 0 1175.1n 1.8
+ 1275n 1.8 1275.1n 0
+ 1375n 0 1375.1n 1.8)
BINP inp 0 V = v(vcm) + v(vdiff)/2
BINN inn 0 V = v(vcm) - v(vdiff)/2

* Sampling switches
SINP inp hinp ps 0 hold
CINP hinp 0 1p
SINN inn hinn ps 0 hold
CINN hinn 0 1p
SUP up hup psd 0 hold
CUP hup 0 1p
SDN dn hdn psd 0 hold
CDN hdn 0 1p

* Redistribution
BCODE code 0 V = (v(hup) > v(vdd)/2 ? 1 : 0) - (v(hdn) > v(vdd)/2 ? 1 : 0)
BTARGET target 0 V = v(prd) > 0.9 ? (v(hinp) - v(hinn) + v(code) * (v(vrefp) - v(vrefn))) / 2 : 0
RSETTLE target dout 500
CSETTLE dout 0 1p
BOUTP outp 0 V = v(vcm) + (v(dout) + {offset})/2
BOUTN outn 0 V = v(vcm) - (v(dout) + {offset})/2

.control
set num_threads=1
tran 0.5n 1605n
let vin = v(inp) - v(inn)
let vout = v(outp) - v(outn)
let vref = v(vrefp) - v(vrefn)
let up = v(up)
let dn = v(dn)
let psd = v(psd)
let prd = v(prd)
let vdd = v(vdd)
set wr_singlescale
set wr_vecnames
wrdata settle.dat vin vout vref up dn psd prd vdd
.endc
.end
