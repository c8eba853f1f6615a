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
feed the PMOS cascodes. The tail MTAIL has its gate on CMC, the CMFB control
node.

The bias has four branches. IBIAS enters the diode MBN, whose gate voltage
drives the sinks and two more NMOS sinks. One of them (MBPSINK) sets the PMOS
diode MBP, which gives VBP for the sources and for the CMFB bias level. The
other (MBPCSINK) feeds the long, narrow PMOS diode MBPC, which gives VBPC.
The PMOS source MBNCSRC feeds the NMOS diode MBNC at L = 4 um, which gives
VBNC. The two cascode diodes are sized so that the fold nodes and the source
nodes sit at VDSAT plus 100 mV of their devices at tt.

The CMFB is the usual two-capacitor scheme. One averaging MIM capacitor runs
from each output to CMC. While P1 is high, each refresh capacitor is charged
to VCM on its bottom plate and VBP on its top plate. While P2 is high, it is
placed beside the averaging capacitor of its side, so CMC settles at VBP plus
the output common-mode error. A rise of the output common mode raises CMC and
cuts the tail current, which pulls the outputs down, so the loop needs no
inversion. Each of the eight switches is a transmission gate at the least
size of the ``tgate`` primitive (nfet 0.42 um, pfet 0.84 um, L 0.15 um), and
one inverter for each phase drives the pfet gates.

Sizing
------

``akims/sizing/ota.py`` sizes each OTA from the gm/Id tables at tt, then
corrects the two cascode bias diodes with two ngspice operating points,
because the tables end at a VDS of 0.9 V and a diode sits above that. The
same operating points widen the tail MTAIL until it needs its gate (CMC) at
VBP. The CMFB settles with CMC - VBP equal to the output common-mode error,
so a tail that needs CMC below VBP leaves the outputs that far below VCM (by
4.1 mV for ``ota_fc`` and 4.9 mV for ``ota_hold`` at tt before the trim). It
chooses VCMI at the corner that leaves the tail least room, with 100 mV
between the tail's VDS and VDSAT. That corner is ``ff_cold`` for both OTAs,
and VCMI is 0.47 V. The script then checks the written design in ngspice at
every corner with four testbenches.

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

``python3 -m akims.sizing.ota --extracted build/extracted`` runs the same loop
testbench on the netlists that ``signoff extract signoff/dac.toml ota_fc
ota_hold`` writes. Extraction lowers the loop unity-gain frequency by about
12 %, so the tails were raised until the extracted loop also met 60 MHz at
``ss_hot``. The choices below met every target in the runs listed under
Results. The objective is the least current that meets them, so the currents
were cut until a target was just met.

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
     - 4 um x 4 um MIM (about 34 fF)
     - 6 um x 6 um MIM (about 76 fF)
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
     - 86.57 / 1 / 22
     - 333.48 / 1 / 84
   * - MSINKP
     - 27.56 / 2 / 8
     - 124.64 / 2 / 32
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

Note that the kit's pfet bin at L = 2 um stops ngspice with a negative
saturation velocity for some widths drawn in two or three fingers (4.43 um
in two, 4.425 um in three), so the cascode bias diodes keep one finger.

Layout
------

Each OTA is drawn from the same description as its schematic, as rows of
units placed by ``akims.placement``. From the bottom, the NMOS rows hold the
sinks with the NMOS bias devices, the NMOS cascodes with the VBNC diode, and
the switch nfets. The PMOS rows sit in one n-well inside an n-tap ring and
hold the switch pfets, the input pair as ``A B`` over ``B A`` (each device in
two units), the tail between the VBP diode and the VBNC source, the PMOS
sources around the VBPC diode, and the PMOS cascodes. Every matched row ends
in a one-finger dummy on the net of the diffusion that it meets. Dummies
beside the L = 0.25 um pair are drawn at L = 0.3 um, because a one-finger
gate under 0.27 um needs a contact bar wider than itself and could not share
the diffusion. The P half of every matched row is on the left and the N half
on the right, and the spines of the P nets (OUTP, FOLDP, SRCP, INP and the
P-side CMFB nets) are on the left at the same distances as the N nets on the
right. The CMFB capacitors sit above the rows in a common-centroid array
(``CCP CSN`` over ``CSP CCN``) with a ring of dummies and its own p-tap ring,
and each strap is jumpered to its spine.

Tap bars run between neighbouring rows of one kind. Without them, Magic
found diffusion more than 15 um from a tap in the middle of the rows (LU.2
and LU.3). Each bar stops 0.27 um short of its ring and is tied to it in li1,
so the ring keeps one hole around every device, as the guard-ring rule
requires. A p-tap ring tied to VSS closes around the whole OTA.

In ``signoff run signoff/dac.toml --only drc,lvs`` and ``--only pex``, run on
2026-12-21, both OTAs pass DRC, LVS (70 devices and 11 ports each) and
extraction. ``ota_fc`` is 9,197 um² with 903 fF of wiring, and ``ota_hold`` is
24,835 um² with 2,440 fF. The pictures below were drawn from the built GDS by

::

    python3 doc/render_layout.py build/gds/ota_fc.gds doc/ota_fc.png --width 600
    python3 doc/render_layout.py build/gds/ota_hold.gds doc/ota_hold.png --width 900

.. image:: ota_fc.png
   :alt: ota_fc layout

.. image:: ota_hold.png
   :alt: ota_hold layout

Results
-------

The sizing figures below are from ``python3 -m akims.sizing.ota`` (the
command of ``make sizing``) run on 2026-12-21, on the schematic. Its designs
differ from those before the tail trim only in MTAIL. The gain and swing-end
gain are open-loop and differential, the loop figures are those of the
feedback network above, the slew time is for the slew step of each OTA, and
the current includes IBIAS.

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
     - 70.9
     - 67.0
     - 82.1
     - 77.0
     - 11.8
     - 105.2
     - 97 mV, MSRCN
   * - ss_hot
     - 70.7
     - 64.2
     - 73.6
     - 77.6
     - 11.9
     - 106.5
     - 104 mV, MCASPN
   * - ff_cold
     - 70.5
     - 68.2
     - 95.2
     - 75.8
     - 11.8
     - 103.0
     - 78 mV, MSRCN
   * - sf
     - 70.7
     - 66.8
     - 80.0
     - 77.6
     - 11.5
     - 104.6
     - 97 mV, MSRCN
   * - fs
     - 71.1
     - 67.2
     - 84.1
     - 76.4
     - 12.2
     - 105.8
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
     - 68.8
     - 65.6
     - 79.6
     - 78.3
     - 12.4
     - 415.8
     - 98 mV, MSRCN
   * - ss_hot
     - 68.4
     - 63.0
     - 71.4
     - 78.8
     - 12.4
     - 421.8
     - 106 mV, MSRCN
   * - ff_cold
     - 68.7
     - 66.8
     - 92.5
     - 77.2
     - 12.3
     - 407.0
     - 85 mV, MSINKN
   * - sf
     - 68.4
     - 65.3
     - 78.0
     - 78.6
     - 12.2
     - 411.3
     - 91 mV, MSRCN
   * - fs
     - 69.1
     - 65.8
     - 81.3
     - 77.9
     - 12.5
     - 420.3
     - 102 mV, MSINKN

Every target is met at every corner. ``ota_hold`` draws about 415 uA, more
than the 300 uA of the architecture's estimate, because a 0.8 V step in 14 ns
into 1 pF needs about 90 uA in each leg and a tail that keeps the loop at
60 MHz after extraction. The hold has no current row, so its current is only
printed.

The loop figures on the extracted netlists, from ``python3 -m
akims.sizing.ota --extracted build/extracted`` after ``signoff extract`` of
the same designs, run on 2026-12-21:

.. list-table::
   :header-rows: 1

   * - Corner
     - ``ota_fc`` loop unity (MHz)
     - ``ota_fc`` phase margin (deg)
     - ``ota_hold`` loop unity (MHz)
     - ``ota_hold`` phase margin (deg)
   * - tt
     - 72.4
     - 74.0
     - 71.3
     - 76.5
   * - ss_hot
     - 64.6
     - 74.1
     - 63.4
     - 76.8
   * - ff_cold
     - 84.4
     - 73.3
     - 83.6
     - 75.5
   * - sf
     - 71.9
     - 74.8
     - 71.2
     - 76.8
   * - fs
     - 72.8
     - 73.2
     - 71.3
     - 76.1

Bench figures
-------------

``benches/ota.sp`` measures ``ota_fc`` in ``signoff`` with the CMFB in its P1
state and 0.35 pF on each output, and ``benches/ota_hold.sp`` measures
``ota_hold`` with 1 pF on each output. The tables give the schematic figure,
then the extracted one, from ``signoff sim signoff/dac.toml ota --schematic``
and ``signoff sim signoff/dac.toml ota`` (and the same for ``ota_hold``) on
the same designs, run on 2026-12-21. The balance figures are the
capacitance on INP less that on INN and on OUTP less that on OUTN, in fF,
from the current that 1 V at 1 MHz drives into each node. The schematic is
symmetric and reads under 0.001 fF, printed as 0.00.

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
     - 70.90 / 70.90
     - 67.03 / 67.01
     - 126.9 / 112.6
     - 105.2 / 105.2
     - 0.00 / -0.48
     - 0.00 / 1.17
     - -0.001
   * - ss_hot
     - 70.69 / 70.67
     - 64.23 / 64.33
     - 111.8 / 98.9
     - 106.5 / 106.0
     - 0.00 / -0.48
     - 0.00 / 1.21
     - -0.007
   * - ff_cold
     - 70.52 / 70.58
     - 68.23 / 68.23
     - 149.4 / 133.2
     - 103.0 / 103.7
     - 0.00 / -0.48
     - 0.00 / 1.30
     - -0.003
   * - sf
     - 70.67 / 70.89
     - 66.84 / 66.94
     - 123.9 / 112.1
     - 104.6 / 105.6
     - 0.00 / -0.48
     - 0.00 / 1.13
     - 0.022
   * - fs
     - 71.11 / 70.90
     - 67.20 / 67.07
     - 129.8 / 112.9
     - 105.8 / 104.8
     - 0.00 / -0.49
     - 0.00 / 1.29
     - -0.025

``ota_hold`` (schematic / extracted):

.. list-table::
   :header-rows: 1

   * - Corner
     - ``gain_db``
     - ``gbw_mhz``
     - ``supply_ua``
     - ``input_balance_ff``
     - ``output_balance_ff``
   * - tt
     - 68.78 / 68.78
     - 179.6 / 161.4
     - 415.8 / 415.8
     - 0.00 / -0.74
     - 0.00 / 2.20
   * - ss_hot
     - 68.37 / 68.33
     - 158.9 / 141.6
     - 421.8 / 420.1
     - 0.00 / -0.74
     - 0.00 / 2.80
   * - ff_cold
     - 68.66 / 68.72
     - 210.7 / 191.2
     - 407.0 / 409.2
     - 0.00 / -0.75
     - 0.00 / 2.35
   * - sf
     - 68.42 / 68.53
     - 176.2 / 161.9
     - 411.3 / 414.8
     - 0.00 / -0.75
     - 0.00 / 2.08
   * - fs
     - 69.09 / 68.97
     - 182.9 / 160.9
     - 420.3 / 416.8
     - 0.00 / -0.74
     - 0.00 / 2.74

The ``ota_gain`` row is met on the extracted ``ota_fc`` at every corner, at
70.58 dB or more in ``signoff sim signoff/dac.toml ota``. Extraction adds no
resistance (the cells use the default "c" parasitics), so the gain stays
within 0.3 dB and the current within 1 %, while the unity-gain frequency
falls by 8 % to 13 %. The layout is not perfectly symmetric. The outputs
differ by 1.1 fF to 1.3 fF on ``ota_fc`` and by 2.1 fF to 2.8 fF on
``ota_hold``, and the inputs by about 0.5 fF and 0.75 fF. Part of the output
difference comes from the CMFB array, whose OUTP strap lies 3.2 um higher
than its OUTN strap, so the OUTP spine runs further.

Faults
------

With the four cascodes of ``ota_fc`` cut to L = 0.15 um at their sized
widths (``cascode_l_min``), the extracted bench gave 53.1 dB to 53.9 dB in
the faults check of ``signoff run`` on 2026-12-21, so the fault breaks the
60 dB row. With
the p-tap ring of the OTAs left out (``guard_ring_removed_ota``),
``make check-rings`` exits with 2 and prints "no closed tap ring around the
devices".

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

The VDS - VDSAT margins are the kit model's own VDSAT, read from ngspice, and
no second calculation of them is made.
