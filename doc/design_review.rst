Design review
=============

The table below follows the findings of the design review of the AKIMS plan.
Findings 1 to 6 are serious and findings 7 to 13 are minor, and the AKIMS
architecture now carries the fix for each of them. The project is at build
step 1 of the AKIMS architecture (section Build order), which contains the
circuit model, the netlister, the layout writer, the tiler and the MIM unit
arrays ``cap_array`` and ``cap_array_hold`` through signoff in CI. Only
findings 4 and 7 are covered by parts built now. For the other findings the
table names the build step that will cover each one and the row of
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
     - Build step 6, encoders. The code sweep and mid-scale carry tests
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
     - Build step 8, clock, bias and pipeline. A ``dac_clock`` figure will
       give the phase order at every corner. Build step 9, INL and
       mid-scale benches, will add the ``model_agreement`` row of the
       ``midscale`` bench. Open as ``unbuilt:cell:dac_clock`` and
       ``dac:spec:model_agreement``.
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
     - Build step 3, OTA sizing and schematics. The ``ota`` bench will
       print the output common-mode error at every corner. Build step 5,
       stage, will add the comparison of the gain with the static error
       1/(A beta) of the ``settle`` bench. Open as
       ``unbuilt:step:ota_sizing``, ``unbuilt:cell:ota_fc`` and
       ``dac:spec:ota_gain``.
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
     - Build step 7, hold. The ``hold_error`` row will be checked at every
       corner, with ``ota_hold`` drawn as a schematic at build step 3.
       Open as ``unbuilt:cell:dac_hold`` and ``dac:spec:hold_error``.
   * - 6, CI time budget unproven
     - The sign and phase faults re-extract the pipeline and rerun five
       transistor-level corners at about 9.5 min per corner for 45 periods,
       which brings the total near 75 min against the 60 min allowed.
     - serious
     - An itemised CI budget of 55 min on 8 cores. The ``midscale`` bench
       is capped at 20 periods from a settled ``.ic`` state, pytest holds
       no transistor-level pipeline run, and the order of cuts moves no
       row.
     - The CI times will be recorded at build step 4, OTA layout, build
       step 5, stage, and build step 8, clock, bias and pipeline, where one
       period of the extracted pipeline is timed. No row of
       ``signoff/pending`` names the CI time. The pipeline runs that it
       bounds stay open as ``unbuilt:cell:dac_pipeline`` and
       ``dac:spec:model_agreement``.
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
     - Build step 8, clock, bias and pipeline. The ``psrr`` bench on the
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
     - Build step 3, OTA sizing and schematics. The sizing script and the
       ``gain_swing_db`` figure of the ``ota`` bench will cover it, and
       build step 4, OTA layout, will add the extracted ``ota_gain`` row. Open
       as ``unbuilt:step:ota_sizing`` and ``dac:spec:ota_gain``.
   * - 12, settling arithmetic without room for the static error
     - 5.5 time constants from 0.8 V leave 0.52 LSB before the finite-gain
       error, and the ``hold_error`` and ``model_agreement`` rows bind at
       ``ss_hot``, where the stage settling row is only a stretch row.
     - minor
     - Settling is budgeted as 6.3 time constants to 0.25 LSB plus the
       static error, with a loop unity-gain frequency of at least 60 MHz
       at ``ss_hot``.
     - Build step 3, OTA sizing and schematics, will add ``unity_mhz``
       from the ``loopgain`` bench. Build
       step 5, stage, will check ``stage_settle`` at tt, ``ff_cold``, sf and
       fs, and build step 10 will print ``settle_slow`` at ``ss_hot``. Open as
       ``dac:spec:stage_settle`` and ``unbuilt:stretch:settle_slow``.
   * - 13, ambiguous RSD residue check
     - For n = 1 every digit from stage 8 to stage 2 is 0 and the residue
       left for stage 1 is 1/2, not zero, so a check on the residue alone
       fails a correct encoder.
     - minor
     - The exact check is 2r - D(1) = 0, with D(1) = sign(r).
     - Build step 6, encoders. The code sweep test will run every odd code
       from -255 to 255 through the RSD encoder and its residue check. Open
       as ``unbuilt:step:encoders``.
