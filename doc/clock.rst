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
