* ota_hold: open-loop gain of the hold-stage OTA with its CMFB capacitors in place

* The servos and the balance runs are those of the ota bench, with 1 pF per output and the outputs
* at 0.9 V. The supply current is that of VDD at the operating point, and it includes the 10 uA of
* IBIAS.
.param vcmi=0.24 vcm=0.9 cload=1p
VDD vdd 0 {vdd}
VCM vcm 0 {vcm}
VP1 p1 0 {vdd}
VP2 p2 0 0

* Outputs at mid-swing
XDUT inp inn outp outn cmc vcm ibias p1 p2 vdd 0 ota_hold
IBIAS vdd ibias 10u
CLP outp 0 {cload}
CLN outn 0 {cload}
BCM cms 0 V = v(ibias) + 100*((v(outp) + v(outn))/2 - {vcm})
LCM cms cmc 1e15
BDM dms 0 V = -100*(v(outp) - v(outn))
LDM dms dm 1e15
CDM dm 0 1
BINP inp_dc 0 V = {vcmi} + max(-0.2, min(0.2, v(dm)))/2
BINN inn_dc 0 V = {vcmi} - max(-0.2, min(0.2, v(dm)))/2
VACP inp inp_dc dc 0 ac 0.5
VACN inn inn_dc dc 0 ac -0.5
VDRIVEP outp_drive 0 dc 0 ac 0
VDRIVEN outn_drive 0 dc 0 ac 0
CDRIVEP outp_drive outp 0
CDRIVEN outn_drive outn 0

* Start the servo near its answer, because the extracted netlist finds no operating point from zero
.nodeset v(outp)=0.9 v(outn)=0.9 v(cmc)=0.71

.control
set num_threads=1
op
let cm_error_mv = ((v(outp) + v(outn))/2 - {vcm})*1000
let supply_ua = -i(vdd)*1e6
print cm_error_mv supply_ua
ac dec 20 1 10g
let diff_db = db(v(outp) - v(outn))
meas ac gain_db find diff_db at=1
meas ac gbw_hz when diff_db=0
let gbw_mhz = gbw_hz/1e6
print gbw_mhz

* Couple the output drives
alter cdrivep = 1m
alter cdriven = 1m

* Drive INP alone
alter @vacp[acmag] = 1
alter @vacn[acmag] = 0
ac lin 1 1meg 1meg
let c_inp = imag(-i(vacp)/v(inp))/(2*pi*1meg)
set inp_plot = $curplot

* Drive INN alone
alter @vacp[acmag] = 0
alter @vacn[acmag] = 1
ac lin 1 1meg 1meg
let c_inn = imag(-i(vacn)/v(inn))/(2*pi*1meg)
set inn_plot = $curplot

* Drive OUTP alone
alter @vacn[acmag] = 0
alter @vdrivep[acmag] = 1
ac lin 1 1meg 1meg
let c_outp = imag(-i(vdrivep)/v(outp))/(2*pi*1meg)
set outp_plot = $curplot

* Drive OUTN alone
alter @vdrivep[acmag] = 0
alter @vdriven[acmag] = 1
ac lin 1 1meg 1meg
let c_outn = imag(-i(vdriven)/v(outn))/(2*pi*1meg)

* Print the differences in fF
let input_balance_ff = ({$inp_plot}.c_inp - {$inn_plot}.c_inn)*1e15
let output_balance_ff = ({$outp_plot}.c_outp - c_outn)*1e15
print input_balance_ff output_balance_ff
.endc
.end
