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
on every routing layer (1.71 um at the nearest in this version,
``tests/test_hold_layout.py``). The output's two straps (CA's bottom plate
on its own side and CB's on the other) meet on a channel track under the
array. The hold measures 170.9 um by 159.6 um inside its outer ring,
27,267 um², of which ``ota_hold`` takes 14,317 um² and the array
2,598 um². It passes DRC, LVS and the guard-ring rule in ``signoff`` and
``make check-rings``.

You rebuild the picture with ``python3 doc/render_layout.py
build/gds/dac_hold.gds doc/dac_hold.png --width 600``.
