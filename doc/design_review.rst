Design review
=============

The table below follows the findings of the design review of the AKIMS plan.
Findings 1 to 6 are serious and findings 7 to 13 are minor. Findings 14 to 19
come from the second round of that review, on build steps 2 to 4, findings
20 to 26 from its third round, on build steps 5 and 6, findings 27 to 30 from
its fourth round, on the stage's supply rejection and its start-up at the
low supply, and the three cases R1 to R3 come from a later reading of the
plan and the specification, in which nothing was simulated. The AKIMS
architecture carries the fix for each of findings 1 to 30, and this table
carries the rule for each of R1 to R3.

The project is in build step 7 of the AKIMS architecture (section Build
order), with the stage, the hold, the clock generator and the bias
distribution drawn and signed off in DRC, LVS and extraction, and the
pipeline not yet built. It contains
the circuit model, the netlister, the layout writer, the tiler with MIM and
MOS patterns, the MIM unit arrays ``cap_array`` and ``cap_array_hold``, the
MOS device, the transmission gate ``tgate``, the driverless ``switch``, the
logic gates, the mirror ``mirror``, the differential pair ``diff_pair``, the
tap rings, the closed guard-ring rule, the gm/Id tables, the OTA sizing
script, the switch on-resistance tables, ``ota_fc`` and ``ota_hold`` with
their CMFB on the current sinks, drawn and extracted with their benches, and
the drawn ``dac_stage`` with its ``settle``, ``startup``, ``loopgain`` and
``balance`` benches and the ``psrr_stage`` study, and the drawn ``dac_hold``
with its ``hold`` bench. For a finding that no part
built so far covers, the
table names the build step that will cover it and the row of
``signoff/pending`` that keeps it open until then. You can see the open rows
at the end of a ``make test`` run, which prints that list.

.. list-table::
   :header-rows: 1
   :widths: 14 26 8 26 26

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 1, RSD mid-scale claim
     - Codes n = 31 (digits 0 0 +1 0 0 0 0 -1, stage 8 first) and n = 33
       (0 +1 -1 0 0 0 0 +1) differ in the stage-7 digit, so a correct
       encoder fails the old claim that no step from -63 to 63 changes
       stage 7 or 8.
     - serious
     - The mid-scale carry test asserts D(8) = 0 for
       \|n\| ≤ 63 and that D(8) changes only between ±63 and ±65.
       A change of stage 7 between ±31 and ±33 is expected.
     - Build step 8, encoders. The code sweep and mid-scale carry tests
       will cover it, and the ``rsd_as_binary`` fault must fail the
       mid-scale carry test. Open as ``unbuilt:step:encoders`` and
       ``unbuilt:fault:rsd_as_binary``.
   * - 2, output released on the next stage's sampling edge
     - With one redistribution phase, stage i's feedback switches open on
       the edge of stage i+1's top-plate switch and put about 2 fC
       (about 6 mV, 1 LSB, at ±0.4 V per side) on the open output, which
       gives a 0.8 % gain error per stage and about 0.6 LSB of INL that the
       behavioural model does not have.
     - serious
     - The redistribution switches run on the delayed phase PRD, which is
       the next stage's PSD, so the next stage's top plate opens first. The
       hold's transfer switches run on the delayed phase in the same way.
     - ``dac_clock`` makes each delayed phase from a tap on the delay
       line after its early phase, and the ``clock`` bench's ``delay_ns``
       gives the least lag of a delayed phase behind its early phase: 0.87
       ns to 1.54 ns on the extracted generator at the five corners and
       three crossings (clock report, 2026-12-21), so a stage's PRD falls
       after the next stage's PS everywhere. Build step 9, INL and
       mid-scale benches, will add the ``model_agreement`` row of the
       ``midscale`` bench. Open as ``dac:spec:model_agreement``.
   * - 3, OTA gain bench open-loop in common mode
     - With the CMFB control node held through an inductor, the output
       common mode has a gain of about 1,000 from that node, and 1 mV of
       solver tolerance or CMFB ripple moves the operating point by about
       1 V and puts a cascode in triode.
     - serious
     - The inductor is fed by an ideal common-mode servo in the bench (the
       averaged outputs minus VCM, times a large gain, added to the bias
       level). The floating summing nodes get a DC path to VCMI in the same
       way.
     - The ``ota`` bench (``benches/ota.sp``) drives CMC through a large
       inductor from the servo, and prints ``cm_error_mv`` at every corner
       (at most 0.040 mV on the schematic and 0.025 mV on the extracted
       ``ota_fc``, see the OTA report). It holds the output difference with
       a second servo, whose input difference is clamped to 0.2 V so that
       it cannot settle with the outputs at the wrong rails, and it starts
       both servos from a ``.nodeset``, without which the extracted netlist
       found no operating point. ``tests/test_stage.py`` compares the
       stage's gain error in the ``settle`` bench at tt (-3.8e-4) with
       1/(1 + A beta) for A between the ``ota`` bench's ``gain_swing_db``
       and ``gain_db`` (3.2e-4 to 4.9e-4), within 30 % of that range. The
       ``loopgain`` bench gives each summing node a DC path to VCMI through
       1e15 H, closes the output common mode with the same kind of servo
       and holds the output difference with a second one.
   * - 4, unit fault too small to break the INL row
     - With two units per capacitor, one C2 unit of stage 8 at 0.97 moves
       the averaged coefficient from 0.5 to 0.50189 (0.36 LSB peak under
       RSD), and over 200 mismatch samples the faulted INL stays between
       0.27 and 0.45 LSB, inside the 0.5 LSB limit.
     - serious
     - One 7.1 um unit per capacitor, with the same area and therefore the
       same mismatch and kT/C, placed as ``C1P C2N`` over ``C2P C1N`` in a
       16-site ring. A linear gradient then cancels in the differential
       ratio, and over 200 samples the faulted INL is 0.64 to 0.82 LSB
       against 0.12 LSB for the clean design.
     - The fix is built as the cell ``cap_array``. The tiler test cases
       check the common centroid of the groups C1 = {C1P, C1N} and
       C2 = {C2P, C2N}, and ``signoff run signoff/dac.toml`` checks DRC,
       LVS and extraction of ``cap_array``. The ``unit_cap_small`` fault,
       which must fail ``spec:inl``, will be added at build step 9, INL and
       mid-scale benches, and stays open as
       ``unbuilt:fault:unit_cap_small``.
   * - 5, hold cannot settle 1 pF with the stage OTA
     - With about 80 uA, a folded cascode gives each output at most 20 uA,
       so a 0.8 V hold step into about 1.1 pF takes 44 ns of slewing of a
       46 ns window and the transfer-phase loop crosses over near 10 MHz.
     - serious
     - A separate ``ota_hold``, sized by the same script for 1 pF and a
       feedback factor of 0.58 (CA = CB = one unit), takes about 300 uA,
       and its current is printed.
     - ``ota_hold`` is sized for 1 pF and 0.58 and drawn. It slews 0.8 V
       in 12.2 ns to 12.5 ns and crosses over at 71.4 MHz or more in its
       loop on the schematic (63.4 MHz at ``ss_hot`` after extraction),
       with about 415 uA, in the runs of the OTA report. In the hold the
       transfer-phase factor is about 0.39, where the extracted ``ota_hold``
       crosses over at 43.2 MHz at ``ss_hot`` (``python3 -m akims.sizing.ota
       ota_hold --extracted build/extracted --beta 0.39``, 2026-12-21), and
       the ``hold`` bench draws 403 uA to 418 uA. On the schematic the hold
       meets ``hold_error`` at every corner (0.26 LSB to 0.33 LSB); on the
       extracted layout it reads 2.19 LSB to 2.54 LSB, from a kick at the
       early transfer edge, not from slewing or settling (hold report).
       Open as ``dac:spec:hold_error``.
   * - 6, CI time budget unproven
     - The sign and phase faults re-extract the pipeline and rerun five
       transistor-level corners at about 9.5 min per corner for 45 periods,
       which brings the total near 75 min against the 60 min allowed.
     - serious
     - An itemised CI budget of 55 min on 8 cores. The ``midscale`` bench
       is capped at 20 periods from a settled ``.ic`` state, pytest holds
       no transistor-level pipeline run, and the order of cuts moves no
       row.
     - At build step 4, ``.ci/run`` on a clean clone of commit 715586d,
       with an empty HOME on this 8-core machine, took 5 min 22 s in all.
       ``make test`` took 319 s of it, pytest 232 s (106 tests), and
       ``signoff run`` alone takes about 50 s, of which DRC is 18 s and the
       four faults 26 s. With the stage schematic and its three benches
       (build step 5, first half), ``.ci/run`` on a clean clone of commit
       6024cc2 took 11 min 15 s, of which ``make test`` took 674 s, pytest
       368 s (209 tests) and the ``spec`` check of ``signoff run`` 243 s.
       With the stage drawn and its benches run on the extracted netlist
       (build step 5, second half), ``.ci/run`` on a clean clone of commit
       925f34c, with an empty HOME on this 8-core machine, took 25 min 39 s
       in all, of which ``make test`` took 1,538 s, pytest 261 s (363
       tests) and the ``spec`` check of ``signoff run`` 1,179 s, most of it
       the extracted ``settle`` and ``startup`` runs. No transistor-level
       pipeline runs yet. The times will be recorded again at build step 7,
       clock, bias and pipeline, where one period of the extracted pipeline
       is timed. No row of ``signoff/pending`` names the CI time. The
       pipeline runs that it bounds stay open as
       ``unbuilt:cell:dac_pipeline`` and ``dac:spec:model_agreement``.
   * - 7, sixteen sites for eight units and a ring
     - A 4 x 4 grid with a closed dummy ring has a 2 x 2 core, which cannot
       hold eight active units.
     - minor
     - The stage is resolved by finding 4 (four units in 16 sites). The
       hold's eight units use a 2 x 4 core in 24 sites.
     - The hold array ``cap_array_hold`` is built with a 2 x 4 core in 24
       sites. A pytest case checks that the tiler refuses a pattern whose
       dummy ring is not closed, and ``signoff run signoff/dac.toml``
       checks DRC, LVS and extraction of ``cap_array_hold``.
   * - 8, PSRR on one stage and an unlike cross-check
     - Eight stages add their ripple by up to 1.83 times (5.3 dB), and an
       AC run can differ from the transient by three times because ripple
       on a floating summing node counts only as its change since the top
       plate opened.
     - minor
     - The row is taken at the DAC output (``dac_pipeline`` in the locked
       limits). Its cross-check is a second transient at half the ripple,
       and the post script is tested on a synthetic waveform.
     - Build step 7, clock, bias and pipeline. The ``psrr`` bench on the
       pipeline will carry the ``psrr`` and ``psrr_mismatch`` rows, with
       the synthetic-waveform test of the post script and the half-ripple
       transient. Open as ``dac:spec:psrr`` and
       ``unbuilt:cell:dac_pipeline``.
   * - 9, aliased OTA noise left out
     - Integrating to 5 MHz keeps about 5 % of the noise that the next
       stage samples over a 60 MHz loop.
     - minor
     - The ``noise`` bench integrates to 1 GHz and adds the sampled kT/C.
       Note that the description of the locked ``noise`` row still reads
       0 to 5 MHz, and its limit of 0.3 LSB rms is unchanged.
     - Build step 10, noise, slow-corner settling and missing-band depth.
       The ``noise`` bench will print the ``noise`` stretch row. Open as
       ``unbuilt:stretch:noise``.
   * - 10, phase-swap fault at the limit
     - Stage 1 contributes Vref/256, which is 0.5 LSB, against a
       ``model_agreement`` limit of at most 0.5 LSB, so a phase swap
       planted there cannot be told from a pass.
     - minor
     - The sign and phase faults are planted at stage 5, which contributes
       Vref/16 (8 LSB).
     - Build step 9, INL and mid-scale benches. The ``d_sign_swapped`` and
       ``phase_swapped`` faults must fail ``spec:model_agreement``. Open as
       ``unbuilt:fault:d_sign_swapped``, ``unbuilt:fault:phase_swapped``
       and ``dac:spec:model_agreement``.
   * - 11, saturation margin without gain at the swing ends
     - At 50 mV above VDSAT an L = 0.5 um device has a gm/gds of about 16,
       so the gain can fall by 15 dB with the outputs at 0.5 V and 1.3 V.
     - minor
     - The sizing script targets 60 dB with the outputs at 0.5 V and
       1.3 V, and the ``ota`` bench prints ``gain_swing_db``.
     - ``make sizing`` reports the swing-end gain at every corner (lowest
       64.2 dB at ``ss_hot`` for ``ota_fc`` and 63.0 dB for ``ota_hold``),
       and the ``ota`` bench prints ``gain_swing_db`` (64.3 dB to 68.2 dB on
       the extracted ``ota_fc``). ``signoff run`` meets the ``ota_gain`` row
       on the extracted ``ota_fc`` at every corner (70.58 dB or more).
   * - 12, settling arithmetic without room for the static error
     - 5.5 time constants from 0.8 V leave 0.52 LSB before the finite-gain
       error, and the ``hold_error`` and ``model_agreement`` rows bind at
       ``ss_hot``, where the stage settling row is only a stretch row.
     - minor
     - Settling is budgeted as 6.3 time constants to 0.25 LSB plus the
       static error, with a loop unity-gain frequency of at least 60 MHz
       at ``ss_hot``.
     - ``make sizing`` reports the loop unity-gain frequency of each OTA in
       the stage's feedback network at every corner, taken by voltage and
       current injection and checked against a closed form in
       ``tests/test_ota.py``. At ``ss_hot`` it is 73.6 MHz for ``ota_fc``
       and 71.4 MHz for ``ota_hold`` on the schematic, and 64.6 MHz and
       63.4 MHz on the extracted netlists (``--extracted``). In the stage
       schematic, the ``loopgain`` bench reads 98.0 MHz at ``ss_hot`` and
       70.7 to 75.7 degrees of phase margin at the five corners, and the
       ``settle`` bench reads 0.049 to 0.053 LSB at tt, ``ff_cold``, sf and
       fs and 0.053 LSB at ``ss_hot`` (``signoff run`` and the stage report,
       2026-12-21). The layout items stay open as
       ``dac:spec:stage_settle``, ``unbuilt:stretch:phase_margin`` and
       ``unbuilt:stretch:settle_slow`` until the stage is drawn.
   * - 13, ambiguous RSD residue check
     - For n = 1 every digit from stage 8 to stage 2 is 0 and the residue
       left for stage 1 is 1/2, not zero, so a check on the residue alone
       fails a correct encoder.
     - minor
     - The exact check is 2r - D(1) = 0, with D(1) = sign(r).
     - Build step 8, encoders. The code sweep test will run every odd code
       from -255 to 255 through the RSD encoder and its residue check. Open
       as ``unbuilt:step:encoders``.
   * - 14, end dummies that share a diffusion fail LVS
     - A ``diff_pair`` end dummy with its gate on VDD beside the common
       source is a pfet that ``signoff`` keeps in LVS, because its drain,
       gate and source are not one net, so the layout has a device that the
       schematic lacks.
     - not graded
     - A dummy takes the net of the diffusion that it shares for its drain,
       gate and source, and it stays in the description, so both views
       carry it and LVS drops it from both. A dummy between two units whose
       facing diffusions are on different nets is refused.
     - ``signoff run signoff/dac.toml`` passes LVS of ``diff_pair`` (8
       devices, four of them dummies on S) and ``mirror`` (10 devices, two
       dummies on VSS). The pytest cases ``test_netlist_matches_golden`` and
       ``test_refuses_dummy_between_nets`` in ``tests/test_mos_layout.py``
       hold the dummy nets and the refusal.
   * - 15, gain boosting would hide the cascode fault
     - With ideal 30 dB boosters the cascodes at L = 0.15 um still gave
       79 dB against the 60 dB row, and a plain design with more than about
       76 dB at mid-swing also lets the fault escape.
     - not graded
     - The OTA is a plain folded cascode, never boosted, sized for the least
       current and area at the targets. An escape stays a listed miss.
     - ``ota_fc`` is a plain folded cascode with 70.6 dB to 70.9 dB at
       mid-swing after extraction. The ``cascode_l_min`` fault (the four
       cascodes at L = 0.15 um in the design, so in both views) brings the
       extracted ``ota`` bench to 53.1 dB to 53.9 dB, and ``signoff run``
       catches it on ``spec:ota_gain``.
   * - 16, offset figure blind to layout symmetry
     - The ``ota_gain`` row runs without mismatch, so a lopsided layout
       prints the same offset as a symmetric one.
     - not graded
     - The ``ota`` bench prints the capacitance balance of INP against INN
       and of OUTP against OUTN, checked by adding 2 fF to either side. The
       MOS rows already alternate their signal tracks from row to row and put
       the spines of neighbouring nets on opposite sides.
     - The ``ota`` and ``ota_hold`` benches print ``input_balance_ff`` and
       ``output_balance_ff``, and ``tests/test_ota_bench.py`` moves each by
       +2 fF and -2 fF within 10 % with 2 fF added to either side. On the
       extracted netlists the inputs differ by -0.48 fF (``ota_fc``) and
       -0.75 fF (``ota_hold``) and the outputs by 1.1 fF to 1.3 fF and
       2.1 fF to 2.8 fF, part of which comes from the CMFB array's OUTP
       strap lying above its OUTN strap (see the OTA report).
   * - 17, transmission-gate cross-check failed a correct gate
     - Charging 1 pF from 0 V to 0.9 V sweeps the gate drive and gives a
       time constant 3.4 times below the 4.06 kOhm measured at 0.9 V.
     - not graded
     - The cross-check uses a 10 mV step from a 0.9 V precharge into 1 pF.
     - The pytest case in ``tests/test_mos_cells.py`` compares the DC
       on-resistance of ``tgate`` at 0.9 V with the time constant of that
       step, within 10 %, at tt. ``tests/test_switch.py`` compares the
       switch tables with the DC on-resistance of ``tgate`` at 0.9 V at tt
       (3.928 kOhm both) and at ss, -40 °C, 1.62 V (372.6 kOhm against
       359.4 kOhm), within 10 %.
   * - 18, gm/Id tables without body bias
     - A PMOS pair with its well on VDD needs 44 mV to 81 mV more VSG than
       one with its well on its source, as large as the 50 mV refusal
       margin.
     - not graded
     - The tables carry a source-to-body axis of 0, 0.2 and 0.4 V, and the
       margin refusal is applied to the ngspice operating point of the
       generated netlist.
     - ``akims/sizing/gmid.py`` writes the tables with VSB of 0, 0.2 and
       0.4 V, and ``tests/test_gmid.py`` checks a pfet point at 0.2 V of
       body bias against a direct operating point. The sizing script
       refuses a design on the VDS - VDSAT of the ngspice operating point
       of the generated netlist at every corner and both swing ends
       (least 78 mV for ``ota_fc``, 85 mV for ``ota_hold``), and
       ``tests/test_ota.py`` covers the refusal just under and just over
       50 mV.
   * - 19, slew of a minimum-current design too low
     - A design sized for gain and bandwidth alone carried 2.5 uA in each
       cascode leg, about 6 V/us on a rising output, so a 0.4 V step takes
       most of the window.
     - not graded
     - The sizing script targets 0.4 V in 14 ns on each output, about
       11 uA per leg at 0.39 pF.
     - ``make sizing`` times a 0.4 V step on each output of ``ota_fc``
       (11.5 ns to 12.2 ns with 16 uA legs) and a 0.8 V step of
       ``ota_hold`` (12.2 ns to 12.5 ns) in a transient at every corner,
       in the run of 2026-12-21.
       ``tests/test_ota.py`` checks the slew time of an ideal OTA against
       its load's charge.
   * - 20, hold summing-node switches opened with the bottom-plate switch
     - At the end of transfer the CS bottom-plate switch releases
       signal-dependent charge onto CA, which alone holds the output in the
       sampling phase. In the review's check, with an ideal OTA, 2 um and
       4 um gates and full-scale steps, the held output moved by 5.7 mV
       (1.1 LSB).
     - not graded
     - The CS and CB summing-node switches open on the early transfer
       phase, and a copy with every switch on the delayed phase must read
       a larger error.
     - ``dac_hold`` opens SSUMP, SSUMN, SCBP and SCBN on PT and the CS
       bottom-plate switches SFBP and SFBN on PTD, which
       ``tests/test_hold.py`` checks in the netlist. In
       ``tests/test_hold_bench.py`` a copy with the four summing-node
       switches on PTD read 1.86 LSB at tt on the schematic, against
       0.29 LSB for the design (run of 2026-12-21).
   * - 21, one CMFB phase mapping fails start-up after extraction
     - The extracted ``ota_fc`` has 0.88 fF from P1B to CMC. In the
       review's run, clocked with its own CMFB, its output common mode sat
       22 mV to 33 mV above VCM at the end of P1 and 1.7 mV to 8.3 mV at
       the end of P2.
     - not graded
     - The CMFB shares on the stage's redistribution phase and refreshes
       on its sampling phase. The start-up bench prints the common mode at
       the end of both phases, and the OTA relayout shields CMC.
     - ``dac_stage`` drives the CMFB's P1 from PSD and P2 from PRD. The
       ``startup`` bench prints ``cm_error_mv`` and
       ``cm_error_sample_mv``, which read -1.9 mV to 8.6 mV and 2.1 mV to
       19.4 mV at the five corners on the schematic (stage report,
       2026-12-21), with the CMFB on the sinks and the sinks trimmed to
       centre its offset at tt. The banded OTA layout shields CMC: the
       extracted ``ota_fc`` has 0.005 fF from P1B to CMC, and 1.65 fF from
       CMC to P1, P2, P1B, P2B, CSPT and CSNT together, against 12.5 fF
       before (OTA report, 2026-12-21). On the extracted stage,
       ``startup`` reads 5 to 7 cycles, a common mode -3.1 mV to 2.5 mV
       from VCM at the end of redistribution and -9.8 mV to -0.7 mV at the
       end of sampling at the five corners (``signoff sim signoff/dac.toml
       startup``, 2026-12-21), so the 5 mV aim holds at the end of
       redistribution, where the next stage samples, and not at the end of
       sampling at tt, ``ss_hot`` and fs. The first drawing of the stage,
       around the earlier ``ota_fc``, never started (17 mV to 24 mV and
       35 mV to 47 mV after 31 periods), as the finding predicted.
   * - 22, hold bench passed a stage 8 on the wrong phase
     - Driven like the settle bench, stage 8 samples with its reset switch
       closed exactly while the hold samples, so the hold copies zero and
       reads no error.
     - not graded
     - Stage 8 is driven as an even stage, the bench fails unless the
       sampled inputs reach every full-scale and zero value of the
       pattern, and a copy driven as an odd stage must fail.
     - The ``hold`` bench drives stage 8 as an even stage and prints
       ``error_lsb = 99`` unless the sampled inputs come within 2 LSB of
       +0.8 V, -0.8 V and 0 V. In ``tests/test_hold_bench.py`` a copy with
       stage 8 on the odd phases sampled within 9 uV of zero every period
       and printed 99, and ``tests/test_hold_post.py`` checks the limit
       just either side (2.01 LSB and 1.99 LSB), in runs of 2026-12-21.
   * - 23, transmission gates nearly off at ss, -40 °C, 1.62 V
     - In the review's runs a 2 um and 4 um gate measured about 360 kOhm at
       0.9 V there, the two feedback switches of one half put a pole near
       27 MHz, and a stage erred by 5.2 LSB.
     - not graded
     - The switches are sized from a table of on-resistance against
       voltage at every corner and crossing, their area is counted against
       the area row, and a case that three recorded attempts cannot mend
       stays open.
     - ``make switches`` writes the tables at the five corners and three
       crossings and sizes each role, and ``tests/test_switch.py`` checks
       them against ``tgate`` in ngspice. With the sizes of the stage
       report, the ``settle`` bench reads 0.065 LSB at ss, -40 °C, 1.8 V,
       0.097 LSB at ff, 85 °C, 1.62 V and 0.095 LSB at ss, -40 °C, 1.62 V,
       where the VCM switch needed a 40 um pfet after three recorded runs.
       The switches take 3,217 um² of cells. Start-up at ss, -40 °C,
       1.62 V was unmet after three runs, because the tail was in triode
       there, and findings 28 and 29 mend it.
   * - 24, plain loop-gain deck cannot break the stage's loop
     - ``signoff`` supplies the cell and drops a deck's own copies, and the
       summing node is one net inside the stage.
     - not graded
     - ``loopgain`` is a command bench that copies the netlist, moves the
       input pair's gates to a new net and puts the probe between the two.
     - ``benches/loopgain.py`` flattens the netlist, moves every gate on
       TOPP and TOPN, and stops with an error when a summing net has no
       gate. ``tests/test_loopgain.py`` checks that the edit changes only
       those gate terminals, on a hierarchical and on a flat netlist, and
       compares ``unity_mhz`` with beta gm / (2 pi C_load) at tt.
   * - 25, guard-ring rule would accept a stage whose array lost its ring
     - The stage's outer ring also encloses the switches and code gates, so
       it separates nothing from the digital logic.
     - not graded
     - The ring around an OTA or array region may hold no device of
       another cell, with a stage case whose array ring is removed.
     - ``akims.checks.guard_ring`` counts a ring for an OTA or array
       region only if its hole holds every device of that placement and no
       device placed outside it, and says which other cells' devices a
       rejected ring holds. ``tests/test_stage_rings.py`` builds the drawn
       ``dac_stage`` three times: as built it passes, with the array's own
       ring removed the array fails, and with the OTA's own ring removed
       the OTA fails, although the stage's outer ring encloses both.
       ``tests/test_guard_ring.py`` holds the smaller cases (a region and a
       switch in one outer ring, a foreign device just inside and just
       outside the region's ring, devices in a sub-cell of the region). On
       a copy patched with either guard-ring fault, ``make check-rings``
       also fails ``dac_stage`` (run of 2026-12-21).
   * - 26, pipeline CI budget rested on a rougher pipeline
     - In the review's run, eight stages around the committed ``ota_fc``
       took 36 s of CPU per period at a 0.1 ns step and reltol 1e-5, so the
       ``psrr`` runs alone
       ask for several CPU hours before extraction.
     - not graded
     - The cuts listed under CI time in the AKIMS architecture are
       measured at build step 7 on the extracted pipeline, before any row
       is moved.
     - Build step 7, clock, bias and pipeline. Open as
       ``unbuilt:cell:dac_pipeline`` and ``dac:spec:psrr``.
   * - 27, CMFB on the PMOS tail puts the supply ripple on the output
       common mode
     - In the review's run, with 20 mV at 1 MHz on VDD and the clock and
       codes riding it, CMC carried 20.1 mV, the output common mode
       15.1 mV, and one stage read 58.4 dB at tt and 60.0 dB at ``ss_hot``.
       Eight stages and a hold read 50.5 dB at the DAC output at tt, 0.5 dB
       over the ``psrr`` row before any mismatch.
     - not graded
     - The CMFB controls the NMOS sinks, the refresh capacitors store the
       sinks' bias level less VCM, and the tail is biased from VDD through
       VBP. A ``psrr_stage`` bench prints the stage's figure, and the plan
       budgets 66 dB for one stage.
     - ``benches/psrr_stage.sp`` in ``signoff/dac_studies.toml``, run on
       2026-12-21 outside CI: 58.0 dB to 60.2 dB with 15.1 mV of
       common-mode ripple and 20.1 mV on CMC before the change, 66.8 dB to
       78.3 dB with 0.44 mV or less and 0.17 mV after it, over the 66 dB
       budget at every corner (stage report, section Supply rejection).
       A half-ripple copy read a ratio of 0.492 at ``ss_hot``.
       ``tests/test_cmfb.py`` checks that CMC drives only the sinks' gates
       in both OTAs. The pipeline's rows stay open as ``dac:spec:psrr``.
   * - 28, start-up missed at ss, -40 °C, 1.62 V with the tail in triode
     - The input pair needs about 1.09 V from source to gate there, so with
       VCMI at 0.47 V the tail had 55 mV across it against a VDSAT of
       156 mV, and the output common mode ended 42 mV below VCM.
     - not graded
     - The sizing script checks the tail and the pair at that crossing and
       chooses VCMI and the tail's size for both ``ff_cold`` and the
       crossing. A miss after three recorded attempts stays in the
       crossings row.
     - ``make sizing`` sets VCMI at 0.24 V from that crossing with 100 mV
       of tail margin in the tables, and refuses a design whose tail or
       pair has under 50 mV there in ngspice (137 mV and 1.06 V for
       ``ota_fc``), in the run of 2026-12-21. ``startup`` at that crossing
       reads 8 cycles and -7.2 mV (stage report, section Crossings).
   * - 29, CMFB switches in their dead zone at the low-supply crossing
     - With the CMFB levels at the sinks' bias, about 0.76 V, a switch of
       the least size measured 2.8 MOhm at 0.8 V there, a refresh path
       needed about 70 ns against a 48 ns phase, and a rewired stage ended
       12.9 mV off after 31 periods.
     - not graded
     - The CMFB switches of both OTAs are sized from the on-resistance
       tables at the levels they pass, each path settling within a fifth of
       a phase, with the sampling-phase error printed at tt, and
       ``ota_hold`` gets a start-up run at the crossing.
     - ``make sizing`` keeps each path's time constant within 9.6 ns at
       every corner and crossing (9.3 ns to 9.6 ns at ss, -40 °C, 1.62 V),
       and ``tests/test_cmfb.py`` compares that figure with a transient of
       the same switches (7.57 ns against 8.23 ns). ``startup`` prints
       ``cm_error_sample_mv`` of 8.8 mV at tt beside a settled 2.5 mV. With
       the least switches the stage still ended 13.0 mV off there, and with
       the sized ones it starts in 8 cycles. ``startup_hold`` starts
       ``ota_hold`` in 15 cycles at -3.3 mV there (stage report, section
       Crossings).
   * - 30, area budget stale by about 7,000 um²
     - The drawn cells already took 15,868 um² of the 20,000 um² row before
       routing, and the OTA's 119 um height left about 91 um of width.
     - not graded
     - The budget carries the measured areas, the CMFB change reports both
       OTAs' areas before and after under a 5 % cap for ``ota_fc``, and the
       stage layout keeps its area breakdown.
     - The OTA report gives ``ota_fc`` at 9,197 um² before and 9,111 um²
       after, and ``ota_hold`` at 24,835 um² and 24,614 um², from ``signoff
       run`` on 2026-12-21. The stage report's area table gives 15,782 um²
       of cells before routing. Open as ``dac:spec:stage_area`` until the
       stage is drawn. The banded OTA layout then brought ``ota_fc`` to
       4,230 um² (57.0 um x 74.2 um) and ``ota_hold`` to 14,317 um², and
       the stage's cells to 10,901 um² before routing.
   * - R1, INL gated without the circuit's own errors
     - A sample whose behavioural INL is 0.45 LSB at code 65, with the
       extracted pipeline 0.4 LSB further off the model at that code,
       passes both ``inl`` and ``model_agreement`` at a real INL of about
       0.85 LSB. Beyond the codes of the ``midscale`` bench no gating run
       simulates the pipeline at transistor level.
     - not graded
     - The extracted-pipeline run covers codes spread over the whole range
       to ±255 as well as the mid-scale and carry codes, and the ``inl``
       bench adds its code-by-code deviation from the model to the transfer
       of each sample before it takes INL and DNL.
     - Build step 9, INL and mid-scale benches. The rule is written into
       the open rows ``dac:spec:inl`` and ``dac:spec:model_agreement``.
   * - R2, PSRR measured only where symmetry cancels it
     - At mid-scale both outputs of every OTA sit near 0.9 V, so ripple on
       VDD through the PMOS cascodes is common mode. At code +255 the
       outputs sit at 1.3 V and 0.5 V, the two cascodes differ in
       conductance, and the pipeline can reach about 40 dB against the
       50 dB row while both PSRR rows pass at mid-scale.
     - not graded
     - The ``psrr`` bench holds codes +255 and -255 as well as mid-scale, at
       every corner and mismatch sample, and reports the lowest figure.
     - Build step 7, clock, bias and pipeline. The rule is written into the
       open row ``dac:spec:psrr``.
   * - R3, no CLK level assigned to phase 1
     - The codes are aligned to internal phases that the user cannot see.
       If the encoder takes phase 1 as CLK high and ``dac_clock`` makes it
       while CLK is low, each sampling phase ends a few gate delays after
       the edge that changes its code, so C2 starts towards the next
       word's reference before the top plate opens, with a weight of
       64 LSB at stage 8, while benches with another alignment pass.
     - not graded
     - Phase 1 is CLK high. Odd-stage codes change on the rising edge of
       CLK and even-stage codes on its falling edge, and the pipeline
       benches drive the codes from CLK in exactly that way.
     - The ``settle``, ``startup`` and ``loopgain`` benches drive the
       stage as an odd stage, sampling on early and delayed phase 1 while
       CLK is high and redistributing on delayed phase 2, with the code and
       input changing at 75 ns, while the stage redistributes. ``dac_clock``
       raises P1 and P1D while CLK is high and P2 and P2D while it is low,
       and ``benches/clock_post.py`` looks for P1's and P1D's rising edges
       between CLK's rise and fall of each period, so a generator with the
       phases the other way round fails the ``clock`` bench with a missing
       edge, which ``tests/test_clock_post.py`` checks on a record with
       the phases exchanged. The pipeline's code alignment stays written into the open row
       ``unbuilt:cell:dac_pipeline``.
