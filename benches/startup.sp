* startup: CMFB start-up of the 2-C stage as VDD ramps with the clock running

* VDD ramps from 0 V to its corner value in 1 us and every node starts at 0 V (uic), so every
* capacitor starts uncharged. The phases, the references, VCM and VCMI follow VDD, as a clock
* buffer and the reference buffers on the same supply would, and IBIAS is 10 uA from VDD. XNEXT
* runs on the opposite phases as the next stage. The run covers 30 periods after the ramp, and
* benches/startup_post.py reads startup.dat.
.param vcmi=0.24 vcm=0.9 vrefp=1.3 vrefn=0.5
VDD vdd 0 pwl(0 0 1u {vdd})
VDDN vddn 0 pwl(0 0 1u {vdd})
BREFP vrefp 0 V = {vrefp}*v(vdd)/{vdd}
BREFN vrefn 0 V = {vrefn}*v(vdd)/{vdd}
BCM vcm 0 V = {vcm}*v(vdd)/{vdd}
BCMI vcmi 0 V = {vcmi}*v(vdd)/{vdd}
IBIAS vdd ibias 10u
INBIAS vddn nbias 10u

* Phases at unit level, scaled by VDD: early high from 1 ns to 49 ns and 51 ns to 99 ns, delayed 1 ns later
VP1U p1u 0 pulse(0 1 0.95n 0.1n 0.1n 47.9n 100n)
VP1DU p1du 0 pulse(0 1 1.95n 0.1n 0.1n 47.9n 100n)
VP2U p2u 0 pulse(0 1 50.95n 0.1n 0.1n 47.9n 100n)
VP2DU p2du 0 pulse(0 1 51.95n 0.1n 0.1n 47.9n 100n)
BP1 p1 0 V = v(vdd)*v(p1u)
BP1D p1d 0 V = v(vdd)*v(p1du)
BP2 p2 0 V = v(vdd)*v(p2u)
BP2D p2d 0 V = v(vdd)*v(p2du)

* Stage under test at D = 0 with zero input, and its load
XDUT vcm vcm outp outn 0 0 p1 p1d p2d vrefp vrefn vcm vcmi ibias vdd 0 dac_stage
XNEXT outp outn nextp nextn 0 0 p2 p2d p1d vrefp vrefn vcm vcmi nbias vddn 0 dac_stage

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
