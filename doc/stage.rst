The 2-C stage
=============

``dac_stage`` is one stage of the pipelined DAC. It holds two matched
capacitors, C1 and C2, per half circuit. In the sampling phase C1 samples the
previous stage's output and C2 is switched to VREFP, VREFN or VCM by the code,
with both top plates at VCMI. In the redistribution phase both bottom plates
are switched to the output of their half, so the stage gives

    V(i) = (V(i-1) + D Vref) / 2

with Vref = V(VREFP) - V(VREFN) = 0.8 V. The stage is a schematic in this
version. Its layout is not drawn yet, so ``signoff`` judges its rows on the
schematic only and keeps the layout items open in ``signoff/pending``.

Circuit
-------

The stage contains one ``cap_array`` (C1 and C2 of both halves, 105.1 fF
each), one ``ota_fc``, fifteen switches and thirteen gates. Each switch and
each gate is a cell of its own, drawn from ``nfet_01v8`` and ``pfet_01v8``
in a closed p-tap ring with its pfets in an n-tap ring, so every one of them
passes DRC and LVS in ``signoff`` as a library cell.

The top plates of the P half (C1P with C2P) form the summing node TOPP and
drive the OTA's INN input, and TOPN drives INP. OUTP rises with INP, so the
loop through each half's capacitors is negative. The CMFB of ``ota_fc``
refreshes its capacitors on PSD (its P1) and shares them on PRD (its P2).
The opposite mapping lets the refresh edge's coupling onto CMC set the output
common mode during redistribution, which is the phase whose end the next
stage samples (design review finding 21).

Every complement is made inside the stage. One inverter makes PSDB and a
larger one makes PRDB, which drives the pfets of the four feedback switches.
The code gates combine UP and DN with PSD.

===== ===== ========= ========= =============================
UP    DN    D         C2P to    C2N to
===== ===== ========= ========= =============================
high  low   +1        VREFP     VREFN
low   high  -1        VREFN     VREFP
low   low   0         VCM       VCM
high  high  0         VCM       VCM (a code error, see below)
===== ===== ========= ========= =============================

DPOS = UP and not DN, and DNEG = DN and not UP, each from a NOR of one input
and the other's complement. DZERO is the NOR of DPOS and DNEG, so UP and DN
both high select VCM and never join two references. Each select is a NAND
with PSD and an inverter, which give the switch enable and its complement.

Ports
-----

============== ========= ===================================================
port           direction description
============== ========= ===================================================
INP, INN       in        V(i-1), the previous stage's output
OUTP, OUTN     out       V(i)
UP, DN         in        the code, held through the sampling phase
PS             in        early sampling phase, opens the top-plate switches
PSD            in        delayed sampling phase, opens the bottom-plate
                         switches and the reset switch, refreshes the CMFB
PRD            in        delayed redistribution phase, closes the feedback
                         switches and shares the CMFB capacitors
VREFP, VREFN   in        1.3 V and 0.5 V
VCM            in        0.9 V, the output common mode
VCMI           in        0.47 V, the OTA input common mode
IBIAS          in        10 uA into the pin
VDD, VSS       supply    1.8 V and ground
============== ========= ===================================================

Switches
--------

The sizes come from the on-resistance tables of ``akims/sizing/switch.py``
(see the switch sizing guide, ``doc/switches.rst``), which give each role's
worst on-resistance over the voltages it passes at the five corners and at
the crossings. All devices are at L = 0.15 um, and the widths below are
fingers times finger width.

========== ================ ===== =============== ========= =========== ==============
cell       instances        phase joins           nfet      pfet        area (um²)
========== ================ ===== =============== ========= =========== ==============
sw_top     STOPP, STOPN     PS    TOPP, TOPN to   1 x 1 um  none        22.7
                                  VCMI
sw_in      SINP, SINN       PSD   B1P, B1N to     3 x 4 um  17 x 1 um   253.2
                                  INP, INN
sw_refp    SREFPP, SREFPN   PSD   C2 to VREFP     1 x 1 um  1 x 2 um    120.8
sw_refn    SREFNP, SREFNN   PSD   C2 to VREFN     1 x 1 um  none        22.7
sw_refm    SCMP, SCMN       PSD   C2 to VCM       1 x 2 um  40 x 1 um   368.3
sw_fb      SFB1P, SFB2P,    PRD   bottom plates   6 x 4 um  34 x 1 um   376.0
           SFB1N, SFB2N           to the outputs
sw_reset   SRESET           PSD   OUTP to OUTN    1 x 4 um  1 x 1 um    137.6
========== ================ ===== =============== ========= =========== ==============

The feedback, input, reference and reset sizes are the table's choices for
the five corners and the crossings ``ss_cold`` (ss, -40 °C, 1.8 V) and
``ff_hot_low`` (ff, 85 °C, 1.62 V). Two differ. The VREFP switch keeps a
1 um nfet beside the table's 2 um pfet, so that every reference switch has
the same two-device cell. The VCM switch has a 40 um pfet, because the
table's 1 um pfet left C2 at 570 kOhm at ``ss_cold_low`` (ss, -40 °C,
1.62 V), where every D = 0 period then missed by 7.7 LSB (see Crossings).

Gates
-----

============ ========================== ========= =========== ==========
cell         instances                  nfet (um) pfet (um)   area (um²)
============ ========================== ========= =========== ==========
inv_code     IUP, IDN                   0.5       1.0         108.3
nor2_code    NPOS, NNEG, NZERO          0.5       2.0         158.0
nand2_code   APOS, ANEG, AZERO          1.0       1.0         153.0
inv_select   IPOS, INEG, IZERO          1.0       2.0         120.8
inv_clock    IPSD                       1.0       2.0         120.8
inv_feedback IPRD                       4.0       8.0         171.3
============ ========================== ========= =========== ==========

The library also holds the gates at their default sizes (``inv``, ``nand2``
and ``nor2``) and the driverless ``switch`` cell, which the stage's cells are
sized copies of.

Phase timing
------------

The stage is drawn once and used for both kinds of stage. An odd stage
samples while CLK is high and an even stage while CLK is low, with its phase
pins exchanged at the instance. The benches drive an odd stage from ideal
sources at 10 MHz, with 2 ns of non-overlap between the early phases, the
delayed phases 1 ns after them and 0.1 ns edges. The times are the 50 %
points within each 100 ns period, with CLK rising at 0 ns.

========================= ====== ====== ================================
phase                     rises  falls  pin
========================= ====== ====== ================================
early phase 1             1 ns   49 ns  PS of an odd stage
delayed phase 1           2 ns   50 ns  PSD of an odd stage, PRD of an
                                        even stage
early phase 2             51 ns  99 ns  PS of an even stage
delayed phase 2           52 ns  100 ns PRD of an odd stage, PSD of an
                                        even stage
========================= ====== ====== ================================

The next stage's top plates open at 99 ns, 1 ns before this stage's
feedback switches, so the charge those switches release never reaches the
next stage's sample. The code and the input change at 75 ns, while the stage
redistributes.

Benches
-------

``settle`` (``benches/settle.sp``) drives the stage under test and a second
``dac_stage`` on the opposite phases as its load. Four warm-up periods are
followed by eleven measured periods, which hold full-scale outputs of both
signs after each other, D = 0, both signs of D with both signs of input, and
zero output from a full-scale input. ``benches/settle_post.py`` reads the
output 0.1 ns before PRD falls through 90 %, and the input, code and Vref
where PSD fell before it, and prints ``error_lsb``, the largest
\|V(i) - (V(i-1) + D Vref)/2\| in LSB of 6.25 mV, with ``worst_period`` and
``worst_output_v``. The deck prints ``supply_ua``, the mean current of the
stage's own VDD source over the measured periods, which carries its IBIAS.

``startup`` (``benches/startup.sp``) ramps VDD from 0 V to the corner's
supply in 1 us with every node at 0 V, while the clock runs with its levels
tied to VDD. The references, VCM and VCMI follow VDD, as buffers on the same
supply would, and IBIAS is 10 uA from VDD. The run covers 31 periods after
the ramp. ``benches/startup_post.py`` prints ``settle_cycles``, the first
period after the ramp from which the output common mode at the end of every
redistribution phase stays within 10 mV of VCM (a run that never settles
prints the number of periods plus one), and the settled common-mode error at
the end of the last redistribution phase (``cm_error_mv``) and of the last
sampling phase (``cm_error_sample_mv``).

``loopgain`` (``benches/loopgain.py``) is a command. It flattens the
netlist that ``signoff`` supplies, moves the gates on TOPP and TOPN (the
OTA's input pair) to TOPP_G and TOPN_G, and checks that nothing else moved.
Its deck holds the switches in the redistribution state, loads each output
with one unit capacitor, closes the output common mode with an ideal servo
on CMC through 1e15 H, holds the output difference at zero with a second
servo on the summing nodes' DC paths to VCMI, and breaks the loop between
each summing net and its gate net with a voltage and a current injection,
combined as 1/(1 + T) = 1/(1 + Tv) + 1/(1 + Ti). It prints ``loop_db`` at
1 kHz, ``unity_mhz`` and ``phase_margin_deg``.

Results
-------

The figures are from ``signoff sim signoff/dac_crossings.toml BENCH
--schematic`` for ``settle``, ``startup`` and ``loopgain``, run on
2026-12-21 on the design of this version. ``signoff run signoff/dac.toml``
on the same design gave the same row figures at the five corners.

=========== ============= ============= ============ ============== ============ ============ ================ ========== =========== ===========
corner      ``error_lsb`` worst period  worst output ``supply_ua``  ``settle_``  ``cm_``      ``cm_error_``    ``loop_``  ``unity_`` phase
                                        (V)                         ``cycles``   ``error_mv`` ``sample_mv``    ``db``     ``mhz``     margin (deg)
=========== ============= ============= ============ ============== ============ ============ ================ ========== =========== ===========
tt          0.050         7             -0.8         107.9          6            -0.5         5.3              69.1       114.6       74.0
ss_hot      0.053         15            -0.8         109.3          5            -0.4         2.9              69.1       98.0        75.7
ff_cold     0.053         6             0.8          105.7          8            -1.7         8.0              68.4       143.2       70.7
sf          0.051         7             -0.8         107.2          6            3.5          14.1             68.9       112.5       74.2
fs          0.049         15            -0.8         108.7          7            -4.6         -1.8             69.2       116.2       73.2
=========== ============= ============= ============ ============== ============ ============ ================ ========== =========== ===========

The ``stage_settle`` row (at most 0.5 LSB at tt, ``ff_cold``, sf and fs),
the ``stage_current`` row (at most 300 uA at every corner) and the
``cmfb_startup`` row (at most 20 cycles at every corner) are met on the
schematic, and so are the stretch rows ``settle_slow`` (0.053 LSB at
``ss_hot``) and ``phase_margin`` (at least 60 degrees).

The settled common-mode error at the end of redistribution follows the
offset of the CMFB, which settles with CMC - VBP equal to the output
common-mode error. In the ``ota`` bench, where an ideal servo sets CMC,
CMC - VBP is the printed ``cm_error_mv`` times the servo gain of 100, and
it agreed with the ``startup`` figure within 0.6 mV at the five corners
(for example -4.0 mV against -4.6 mV at fs), in runs of both benches on
2026-12-21. The sizing script trims the tail of ``ota_fc`` at tt so
that it needs CMC at VBP. Before that trim the stage settled at -4.1 mV at
tt, -8.3 mV at fs and -12.0 mV at ``ss_cold``, which missed the 10 mV band
there. The common mode at the end of sampling sits 3 mV to 11 mV higher than
it at every corner, in a phase that the next stage does not sample. The
charge of the CMFB's share switches, which open onto CMC when PRD falls, is
the likely cause, but no run has isolated it yet. Note that extraction adds
coupling from the clock lines to CMC, so these figures will move once the
stage is drawn.

The error of 0.05 LSB at full scale is mostly the static error of the loop.
The gain error of the stage, (V(+0.8) - V(-0.8)) / 1.6 V - 1, read -3.8e-4 at
tt in ``tests/test_stage.py``, against -3.2e-4 to -4.9e-4 from
1/(1 + A beta) with A between the ``ota`` bench's ``gain_db`` (70.9 dB) and
``gain_swing_db`` (67.0 dB) and beta = 0.90.

Crossings
---------

The ranges of the specification allow three more combinations for the
stage, which ``signoff/dac_crossings.toml`` adds as corners. They are run
outside CI with the same command as above. No row is judged at them, so
their figures below are for the design's margin.

=============== ============= ============= ================ ============ ============ ================ =========== ===========
crossing        ``error_lsb`` ``supply_ua`` ``settle_``      ``cm_``      ``cm_error_``    ``loop_db`` ``unity_``  phase
                                            ``cycles``       ``error_mv`` ``sample_mv``                ``mhz``     margin (deg)
=============== ============= ============= ================ ============ ============ ================ =========== ===========
ss_cold         0.065         106.3         14               -9.4         -5.9             70.3        153.7       64.9
ff_hot_low      0.097         108.9         5                5.2          11.4             67.0        96.2        75.6
ss_cold_low     0.095         105.2         32 (never)       -42.0        -449.0           69.9        128.3       35.0
=============== ============= ============= ================ ============ ============ ================ =========== ===========

The settling error holds at every crossing. At ``ss_cold_low`` the VCM
switch decided it, in three recorded runs of ``settle``:

============================ ====================== =======================
VCM switch (nfet, pfet)      ``error_lsb`` there     reason
============================ ====================== =======================
1 x 4 um, 1 x 1 um           7.81 (period 8, D = 0) about 570 kOhm at 0.9 V
1 x 2 um, 122 x 1 um         0.089                  10 kOhm from the table
1 x 2 um, 40 x 1 um          0.094                  kept, a third the area
============================ ====================== =======================

The other switches are near their threshold at 0.9 V there too (feedback
33 kOhm, input 67 kOhm), but the bench read at most 0.10 LSB in the periods
that pass through them, and the feedback switches' pole costs phase margin
(35 degrees) rather than settling.

Start-up fails at ``ss_cold_low``. At 1.62 V and -40 °C the input pair needs
1.09 V from source to gate, so with VCMI at 0.47 V the operating point of the
``ota`` bench leaves the tail 55 mV from source to drain against a VDSAT of
156 mV. The tail in triode needs CMC far below VBP, and the bench reads
CMC - VBP = -58 mV there (its ``cm_error_mv`` of -0.58 times the servo gain
of 100), against -8 mV at ``ss_cold``. Three recorded runs of ``startup`` at
``ss_cold_low``:

================================== ================= =============== ===================
design                             ``settle_cycles`` ``cm_error_mv`` ``cm_error_sample_mv``
================================== ================= =============== ===================
before the tail trim               32 (never)        -44.4           -469.9
tail trimmed at tt (this version)  32 (never)        -42.0           -449.0
tail trimmed, VCMI at 0.40 V       32 (never)        -19.8           -60.5
================================== ================= =============== ===================

A lower VCMI helps but does not reach the band, and it moves the point that
the sizing script chose at ``ff_cold``. The case stays open under the
crossings row of ``signoff/pending``. A VCMI that follows the supply, or a
tail with a lower saturation voltage, is the next thing to try.

Area
----

The ``stage_area`` row allows 20,000 um² and is judged once the stage is
drawn. The cells that the stage places have these areas in ``signoff run``
on this version.

======================== ============
part                     area (um²)
======================== ============
``ota_fc``               9,197
``cap_array``            1,650
15 switches              3,217
13 gates                 1,804
total before routing     15,868
======================== ============

Most of a small cell's area is its two tap rings. Gates that share one ring
would save most of the 1,804 um² of the gates.

Tests
-----

``tests/test_stage.py`` compares the stage's netlist with its golden file,
checks that every pfet enable is made inside the stage, and runs the stage
in ngspice at tt with UP and DN both high, where the peak current of VREFP
and VREFN stayed at 0.64 uA and 0.23 uA, under the 1 uA of the test, against
106 uA to 116 uA with one code high. It also runs the ``settle`` deck at tt outside ``signoff`` and
checks the gain error against 1/(1 + A beta) within 30 % of that range, and
``supply_ua`` against the ``ota`` bench's current plus the switch drivers'
C V f within 20 % (107.9 uA against 105.2 uA and 6.5 uA for 360 fF of
switch gates). ``tests/test_stage_post.py`` checks both post scripts on
an ideal behavioural stage (``tests/cases/settle_ideal.sp``, which reads
0.48 LSB with a 3 mV output offset and 0.512 LSB with 3.2 mV) and on
synthetic common-mode waveforms. ``tests/test_loopgain.py`` checks the
netlist edit and compares ``unity_mhz`` at tt with beta gm / (2 pi C_load),
with C_load from the capacitors in the netlist and the MOS junction and
overlap capacitance on the output nets from an operating point.
