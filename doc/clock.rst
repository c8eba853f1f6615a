Clock and bias
==============

The pipeline takes its four clock lines from ``dac_clock`` and the bias current of
each stage and the hold from ``dac_bias``, both placed at one end of the row.

Clock generator
---------------

.. image:: dac_clock.png
   :width: 600

``dac_clock`` makes the pipeline's four clock lines from one 10 MHz input
CLK with 50 % duty. Phase 1 is CLK high. Two NOR gates form a latch on CLK
and its complement: P1's NOR takes CLKB and a delayed copy of P2, and P2's
NOR takes CLK and a delayed copy of P1, so neither early phase can rise
until the other has fallen and passed through a delay line of four
inverters (L = 0.45 um). That delay sets the non-overlap. Each delayed
phase is tapped halfway down the same line and driven by its own driver, so
it rises and falls about half the line's delay after its early phase. Three
inverters of 2 um and 4 um drive each final inverter of 16 um and 32 um.
The stages make their own complements, so the generator drives four lines
only.

=========== ======================================= ======================================
line        pins it drives                          assumed load (pF)
=========== ======================================= ======================================
P1          PS of the odd stages, the hold's PS     0.28 (4 x 43.9 fF, 39.3 fF, 60 fF)
P2          PS of the even stages, the hold's PT    0.28 (4 x 43.9 fF, 39.2 fF, 60 fF)
P1D         PSD of the odd stages, PRD of the even  1.84 (4 x 139.4 fF, 4 x 263.5 fF,
            stages, the hold's PSD                  167.9 fF, 60 fF)
P2D         PRD of the odd stages, PSD of the even  1.91 (4 x 263.5 fF, 4 x 139.4 fF,
            stages, the hold's PTD                  233.1 fF, 60 fF)
=========== ======================================= ======================================

The pin capacitances were read on the extracted ``dac_stage`` and
``dac_hold`` at tt, each pin driven alone with 1 V at 1 MHz from its DC
level while every other pin sat at its working level, at both logic levels,
with the larger kept. The 60 fF is about 1.2 mm of ``met4`` along a row of
eight stages and the hold. The largest load is P2D, with the feedback
switches of four stages (four 24 um nfets and 34 um pfets each) and the
hold's transfer switches on it.

The layout (``akims/blocks/clock_layout.py``) places each phase's gates in a
row, phase 1 below and phase 2 above, with a channel of ``met4`` tracks
between them, wired by the instance router. CLK, VDD and VSS enter at the
left edge and the four lines leave at the right edge, towards the pipeline
row. The cell is 110.3 um by 49.8 um (5,491 um²), and it passes DRC, LVS
and the guard-ring rule.

Clock bench
~~~~~~~~~~~

``clock`` (``benches/clock.sp`` with ``benches/clock_post.py``) drives CLK
from an ideal 10 MHz source, loads each line with the capacitance above and
runs one warm-up period and four measured ones. The script prints
``nonoverlap_ns`` (the least time from one early phase falling through 10 %
of VDD to the other rising through 10 %, over both transitions),
``delay_ns`` (the least lag of a delayed phase behind its early phase at
50 %, over both edges), ``edge_ns`` (the largest 10 % to 90 % time of any
line), and the deck prints ``supply_ua``. The plan's window is a
non-overlap of 1 ns to 3 ns and a delay of 0.5 ns to 2 ns at every corner
and crossing, because the stage's settling budget counts on 2 ns and 1 ns.
No row of the specification is judged on this cell. You run it with
``signoff sim signoff/dac.toml clock`` and at the crossings with
``signoff sim signoff/dac_crossings.toml clock --corner
ss_cold,ff_hot_low,ss_cold_low``.

The figures below come from ``signoff sim signoff/dac.toml clock`` (five
corners) and ``signoff sim signoff/dac_crossings.toml clock --corner
ss_cold,ff_hot_low,ss_cold_low``, each on the extracted netlist and with
``--schematic``, run on 2026-12-21 on the design of this version.

=============== ================= ================= ================= ================= ================= ================= ================= =================
corner          ``nonoverlap_ns``                   ``delay_ns``                        ``edge_ns``                         ``supply_ua``
--------------- ----------------------------------- ----------------------------------- ----------------------------------- -----------------------------------
\               extracted         schematic         extracted         schematic         extracted         schematic         extracted         schematic
=============== ================= ================= ================= ================= ================= ================= ================= =================
tt              1.92              0.64              1.07              0.56              0.72              0.70              94.5              86.9
ss_hot          2.32              0.78              1.29              0.68              0.79              0.77              94.8              87.1
ff_cold         1.58              0.52              0.87              0.44              0.66              0.65              94.1              86.7
sf              1.99              0.65              1.10              0.56              0.80              0.78              94.3              86.8
fs              1.88              0.64              1.05              0.56              0.65              0.64              94.7              87.1
ss_cold         2.11              0.67              1.16              0.58              0.83              0.82              93.9              86.4
ff_hot_low      2.09              0.72              1.16              0.61              0.73              0.71              87.2              80.1
ss_cold_low     2.88              0.89              1.54              0.72              1.06              1.04              84.3              77.6
=============== ================= ================= ================= ================= ================= ================= ================= =================

After extraction the generator keeps to the plan's window at every corner
and crossing: a non-overlap of 1.58 ns to 2.88 ns and a delay of 0.87 ns to
1.54 ns. The schematic misses it (0.52 ns to 0.89 ns of non-overlap),
because the delay line's inverters drive little more than their wiring,
which the schematic leaves out. The line's length was set on the extracted
layout: with 0.9 um inverters the extracted non-overlap read 3.4 ns to
4.9 ns, with 0.5 um 1.76 ns at ``ff_cold`` and 3.20 ns at
``ss_cold_low``, and with 0.45 um the figures above. A line whose
inverters drive a drawn load of their own would hold the window on both
views. ``tests/test_clock.py`` checks ``supply_ua`` at tt on the schematic
against C V f of the assumed loads and the generator's own gates, 87.5 uA
against 79.3 uA, within its 30 %.

Bias distribution
-----------------

``dac_bias`` takes one 10 uA reference current and gives one 10 uA bias
current to each of the eight stages and to the hold. You sink the reference
into IIN, where it meets an NMOS diode as it does at a stage's IBIAS pin, and
each of OUT1 to OUT9 sources 10 uA from VDD into the IBIAS pin that it feeds.
Every stage's bias chain starts at its IBIAS pin, so the outputs are cascoded
and hold their current while VDD ripples.

Circuit
~~~~~~~

The input current flows through the NMOS cascode MCASNI into MBN, whose gate
is IIN. IIN therefore sits at MBN's gate-source voltage, 0.70 V at tt, close
to the level of a stage's IBIAS pin. MBPSINK, under its own cascode MCASNR,
draws a copy of the input current from the reference branch, which is a
PMOS source MSRC0 under a PMOS cascode MCAS0. MCAS0's drain is VBP, the
gate of every PMOS source, so the reference diode closes through its cascode.
Each output k repeats the reference branch, with MSRCk under MCASk, and its
drain is OUTk. The sources and their cascodes see the same voltages in the
reference and in every output, so the outputs copy the reference closely.

The PMOS cascodes take their gate from VBPC. MBPCSINK, a third copy of the
input sink, draws 10 uA from the diode MBPC. MBPC has a W/L of 1 against
the sources' 16, so VBPC lies far enough below VDD to leave every PMOS
source in saturation under its cascode. MBNCSRC copies MBPC's current into the NMOS diode MBNC,
which makes VBNC, the gate of both NMOS cascodes.

VBP lies a fixed gate-source voltage below VDD and moves with it, so the
reference sink MBPSINK would see every ripple of VDD on its drain without
MCASNR. MCASNI gives MBN the same drain voltage as MBPSINK, so the two
sinks are biased alike. VBNC is made from VBPC, which IIN
sets alone, and not from the VBP branch, so the bias of the NMOS cascodes
does not wait on the loop through VBP and the cell has no operating point
without current.

Ports
~~~~~

============ ========= =========================================================
port         direction description
============ ========= =========================================================
IIN          in        10 uA into the pin, 0.70 V at tt
OUT1 to OUT9 out       10 uA each out of the pin, into a stage's or the hold's
                       IBIAS pin (0.6 V to 0.8 V)
VDD, VSS     supply    1.8 V and ground
============ ========= =========================================================

The reference branch and the VBPC and VBNC branches carry 10 uA each, so
the cell draws about 30 uA from VDD beside the 90 uA that it sources at its
outputs (29.8 uA at tt in ``tests/test_bias.py`` on 2026-12-21).

Sizes
~~~~~

The sizes are set in ``akims/blocks/bias.py``. A unit is one drawn device,
and the width is the total over all units and fingers.

=============================== ========== ====== ====== ===== =======
device                          function   W (um) L (um) units fingers
=============================== ========== ====== ====== ===== =======
MBN, MBPSINK, MBPCSINK          NMOS sinks 8      2      2     2 each
MCASNI, MCASNR                  NMOS       4      0.5    1     2
                                cascodes
MBNC                            VBNC diode 1      3      2     1 each
MBPC                            VBPC diode 2      2      1     2
MBNCSRC                         VBNC       2      2      1     2
                                source
MSRC0 to MSRC9                  PMOS       16     1      2     2 each
                                sources
MCAS0 to MCAS9                  PMOS       8      0.35   1     2
                                cascodes
=============================== ========== ====== ====== ===== =======

The PMOS sources run at L = 1 um and 16 um, which leaves them a quarter of a
volt above saturation at tt with an output at a stage's IBIAS level. The
cascodes are wide and short, so that their gate-source voltage, which adds
to the sources' drain voltage, stays small. The NMOS sinks run at L = 2 um,
and their W/L of 4 puts IIN near a stage's IBIAS level.

``python3 -m pytest -s tests/test_bias.py`` reads VDS less VDSAT of every
source, cascode and sink at tt with the bench's loads. On 2026-12-21 the
least values were 252 mV (MSRC1_1), 571 mV (MCAS1_1), 182 mV (MBN1 and
MBPSINK1), 280 mV (MCASNI1) and 263 mV (MCASNR1), with IIN at 0.704 V and
OUT1 at 0.714 V. The same run reads Iout/Iin of 0.99995 for each output,
against 1 from the drawn widths (MBPSINK over MBN, times MSRCk over MSRC0).

Layout
~~~~~~

.. image:: dac_bias.png
   :width: 600

The layout is drawn from the same description as the schematic with the
MOS row placer (``akims.placement.mos_rows``). From the bottom, two NMOS rows
hold the sinks, their cascodes and the VBNC diode in a cross
(``BNC BPCS BPS BN CNR`` under ``CNI BN BPS BPCS BNC``), so every group has
its centroid in the middle. Above them, in an n-well inside an n-tap ring
tied to VDD, lie the row of PMOS cascodes with MBPC and MBNCSRC in its middle,
and the two rows of PMOS sources in a cross (``S9`` to ``S0`` under ``S0`` to
``S9``). Every row ends in a one-finger dummy on each side. Tap bars run
between neighbouring rows of one kind, which keeps every diffusion within
15 um of a tap (LU.2 and LU.3). Each net with more than one track has a
``met1`` spine beside the rows, and a p-tap ring tied to VSS closes around
the whole cell. IIN is labelled on its spine, OUT1 to OUT9 on their ``met2``
tracks below the cascode row, and VDD and VSS on their rings.

The cell is 45.88 um x 67.89 um (3,115 um²). ``signoff run signoff/dac.toml
--only drc,lvs`` passed DRC and LVS for it on 2026-12-21, and ``make
check-rings`` passes, because the guard-ring rule has no region of role
``ota`` or ``cap_array`` to check in it.

Bench
~~~~~

The ``bias`` bench (``benches/bias.sp``) sinks 10 uA into IIN and loads each
output with a copy of the stage's IBIAS diode MBN (W 6.56 um, L 2 um, two
fingers, from ``akims/blocks/designs/ota_fc.toml``) through a 0 V sense
source. It prints two figures, and no row of the specification is judged on
them.

================================== ============================================
figure                             meaning
================================== ============================================
``mirror_error_pct``               largest \|Iout / Iin - 1\| over the nine
                                   outputs at the corner's VDD, in percent
``supply_sensitivity_pct_per_v``   largest spread of one output current over a
                                   DC sweep of VDD in five steps from 20 mV
                                   below to 20 mV above the corner's level,
                                   over that output's current at the corner's
                                   level, in percent per volt
================================== ============================================

At the five corners the sweep runs from 1.78 V to 1.82 V, and at the
crossings at 1.62 V it runs from 1.60 V to 1.64 V. You run the bench on the
schematic with ``signoff sim signoff/dac.toml bias --schematic --corner
tt,ss_hot``, and on the extracted layout after ``signoff extract
signoff/dac.toml dac_bias`` with the same command less ``--schematic``. For
the crossings you give ``signoff/dac_crossings.toml`` and its corners
``ss_cold``, ``ff_hot_low`` and ``ss_cold_low``. Pass at most two corners at
a time, because ``signoff sim`` starts one run for each corner.

The table gives the figures from these runs on 2026-12-21, on the design of
this version.

=============== =========== =========== =============== ===============
corner          ``mirror_error_pct``    ``supply_sensitivity_pct_per_v``
--------------- ----------------------- -------------------------------
\               schematic   extracted   schematic       extracted
=============== =========== =========== =============== ===============
tt              0.0051      0.0051      0.242           0.242
ss_hot          0.0134      0.0131      0.213           0.212
ff_cold         0.0345      0.0341      0.314           0.312
sf              0.0094      0.0094      0.268           0.268
fs              0.0016      0.0016      0.222           0.223
ss_cold         0.0451      0.0453      0.299           0.299
ff_hot_low      0.0179      0.0177      0.345           0.344
ss_cold_low     0.138       0.138       1.036           1.041
=============== =========== =========== =============== ===============

The extracted figures differ from the schematic ones by less than 0.001 %
and 0.006 %/V. The bench runs at DC, so the extracted wiring capacitance
does not enter it. Both figures are largest at ss, -40 °C and 1.62 V, where
the supply sensitivity reaches 1.04 %/V.

Note that ``mirror_error_pct`` holds the systematic error alone. The
reference and every output are the same circuit at nearly the same
voltages, so the mismatch of the sources and sinks will set the real
spread between outputs, and no mismatch run has been made on this cell.

``tests/test_bias.py`` checks the bench's arithmetic on an ideal stand-in
for the cell (``tests/cases/bias_standin.spice``). Two outputs off by 2 %
and -3 %, in both orders, read 3.0 %, and two outputs moving by 5 %/V and
-1 %/V, in both orders, read 5.0 %/V. A missing netlist, a cell with eight
outputs and an output with no current each make the run fail.
