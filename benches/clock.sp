* clock: phases of the clock generator into the pipeline's loads

* CLK is an ideal 10 MHz square wave. Each output carries the capacitance of the pins that it
* drives in a row of eight stages and the hold, measured on the extracted dac_stage and dac_hold at
* tt with 1 V at 1 MHz on one pin at a time, at both logic levels, the larger kept (the clock report
* gives the figures), plus 60 fF for 1.2 mm of met4 along the row:
*   P1  = 4 x PS (43.9 fF) + hold PS (39.3 fF) + wiring                      = 0.28 pF
*   P2  = 4 x PS (43.9 fF) + hold PT (39.2 fF) + wiring                      = 0.28 pF
*   P1D = 4 x PSD (139.4 fF) + 4 x PRD (263.5 fF) + hold PSD (167.9 fF) + wiring = 1.84 pF
*   P2D = 4 x PRD (263.5 fF) + 4 x PSD (139.4 fF) + hold PTD (233.1 fF) + wiring = 1.91 pF
* One warm-up period is followed by four measured ones. benches/clock_post.py reads clock.dat.
.param cp1=0.28p cp2=0.28p cp1d=1.84p cp2d=1.91p
VDD vdd 0 {vdd}
VCLK clk 0 pulse(0 {vdd} 0 0.1n 0.1n 49.9n 100n)
XDUT clk p1 p2 p1d p2d vdd 0 dac_clock
CP1 p1 0 {cp1}
CP2 p2 0 {cp2}
CP1D p1d 0 {cp1d}
CP2D p2d 0 {cp2d}

.control
set num_threads=1
tran 10p 500n
meas tran supply_avg avg i(vdd) from=100n to=500n
let supply_ua = -supply_avg*1e6
print supply_ua
let vdd = v(vdd)
set wr_singlescale
set wr_vecnames
wrdata clock.dat clk p1 p2 p1d p2d vdd
.endc
.end
