Folded-cascode OTAs
===================

``ota_fc`` drives the 2-C stage and ``ota_hold`` drives the hold stage. Both
are the same circuit, a fully differential folded cascode with a PMOS input
pair, NMOS folding sinks, PMOS current sources and a wide-swing cascode bias
fed from the 10 uA IBIAS input. Neither is gain-boosted, so the cascode fault
of the specification can break the gain of a plain folded cascode.

Circuit
-------

The input pair (MINP, MINN) has its n-well on VDD and folds into the sinks
MSINKP and MSINKN. The NMOS cascodes MCASNP and MCASNN and the PMOS cascodes
MCASPP and MCASPN meet at the outputs, and the PMOS sources MSRCP and MSRCN
feed the PMOS cascodes. The sinks have their gates on CMC, the CMFB control
node, and the tail MTAIL has its gate on VBP.

The bias has four branches. IBIAS enters the diode MBN, whose gate voltage is
the sinks' bias level and drives two more NMOS sinks. One of them (MBPSINK)
sets the PMOS diode MBP, which gives VBP for the tail and the sources. The
other (MBPCSINK) feeds the long, narrow PMOS diode MBPC, which gives VBPC.
The PMOS source MBNCSRC feeds the NMOS diode MBNC at L = 4 um, which gives
VBNC. The two cascode diodes are sized so that the fold nodes and the source
nodes sit at VDSAT plus 100 mV of their devices at tt.

The CMFB is the usual two-capacitor scheme, acting on the sinks. One
averaging MIM capacitor runs from each output to CMC. While P1 is high, each
refresh capacitor is charged to VCM on its bottom plate and to the sinks'
bias level (the IBIAS node) on its top plate. While P2 is high, it is placed
beside the averaging capacitor of its side, so CMC settles at the sinks'
bias level plus the output common-mode error. A rise of the output common
mode raises CMC, and the sinks then pull the outputs down, so the loop needs
no inversion. CMC and the level that the refresh capacitors store are both
referred to VSS, like VCM, while the tail and the PMOS sources take their
gate from a diode on VDD. A ripple on VDD therefore moves neither CMC nor
the output common mode, where a CMFB on the tail had to move CMC with VDD
and so carried the ripple onto the outputs through the averaging capacitors
(design review finding 27). The CMFB controls all of each sink. A fixed part
on the IBIAS node beside a smaller part on CMC would narrow the range of
current that the CMFB can set, which a start-up from 0 V draws on, and it
would gain nothing in supply rejection, because both parts would sit on
levels referred to VSS.

Each CMFB switch is an nfet, or an nfet beside a pfet, at L = 0.15 um. The
switches that open onto CMC (control) and onto the refresh capacitor's top
plate (bias) pass 0.67 V to 0.76 V, where an nfet alone is enough and
where the pfet is off at ss, -40 °C and 1.62 V. The switches on the VCM and
output side (common and output) pass 0.9 V and 0.5 V to 1.3 V, and they
need a wide pfet there. A charge-return nfet of half the control switch's
width, with its drain and source on CMC and its gate on P2B, takes back the
channel charge that the control switch leaves on CMC as P2 falls, and gives
it back when P2 rises. It does not move the settled level. One inverter for
each phase drives the pfet gates and the charge-return nfets.

Sizing
------

``akims/sizing/ota.py`` sizes each OTA from the gm/Id tables at tt, then
corrects the two cascode bias diodes with two ngspice operating points,
because the tables end at a VDS of 0.9 V and a diode sits above that. The
same operating points size the sinks until they need CMC at the sinks' bias
level at tt. The CMFB settles with CMC less that level equal to the output
common-mode error, so sinks that need CMC above it leave the outputs that far
above VCM. The tail is drawn at the density of the PMOS sources, so it
mirrors VBP at its own current.

The script chooses VCMI as the highest level that leaves the tail 100 mV
between its VDS and VDSAT at every corner and at ss, -40 °C and 1.62 V, read
from the ``ss_cold`` tables. That crossing binds: the input pair needs about
1.1 V from source to gate there, and a VCMI of 0.47 V left the tail in
triode (design review finding 28). VCMI is 0.24 V for both OTAs. The script
then checks the tail and the pair in ngspice at that crossing and refuses a
design under 50 mV there. With VCMI at 0.24 V the tail keeps 137 mV
(``ota_fc``) and 116 mV (``ota_hold``), and the pair about 1.06 V.

The CMFB switches are sized from the on-resistance tables of
``akims/sizing/switch.py`` (see the switch sizing guide) at the levels that
they pass at the five corners and the three crossings. The script reads the
sinks' bias level and CMC from an operating point at each of them and takes
10 mV either side. A refresh path (common and bias switches) and a share
path (output and control switches) each put two switches in series with the
refresh capacitor. The sum of the two resistances must keep the path's time
constant within a fifth of the 48 ns phase (9.6 ns), so that five time
constants fit in each phase and the path settles to 0.7 % of a step. Among
the pairs that meet this at every corner and crossing, the script takes the
least width on the control or bias side, whose channel charge stays on a node
that keeps it, and then the least total width. The candidates have an nfet
of 1 um to 8 um and a pfet of 0 um to 48 um, in fingers of 1 um. Each
inverter is sized at a fanout of 8 from the heavier of the two complement
phases, with the pfet twice the nfet and at least the least size of the
``tgate`` primitive.

The script then checks the written design in ngspice at every corner with
four testbenches.

- Open loop with the outputs at 0.9 V gives the gain and the supply current
  (with the 10 uA of IBIAS).
- Open loop with the output difference held at +0.8 V and at -0.8 V gives the
  swing-end gain, the lower of the two, and the VDS - VDSAT of every
  transistor. The script refuses a design with less than 50 mV anywhere, and
  then writes no design.
- The stage's feedback network, with the feedback capacitance from each output
  to the opposite input and a shunt capacitance that sets the feedback factor
  without the OTA's own input capacitance, gives the loop unity-gain
  frequency and phase margin. The loop gain is taken from a voltage injection
  and a current injection at both inputs, combined as
  1/(1 + T) = 1/(1 + Tv) + 1/(1 + Ti), so the OTA's input capacitance lowers
  the loop gain as it does in the stage.
- An input step of ±0.25 V steers the whole tail, and the slew time is the
  time that each output takes to move by the slew step into its load and the
  series feedback network, from its start level to 1.3 V or 0.5 V.

You size both OTAs again with ``make sizing``, which rewrites both design
files and prints the figures below. ``python3 -m akims.sizing.ota
--extracted build/extracted`` runs the same loop testbench on the netlists
that ``signoff extract signoff/dac.toml ota_fc ota_hold`` writes.

.. list-table::
   :header-rows: 1

   * - Choice
     - ``ota_fc``
     - ``ota_hold``
     - Reason
   * - Load per output, feedback capacitance, feedback factor
     - 0.35 pF, 212 fF, 0.8
     - 1 pF, 318 fF, 0.58
     - the stage's next C1 with CMFB and wiring; CS and CA of the hold
   * - Slew step in 14 ns
     - 0.4 V
     - 0.8 V
     - the stage starts from reset, the hold from its last output
   * - Tail, each cascode leg
     - 52 uA, 16 uA
     - 200 uA, 90 uA
     - The rising output slews with the smaller of the leg current and half
       the tail. The tail sets the loop unity-gain frequency at ``ss_hot``,
       and 48 uA gave 59.7 MHz for ``ota_fc`` after extraction.
   * - Bias branches (VBP, VBPC, VBNC)
     - 5 uA each
     - 10 uA each
     -
   * - Input pair
     - L 0.25 um, gm/Id 14
     - L 0.25 um, gm/Id 14
     - An L of 0.5 um gave 160 fF of gate capacitance on each input and a
       feedback factor near 0.5.
   * - Sinks
     - L 2 um, gm/Id 12
     - L 2 um, gm/Id 12
     - The sinks carry the most current and set the resistance below the
       fold node.
   * - NMOS cascodes
     - L 1 um, gm/Id 18
     - L 1 um, gm/Id 18
     - low VDSAT, so that the cascode keeps its margin with the output at
       0.5 V at ``ss_hot``
   * - PMOS sources, PMOS cascodes
     - L 1 um, gm/Id 12; L 1 um, gm/Id 14
     - L 1 um, gm/Id 12; L 0.5 um, gm/Id 14
     - The hold's PMOS cascodes at L 1 um were too wide, and their junction
       capacitance slowed the slew.
   * - Fingers
     - even, the pair a multiple of 4
     - even, the pair a multiple of 4
     - sources at both ends, so that rows share them and mirror
   * - CMFB capacitors, averaging and refresh
     - 4 um x 4 um MIM (34.4 fF)
     - 6 um x 6 um MIM (75.6 fF)
     -

Sizes
-----

The widths are the sum of all fingers, in um. The two halves of the circuit
have equal sizes, so only the P side is listed.

.. list-table::
   :header-rows: 1

   * - Device
     - ``ota_fc`` W / L / fingers
     - ``ota_hold`` W / L / fingers
   * - MINP
     - 18 / 0.25 / 8
     - 69.2 / 0.25 / 20
   * - MTAIL
     - 81.62 / 1 / 22
     - 313.6 / 1 / 80
   * - MSINKP
     - 27.16 / 2 / 8
     - 122.24 / 2 / 32
   * - MCASNP
     - 19.65 / 1 / 6
     - 110.6 / 1 / 28
   * - MCASPP
     - 38.5 / 1 / 10
     - 111.72 / 0.5 / 28
   * - MSRCP
     - 25.12 / 1 / 8
     - 141.12 / 1 / 36
   * - MBN, MBPSINK, MBPCSINK
     - 6.56, 3.28, 3.28 / 2 / 2
     - 6.56 each / 2 / 2
   * - MBP, MBNCSRC
     - 7.85 / 1 / 2
     - 15.68 / 1 / 4
   * - MBPC
     - 1.855 / 2 / 1
     - 5.61 / 2 / 1
   * - MBNC
     - 1.115 / 4 / 1
     - 2.17 / 4 / 1

The CMFB switches, in fingers of 1 um at L = 0.15 um. The phase is the CMFB
phase that closes each switch.

.. list-table::
   :header-rows: 1

   * - Switch
     - Phase
     - Joins
     - ``ota_fc`` nfet / pfet (um)
     - ``ota_hold`` nfet / pfet (um)
   * - output (MSOP, MSON)
     - P2
     - refresh bottom plate to the output
     - 6 / 10
     - 8 / 35
   * - control (MSCP, MSCN)
     - P2
     - refresh top plate to CMC
     - 1 / none
     - 2 / none
   * - common (MSMP, MSMN)
     - P1
     - refresh bottom plate to VCM
     - 1 / 9
     - 1 / 21
   * - bias (MSBP, MSBN)
     - P1
     - refresh top plate to the sinks' bias level
     - 1 / none
     - 2 / none
   * - charge return (MSCPD, MSCND)
     - P2B
     - CMC to itself
     - 0.5 / none
     - 1 / none
   * - inverters (MINV1, MINV2)
     -
     - P1 to P1B, P2 to P2B
     - 1 / 2
     - 3 / 6

The path time constants with these sizes, from the sizing run below, are
0.17 ns to 0.46 ns at the five corners, 1.0 ns to 2.9 ns at ``ss_cold``, 0.2 ns
at ``ff_hot_low`` and 9.3 ns to 9.6 ns at ``ss_cold_low``, where both devices
of a gate are near their threshold at 0.76 V and 0.9 V. The refresh
capacitor of ``ota_hold`` is 2.2 times that of ``ota_fc``, so its switches
are about twice as wide.

Note that the kit's pfet bin at L = 2 um stops ngspice with a negative
saturation velocity for some widths drawn in two or three fingers (4.43 um
in two, 4.425 um in three), so the cascode bias diodes keep one finger.

Layout
------

You get each OTA's layout from the same description as its schematic.
``akims.blocks.ota`` cuts the rows of units into segments (a matched device
with its dummy, a bias device, one switch) and places them side by side in
bands with ``akims.placement.mos_bands``, which adds the devices in their
netlist order, and the schematic netlist does not depend on the floor plan.
``floor_plan`` in ``akims/blocks/ota.py`` lists the bands, and the layout
constants beside it (``INNER``, ``EDGE``, ``MIDDLE``, ``PAIRS``, ``ORDER``
and ``BRIDGES``) say where each spine runs. The cell's origin is on the axis
of symmetry (x = 0), at the lowest track of the bottom band (y = 0).

From the bottom, you find these bands.

- Three PMOS bands in one n-well inside an n-tap ring. The first holds the
  input pair's lower row (``MINP1 MINN1``) between the VBP diode and the
  VBNC source, with the PMOS sources outside them and the VBPC diode at its
  right end. The second holds the pair's upper row (``MINN2 MINP2``) between
  the PMOS cascodes, so the pair is ``A B`` over ``B A`` at the bottom of the
  cell. The third holds the tail between the two halves of the CMFB switch
  pfets, each half with its inverter outermost.
- The sinks, MSINKP left and MSINKN right, as one band above the n-well.
- The NMOS cascodes, the CMFB switch nfets and the NMOS bias devices (MBN
  and MBPSINK left, MBPCSINK and MBNC right), on both sides of a hole in
  which the CMFB capacitors sit. The control switch and its charge-return
  nfet are nearest the hole, and the bias switch is outermost but one. The array is the
  common-centroid ``CCP CSN`` over ``CSP CCN`` with its ring of dummies and
  its own p-tap ring, which a met1 strap ties to the OTA's ring above it.

Every matched row keeps a one-finger dummy at each end, on the net of the
diffusion that it meets. Dummies beside the L = 0.25 um pair are drawn at
L = 0.3 um, because a one-finger gate under 0.27 um needs a contact bar
wider than itself and could not share the diffusion. The P half of every
matched pair is on the left, and the N half is its mirror image on the
right.

Each band has a met2 track for each source and drain net below its devices
and one for each gate net above them. Tracks whose spans do not meet share a
height. Matched tracks (INN and INP, FOLDP and FOLDN, SRCP and SRCN, OUTP
and OUTN, CSPB and CSNB, CSPT and CSNT) share a height where they can. In the
pair's lower row their spans cross, so they take neighbouring heights, and in
the upper row they take them in the other order, so that each input and each
fold node lies nearest the devices once.

All spines run on met3 over the bands, and none widens the cell. Each net of
a matched pair runs at the same distance from the axis as its partner.

- TAIL runs on the axis, with INN left of it and INP right. The input
  spines run down to the bottom edge, for the stage's capacitors below the
  OTA.
- CMC runs nearest the capacitors at the edges of the hole, and outward from
  it run OUTP and OUTN, CSPB and CSNB, CSPT and CSNT, FOLDP and FOLDN, SRCP
  and SRCN, VBP (left) and VBPC (right), and VBNC and IBIAS on both sides.
  Spines whose bands do not meet share a column. The CMFB straps leave the
  array on met4 and drop to these spines through via3.
- VCM, P1, P2, P1B and P2B run over the outer ends of the bands on both
  sides, because both halves of the switch rows use them. They stay outside
  the sinks, and no clock spine crosses CMC's gate track.

IBIAS and VBNC, which both halves of a holed band use and no band without a
hole carries, join their two spines through met2 bridges in the gap between
the n-well and the sinks. P1, P2, P1B, P2B and VCM join theirs through the
tracks of the switch pfets' band.

Tap bars run between neighbouring bands of one kind, and beside the hole they
stop short of it. Without them, Magic found diffusion more than 15 um from a
tap in the middle of the rows (LU.2 and LU.3). Each bar stops 0.27 um short of
its ring and is tied to it in li1, so the ring keeps one hole around every
device, as the guard-ring rule requires. The bar's implant runs on under the
li1 to the ring, and at the end beside the hole it overlaps the tap by
0.125 um (psd.5b), which ``make check-implants`` checks. A p-tap ring tied to
VSS closes around the whole OTA.

Ports
~~~~~

The labels of ``ota_fc`` sit at these places, in um in the cell's frame.
The cell spans x from -28.5 to 28.5 and y from -3.035 to 71.175.

======== ======= ================= =============================================
port     layer   label at (x, y)   where
======== ======= ================= =============================================
INN      met3    (-0.80, -2.71)    bottom end of its spine, at the bottom edge
INP      met3    (0.80, -2.71)     bottom end of its spine, at the bottom edge
OUTP     met3    (-14.47, 10.82)   its spine, left of the hole, at the PMOS cascodes
OUTN     met3    (14.47, 10.82)    its spine, right of the hole
CMC      met3    (-13.67, 37.52)   its spine, left edge of the hole, at the sinks
VCM      met3    (-22.07, 20.76)   its left spine, at the switch pfets
IBIAS    met3    (-19.27, 30.40)   its left spine, at its bridge below the sinks
P1       met3    (-22.87, 27.25)   its left spine, at the switch pfets
P2       met3    (-23.67, 28.45)   its left spine, at the switch pfets
VDD      met1    (-26.52, 14.87)   left side of the n-tap ring
VSS      met1    (-28.13, 34.07)   left side of the p-tap ring
======== ======= ================= =============================================

INN and INP are 1.6 um apart, with TAIL between them. The stage joins its P
summing node TOPP to INN and TOPN to INP from below. OUTP, the CMFB nets and
the P-side nets are on the left, where the stage's P-side feedback switches
are.

Shielding CMC
~~~~~~~~~~~~~

CMC is the gate of both sinks, so a clock edge coupled onto it moves the
output common mode. The layout keeps CMC's wiring away from the clocks and
from the refresh capacitors' top plates (CSPT, CSNT) in four ways.

- In the CMFB array, CMC's strap runs with a VSS shield strap between it and
  CSPT's, tied to the array's ring at both ends, and CSNT's strap runs above
  the OUTP and CSNB lane (``CMFB_LANES``).
- CMC's spine is the one nearest the capacitors, so its jumper is the
  shortest, and OUTP's spine lies between it and the other CMFB spines.
- In each band, CMC's track takes the height nearest the devices.
- The clock spines run outside the sinks, and the bias switch sits away
  from the control switch.

You measure the coupling from the extracted netlist. Run ``signoff extract
signoff/dac.toml ota_fc ota_hold``, which writes
``build/extracted/CELL.spice``, and sum the capacitors between CMC and each
net. On 2026-12-21 it gave these figures, in fF, for the layout before this
one (commit 517b4e4) and for this one.

============ ====== ===== ===== ===== ===== ===== ===== =====
cell         layout CSPT  CSNT  P1B   P2B   P1    P2    sum
============ ====== ===== ===== ===== ===== ===== ===== =====
``ota_fc``   before 10.08 1.06  0.91  0.38  0.01  0.06  12.50
``ota_fc``   after  0.81  0.52  0.01  0.23  0.00  0.08  1.65
``ota_hold`` before 16.27 1.41  0.96  0.55  0.02  0.08  19.28
``ota_hold`` after  1.05  0.95  0.02  0.34  0.02  0.13  2.51
============ ====== ===== ===== ===== ===== ===== ===== =====

Most of what remains is inside the control switch (CSPT or CSNT beside CMC
across one gate, 0.44 um apart) and the charge-return nfet, whose gate is on
P2B by design. CSPT's 10 fF came from its spine beside CMC's over the whole
height of the old layout.

Areas
~~~~~

In ``signoff run signoff/dac.toml``, run on 2026-12-21, both OTAs pass DRC,
LVS (68 devices and 11 ports each) and extraction, and ``make check-rings``
passes on both. The areas before (commit 517b4e4) and after the banded
layout are these.

============ ============================ ============================ ==============
cell         before (um, um²)             after (um, um²)              wiring (fF)
============ ============================ ============================ ==============
``ota_fc``   77.39 x 117.72 = 9,111       57.00 x 74.21 = 4,230        906 / 613
``ota_hold`` 186.68 x 131.85 = 24,614     167.90 x 85.27 = 14,317      2,457 / 1,709
============ ============================ ============================ ==============

``ota_fc`` lost 54 % of its area and ``ota_hold`` 42 %. The height of the
CMFB array (31 um for ``ota_fc``) sets the height of the NMOS part, and the
tail with the switch pfets sets the width. The hole's flanks stay partly
empty above the bias devices, because only NMOS devices can sit beside the
array's p-tap ring.

The pictures below were drawn from the built GDS by

::

    python3 doc/render_layout.py build/gds/ota_fc.gds doc/ota_fc.png --width 600
    python3 doc/render_layout.py build/gds/ota_hold.gds doc/ota_hold.png --width 900

.. image:: ota_fc.png
   :alt: ota_fc layout

.. image:: ota_hold.png
   :alt: ota_hold layout

Results
-------

The sizing figures below are from ``make sizing`` run on 2026-12-21, on the
schematic, which wrote both committed designs. The gain and swing-end gain
are open-loop and differential, the loop figures are those of the feedback
network above, the slew time is for the slew step of each OTA, and the
current includes IBIAS.

``ota_fc``:

.. list-table::
   :header-rows: 1

   * - Corner
     - Gain (dB)
     - Swing-end gain (dB)
     - Loop unity (MHz)
     - Phase margin (deg)
     - Slew (ns)
     - Current (uA)
     - Least VDS - VDSAT
   * - tt
     - 70.8
     - 66.9
     - 80.4
     - 77.3
     - 12.3
     - 103.7
     - 97 mV, MSRCN
   * - ss_hot
     - 70.5
     - 64.1
     - 71.7
     - 77.9
     - 12.3
     - 104.8
     - 104 mV, MCASPN
   * - ff_cold
     - 70.4
     - 68.1
     - 93.3
     - 76.1
     - 12.3
     - 101.3
     - 78 mV, MSRCN
   * - sf
     - 70.5
     - 66.7
     - 81.5
     - 77.4
     - 12.0
     - 105.6
     - 97 mV, MSINKN
   * - fs
     - 70.9
     - 67.0
     - 79.3
     - 77.2
     - 12.6
     - 101.7
     - 96 mV, MSRCN

``ota_hold``:

.. list-table::
   :header-rows: 1

   * - Corner
     - Gain (dB)
     - Swing-end gain (dB)
     - Loop unity (MHz)
     - Phase margin (deg)
     - Slew (ns)
     - Current (uA)
     - Least VDS - VDSAT
   * - tt
     - 68.6
     - 65.5
     - 77.5
     - 78.6
     - 12.7
     - 406.9
     - 98 mV, MSRCN
   * - ss_hot
     - 68.2
     - 62.8
     - 68.9
     - 79.2
     - 12.7
     - 411.3
     - 106 mV, MSRCN
   * - ff_cold
     - 68.6
     - 66.7
     - 90.8
     - 77.4
     - 12.8
     - 400.1
     - 85 mV, MSINKN
   * - sf
     - 68.3
     - 65.2
     - 77.4
     - 78.8
     - 12.6
     - 407.8
     - 91 mV, MSRCN
   * - fs
     - 68.9
     - 65.6
     - 77.5
     - 78.5
     - 12.8
     - 405.8
     - 103 mV, MSINKN

Every target is met at every corner. ``ota_hold`` draws about 407 uA, more
than the 300 uA of the architecture's estimate, because a 0.8 V step in 14 ns
into 1 pF needs about 90 uA in each leg and a tail that keeps the loop at
60 MHz after extraction. The hold has no current row, so its current is only
printed. Against the design with its CMFB on the tail, the gain moved by
0.2 dB or less, and the current changed by -4.1 uA to +1.0 uA (``ota_fc``)
and -14.5 uA to -3.5 uA (``ota_hold``), because the tail now mirrors VBP at
its drawn ratio instead of taking the current that the CMFB set.

You get the loop figures of the extracted netlists by running ``signoff
extract signoff/dac.toml ota_fc ota_hold`` and then ``python3 -m
akims.sizing.ota --extracted build/extracted``. The table gives them for the
layout before the banded one (commit 517b4e4) and for the banded layout,
each run on 2026-12-21, as before / after:

.. list-table::
   :header-rows: 1

   * - Corner
     - ``ota_fc`` loop unity (MHz)
     - ``ota_fc`` phase margin (deg)
     - ``ota_hold`` loop unity (MHz)
     - ``ota_hold`` phase margin (deg)
   * - tt
     - 69.3 / 71.1
     - 74.9 / 74.6
     - 67.8 / 70.2
     - 77.3 / 77.3
   * - ss_hot
     - 61.1 / 62.7
     - 75.3 / 74.8
     - 60.0 / 62.1
     - 77.7 / 77.6
   * - ff_cold
     - 81.4 / 83.7
     - 74.1 / 73.8
     - 79.9 / 83.0
     - 76.4 / 76.4
   * - sf
     - 70.2 / 72.2
     - 75.5 / 75.1
     - 67.6 / 70.0
     - 77.7 / 77.7
   * - fs
     - 68.2 / 70.0
     - 74.5 / 74.1
     - 68.1 / 70.5
     - 76.9 / 76.9

Against the schematic, extraction lowers the loop unity-gain frequency by 9 %
to 13 % on the banded layout, and it did by 12 % to 15 % before. The larger CMFB switches add their
junction capacitance to each output through the closed output switch, and on
the old layout the extracted figures at ``ss_hot`` fell to 61.1 MHz
(``ota_fc``) and 60.0 MHz (``ota_hold``), at the 60 MHz target with no
margin. The shorter wiring of the banded layout gives back 1.6 MHz and
2.1 MHz there, so both OTAs now meet the target with 3.5 % to 4.5 % to spare. The
hold's loop is checked again at its own feedback factor with the hold.

Bench figures
-------------

``benches/ota.sp`` measures ``ota_fc`` in ``signoff`` with the CMFB in its P1
state and 0.35 pF on each output, and ``benches/ota_hold.sp`` measures
``ota_hold`` with 1 pF on each output. The bench's servo drives CMC through
a large inductor from the sinks' bias level (the IBIAS node) plus 100 times
the output common-mode error. You run a bench on the schematic with
``signoff sim signoff/dac.toml ota --schematic`` and on the extracted
netlist by leaving out ``--schematic`` (and the same for ``ota_hold``). The
tables give the schematic figure, then the extracted one of the banded
layout, from those commands on the committed designs, run on 2026-12-21.
The balance figures are the capacitance on INP less that on INN and on OUTP
less that on OUTN, in fF, from the current that 1 V at 1 MHz drives into
each node. The schematic is symmetric and reads under 0.001 fF, printed as
0.00.

``ota_fc`` (schematic / extracted):

.. list-table::
   :header-rows: 1

   * - Corner
     - ``gain_db``
     - ``gain_swing_db``
     - ``gbw_mhz``
     - ``supply_ua``
     - ``input_balance_ff``
     - ``output_balance_ff``
     - ``cm_error_mv`` (extracted)
   * - tt
     - 70.75 / 70.75
     - 66.90 / 66.84
     - 124.3 / 111.6
     - 103.7 / 103.7
     - 0.00 / 0.08
     - 0.00 / 1.53
     - -0.001
   * - ss_hot
     - 70.50 / 70.48
     - 64.06 / 64.13
     - 109.0 / 96.9
     - 104.8 / 103.8
     - 0.00 / 0.08
     - 0.00 / 1.62
     - -0.009
   * - ff_cold
     - 70.41 / 70.46
     - 68.12 / 68.09
     - 146.2 / 133.2
     - 101.3 / 102.6
     - 0.00 / 0.08
     - 0.00 / 1.34
     - 0.002
   * - sf
     - 70.53 / 70.75
     - 66.71 / 66.78
     - 125.8 / 113.5
     - 105.6 / 105.6
     - 0.00 / 0.08
     - 0.00 / 1.53
     - 0.014
   * - fs
     - 70.94 / 70.74
     - 67.03 / 66.89
     - 122.5 / 109.6
     - 101.7 / 101.7
     - 0.00 / 0.08
     - 0.00 / 1.52
     - -0.017

``ota_hold`` (schematic / extracted):

.. list-table::
   :header-rows: 1

   * - Corner
     - ``gain_db``
     - ``gbw_mhz``
     - ``supply_ua``
     - ``input_balance_ff``
     - ``output_balance_ff``
     - ``cm_error_mv`` (extracted)
   * - tt
     - 68.63 / 68.63
     - 174.6 / 158.1
     - 406.9 / 406.9
     - 0.00 / 0.06
     - 0.00 / 1.45
     - -0.001
   * - ss_hot
     - 68.17 / 68.14
     - 153.3 / 138.2
     - 411.3 / 410.6
     - 0.00 / 0.07
     - 0.00 / 1.68
     - -0.002
   * - ff_cold
     - 68.56 / 68.62
     - 206.9 / 188.8
     - 400.1 / 401.0
     - 0.00 / 0.06
     - 0.00 / 1.02
     - 0.000
   * - sf
     - 68.32 / 68.38
     - 174.5 / 158.2
     - 407.8 / 405.1
     - 0.00 / 0.06
     - 0.00 / 1.43
     - -0.003
   * - fs
     - 68.90 / 68.82
     - 174.4 / 158.0
     - 405.8 / 408.5
     - 0.00 / 0.06
     - 0.00 / 1.47
     - 0.001

The ``ota_gain`` row is met on the extracted ``ota_fc`` at every corner, at
70.46 dB or more in ``signoff run signoff/dac.toml``. Extraction adds no
resistance (the cells use the default "c" parasitics), so the gain, the
supply current and the output common-mode error read as on the old layout
to the last digit printed, and the gain stays within 0.3 dB of the
schematic.

The banded layout is better balanced than the old one. On ``ota_fc`` the
inputs read 0.08 fF (-0.48 fF before) and the outputs 1.34 fF to 1.62 fF
(4.59 fF to 5.79 fF before). On ``ota_hold`` the inputs read 0.06 fF to
0.07 fF (-0.73 fF to -0.74 fF before) and the outputs 1.02 fF to 1.68 fF
(6.92 fF to 13.21 fF before). The old outputs were unbalanced by the OUTP
track beside the P1B track in both switch rows. Each input and each fold
node now lies nearest the devices once over the pair's two rows, and the
clock spines run over the outer ends of the bands on both sides. What is
left on the outputs comes mostly from the CMFB array, whose common-centroid
straps leave CMC's strap and jumper on the left, beside OUTP's spine.

Faults
------

With the four cascodes of ``ota_fc`` cut to L = 0.15 um at their sized
widths (``cascode_l_min``), the extracted bench gave 52.9 dB to 53.7 dB in
the faults check of ``signoff run`` on 2026-12-21 (52.95 dB to 53.71 dB on
the banded layout), so the fault breaks the 60 dB row. With the p-tap ring of the OTAs left out
(``guard_ring_removed_ota``), ``make check-rings`` exits with 2 and prints
"no closed tap ring around the devices".

Checks of the figures
---------------------

``tests/test_ota.py`` and ``tests/test_ota_bench.py`` compare each kind of
figure of the sizing script and the benches with a closed form or a second
simulation.

- The bench's ``gain_db`` at tt against gm of the input pair times the
  cascoded output resistances from the operating point, within 2 dB.
- The loop unity-gain frequency and phase margin of an ideal OTA (100 uS per
  side, 10 MOhm, a 150 MHz inner pole and 20 fF per input) against the
  closed form, within 2 % and 1 degree (55.03 MHz against 54.99 MHz, 69.9
  degrees against 69.9 degrees).
- The slew time of an ideal OTA limited to 20 uA against the charge of its
  load, within 3 % (7.86 ns against 7.85 ns).
- The supply current against the sum of the PMOS source currents and IBIAS,
  within 1 %.
- The balance figures against 2 fF added from INP, INN, OUTP or OUTN to
  ground on the schematic at tt, each of which must move its figure by +2 fF
  or -2 fF within 10 %.

``tests/test_cmfb.py`` checks the CMFB itself.

- The time constant of each CMFB path at ``ss_cold_low`` from the switch
  tables against a transient of the same two switches and the refresh
  capacitor after a 10 mV step, within 15 % (refresh path 7.57 ns against
  8.23 ns, share path 6.71 ns against 6.96 ns, at 0.9 V and the sinks' bias
  level or CMC read from an operating point there).
- In both OTA netlists CMC drives the gates of MSINKP and MSINKN and no
  other gate, the tail's gate is VBP, only the control switches and their
  charge-return nfets reach CMC through a channel, and the bias switches
  pass the IBIAS node.
- The path search just either side of its limit, with the worst corner
  listed first and last, and with the width kept off the control or bias
  side; a corner without a switch table; levels outside the supply; and the
  inverter sized from the heavier phase, either phase.

The VDS - VDSAT margins are the kit model's own VDSAT, read from ngspice, and
no second calculation of them is made.
