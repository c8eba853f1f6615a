The hold stage
==============

``dac_hold`` closes the pipeline. It copies stage 8's output to the DAC
output and holds it through both phases, so the output is valid all the
time. It follows Nicollini's sample-and-hold as the Ghent paper uses it
("A Pipelined D/A converter with an improved driving scheme for
DMT-signals", section 2.3). This guide tells you how it works, how it is
laid out and how you run its bench.

Circuit
-------

Each half holds three capacitors from ``cap_array_hold``: CS (two units,
210 fF), CA and CB (one unit each, 105 fF). CA sits between the summing
node and its own output at all times, so it alone holds the output while
the hold samples. In the sampling phase (PS, PSD) CS samples the input
against VCMI, and CB is held between VCMI and the opposite output, so it
carries the same charge as CA. In the transfer phase (PT, PTD) CS joins the
summing node to its own output beside CA, and CB joins the summing node to
the opposite output. Charge conservation then gives

    V(out) = V(in)

when CA = CB, because CB's charge cancels CA's old charge and CB's positive
feedback cancels CA's share of the feedback. The OTA is ``ota_hold``, sized
for 1 pF per output, and its CMFB refreshes on PSD and shares on PTD.

============ ========= ============== ============= ============= =====================
instance     cell      joins          to            phase         opens
============ ========= ============== ============= ============= =====================
SINP, SINN   sw_in     CS bottom      INP, INN      PSD           after the top plates
STOPP, STOPN sw_top    CS top         VCMI          PS            first
SBIASP/N     sw_top    CB top         VCMI          PS            first
SSUMP, SSUMN sw_top    CS top         summing node  PT            first
SCBP, SCBN   sw_top    CB top         summing node  PT            first
SFBP, SFBN   sw_fb     CS bottom      own output    PTD           after the top plates
IPSD, IPTD   inv_clock PSD, PTD       PSDB, PTDB    \             \
============ ========= ============== ============= ============= =====================

The switches that join CS and CB to the summing node open on the early
transfer phase, and CS's bottom-plate switch on the delayed one. If every
transfer switch opened on the delayed phase, the bottom-plate switch's
signal-dependent channel charge would land on CA, which alone holds the
output in the sampling phase (design review finding 20). The switch and
inverter cells are the stage's own (see the stage report).

In the pipeline, stage 8 is an even stage: it samples while CLK is low and
redistributes while CLK is high. The hold samples while stage 8
redistributes, so its PSD is stage 8's PRD, as a next stage's PSD is.

Ports
-----

========== ========= ==========================================================
port       direction description
========== ========= ==========================================================
INP, INN   in        V(8), stage 8's output
OUTP, OUTN out       the DAC output, valid in both phases, 1 pF per side
PS, PSD    in        early and delayed sampling phase (P1 and P1D, CLK high)
PT, PTD    in        early and delayed transfer phase (P2 and P2D)
VCMI       in        0.24 V, the summing nodes' level
VCM        in        0.9 V, the outputs' common mode
IBIAS      in        10 uA into the pin
VDD, VSS   supply    1.8 V and ground
========== ========= ==========================================================

Loop at the hold's feedback factor
----------------------------------

CB feeds back from the opposite output, so the transfer-phase feedback
factor is about 0.39, not the 0.58 that ``ota_hold`` was sized for. You
read the extracted OTA's loop at that factor with ``python3 -m
akims.sizing.ota ota_hold --extracted build/extracted --beta 0.39``, which
keeps the feedback capacitance and the load of the sizing target. On
2026-12-21 it read 48.9 MHz at tt, 43.2 MHz at ``ss_hot``, 57.9 MHz at
``ff_cold``, 48.7 MHz at sf and 49.1 MHz at fs, with 80.4 to 81.4 degrees of
phase margin. At ``ss_hot`` that is 0.70 of the 62.1 MHz read at 0.58, close
to the ratio of the factors (0.67). A 43 MHz loop has a time constant of
3.7 ns, about 13 of which fit in the transfer phase, so ``ota_hold`` was
kept at its size.

Layout
------

.. image:: dac_hold.png
   :width: 600

The layout (``akims/blocks/hold_layout.py``) uses the stage's placer and
router. ``cap_array_hold`` and ``ota_hold`` sit on the vertical axis, the P
half's switches on the left and the N half's mirror images on the right,
and the two inverters under a channel of ``met4`` tracks at the bottom. The
hold abuts the last stage of a pipeline row: its outer ring's bottom edge is
level with the stage's, and INP, INN, VSS, VDD, VCMI and VCM enter at its
left edge on the tracks by which the stage's OUTP, OUTN, VSS, VDD, VCMI and
VCM leave at its right edge. The phase pins enter at the bottom edge,
IBIAS leaves at the top edge and the outputs leave at the right edge.

Each summing node runs from CA's strap up a corridor beside the array to
the OTA's input, with the two summing-node switches reached across from
the corridor, and the wiring keeps it at least 1 um from every phase line
on every routing layer (2.13 um at the nearest in this version,
``tests/test_hold_layout.py``) and from the supply columns. The wiring of
CS's and CB's top plates keeps 1 um from both outputs and both inputs (CB's
own bottom plate, the opposite output, aside). Each output has two straps,
CA's bottom plate on its own side and CB's on the other. The strap that
lies above the top plates' straps (OUTP on the left, from CA) steps out past
the summing corridor and rises to a detour track under the OTA, where the
OTA's output joins it, and the strap below them (OUTN on the left, from CB)
drops to its channel track, where the output switches and the output pin
join it. The hold measures 170.9 um by 159.6 um inside its outer ring,
27,267 um², of which ``ota_hold`` takes 14,317 um² and the array
2,598 um². It passes DRC, LVS and the guard-ring rule in ``signoff`` and
``make check-rings``.

You rebuild the picture with ``python3 doc/render_layout.py
build/gds/dac_hold.gds doc/dac_hold.png --width 600``.

Hold bench
----------

The ``hold`` bench (``benches/hold.sp`` with ``benches/hold_post.py``)
places the hold behind the pipeline's stage 8, so that the hold samples a
real stage output and stage 8 carries the hold's CS (about 212 fF per side)
as its real load. Stage 8 is a ``dac_stage`` driven as an even stage from an
ideal input and code, on a VDD source of its own with its own 10 uA IBIAS.
The hold (``XDUT``) has a separate VDD source, which also carries its IBIAS,
and each of its outputs drives 1 pF to ground.

The phases are those of the settle bench, at 10 MHz with CLK rising at 0 ns.
Stage 8 samples while CLK is low and redistributes on the delayed phase 1,
and the hold samples stage 8's output during that redistribution.

========================= ====== ====== ======================== ================
phase                     rises  falls  hold pin                 stage 8 pin
========================= ====== ====== ======================== ================
early phase 1             1 ns   49 ns  PS                       none
delayed phase 1           2 ns   50 ns  PSD                      PRD
early phase 2             51 ns  99 ns  PT                       PS
delayed phase 2           52 ns  100 ns PTD                      PSD
========================= ====== ====== ======================== ================

Stage 8's input and code change at 25 ns into each period, while it
redistributes. They are then steady through its whole sampling phase, and
the code is held until PSD falls at 100 ns, as the stage requires. The step
also comes 24 ns before the hold's top plates open at 49 ns, so anything
that it couples through the open input switches has settled by then.

Four warm-up periods are followed by ten measured periods. Stage 8 gives the
hold the following inputs, which include both full-scale values and zero,
full-scale steps of both signs and mid-scale values. Period n is the one in
which the hold samples during phase 1, and stage 8 took its input and code in
period n - 2.

====== ================== ===== ==============
period stage 8 input (V)  D     V(in) (V)
====== ================== ===== ==============
5      +0.8               +1    +0.8
6      -0.8               -1    -0.8
7      +0.8               +1    +0.8
8      +0.8               -1    0
9      0                  +1    +0.4
10     -0.8               -1    -0.8
11     -0.8               +1    0
12     0                  -1    -0.4
13     0                  0     0
14     +0.4               +1    +0.6
====== ================== ===== ==============

The deck writes ``hold.dat``, and ``benches/hold_post.py`` reads it. For
every measured period, V(in) is stage 8's differential output at the
instant the hold's PS falls through 50 %, where the hold's top plates open.
The hold's differential output is read twice against it, 0.1 ns before PTD
falls through 90 % at the end of the transfer phase, and 0.1 ns before PSD
falls through 90 % at the end of the next sampling phase, while CA alone
holds the output. ``error_lsb`` is the largest of these differences in LSB
of 6.25 mV. Stage 8's own error is read as the settle bench reads its stage,
with its output 0.1 ns before PRD falls against (V(in8) + D Vref)/2 taken
where its PSD fell.

The script also checks that the sampled inputs came within 2 LSB of
+0.8 V, of -0.8 V and of 0 V. If any of them is missing, it prints
``error_lsb = 99`` with a line that names the missing level. A stage 8 on
the odd phases would sample with its reset switch closed exactly while the
hold samples, and the hold would then copy zero every period with a small
error, so without this check such a bench would pass.

The script writes a table of every measured period to its log, with the
sampled V(in), both readings and their errors, and a table of stage 8's
periods as the settle bench lists them. It exits non-zero with a message
when the data file is missing or unreadable, when a column is missing or a
value is not a number, when a sampling phase has no transfer phase after
it, or when fewer than eight periods were measured.

===================== ========================================================
figure                description
===================== ========================================================
``error_lsb``         largest \|V(out) - V(in)\| over both readings of every
                      measured period, in LSB, or 99 when the inputs miss a
                      level
``worst_period``      the period that holds it
``stage8_error_lsb``  stage 8's largest settling error under the hold's load,
                      in LSB
``supply_ua``         mean current of the hold's own VDD source from 400 ns to
                      1400 ns, its IBIAS included
``supply_avg``        the same mean in A with the simulator's sign, as the
                      deck's measure prints it
===================== ========================================================

The ``hold_error`` row requires ``hold.error_lsb`` to be at most 0.5 LSB at
every corner. You run the bench on the schematic with ``signoff sim
signoff/dac.toml hold --schematic`` and add ``--corner tt`` to run one
corner. The figures below come from ``signoff sim signoff/dac.toml hold
--schematic --corner tt,ss_hot,ff_cold`` and the same command with
``--corner sf,fs``, run on 2026-12-21.

=========== ============= ================ ==================== =============
corner      ``error_lsb`` ``worst_period`` ``stage8_error_lsb`` ``supply_ua``
=========== ============= ================ ==================== =============
tt          0.289         7                0.017                409.8
ss_hot      0.293         7                0.019                414.3
ff_cold     0.319         7                0.045                402.9
sf          0.327         5                0.015                411.2
fs          0.262         7                0.022                408.4
=========== ============= ================ ==================== =============

Extracted, the hold misses the row. The table gives the schematic figures
above beside those of ``signoff sim signoff/dac.toml hold --corner
tt,ss_hot,ff_cold`` and ``--corner sf,fs`` on the extracted hold and stage
8, run on 2026-12-21 on the layout of this version.

=========== ============= ============= ==================== ==================== ============= =============
corner      ``error_lsb``               ``stage8_error_lsb``                      ``supply_ua``
----------- --------------------------- ----------------------------------------- ---------------------------
\           schematic     extracted     schematic            extracted            schematic     extracted
=========== ============= ============= ==================== ==================== ============= =============
tt          0.289         2.322         0.017                0.033                409.8         414.5
ss_hot      0.293         2.191         0.019                0.024                414.3         418.3
ff_cold     0.319         2.537         0.045                0.053                402.9         408.4
sf          0.327         2.367         0.015                0.039                411.2         413.2
fs          0.262         2.307         0.022                0.033                408.4         415.6
=========== ============= ============= ==================== ==================== ============= =============

Stage 8 settles to 0.053 LSB or better under the hold's load, against
0.087 LSB to 0.113 LSB in the ``settle`` bench, where it drives a whole
stage on the opposite phases, so the hold's CS is the lighter load. The
hold's own error is set by its layout. Three layouts were run at tt,
``ss_hot`` and ``ff_cold`` (and this version at all five corners), with
the coupling read from the extracted netlist.

=============================================================== =================== ================================
layout                                                          ``error_lsb``       largest coupling found
=============================================================== =================== ================================
outputs joined to their switches over the top-plate switches    3.25 to 4.24        3.2 fF from CSPT to OUTP
top-plate wiring 1 um off the outputs and inputs                2.22 to 2.85        a VDD column beside SUMP only
supplies 1 um off the summing nodes, outputs stepped out        2.19 to 2.54        \
=============================================================== =================== ================================

A coupling from CS's top plate to an output carries that output's old
level into the transfer, as a CA without its CB would, so the first layout
read a lag of about 1.5 % of each step. In this version the output at the
end of transfer is within 0.1 LSB of the input at positive full scale and
misses it by about 14 mV at negative full scale. The reading sits 0.1 ns
before PTD falls and so 0.9 ns after PT has opened the summing-node
switches, and the output carries a kick of about 7 mV from that edge,
which the loop through CA alone then moves back by 5 mV to 11 mV during
the next sampling phase (the held readings lie within 0.75 LSB at tt). The
kick is not seen on the schematic, so it comes from a coupling of the
layout that depends on the output's sign and that was not found in these
runs. The row stays open in ``signoff/pending`` with these figures.

On the schematic, in the period tables of the tt and sf runs, the error grows with the output
level, from below 0.5 mV at zero to 1.6 mV to 2.0 mV at full scale. In every
period with a nonzero input, the output at the end of the next sampling
phase is nearer to V(in) than at the end of the transfer phase. At full
scale, V(in) at the PS edge stood 0.17 mV to 0.25 mV further from zero than
stage 8's own output about 0.8 ns later, at the end of its redistribution.

``tests/test_hold_post.py`` checks the script on written waveforms, and
``tests/test_hold_bench.py`` runs the bench at tt on the schematic netlists
in ``build/spice``. In a copy of the hold with CB left out
(``tests/cases/dac_hold_no_cb.spice``), the output must follow
V(n) = (CA V(n-1) + CS V(in))/(CA + CS) within 0.5 LSB in every period, and
with CB in place the same formula must miss the design by more than 5 LSB.
A CB on the wrong output would fail one of the two. Two more copies must
read worse than the design: one with stage 8 on the odd phases, which must
print 99, and one with the four summing-node switches on PTD instead of PT.
