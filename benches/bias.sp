* bias: mirror error and supply sensitivity of the bias distribution

* 10 uA flows from VDD into IIN. Each output sources its current through a 0 V sense source into a
* copy of the stage's input diode MBN (w = 6.56 um, l = 2 um, two fingers, from
* akims/blocks/designs/ota_fc.toml), so every output sits at the level of a stage's IBIAS pin.
* mirror_error_pct is the largest |Iout / Iin - 1| over the nine outputs at the corner's VDD.
* supply_sensitivity_pct_per_v is the largest spread of one output current over a DC sweep of VDD
* in five steps from 20 mV below to 20 mV above the corner's level, over that output's current at
* the middle step and over the 40 mV of the sweep.
.csparam vlow={vdd-0.02}
.csparam vhigh={vdd+0.02}
VDD vdd 0 {vdd}
VSIN vdd iin_source 0
IIN iin_source iin 10u

XDUT iin out1 out2 out3 out4 out5 out6 out7 out8 out9 vdd 0 dac_bias

* Stage input diodes
VS1 out1 load1 0
VS2 out2 load2 0
VS3 out3 load3 0
VS4 out4 load4 0
VS5 out5 load5 0
VS6 out6 load6 0
VS7 out7 load7 0
VS8 out8 load8 0
VS9 out9 load9 0
XLOAD1 load1 load1 0 0 sky130_fd_pr__nfet_01v8 w=6.56 l=2 nf=2
XLOAD2 load2 load2 0 0 sky130_fd_pr__nfet_01v8 w=6.56 l=2 nf=2
XLOAD3 load3 load3 0 0 sky130_fd_pr__nfet_01v8 w=6.56 l=2 nf=2
XLOAD4 load4 load4 0 0 sky130_fd_pr__nfet_01v8 w=6.56 l=2 nf=2
XLOAD5 load5 load5 0 0 sky130_fd_pr__nfet_01v8 w=6.56 l=2 nf=2
XLOAD6 load6 load6 0 0 sky130_fd_pr__nfet_01v8 w=6.56 l=2 nf=2
XLOAD7 load7 load7 0 0 sky130_fd_pr__nfet_01v8 w=6.56 l=2 nf=2
XLOAD8 load8 load8 0 0 sky130_fd_pr__nfet_01v8 w=6.56 l=2 nf=2
XLOAD9 load9 load9 0 0 sky130_fd_pr__nfet_01v8 w=6.56 l=2 nf=2

.control
set num_threads=1

* Mirror error at the corner's VDD
op
let iin = i(vsin)
let error = 0
foreach index 1 2 3 4 5 6 7 8 9
  let output_error = abs(i(vs$index) / iin - 1)
  if output_error > error
    let error = output_error
  end
end
let mirror_error_pct = 100 * error
print mirror_error_pct

* Largest spread of one output over the VDD sweep
dc vdd $&vlow $&vhigh 0.01
let spread = 0
foreach index 1 2 3 4 5 6 7 8 9
  let current = i(vs$index)
  let output_spread = (vecmax(current) - vecmin(current)) / current[2]
  if output_spread > spread
    let spread = output_spread
  end
end
let supply_sensitivity_pct_per_v = 100 * spread / ($&vhigh - $&vlow)
print supply_sensitivity_pct_per_v
.endc
.end
