* startup_hold: CMFB start-up of ota_hold as VDD ramps with the clock running

* ota_hold drives 1 pF on each output inside a flip-around network of the hold's capacitors: CA
* (one 106 fF unit) from each output to the opposite input at all times, and CS (two units) sampling
* VCM against VCMI while phase 1 is high and joined between the input and the output while phase 2
* is high. The network's switches are ideal, so that the run tests the OTA's own CMFB, whose
* switches are the kit's. The CMFB refreshes on the delayed phase 1 and shares on the delayed
* phase 2, as in the hold. VDD ramps from 0 V in 1 us with every node at 0 V, VCM and VCMI follow
* it, and benches/startup_post.py reads startup.dat over the 31 periods after the ramp.
.param vcmi=0.24 vcm=0.9 unit=106f
VDD vdd 0 pwl(0 0 1u {vdd})
BCM vcm 0 V = {vcm}*v(vdd)/{vdd}
BCMI vcmi 0 V = {vcmi}*v(vdd)/{vdd}
IBIAS vdd ibias 10u

* Phases at unit level: early high from 1 ns to 49 ns and 51 ns to 99 ns, delayed 1 ns later
VP1U p1u 0 pulse(0 1 0.95n 0.1n 0.1n 47.9n 100n)
VP1DU p1du 0 pulse(0 1 1.95n 0.1n 0.1n 47.9n 100n)
VP2U p2u 0 pulse(0 1 50.95n 0.1n 0.1n 47.9n 100n)
VP2DU p2du 0 pulse(0 1 51.95n 0.1n 0.1n 47.9n 100n)
BP1D p1d 0 V = v(vdd)*v(p1du)
BP2D p2d 0 V = v(vdd)*v(p2du)

* OTA under test and its loads
XOTA sp sn outp outn cmc vcm ibias p1d p2d vdd 0 ota_hold
CLP outp 0 1p
CLN outn 0 1p

* Hold CA in the feedback of each half
CAP outp sn {unit}
CAN outn sp {unit}

* Sample VCM on CS while phase 1 is high and flip it into the loop while phase 2 is high
.model ideal sw vt=0.5 vh=0.1 ron=100 roff=1e12
CSP tsp bsp {2*unit}
CSN tsn bsn {2*unit}
STSP tsp vcmi p1u 0 ideal
STSN tsn vcmi p1u 0 ideal
SBSP bsp vcm p1du 0 ideal
SBSN bsn vcm p1du 0 ideal
SJSP tsp sn p2u 0 ideal
SJSN tsn sp p2u 0 ideal
SFSP bsp outp p2du 0 ideal
SFSN bsn outn p2du 0 ideal

.control
set num_threads=1
tran 0.1n 4150n 0 0.1n uic

* Write the waveforms for the post script
let vocm = (v(outp) + v(outn))/2
let vcm = v(vcm)
let psd = v(p1d)
let prd = v(p2d)
let vdd = v(vdd)
set wr_singlescale
set wr_vecnames
wrdata startup.dat vocm vcm psd prd vdd
.endc
.end
