.. ----------------------------------------------------------------------------
.. design_review.rst  review findings, fixes and coverage
.. ----------------------------------------------------------------------------

==============================
peaksense design review record
==============================

1. Findings
===========

The plan was reviewed before any design work, by reading and calculation
against the requirements and the kit's model files. A second reading of the
plan and the requirements added two cases (R7 and R8). The level shifter in
the OTA (R9) changed the architecture during design and was reviewed the same
way. The table below gives each finding with its failing case, severity, fix
and the bench and row that cover it.

.. list-table::
   :header-rows: 1
   :widths: 5 27 8 32 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - 500 mV at 2.4 GHz, typical and slow. Law residue of a 1:8 ratio,
       overlap feedthrough onto S1, OTA finite gain and follower
       channel-length modulation all pull low and sum to about -5.1%.
     - Misses detect_error
     - Systematic-error budget. W1/W2 = 18/2, C1 = 1.5 pF, followers and
       tails at L of 2 um or more. The OTA gain is held at 54 dB by a row
       of the project's own, which the five-transistor core does not meet
       yet (section 2).
     - detect bench, row detect_error at nine points. loop bench, row
       ota_gain at every corner and amplitude.
   * - R2
     - Model fitted with n, Is, a balanced OTA offset and the follower
       difference reads 1.7 to 3.6% above the transistors at 400 mV.
     - Misses model
     - Model takes the feedthrough k, the OTA offset at VO = VB + A and the
       follower difference at VB and VB + A.
     - Row model. The model is not built yet and stands in the pending
       list.
   * - R3
     - 30 mismatch samples with the pair at 5 mV um. The kit gives 10.89
       mV um for pfet_01v8_lvt, which takes the sigma to 4.3 to 4.75 mV.
     - Misses offset_sigma or loop_pm
     - Budget with the kit's constants. The pair is pfet_01v8_lvt at 100
       um2 each (headroom rules out pfet_01v8, section 2), and its gate
       capacitance is inside the loop bench.
     - offset bench, row offset_sigma (30 samples). loop bench, row
       loop_pm.
   * - R4
     - ff, 85 C, 1.62 V. The OTA device whose drain is VO loses its
       source-drain voltage, so the loop balances off or parks.
     - Breaks function at a crossing
     - Device table at every corner and crossing. A PMOS level shifter
       between the OTA core and VO (R9). VB as the VGS of an nfet_01v8
       diode.
     - loop bench, row headroom (every margin 50 mV over its need) at
       every corner. Crossing runs of detect and loop.
   * - R5
     - Start-up at slow with R_in of 100 kohm and a 10 pF coupling
       capacitor settles in 10.8 us. VB ripple through R_in is rectified by
       the OUTN follower.
     - Risk to startup
     - R_in = 46 kohm, VB decoupled by 5.2 pF, VB branch at 2 uA, bench
       coupling capacitor 2 pF.
     - startup bench, row startup, from each rail of VO at every corner.
   * - R6
     - About 90 simulations and 24 million time steps take 20 to 25
       minutes on 8 cores.
     - Risk to CI time
     - Transients start near steady state and stop by 400 ns at 2.4 GHz.
       The offset bench uses a 100 MHz carrier.
     - Wall time printed by .ci/run.
   * - R7
     - A 50 ohm stage drives the input DC-coupled, 100 mV above VB. With
       the OUTN follower on VB the output reads about A + 75 mV, 19% high.
       Every bench had a coupling capacitor.
     - Misses detect_error in use
     - The OUTN follower senses the input's own DC level through a 91
       kohm res_high_po and 2.1 pF MIM low-pass. VB stays as a weak
       default bias through R_in. The input DC level may lie within 100 mV
       of VB.
     - detect_dc bench, row detect_dc_coupled at both ends of the input DC
       range, every corner.
   * - R8
     - Slow NMOS with fast PMOS: VSGp falls while VGS2 rises, so the OTA
       device at VO is the first to leave saturation. Neither tt, slow nor
       fast shows it.
     - Breaks function at a crossing
     - sf and fs, hot and cold at 1.62 V, added to the device table. The
       level shifter (R9) removes the condition.
     - Crossing runs of detect and loop at sf_hot, sf_cold, fs_hot and
       fs_cold (runs/crossings.toml).
   * - R9
     - A five-transistor OTA with its output on VO has no sizing that keeps
       its output device saturated at fast and fs and its tail saturated at
       slow. Simulated at typical, the lvt pair sat in triode.
     - Breaks function
     - A pfet_01v8_lvt source follower, body on source, at 2 uA, shifts the
       core's output up by one VSG to VO. It adds a pole near 50 MHz.
     - loop bench, rows headroom and loop_pm at every corner.

2. Open items
=============

The OTA DC gain is 33 to 40 dB against the 54 dB that R1 asks. An lvt pair
at 4 uA reaches an intrinsic gain of about 150 at L = 2.5 um and saturates
near 450 at L = 8 um, where its gate capacitance on S2 would take the phase
margin under 55 degrees. A cascoded core is the next design step. The row
stands in signoff/pending.
