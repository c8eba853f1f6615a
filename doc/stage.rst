The 2-C stage
=============

``dac_stage`` is one stage of the pipelined DAC. It holds two matched
capacitors, C1 and C2, per half circuit. In the sampling phase C1 samples the
previous stage's output and C2 is switched to VREFP, VREFN or VCM by the code,
with both top plates at VCMI. In the redistribution phase both bottom plates
are switched to the output of their half, so the stage gives

    V(i) = (V(i-1) + D Vref) / 2

with Vref = V(VREFP) - V(VREFN) = 0.8 V. The stage is drawn, passes DRC
and LVS in ``signoff``, and ``signoff`` judges its rows on the extracted
netlist. This guide tells you how the stage works, how it is laid out, how
you run its benches and what you read from them.

Circuit
-------

The stage contains one ``cap_array`` (C1 and C2 of both halves, 105.1 fF
each), one ``ota_fc``, fifteen switches and thirteen gates. Each switch and
each gate is a cell of its own, drawn from ``nfet_01v8`` and ``pfet_01v8``
in a closed p-tap ring with its pfets in an n-tap ring, so every one of them
passes DRC and LVS in ``signoff`` as a library cell.

The top plates of the P half (C1P with C2P) form the summing node TOPP and
drive the OTA's INN input, and TOPN drives INP. OUTP rises with INP, so the
loop through each half's capacitors is negative. The CMFB of ``ota_fc`` acts
on the OTA's NMOS sinks. It refreshes its capacitors on PSD (its P1) and
shares them on PRD (its P2).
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
VCMI           in        0.24 V, the OTA input common mode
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

Layout
------

.. image:: dac_stage.png
   :width: 600

The layout is drawn from the same description as the schematic
(``akims/blocks/stage.py``), with the floorplan and the wiring in
``akims/blocks/stage_layout.py``. Every part is an instance: the array and
the OTA on the vertical axis, the switches of the P half on the left and
those of the N half on the right as their mirror image, and the gates with
the reset switch in one row along the bottom. Neighbouring cells share the
edges of their p-tap rings, and a closed p-tap ring tied to VSS encloses the
stage. The cells keep their own wiring in ``met1`` and ``met2``, and the
stage is wired above them in ``met3`` (vertical) and ``met4`` (horizontal)
by ``akims.placement.instances``, which refuses any wire that comes within a
layer's spacing of another net or within 1.34 um of a MIM plate.

============================ =====================================================
place                        contents
============================ =====================================================
bottom row                   the thirteen gates and SRESET, under a channel of
                             ``met4`` tracks: VSS, VDD, INP, INN, OUTP, OUTN and
                             the clock, code and select lines
middle band                  ``cap_array`` on the axis, with the switches in three
                             rows on each side (SINP and SFB1P, SREFNP, SREFPP and
                             SFB2P, STOPP and SCMP, counted outward from the array)
channel under the OTA        TOPP and TOPN, then VCMI, VREFN, VCM and VREFP, and a
                             detour track that takes OUTP and OUTN past the array
top                          ``ota_fc`` on the axis, its inputs at the middle of
                             its bottom edge
============================ =====================================================

You place stages side by side to build a pipeline row. The references, VDD
and VSS run from edge to edge at fixed heights, and each output leaves at
the right edge on the track by which the next stage's input enters at its
left edge (OUTP on INP's track, OUTN on INN's), so the row needs no wiring
between stages. The clock and code pins (PS, PSD, PRD, UP, DN) enter at the
bottom edge, and IBIAS leaves the OTA at the top edge.

Each summing node runs from its strap end at the side of the array up a
corridor between the array and its switches, with a VSS shield on ``met3``
on each side of it, and along the lowest track under the OTA to the OTA's
input. The wiring keeps every summing node at least 1 um from every clock,
code and select line, from both outputs, from the other half's plates and
from the inputs, on every routing layer, and ``tests/test_stage_layout.py``
checks the clock distance again on the flattened layout (1.8 um at the
nearest in this version). The bottom plates reach their switches on
``met4`` buses at the boundary between the lower two switch rows.

You rebuild the picture with ``python3 doc/render_layout.py
build/gds/dac_stage.gds doc/dac_stage.png --width 600``.

Benches
-------

You run one bench on the schematic at the five corners with, for example,
``signoff sim signoff/dac.toml settle --schematic``, and add ``--corner tt``
to run one corner. ``signoff run signoff/dac.toml`` runs ``settle``,
``startup`` and ``loopgain`` at every corner and judges the rows.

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
on CMC through 1e15 H from the sinks' bias level (the IBIAS node), holds the
output difference at zero with a second servo on the summing nodes' DC paths
to VCMI, and breaks the loop between each summing net and its gate net with
a voltage and a current injection, combined as
1/(1 + T) = 1/(1 + Tv) + 1/(1 + Ti). It prints ``loop_db`` at 1 kHz,
``unity_mhz`` and ``phase_margin_deg``.

``psrr_stage`` (``benches/psrr_stage.sp``) costs more CPU than CI can
spare, so it lives in ``signoff/dac_studies.toml``, which includes
``signoff/dac.toml``, and you run it with ``signoff sim
signoff/dac_studies.toml psrr_stage --schematic``. It loads the stage with a
second stage on the opposite phases, as ``settle`` does, and both run from
VDD with a 20 mV sine at 1 MHz on it. The phases and the codes are scaled by
the rippled VDD in the deck, as a buffer on that rail would drive them,
while VREFP, VREFN, VCM, VCMI and both IBIAS currents are clean. Three
transients of 3.05 us run one after the other at reltol 1e-6, at three
constant levels: D = +1 with +0.8 V in, D = -1 with -0.8 V in, and D = 0
with 0 V in. ``benches/psrr_stage_post.py`` reads the differential output,
its common mode, CMC and VDD once a period, 0.1 ns before the next stage's
PS falls through 90 %, which is where that stage's top plates open, over
the two whole ripple periods after 1 us of warm-up. The switch's own kick
moves the output by about 0.3 mV for 0.1 ns during that edge, so a reading
at the edge's 50 % point would mix it into the tone. The script fits a
constant, a linear drift and the 1 MHz sine and cosine to each set of
samples, and prints ``psrr_db`` (the lowest of the three levels, ripple over
output tone), ``psrr_pos_db``, ``psrr_neg_db``, ``psrr_zero_db``,
``output_tone_uv`` of the lowest level, ``cm_ripple_mv`` and
``cmc_ripple_mv`` (the largest 1 MHz amplitudes of the output common mode
and of CMC over the three levels). One run of the five corners takes about
8 minutes on five free cores. At reltol 1e-5 a run takes less than half
that, but the simulator's own error of about 0.5 uV then moved the tone of
``ss_hot`` (2.4 uV) by 1.5 dB. ``psrr_stage_half`` (``benches/psrr_stage_half.sp``)
is the same bench at 10 mV of ripple, for the linearity check below.

Capacitance balance
~~~~~~~~~~~~~~~~~~~

The P and N halves of the layout must give the summing nodes, the outputs
and the inputs the same wiring. ``balance`` (``benches/stage_balance.py``)
is a command that reads the capacitance of TOPP, TOPN, OUTP, OUTN, INP and
INN, so you can compare the halves. It copies the netlist that ``signoff``
supplies and adds one continuation line to the ``.subckt`` line of
``dac_stage``, which brings out TOPP, TOPN and CMC as ports. Nothing else in
the copy changes. Net names are matched without regard to case, so the flat
extracted netlist (``topp``, ``cmc``) is read in the same way as the
schematic.

The deck holds the stage in the sampling phase with code zero (PS and PSD
high, PRD, UP and DN low). Each top plate then sits at VCMI through its
switch, the open feedback switches keep C1 and C2 off the outputs, and the
reset switch joins OUTP to OUTN. Each input is joined to the bottom plate of
its C1 through the input switch, so INP and INN read C1, the input switch
and their wiring. An ideal servo sets CMC at DC through 1e15 H from the
IBIAS node, as in the ``ota`` bench, and CMC floats at 1 MHz. The bench
drives each of the six nodes in turn with 1 V at 1 MHz while the other five
are held at AC ground, and takes each capacitance from the imaginary part of
the current into the driven node. TOPP, TOPN, OUTP and OUTN are each coupled
to their own drive through 1 mF. INP and INN are held at 0.9 V by ideal
sources, which would short a coupling capacitor, so their drive is placed in
series with the DC source instead.

Note that the kit's transistor models split the channel charge of a
conducting switch unevenly between its terminals and take the higher one as
the drain. At Vds = 0, round-off would decide which output gains about
1.1 fF from the reset switch and which way each top plate moves by about
0.35 fF. The deck therefore pushes 100 nA through the reset switch and
through each top-plate switch (0.1 mV to 0.3 mV across them), runs the six
drives with each sign of the push and averages the two. The input switch
needs no push, because both of its terminals move with the drive. The bench
fails when an offset does not follow the sign of its push, when an output is
more than 50 mV from VCM, when a capacitance is not positive, when ngspice
fails or prints no figure, and when the netlist has no ``dac_stage`` or no
TOPP, TOPN or CMC in it.

Stages abut into a pipeline row with both inputs entering at the left edge
and both outputs leaving at the right edge, so the mirrored halves are not
wired alike. OUTP runs across the stage while OUTN does not, and INN runs
across the stage while INP does not. OUTP of one stage and INP of
the next are one node, so the imbalance that the row sees is the sum of the
output balance of one stage and the input balance of the next.
``pipeline_balance_ff`` gives that sum for stages that are alike. Because
the crossings lie on OUTP and on INN, ``output_balance_ff`` and
``input_balance_ff`` take opposite signs, and you should judge the layout by
``pipeline_balance_ff`` rather than by either of them.

The bench prints ten figures in fF.

======================= ==================================================
figure                  description
======================= ==================================================
``summing_balance_ff``  capacitance of TOPP less that of TOPN
``output_balance_ff``   capacitance of OUTP less that of OUTN
``input_balance_ff``    capacitance of INP less that of INN
``pipeline_balance_ff`` ``output_balance_ff`` plus ``input_balance_ff``
``topp_ff``             capacitance of TOPP
``topn_ff``             capacitance of TOPN
``outp_ff``             capacitance of OUTP
``outn_ff``             capacitance of OUTN
``inp_ff``              capacitance of INP
``inn_ff``              capacitance of INN
======================= ==================================================

You run it with ``signoff sim signoff/dac.toml balance --schematic``, and
on the extracted netlist without ``--schematic``. The figures below come
from ``signoff sim signoff/dac.toml balance --schematic --corner
tt,ss_hot,ff_cold`` and the same command with ``--corner sf,fs``, run on
2026-12-21 on the design of this version. The schematic is symmetric, so
all four balances read 0.000 fF, and the capacitances follow the MIM corner
(high at ``ss_hot``, low at ``ff_cold``). The two signs of the push differed
by 1.02 fF to 1.16 fF on each output, by 0.32 fF to 0.37 fF on each top
plate and by at most 0.002 fF on each input.

=========== =========== =========== ============== =========== =========== ==============
corner      ``topp_ff`` ``topn_ff`` ``summing_``   ``outp_ff`` ``outn_ff`` ``output_``
                                    ``balance_ff``                         ``balance_ff``
=========== =========== =========== ============== =========== =========== ==============
tt          228.571     228.571     0.000          72.530      72.530      0.000
ss_hot      258.351     258.351     0.000          76.297      76.297      0.000
ff_cold     201.335     201.335     0.000          68.884      68.884      0.000
sf          228.604     228.604     0.000          71.632      71.632      0.000
fs          228.542     228.542     0.000          73.137      73.137      0.000
=========== =========== =========== ============== =========== =========== ==============

=========== =========== =========== ============== ==============
corner      ``inp_ff``  ``inn_ff``  ``input_``     ``pipeline_``
                                    ``balance_ff`` ``balance_ff``
=========== =========== =========== ============== ==============
tt          165.499     165.499     0.000          0.000
ss_hot      183.247     183.247     0.000          0.000
ff_cold     147.069     147.069     0.000          0.000
sf          162.268     162.268     0.000          0.000
fs          167.728     167.728     0.000          0.000
=========== =========== =========== ============== ==============

Results
-------

The table gives each bench's figures per corner on the schematic and on the
extracted layout. The schematic figures are from ``signoff sim
signoff/dac.toml BENCH --schematic``, and the extracted ones from
``signoff sim signoff/dac.toml BENCH`` for ``settle``, ``startup``,
``loopgain`` and ``balance``, all run on 2026-12-21 on the design of this
version. ``signoff run signoff/dac.toml`` on the same design judged the
rows on the extracted figures.

=========== ============= ============= ============= ============= ============= ============= ============= =============
corner      ``error_lsb``               ``supply_ua``               ``settle_cycles``           ``cm_error_mv``
----------- --------------------------- --------------------------- --------------------------- ---------------------------
\           schematic     extracted     schematic     extracted     schematic     extracted     schematic     extracted
=========== ============= ============= ============= ============= ============= ============= ============= =============
tt          0.050         0.087         107.0         113.4         7             6             2.5           -0.6
ss_hot      0.051         0.093         108.1         113.6         6             5             1.5           -1.5
ff_cold     0.063         0.113         104.6         112.3         8             7             3.5           0.0
sf          0.055         0.096         108.8         115.2         9             7             8.6           2.5
fs          0.048         0.092         105.1         111.7         6             6             -1.9          -3.1
=========== ============= ============= ============= ============= ============= ============= ============= =============

=========== ============= ============= ============= ============= ============= ============= ============= =============
corner      ``cm_error_sample_mv``      ``loop_db``                 ``unity_mhz``               phase margin (deg)
----------- --------------------------- --------------------------- --------------------------- ---------------------------
\           schematic     extracted     schematic     extracted     schematic     extracted     schematic     extracted
=========== ============= ============= ============= ============= ============= ============= ============= =============
tt          8.8           -6.1          68.9          68.2          103.9         61.7          73.8          77.1
ss_hot      6.5           -7.5          68.9          68.2          86.8          52.4          75.6          77.9
ff_cold     11.7          -4.2          68.3          67.6          130.3         75.9          70.8          75.8
sf          19.4          -0.7          68.7          68.2          108.3         64.6          73.5          77.2
fs          2.1           -9.8          69.1          68.2          100.4         59.6          74.1          77.0
=========== ============= ============= ============= ============= ============= ============= ============= =============

Every row that ``signoff`` judges on the stage is met on the extracted
layout at every corner where it is judged: ``stage_settle`` (at most
0.5 LSB at tt, ``ff_cold``, sf and fs, at most 0.113 LSB), ``stage_current``
(at most 300 uA, at most 115.2 uA), ``cmfb_startup`` (at most 20 cycles, at
most 7) and ``stage_area`` (below). So are the stretch rows ``settle_slow``
(0.093 LSB at ``ss_hot``) and ``phase_margin`` (at least 60 degrees, at
least 75.8). The settled common mode at the end of redistribution lies
within 3.1 mV of VCM at every corner after extraction, inside the 5 mV that
the start-up row's margin asks for. At the end of sampling it lies 0.7 mV
to 9.8 mV below VCM, and the next stage does not sample in that phase.

The wiring adds about 30 fF to each summing node and about 140 fF to each
output (``balance`` reads 259 fF on TOPP and 217 fF on OUTP at tt, against
229 fF and 73 fF on the schematic), which lowers the loop's unity-gain
frequency by about 40 % and doubles the settling error, still a fifth of
the row. Most of the output's wiring is its run down to the channel over
the gates, where the reset switch sits and both outputs leave the stage.
The extracted error shows a small offset between the halves as well as the
loop's static error: at tt the output reads -0.79946 V for -0.8 V and
+0.79983 V for +0.8 V.

The summing nodes are balanced within 0.17 fF at every corner (TOPP less
TOPN). The outputs are not: OUTP carries 13.2 fF to 13.6 fF more than OUTN,
because OUTP crosses the stage to leave at the right edge and OUTN does
not. The next stage's input carries the opposite difference, because INN
crosses that stage and INP does not: INN reads 14.6 fF more than INP at
every corner, so ``pipeline_balance_ff``, the difference between the two
inter-stage nodes of a row of alike stages, is -1.0 fF to -1.4 fF
(``signoff sim signoff/dac.toml balance``, 2026-12-21, see Capacitance
balance).

The settled common-mode error at the end of redistribution has two parts.
The first is the offset of the CMFB, which settles with CMC less the sinks'
bias level equal to the output common-mode error. In the ``ota`` bench,
where an ideal servo sets CMC, that offset is the printed ``cm_error_mv``
times the servo gain of 100: -0.1 mV at tt, -0.3 mV at ``ss_hot`` and
``ff_cold``, 2.5 mV at sf and -2.8 mV at fs. The sizing script trims the
sinks of ``ota_fc`` at tt so that the offset there is near zero. The second
part is the channel charge that the refresh path's switches leave on the
refresh capacitor as P1 falls, which adds 0.9 mV to 6.1 mV at the five
corners. With every CMFB switch at the least size (nfet 0.42 um, pfet
0.84 um) the ``startup`` figure and the offset agreed within 0.5 mV at tt
and sf (-0.6 mV and 2.3 mV), in runs of both benches on 2026-12-21.

The common mode at the end of sampling sits 4 mV to 11 mV higher, because
the control switch opens onto CMC when PRD falls. The charge-return nfet of
``ota_fc`` takes most of that charge back. In runs with the inverters at the
least size, the common mode at the end of sampling read 26.9 mV at tt,
39.5 mV at sf and 33.2 mV at ``ff_cold`` without it, and 9.1 mV, 19.9 mV and
12.1 mV with it, while the settled figures moved by less than 0.1 mV. The
next stage does not sample in that phase. After extraction the common mode
at the end of sampling moved below VCM at every corner (-0.7 mV to
-9.8 mV), while the settled figure stayed within 3.1 mV of VCM. The first
drawing of the stage, around the earlier ``ota_fc`` with 12.5 fF from CMC
to its clock and refresh nets, never started: its common mode sat 17 mV to
24 mV above VCM at the end of redistribution and 35 mV to 47 mV at the end
of sampling after 31 periods (``signoff sim signoff/dac.toml startup``,
2026-12-21), which is the failure of design review finding 21. The banded
``ota_fc`` with CMC shielded (1.65 fF) gave the figures above.

The error of 0.05 LSB at full scale is mostly the static error of the loop.
The gain error of the stage, (V(+0.8) - V(-0.8)) / 1.6 V - 1, is checked at
tt in ``tests/test_stage.py`` against 1/(1 + A beta), with A between the
``ota`` bench's ``gain_db`` and ``gain_swing_db`` and beta = 0.90.

Supply rejection
----------------

A ripple on VDD reaches the output of a stage through its CMFB. With the
CMFB on the PMOS tail, as in the previous version, the tail's gate (CMC) had
to follow VDD to hold the tail current. The averaging capacitors then
carried the same movement onto the output common mode, because the refresh
capacitors correct CMC only once a period, and the output's asymmetry at
full scale turned part of that common-mode ripple into a differential tone.
With the CMFB on the NMOS sinks, CMC and the refresh level are referred to
VSS, and the tail takes its gate from the VBP diode on VDD, so neither CMC
nor the output common mode has to move with VDD (design review finding 27).

You read the rejection with ``psrr_stage``. The table gives ``psrr_db`` of
each level in dB, the output tone of the lowest level, the largest
common-mode ripple and the ripple on CMC, before the change (the design of
commit 6c97ab7, with its CMFB on the tail, in the same bench with VCMI at
0.47 V and CMC started at 0.68 V, as that design needs) and after it (this
version). Both were run with ``signoff sim signoff/dac_studies.toml
psrr_stage --schematic`` at reltol 1e-6 on 2026-12-21. The D = 0 level has
no differential tone on the symmetric schematic and reads near the numerical
floor, 190 dB to 216 dB, so it is left out of the table.

=========== ========== ========== ============== ============ ============ ========== ========== ============== ============ ============
            before                                                         after
----------- -------------------------------------------------------------- --------------------------------------------------------------
corner      +0.8 V     -0.8 V     tone (uV)      CM ripple    CMC ripple   +0.8 V     -0.8 V     tone (uV)      CM ripple    CMC ripple
                                                 (mV)         (mV)                                              (mV)         (mV)
=========== ========== ========== ============== ============ ============ ========== ========== ============== ============ ============
tt          58.5       58.5       23.9           15.09        20.12        70.4       70.5       6.0            0.35         0.17
ss_hot      60.2       60.2       19.6           15.02        20.11        78.5       78.3       2.4            0.32         0.17
ff_cold     58.4       58.4       24.0           15.37        20.13        66.9       66.8       9.2            0.44         0.16
sf          58.0       58.0       25.3           15.20        20.15        75.9       75.9       3.2            0.44         0.17
fs          59.5       59.5       21.2           15.06        20.10        67.2       67.2       8.8            0.38         0.16
=========== ========== ========== ============== ============ ============ ========== ========== ============== ============ ============

The stage's ``psrr_db`` rose from 58.0 dB to 60.2 dB to 66.8 dB to 78.3 dB,
and the output common-mode ripple fell from about 15 mV to 0.44 mV or less,
with 0.17 mV or less on CMC. The plan budgets 66 dB for one stage at every
corner, and the least figure is 66.8 dB at ``ff_cold``, then 67.2 dB at fs.
Part of the remaining tone is the loop's static error, which moves with the
supply because the OTA's swing-end gain does. The ``ota`` bench at
``ff_cold`` read 68.13 dB at 1.80 V and 68.19 dB at 1.82 V, which gives
about 2.6 uV of the 9.2 uV at 0.8 V. The pipeline's ``psrr`` rows, which
this budget serves, are judged at the DAC output in build step 7.

The ``psrr_stage_half`` copy checks that the tone is linear in the ripple.
At ``ss_hot`` the lowest level read 1.195 uV with 10 mV of ripple against
2.427 uV with 20 mV on this version, a ratio of 0.492, and 9.59 uV against
19.56 uV on the design before the change (at reltol 1e-5), a ratio of 0.490,
both within 10 % of one half (``signoff sim signoff/dac_studies.toml
psrr_stage_half --schematic --corner ss_hot``, 2026-12-21). The same check
at reltol 1e-5 on this version read 1.258 uV against 2.896 uV, a ratio of
0.434, because the simulator's own error was a fifth of the tone there. That
miss is why the bench runs at reltol 1e-6, which cost about twice the time.

Crossings
---------

The ranges of the specification allow three more combinations for the
stage, which ``signoff/dac_crossings.toml`` adds as corners. You run them
with the same command as above on that file. No row is judged at them, so
their figures below are for the design's margin, from runs on 2026-12-21 on
the design of this version.

=============== ============= ============= ================ ============ ================ =========== =========== ===========
crossing        ``error_lsb`` ``supply_ua`` ``settle_``      ``cm_``      ``cm_error_``    ``loop_db`` ``unity_``  phase
                                            ``cycles``       ``error_mv`` ``sample_mv``                ``mhz``     margin (deg)
=============== ============= ============= ================ ============ ================ =========== =========== ===========
ss_cold         0.061         100.4         7                -4.3         -0.6             70.2        125.5       71.1
ff_hot_low      0.092         110.8         7                4.3          8.3              66.8        92.6        74.9
ss_cold_low     0.025         97.9          8                -7.2         -5.3             69.9        115.7       41.0
=============== ============= ============= ================ ============ ================ =========== =========== ===========

The output common mode now starts within 10 mV of VCM in 9 cycles or fewer
at every corner and crossing. At ``ss_cold_low`` (ss, -40 °C, 1.62 V) two
things had stopped it, and both were designed out (design review findings 28
and 29). The input pair needs about 1.1 V from source to gate there, so with
VCMI at 0.47 V the tail was in triode. The sizing script now sets VCMI at
0.24 V from that crossing, and the tail keeps 137 mV there. Once the CMFB's
levels moved to the sinks' bias (0.67 V to 0.76 V), the CMFB switches of the
least size sat in the dead zone of both devices there, so the switches are
now sized from the on-resistance tables (see the OTA report). Each change
counts as an attempt, and the runs of ``startup`` at ``ss_cold_low`` were
these.

====================================================== ================= =============== ======================
design                                                 ``settle_cycles`` ``cm_error_mv`` ``cm_error_sample_mv``
====================================================== ================= =============== ======================
CMFB on the tail, VCMI 0.47 V (previous version)       32 (never)        -42.0           -449.0
CMFB on the sinks, VCMI 0.24 V, every switch least     32 (never)        -13.0           -20.0
the same with the switches sized, no charge return     8                 -7.2            7.0
the same with the charge-return nfet (this version)    8                 -7.2            -5.3
====================================================== ================= =============== ======================

The settling error holds at every crossing, and it fell at ``ss_cold_low``
from 0.095 LSB to 0.025 LSB, because the top-plate switches now pass 0.24 V.
The VCM switch of the stage kept its 40 um pfet, which three recorded runs
of ``settle`` at ``ss_cold_low`` chose in the previous version (1 x 4 um and
1 x 1 um read 7.81 LSB on the D = 0 periods there, 1 x 2 um and 122 x 1 um
read 0.089 LSB, and 1 x 2 um and 40 x 1 um, kept, 0.094 LSB). The phase
margin at ``ss_cold_low`` is 41 degrees (35 degrees before), set by the
feedback switches near their threshold there, and settling holds.

``ota_hold`` got one start-up run at ``ss_cold_low``, because its 76 fF
refresh capacitors double the time constant of its CMFB paths.
``benches/startup_hold.sp`` (bench ``startup_hold`` in
``signoff/dac_crossings.toml``, cell ``ota_hold``) ramps VDD as ``startup``
does and puts ``ota_hold`` with 1 pF on each output into a flip-around
network of the hold's capacitors, CA from each output to the opposite input
and CS sampling VCM against VCMI on phase 1 and joined between input and
output on phase 2, with ideal switches in the network so that the OTA's own
CMFB switches are tested. It printed 15 cycles, -3.3 mV and -0.3 mV at the
end of sampling at ``ss_cold_low``, and 11 cycles, 0.8 mV and 7.6 mV at tt
(``signoff sim signoff/dac_crossings.toml startup_hold --schematic --corner
ss_cold_low,tt``, 2026-12-21).

Area
----

The ``stage_area`` row allows 20,000 um². The drawn stage is 127.78 um wide
and 148.74 um high over its outer ring's implant, 19,006 um², and
``stage_layout.area_breakdown`` splits the 18,937 um² inside its outer tap
ring by the outlines of the placed cells. The outlines of neighbouring
cells overlap by their shared implant, so the cells' share is counted
slightly high and the rest slightly low.

=========================== ============
part                        area (um²)
=========================== ============
``cap_array``               1,650
``ota_fc``                  4,230
15 switches and 13 gates    5,021
routing, channels and rings 8,036
total                       18,937
=========================== ============

The routing share holds the channel over the gates, the channel under the
OTA, the corridors of the summing nodes, the outer ring and the empty
corners on either side of the OTA, which is 57 um wide in a stage 128 um
wide. The stage's width is set by the row of gates and the reset switch.
Most of a small cell's area is its two tap rings, so gates that shared one
ring would save much of the gates' 1,804 um².

Tests
-----

``tests/test_stage_layout.py`` builds the drawn stage and checks that the
metal reaching its right edge meets the metal at its left edge track for
track, with OUTP on INP's track and OUTN on INN's, that every switch of the
N half sits at the mirror image of its P partner and that the array and the
OTA are centred on the axis, that the clock and code pins sit on the bottom
edge, and that no summing-node metal comes within 1 um of a clock, code or
select line in the flattened layout. It also checks the area breakdown
against the outer ring measured again from the written GDS.
``tests/test_instances.py`` checks the wiring rules of the instance placer
with a wire just inside and just at each spacing, a notch of one net, a
crowded cut, a wire 1.335 um and 1.34 um from a MIM plate and track sharing
in both orders of the spans. ``tests/test_stage_rings.py`` runs the guard-ring
rule on the drawn stage as built and with the array's or the OTA's own ring
removed (design review finding 25). ``tests/test_build.py`` checks that
two builds of every cell, the stage included, are byte-identical and that
every port is labelled on metal.

``tests/test_stage.py`` compares the stage's netlist with its golden file,
checks that every pfet enable is made inside the stage, and runs the stage
in ngspice at tt with UP and DN both high, where the peak current of VREFP
and VREFN stayed at 0.56 uA and 0.25 uA, under the 1 uA of the test, against
94 uA to 121 uA with one code high. It also runs the ``settle`` deck at tt
outside ``signoff`` and checks the gain error against 1/(1 + A beta) within
30 % of that range (-3.84e-4 against 3.2e-4 to 5.0e-4), and ``supply_ua``
against the ``ota`` bench's current plus the switch drivers' C V f within
20 % (106.95 uA against 103.66 uA and 6.48 uA for 360 fF of the stage's
switch gates), in the run of 2026-12-21. ``tests/test_stage_post.py`` checks the settle and
start-up post scripts on an ideal behavioural stage
(``tests/cases/settle_ideal.sp``, which reads 0.48 LSB with a 3 mV output
offset and 0.512 LSB with 3.2 mV) and on synthetic common-mode waveforms.
``tests/test_psrr_post.py`` checks the supply-rejection post script on
synthetic records. A 123.4 uV tone at 1 MHz reads back within 1 % on a
constant level and on a drifting one, and with a 3 mV kick riding the supply
during the next stage's PS edge. The lowest level is reported in every order
of the three. A record short of whole ripple periods, a warm-up just either
side of a disturbed sample, a missing level, a garbled line and too few
samples a period each fail or read as they should, and the half-ripple deck
must equal the full one but for its comments and its ripple.
``tests/test_loopgain.py`` checks the netlist edit and compares
``unity_mhz`` at tt with beta gm / (2 pi C_load), with C_load from the
capacitors in the netlist and the MOS junction and overlap capacitance on
the output nets, on the bottom plates that the feedback switches join to
them and on the refresh capacitor's bottom plate that the CMFB's output
switch joins to them (103.9 MHz against 145.4 MHz at tt, within the 30 % of
the test, because the hand figure leaves out the OTA's inner nodes).
``tests/test_stage_balance.py`` checks the balance bench. The netlist
edit must add exactly one line after the stage's ``.subckt`` line and leave
every subcircuit otherwise as it read, on the schematic, on a small stage of
ideal elements and on two flat netlists in the extracted form, where it
finds ``topp``, ``topn`` and ``cmc``. At tt on the schematic, 2 fF from
TOPP, TOPN, OUTP, OUTN, INP or INN to VSS moved its balance by +2.000 fF or
-2.000 fF and the other balances by less than 0.001 fF, against 10 % of
2 fF. The small stage (``tests/cases/balance_stage.spice`` and its flat
form) read its known capacitors within 0.05 fF in both forms (232.000 fF
and 223.000 fF on the summing nodes, 31.000 fF and 28.000 fF on the inputs,
56.673 fF and 60.673 fF against 56.667 fF and 60.667 fF on the outputs,
where 10 fF to CMC is in series with 20 fF). A netlist without
``dac_stage``, without TOPP, cut off or missing, a failed ngspice run, a
missing or garbled figure, an output just past 50 mV from VCM and an offset
that does not follow its push each fail.
