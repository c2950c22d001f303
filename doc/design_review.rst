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
plan and the requirements added two cases (R7 and R8). Two changes made during
design altered the architecture: the OTA's second stage (R9) and the OUTN
follower's input (R7). A reviewer with no part in the design then worked
cases through both, by calculation and single-bench simulations at the worst
corners and crossings, and found R10 to R13. The table below gives each
finding with its failing case, severity, fix and the bench and row that cover
it. The figures of R1 to R8 are the plan review's calculations. Those of R9
come from the runs named in failures/ota_output_headroom.rst and
failures/fs_hot_crossing.rst, and those of R10 to R13 from the reviewer's
single-bench runs on the schematic of commit 6c3377d. A review of the first
landing and of the planned layout work added R14 to R19, and drawing the
cells found R20. R21 is a finding of the plan review that only the model
could cover. Figures of R14 to R21 name their runs. From R14 on, the
rectifier and OTA are simulated as extracted layouts. A review of the work
planned for the whole macro found R22 to R25, and from R22 on every row
simulates the macro's extraction. R26 came with the supply-rejection work.
A review of the drawn macro found R27 to R30, and a review of the work
planned for them found R31 to R35, before that work was done. A review of
the supply-rejection and integration landing found R36 to R42, and a review
of the wide-range mode as planned found R43 to R46, and a reading of the
datasheet found R47. R42 is left to later work.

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
       of the project's own, which needed a second gain stage (R9).
     - detect bench, row detect_error at nine points. loop bench, row
       ota_gain at every corner and amplitude.
   * - R2
     - Model fitted with n, Is, a balanced OTA offset and the follower
       difference reads 1.7 to 3.6% above the transistors at 400 mV.
     - Misses model
     - Model takes the feedthrough k, the OTA offset at VO = VB + A and the
       follower difference at VB and VB + A.
     - Row model, +1.17% at tt (model bench, signoff run at commit
       09bc191).
   * - R3
     - 30 mismatch samples with the pair at 5 mV um. The kit gives 10.89
       mV um for pfet_01v8_lvt, which takes the sigma to 4.3 to 4.75 mV.
     - Misses offset_sigma or loop_pm
     - Budget with the kit's constants. The pair is pfet_01v8_lvt at 100
       um2 each, because the OTA tail rules out pfet_01v8
       (operating_point.rst). Its gate capacitance is inside the loop
       bench.
     - offset bench, row offset_sigma (30 samples). loop bench, row
       loop_pm.
   * - R4
     - ff, 85 C, 1.62 V. The OTA device whose drain is VO loses its
       source-drain voltage, so the loop balances off or parks.
     - Breaks function at a crossing
     - Device table at every corner and crossing. VO is driven by a second
       stage (R9), so no input device has VO on its drain. VB as the VGS
       of an nfet_01v8 diode.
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
     - The OUTN follower senses the input's own DC level through two RC
       sections of 46 kohm res_high_po and 1.05 pF MIM. VB stays as a weak
       default bias through R_in. The input DC level may lie within 50 mV
       of VB (R11).
     - detect_dc bench, row detect_dc_coupled at both ends of the input DC
       range, at 300 and 500 mV, every corner.
   * - R8
     - Slow NMOS with fast PMOS: VSGp falls while VGS2 rises, so the OTA
       device at VO is the first to leave saturation. Neither tt, slow nor
       fast shows it.
     - Breaks function at a crossing
     - sf and fs, hot and cold at 1.62 V, added to the device table. The
       second stage (R9) removes the condition, because both pair drains
       now sit at an nfet VGS.
     - Crossing runs of detect and loop at sf_hot, sf_cold, fs_hot and
       fs_cold (runs/crossings.toml).
   * - R9
     - A five-transistor OTA with its output on VO has no pair that keeps
       its output device saturated at fast and fs and its tail saturated
       at slow (-6.6% at typical without help). A PMOS level shifter from
       the core to VO fixed tt, slow and fast but failed at fs, 85 C,
       1.62 V (-6.4%). The core's gain is 33 to 40 dB against 54 dB.
     - Breaks function, misses the OTA gain row
     - The OTA is a two-stage amplifier. The PMOS-input five-transistor
       core drives an nfet common-source stage sized at the load mirror's
       current density, with a 12 uA PMOS load and 1.0 pF Miller
       compensation through a 20 kohm res_high_po (25 kohm since R20). The
       core's output then sits at the mirror voltage whatever VO is, and
       the gain is 68 dB or more.
     - loop bench, rows ota_gain, headroom and loop_pm at every corner.
       settle bench, row settle_rise. Crossing runs of detect and loop.
   * - R10
     - 6 dB rise at 100 MHz at the fs_hot and ff_passives_high crossings:
       264 and 256 ns. 100 MHz ripple on VDC (5 mV peak to peak through
       the one-pole 0.8 MHz filter) reached OUTN and held the output
       outside its 1% band for the last 43 ns.
     - Misses settle_rise at a crossing
     - VDC filter split into two sections of the same total area. The tone
       is 63 dB down on VDC at 100 MHz, and the two crossings settle in
       234 and 245 ns.
     - settle bench, row settle_rise. Crossing runs of settle.
   * - R11
     - Input DC-coupled 100 mV below VB at fs_hot and 300 mV reads +4.87%,
       and the follower tails lose their 50 mV margin (-9 mV at fs_hot,
       -23 mV at slow). The row ran at 400 mV alone.
     - Thin margin on the stated input range
     - The input DC range is 50 mV either side of VB. The row runs at 300
       and 500 mV at both ends.
     - detect_dc bench, row detect_dc_coupled. Crossing run of detect_dc
       at fs_hot.
   * - R12
     - The startup bench's top-rail case never started from the top rail.
       With en low, the OTA's second stage kept its gate high from the
       operating point and pulled VO to 0.84 V before enable.
     - Coverage of startup
     - The core output is precharged low too, so VO holds its rail until
       en rises (checked at slow, 1.62 V at 99 ns).
     - startup bench, row startup, both rails.
   * - R13
     - Voltage injection alone read 66.4 degrees at fast and 300 mV where
       voltage and current injection together read 65.0, because the OTA's
       output impedance is not small against the replica and follower
       gates.
     - Bench accuracy, no row broken
     - The loop bench combines voltage and current injection.
     - loop bench, row loop_pm.
   * - R14
     - 6 dB rise at ff, 1.98 V, 85 C with resistors and capacitors high:
       245.3 ns against 250 on the schematic. The final approach C1 n UT /
       It is slowest there, and routing on S1 adds to C1.
     - Thin margin, misses settle_rise once drawn
     - Rectifier tails at 1.5 uA and C1 at 1.25 pF
       (failures/hold_node_approach.rst). The case is the corner
       ff_passives_high of the sign-off configuration. The rise there is
       216.8 ns on the extracted rectifier and OTA (signoff sim of settle,
       commit 64765cb).
     - settle bench, row settle_rise, and every all-corner row, at
       ff_passives_high.
   * - R15
     - function, drift and startup had not been run at the crossings.
     - Coverage of the crossings
     - Run on the extracted core with detect, settle and loop by make
       crossings, recorded in runs/crossings.md.
     - Crossing runs (runs/crossings.md).
   * - R16
     - A fault that patches a layout script, built with make netlist
       alone, would be judged on the unpatched GDS, so nothing would go
       from pass to fail.
     - Faults not caught
     - make check depends on make layout, and every fault builds with make
       netlist layout.
     - Faults check of signoff/peaksense.toml (replica width, both views)
       and signoff/rectifier.toml (one M1 finger's source on S2).
   * - R17
     - Deleting the drawn cells' wire-load parts would stop the loop bench,
       which builds its own top level, and drop the only estimate of the
       wiring between the rectifier and OTA cells.
     - Breaks loop_pm, ota_gain and headroom
     - One part, wires_core, keeps the wiring between the two cells and to
       the input pin (30, 20, 15 and 15 fF on S1, S2, VO and in). The loop
       bench uses it as the top level does.
     - loop bench, rows loop_pm, ota_gain and headroom at every corner.
   * - R18
     - The top level included the four leaf netlists. ngspice keeps a
       subcircuit's first definition, so a command bench, which signoff
       does not clean, could run the schematic rectifier and OTA.
     - Misses or falsely meets the model row
     - The top level includes no leaf netlist. Every deck and command takes
       its cells from signoff.
     - Every bench of signoff/peaksense.toml. The model bench's decks
       include only $SIGNOFF_HEADER and $SIGNOFF_NETLIST for their cells,
       and the model row holds its whole-detector run to the fits of the
       same netlists.
   * - R19
     - The crossings configuration includes the sign-off configuration and
       already defined ff_passives_high, so adding that corner to the
       sign-off configuration would define it twice and stop every crossing
       run.
     - Crossing runs stop
     - The corner moved to the sign-off configuration and left
       runs/crossings.toml.
     - signoff validate and the crossing runs of runs/crossings.toml.
   * - R20
     - The drawn RZ extracts with the kit's 0.35 um high-po model, 24.9
       kohm, where the schematic's width-scalable model gave 22.3 kohm. lvs
       does not compare resistor bodies, so the mismatch passed it. The
       bias cell's 50 um resistors would read 55.9 kohm, above the 50 kohm
       bound on R_in.
     - Schematic and extraction disagree
     - Every high-po resistor of the schematic uses the 0.35 um model, with
       the bias cell's lengths shortened to keep their values
       (failures/poly_resistor_model.rst).
     - loop bench, row loop_pm on the extracted OTA (67.9 degrees at fast,
       signoff sim, commit 64765cb).
   * - R21
     - A model that scales A by 1 - k for the feedthrough onto the hold node
       reads (n - 1)·k·A·I1/I0 high, because the hold node counts n times
       against the gate in weak inversion. With the fits at tt (n = 1.20,
       k = 4.9%) that is 0.93% of A, which takes the model row from +1.17%
       to +2.11%.
     - Misses model
     - The model takes I0(A·(1 - n·k)/(n·UT)), fits k at the carrier, and
       is evaluated at the amplitude measured at the pin in the same
       transistor run.
     - Row model (model bench, signoff run at commit 09bc191). The test
       test_feedthrough_scales_the_amplitude_by_one_less_n_k in
       tests/test_model.py.
   * - R22
     - The macro's GDS was not remade when a leaf inside it changed, and a
       fresh build could draw the macro before its leaves. A fault that
       patches layout/rectifier.tcl would then leave the old macro, with a
       two-finger replica, in every bench, and function_tt would stay at
       -1.74%.
     - Faults escape
     - The macro's GDS and LEF depend on the four leaf GDS files as well as
       on layout/peaksense.tcl, which reads the leaves' GDS and never
       redraws them. The script places the OTA and the S1/S2 channel from
       the rectifier's drawn width, so a fault that widens the rectifier
       still builds a clean macro.
     - Faults check of signoff/peaksense.toml (signoff run, commit 218b9a5):
       under the replica-width patch function_tt reads -24.9% on the
       macro, and under the doubled tail tail_ratio reads 2.00.
   * - R23
     - The model's block decks and its noise deck instantiated the wire-load
       parts that the macro removes, and the model benches listed only the
       four leaves, so their whole-detector run would not have been the
       macro that the other benches judge.
     - Model and tail_ratio fail
     - model/blocks.py and model/noise.py drop the wire-load parts. The
       feedthrough fit and the whole-detector run instantiate peaksense,
       and both model benches list it in ``cell`` beside the leaves.
     - Rows model (1.18%) and tail_ratio (1.000) on the macro (signoff run,
       commit 218b9a5), and the doubled-tail fault.
   * - R24
     - The bias cell's dummy resistors have both ends on vss. They stay in
       the simulated extraction, make exactly no noise, and would stop the
       noise check, which refuses any silent poly resistor.
     - Model fails
     - The noise check skips a resistor whose two ends are on one net.
     - Row model, whose noise run counts the five connected poly resistors
       beside the four dummies (signoff run, commit 218b9a5). The tests
       test_shorted_dummy_resistor_is_skipped and
       test_silent_resistor_is_found in tests/test_model.py.
   * - R25
     - Each fF from in to OUTP or OUTN puts about 0.65 mV of 100 MHz ripple
       on the output at ff_passives_high, against the settle bench's 4 mV
       band, and VDC is exposed the same way. 3.5 fF would take the rise
       from 217 to about 250 ns.
     - settle_rise at ff_passives_high
     - The in pin has the macro's left edge to itself, between vss, and the
       input runs 14.8 um to M1's gates, away from S1, VO, VDC, OUTP and
       OUTN. The top-level wiring couples in to OUTP and OUTN by 0 fF, to
       VO by 0.03 fF and to VDC by 0.04 fF (macro extraction, signoff run
       of signoff/macro.toml, commit 218b9a5).
     - settle_rise at every corner on the macro: 216.6 ns at
       ff_passives_high (signoff run, commit 218b9a5).
   * - R26
     - The extraction holds the followers' p-well to deep n-well junction as
       a fixed capacitance, about a third of the kit's diode, with no bias
       dependence, while the wells then sat on vdd. OUTP's junction sits
       0.4 V nearer vdd than OUTN's, so the two differ by several fF, and
       7 fF into the output's 13 kohm puts about 0.055 mV of 5 MHz ripple
       on OUTP - OUTN that the extraction cannot see.
     - Supply rejection judged blind
     - The psrr bench added the kit's pw2dn diode from each output to vdd
       at the drawn area. With it the drawn macro read 19.4 to 21.4 dB at
       5 MHz, and the junctions were one of the paths found (failure note
       Supply ripple at the output). Each follower now sits in a deep
       n-well pocket of its own, tied to its output, so the p-well junction
       carries no signal, and the bench adds the kit's ps2dn diode from
       each output to vss at the drawn pocket (332.9 um², 74.8 um).
     - Row supply_rejection on the macro: 49.4 dB or more at 1 and 5 MHz
       at every corner (signoff run, commit a416487).
   * - R27
     - The LEF gave vdd as a metal1 rail on the top edge and vss as a metal1
       strip on the left edge, under metal2 obstruction. Read into OpenROAD
       with the kit's technology LEF and sky130_fd_sc_hd under metal4 and
       metal5 straps with a macro grid, 63% of vdd's pin and 70% of vss's
       were blocked (PDN-0007), and the power check found vss unconnected.
     - The macro cannot be powered by a top level's grid
     - vdd and vss are full-height metal4 straps, 3 um wide, in the edge
       columns, joined to the cells' rails by via stacks on tabs, and the
       LEF gives each as one metal4 pin with the obstruction cut round it.
     - Rows supply_reached and supply_unblocked of signoff/macro.toml: 0 and
       0, against 2 and 2 on the old LEF (integration bench, signoff run of
       signoff/macro.toml at commit 8404729). Planted fault
       vss_pin_metal1, caught with 4 unconnected lines.
   * - R28
     - S2's wiring coupled to vdd at a tenth of C2, 11.8 fF, and S1's and
       VO's at 15.5 and 15.4 fF, which alone held supply rejection near
       40 dB.
     - Supply-ripple path
     - Mended by the supply-rejection work (R26), which took them to 12.3,
       6.0 and 4.9 fF. The metal4 straps added none: 12.32, 5.99 and
       4.91 fF before and after (macro extraction, signoff run of
       signoff/macro.toml at commits a416487 and 8404729).
     - Row supply_rejection on the macro; the couplings read from the
       extraction.
   * - R29
     - The model's sweep predated the macro and had no transistor point
       below 200 mV. The model read 3.7 to 4.1% of A above the transistors
       at 200 mV, with its Bessel term evaluated with the replica's source
       slope.
     - Model range unknown
     - The sweep runs the model bench, which compares the model with the
       whole detector at the pin's amplitude, at 50 to 600 mV at tt, slow
       and fast on the macro's extraction. M1's own gate slope now sets the
       Bessel term (R34).
     - Row model_range at tt; runs/model_sweep.md (``make model-sweep``,
       commit df846e0).
   * - R30
     - The noise estimate was built from the leaves without the top-level
       wiring, so its 388 uV rms was not of the macro.
     - Noise figure not of the macro
     - The .noise deck instantiates peaksense, so signoff gives it the
       macro's flat extraction. It reads 382 uV rms at tt.
     - Noise figures of the model bench (signoff run with --release,
       commit df846e0).
   * - R31
     - On the old LEF, check_power_grid ends the script with PSM-0069, so a
       bench that stops on any OpenROAD error prints no count and a planted
       fault scores as an error, not a catch. The log also holds PDN-0110
       warnings of the core's own stripes.
     - Supply-pin fault never caught
     - Each power check runs under catch. The bench counts PSM-0038 and
       PSM-0039 lines and the PDN-0006 and PDN-0007 messages that name the
       macro's instance, passes over PDN-0110, and fails on any other
       error or an unread line. A wholly blocked pin stops pdngen with
       PDN-0006, so the bench then rebuilds the grid without the macro grid
       and counts what stays unconnected. It takes the supply ports from
       the macro's .subckt line in $SIGNOFF_NETLIST.
     - Rows supply_reached and supply_unblocked; planted fault
       vss_pin_metal1 (caught, signoff run of signoff/macro.toml at commit
       8404729); tests/test_integrate.py.
   * - R32
     - A noise deck that instantiates the macro finds no noise vector
       under the leaves' instance names, because the flat extraction
       renumbers every device under the one instance, so the model bench
       would exit non-zero.
     - Model bench fails
     - The poly resistors are taken from the peaksense subcircuit of the
       netlist that signoff gives, under the deck's instance (ten, with the
       shorted dummies passed over), with a known-answer test on a small
       flat netlist.
     - Locked model row; tests/test_noise.py.
   * - R33
     - Magic's ``lef write -hide`` ends a pin at the first contact, so a
       metal4 strap with via stacks on it would be a pin only between the
       two stacks round its label.
     - Pin a short stub
     - The via stacks sit on metal4 tabs beside each strap, never under it.
     - Integration bench: vdd and vss pins 134.0 um long, the macro's full
       height.
   * - R34
     - A change of slope alone moves 600 mV by about twice what it mends at
       200 mV, so it cannot bring the model within 1% at both ends.
     - model_range missed, locked model row at risk
     - Each term of the law was set beside the same quantity read off the
       whole detector's nodes at 200, 400 and 600 mV. The rectified level
       carried the gap (+7.4, +4.4 and -1.1 mV at tt), within it both the
       feedthrough, whose small-signal k of 5.0% stood against 3.5 to 2.3%
       on S1 with the tone on, and the Bessel term's slope. The feedthrough
       is now fitted with the tone on, and m is M1's gate slope as the chord
       from its DC-equivalent gate to the crest. Below 100 mV the replica's
       offset and the followers' difference, fitted at VO = VB + A, held
       the last 3.8 mV (fast, 50 mV), so every fit is now taken with VO
       where the law puts it (runs/model_range.md, three attempts).
     - Rows model (0.19% at tt, 400 mV) and model_range (0.00% at 200 mV,
       0.23% at 600 mV; signoff run with --release, commit df846e0);
       runs/model_sweep.md and runs/model_sweep_before.md (commits df846e0
       and 199d159).
   * - R35
     - The 200 mV trade of the supply-rejection work would have been
       steered by a model reading 3.4 to 4.1% high at 200 mV.
     - Wrong lever chosen
     - The three 200 mV attempts were judged on the detect bench at four
       corners (on the schematic, runs/stretch_200mv.md), with the model
       only ranking the terms, and the stretch row itself runs on the
       macro's extraction. The model work took its before figures on the
       circuit that the supply-rejection work left (runs/model_sweep_before.md).
     - stretch_200mv on the macro's extraction; the model sweep's before and
       after records.
   * - R36
     - One width ratio cannot hold 200 mV within 10% beside 500 mV with its
       margin. Below the cancelling amplitude the detected value less A
       carries (m·UT/2)·ln(A0/A), which is proportional to absolute
       temperature: 11.75% at fast and 200 mV against -0.91% at 400 mV.
     - stretch_200mv misses at the hot corners
     - A second mode. While the wide pin is high two switched fingers join
       M2 and halve W1/W2 to 5, which the model's own fits in that mode
       confirmed before drawing (runs/wide_ratio.md). The normal mode keeps
       every row of the specification.
     - Rows wide_error, wide_200mv, wide_pm, wide_settle, wide_current and
       model_wide; runs/model_sweep.md in both modes; runs/crossings_wide.md.
   * - R37
     - The macro's script typed the followers cell's width, height and pad
       offsets, so a redrawn leaf would be placed with a stale outline.
     - Stale outline after a leaf redraw
     - layout/peaksense.tcl reads the followers' outline and its six pads
       from that cell's GDS and labels, as it reads the rectifier's width
       and wide pad.
     - Macro drc and lvs (signoff run of signoff/macro.toml); a widened
       followers cell tried in a scratch copy moved outp and outn with it.
   * - R38
     - The psrr bench typed each follower pocket's area and perimeter for
       the kit's ps2dn diode.
     - Diode goes stale after a redraw
     - layout/followers.tcl writes both from the drawn deep n-well to
       build/layout/followers_pocket.sp (332.88 um², 74.8 um), which
       benches/psrr.sp includes. A missing include stops the build and the
       bench.
     - Row supply_rejection, after any followers redraw.
   * - R39
     - The stretch record named HEAD while it copied the working tree.
     - Record names a commit that does not hold its circuit
     - runs/stretch.sh names its checkout through model.spice.revision,
       which marks uncommitted changes. runs/wide_headroom.sh does the same.
     - The records' headers.
   * - R40
     - The integration bench sat in model/, and layout/bias.tcl and
       layout/ota.tcl repeated the same drawing procedures.
     - Structure
     - The bench is integrate/ (python3 -m integrate.bench, with
       power_grid.tcl), and the shared procedures are layout/common.tcl,
       which both scripts source. The bias and OTA GDS files are unchanged
       but for their dates (KLayout XOR with no differences).
     - Rows supply_reached and supply_unblocked; drc and lvs of the bias and
       OTA configurations.
   * - R41
     - Datasheet figures 2 to 8 predated the metal4 straps, figure 9's
       caption ran off the image, and the README ran to 474 lines with its
       commands at line 427.
     - Documents do not show the product
     - ``make datasheet`` remakes every figure, each caption names its run
       and is wrapped within the image, with a test that a long caption
       stays inside. The README opens with the design, its block diagram
       and results, and gives its commands in section 3.
     - tests/test_figures.py; the datasheet's figure list.
   * - R42
     - Supply rejection falls to about 28 dB at 20 MHz, where the loop has
       no gain left and ripple enters VO.
     - Ripple beyond the loop's crossover
     - Not part of the wide-mode work. A later work item finds the path
       into VO and holds a supply-rejection row from 1 to 20 MHz.
     - Not covered yet. The psrr rows hold 1 and 5 MHz.
   * - R43
     - The mode's shift had been computed with the source slope n, while the
       replica's offset moves with M2's gate slope, so W1/W2 = 4 would have
       taken 400 mV to -11.1% at tt and -11.8% at fast.
     - wide_error and wide_200mv miss
     - The ratio was taken from the offset per decade and checked with the
       model's fits in the wide mode on the leaves' schematics: W1/W2 = 5,
       within 1 dB from 75 to 104 mV up to 600 mV and -9.2% at worst on the
       model curve (runs/wide_ratio.md, commit a46bd98).
     - Rows wide_error and wide_200mv at every corner; the model sweep in
       the wide mode.
   * - R44
     - A replica tail at 2.5 times M1's raises M2's current density, the
       wrong way; a tail cut to 0.4 takes the phase margin at fast to about
       48 degrees.
     - Every wide row misses
     - The mode switches M2's width and leaves both tails alone.
     - Rows wide_error and wide_pm.
   * - R45
     - At fs_hot (fs, 1.62 V, 85 C) the low end of the wide range takes the
       OTA input pair out of saturation, and the loop bench's fixed n·UT of
       35 mV put M1's DC-equivalent gate about 28 mV above the law's at
       85 C.
     - No row looked at the low end's headroom
     - The detect bench prints the least margin of the rectifier tails, the
       OTA tail and the input pair over its own window, and row
       wide_headroom holds it at 120 and 200 mV with wide high. The loop
       bench takes M1's DC-equivalent gate from the law with UT at the
       corner's temperature. The row misses, on the rectifier tails, at
       every corner: the hold nodes fall with the amplitude in either mode.
       Three attempts (runs/wide_headroom/) did not close it, and the row
       stands in signoff/pending with its best figure.
     - Row wide_headroom (pending, out of reach); runs/crossings_wide.md.
   * - R46
     - A 30-sample offset estimate cannot show a tenth of offset_sigma's
       margin: for an unchanged sigma of 2.89 mV it exceeds 3.17 mV about
       one time in five.
     - False miss
     - The CI row keeps its own 5 mV limit, and the loss of margin is
       judged on 200 fixed-seed samples at tt in each mode
       (``make mismatch``, runs/mismatch.md).
     - runs/mismatch.md.
   * - R47
     - The datasheet gave 49 dB of supply rejection, against 46.4 dB in
       section 4.1, and omitted the held-on sampling switch and the tone's
       limit while disabled or powering up.
     - Misleads a user
     - Sections 1 and 3 corrected.
     - Datasheet; README.
