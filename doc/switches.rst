Stage switches
==============

Every switch in the 2-C stage is an nfet, a pfet or a transmission gate of
both at L = 0.15 um. When it is on, the nfet gate is at VDD and the pfet gate
at 0 V, and the bodies stay on VSS and VDD. Each switch is sized for its role
from tables of on-conductance against the voltage that it passes, at the five
corners and at three crossings of process, temperature and supply.

On-conductance tables
---------------------

You write the tables, size the roles and check the tables against the
``tgate`` cell with one command::

    python3 -m akims.sizing.switch

It runs two ngspice jobs at a time. The eight tables took 25 s and the whole
command 43 s. With ``--read`` the command sizes the roles from the committed
tables in ``akims/sizing/tables/switch/`` and writes nothing.

Each table row gives, at one passed voltage from 0.3 V to 1.5 V in 50 mV
steps, the on-conductance per um of width (uS/um) of an nfet and of a pfet,
each as one finger of 1 um, 2 um and 4 um. The drain is stepped 1 mV either
side of the source, and the difference of the two currents gives the
conductance, as in the ``tgate`` on-resistance testbench. The kit's models
are binned by width, so the per-um figure depends on the finger width. An
entry for a device that is fully off reads about 1 pS a device, which is
ngspice's gmin and not the device.

The corners are read from the locked limits, all at 1.8 V. The crossings are
defined in the sizing module.

=============== ======= ============ ======
name            section temperature  VDD
=============== ======= ============ ======
``ss_cold``     ss      -40 °C       1.8 V
``ff_hot_low``  ff      85 °C        1.62 V
``ss_cold_low`` ss      -40 °C       1.62 V
=============== ======= ============ ======

From Python you read a table with ``load(corner)`` and the on-resistance of a
gate with ``resistance(corner, n_width, p_width, volts, n_finger=2.0,
p_finger=2.0)``, in which the two devices' conductances add. A width of 0
leaves that device out. Between table voltages the logarithm of each
device's conductance is interpolated, because a device near its threshold
changes its conductance several times over in one 50 mV step. A voltage off
the table, a finger width without a column, a width that is not a whole
number of fingers on the 5 nm grid, and a missing or garbled table are
refused with a message that names the table file.

Roles
-----

A role's size is the least total width, from candidates in which each
device is absent or 1 um to 256 um in fingers of one width (1 um, 2 um or
4 um), that meets the limit over the whole voltage range at the five corners
and at ``ss_cold`` and ``ff_hot_low``. Sizes of equal width are split by the
lower worst resistance. The range is checked in 5 mV steps, because a gate's
conductance can dip between two table voltages. The feedback gate below
reads 4.76 kOhm at worst at the table voltages at ``ss_cold``, and 4.94 kOhm
at 0.99 V.

Widths are given as fingers x finger width. The worst on-resistance is in
kOhm over the role's range, and "five corners" is the highest of tt,
``ss_hot``, ``ff_cold``, sf and fs.

========== ===== ========== ======= ========= ========= ============ ============= ================ =================
role       phase range (V)  limit   nfet      pfet      five corners ``ss_cold``   ``ff_hot_low``   ``ss_cold_low``
========== ===== ========== ======= ========= ========= ============ ============= ================ =================
feedback   PRD   0.5 to 1.3 5 kOhm  6 x 4 um  34 x 1 um 0.752        4.94          0.384            33.4
input      PSD   0.5 to 1.3 10 kOhm 3 x 4 um  17 x 1 um 1.50         9.89          0.767            66.8
ref_high   PSD   1.3        10 kOhm none      1 x 2 um  4.26         5.09          2.56             4.68
ref_low    PSD   0.5        10 kOhm 1 x 1 um  none      2.02         1.44          1.98             2.57
ref_mid    PSD   0.9        10 kOhm 1 x 4 um  1 x 1 um  3.31         6.36          6.81             570
top        PS    0.47       5 kOhm  1 x 1 um  none      1.91         1.34          1.83             2.23
reset      PSD   0.9        10 kOhm 1 x 4 um  1 x 1 um  3.31         6.36          6.81             570
========== ===== ========== ======= ========= ========= ============ ============= ================ =================

The feedback switches join the C1 and C2 bottom plates to the stage output
and sit in the OTA loop in series with 106 fF, so their 5 kOhm keeps that
pole near 300 MHz, four to five times the loop crossover. The input switch
joins C1's bottom plate to the stage input. The three reference switches
join C2's bottom plate to VREFP, VREFN or VCM, each for 106 fF. The top
switch takes the top plates to VCMI (212 fF and the OTA input), and the
reset switch joins OUTP to OUTN (0.35 pF a side).

A one-device switch is used where one device alone meets the limit. The
VREFP switch is a pfet alone and the VREFN and top switches are nfets alone.
Note that a pfet alone cannot pass 0.5 V, so the VREFN switch must keep its
nfet.

Slow, cold, low-supply crossing
-------------------------------

At ``ss_cold_low`` both devices are close to off near mid-rail. The feedback,
input, ref_mid and reset switches miss their limits there, while ref_high,
ref_low and top meet them. The sizes that would meet every limit at all
eight corners and crossings are these.

========= ============ ============= ==========
role      nfet         pfet          worst
========= ============ ============= ==========
feedback  34 x 4 um    250 x 1 um    4.99 kOhm
input     17 x 4 um    125 x 1 um    9.99 kOhm
ref_mid   1 x 2 um     122 x 1 um    9.97 kOhm
reset     1 x 2 um     122 x 1 um    9.97 kOhm
========= ============ ============= ==========

The feedback switch would then need 386 um of gate width against the 58 um
chosen, so the feedback, input and reset switches keep the sizes above and
miss their resistance limits at ``ss_cold_low``. The limits are a sizing aid,
and the ``settle`` bench decides. With these sizes it read at most 0.10 LSB
at ``ss_cold_low`` in every period except those with D = 0, which the VCM
switch decides, so the stage uses a 40 um pfet (40 x 1 um) with a 2 um nfet
for the VCM switch, about 30 kOhm there, and 0.094 LSB was read. The stage
also keeps a 1 um nfet in its VREFP switch. The stage report lists the sizes
in use and the runs.

Checking the tables
-------------------

The command compares the table with an ngspice on-resistance run of the
``tgate`` cell (nfet 2 um in one finger, pfet 4 um in two 2 um fingers) at
0.9 V, with the cell's own inverter on the corner's supply. They must agree
within 10 %.

=============== ============ ============ ==========
corner          table        ngspice      difference
=============== ============ ============ ==========
tt              3.928 kOhm   3.928 kOhm   0.0 %
``ss_cold_low`` 372.6 kOhm   359.4 kOhm   +3.7 %
=============== ============ ============ ==========

The table is measured on single-finger devices. A separate ngspice run of the
chosen feedback size at ``ss_cold`` read 4.29 kOhm at worst (at 0.99 V) with
multi-finger devices (nf of 6 and 34), against 4.88 kOhm with the same
fingers placed as single-finger devices and 4.94 kOhm from the table, so the
table errs on the high side for a multi-finger device.

``tests/test_switch.py`` repeats the ``tgate`` comparison at tt and
``ss_cold_low``, sweeps tt again against its committed table, and checks
the refusals and the size chooser. It runs in about 22 s.
