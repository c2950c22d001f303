.. ----------------------------------------------------------------------------
.. datasheet.rst  peaksense amplitude detector datasheet
.. ----------------------------------------------------------------------------

====================================
peaksense 2.4 GHz amplitude detector
====================================

1. Description
==============

peaksense reports the peak A of a 300 to 500 mV tone at 2.4 GHz as the
differential voltage OUTP - OUTN. It serves the gain-control loop of a SKY130
receiver, runs from one 1.62 to 1.98 V supply over -40 to 85 C, and draws
32.6 uA at typical.

A subthreshold nfet_01v8 M1 (20 fingers of 5/0.5 um) rectifies the tone onto
the 1.25 pF hold capacitor C1, which its 1.5 uA tail discharges. A replica M2
of two fingers, with an equal tail, is driven by a two-stage OTA until its
source S2 matches the hold node S1. Its gate VO then sits A above the input's
DC level VB, because the 10:1 width ratio cancels the n·UT·ln
sqrt(2·pi·A/(n·UT)) term of the Bessel law near 400 mV. Threshold, body
effect and the hold level cancel between M1 and M2. Two matched source
followers buffer VO and the input's DC level VDC into the ADC's sampling
capacitors, so their drops cancel too. The technique follows *A Low-Power
High-Frequency CMOS Peak Detector* (Li, Gao and Qin, Chinese Journal of
Semiconductors, 2006), section 2.

A second mode widens the input range downwards for weak signals. While the
wide pin is high, a PMOS switch ties the drains of two more replica fingers
(M2W) to vdd, so M2 has four fingers and W1/W2 = 5. The replica's offset
falls by its value per decade of ratio times log10(0.5), 28 mV at tt, at
every amplitude, which moves the cancelling amplitude down. No switch sits
in the RF path or on S1, S2 or VO, and both tails are unchanged, so the
mode costs no current. Section 4.4 gives the mode's figures.

Supply ripple is kept off the hold nodes and VDC. A filtered copy of vdd,
quiet (205 kohm into 4.7 pF, no DC current), holds the OTA input pair's
n-well and the gates of two native cascodes on the followers' drains, and
each follower sits in a deep n-well pocket tied to its own output. 20 mV on
vdd at 1 or 5 MHz reaches OUTP - OUTN at least 46.4 dB down at every corner
in the normal mode (section 4.1).

The block diagram below shows the four cells. Every cell is drawn in Magic,
and so is the macro that places them and wires them together. Every figure
of section 4 simulates the macro's extraction, leaves and top-level wiring
together, or a drawn cell's own extraction.

.. code-block:: text

   in ──┬── M1 ── S1 ──┬── C1 1.25 pF          VO ── follower ── OUTP
        │              └── It 1.5 uA           VDC ─ follower ── OUTN
        ├── R_in 46 k ── VB 5.0 pF (bias: ibias mirrors, VB diode, enable)
        └── 46 k ─┬─ 46 k ─┬─ VDC
                  1 pF     1 pF
        OTA (+S1, -S2) ── VO ──┬── M2  (2 x 5/0.5) ──┬── S2 ──┬── C2 0.1 pF
                               └── M2W (2 x 5/0.5) ──┘        └── It 1.5 uA
                                   drain to vdd while wide is high
   vdd ── 205 k ── quiet 4.7 pF ── OTA pair's n-well, follower cascode gates

2. Ports
========

The top cell ``peaksense`` has the ports below, in this order.

=====  =========  ==========================================================
Port   Direction  Function
=====  =========  ==========================================================
vdd    supply     1.62 to 1.98 V
vss    supply     ground
en     input      enable, 1.8 V CMOS; low turns every branch off
wide   input      range select, 1.8 V CMOS like en; high selects the wide
                  range
ibias  input      2 uA reference current into the pin
in     input      RF input, 100 MHz to 5 GHz; AC-coupled, or DC-coupled
                  within 50 mV of VB
outp   output     follower on VO
outn   output     follower on the input's DC level VDC
=====  =========  ==========================================================

The macro is 194.3 x 134.0 um (26,036 um²). Its pins lie at the edge of its
LEF abstract, at the positions below. vdd and vss are full-height metal4
straps in the edge columns, under no obstruction, so a top level's metal5
straps can drop vias onto them anywhere along their length. The RF input has
the left edge's metal2 to itself, with vss below it and a vss shield above it.

=====  ======  ======  ==============================
Pin    Layer   Edge    Position (um)
=====  ======  ======  ==============================
vdd    metal4  right   x 191.3 to 194.3, y 0 to 134.0
vss    metal4  left    x 0 to 3.0, y 0 to 134.0
in     metal2  left    y 41.15 to 41.75
en     metal2  top     x 16.1 to 16.7
wide   metal2  bottom  x 46.35 to 46.95
ibias  metal2  top     x 22.2 to 22.8
outp   metal2  top     x 136.7 to 137.3
outn   metal2  top     x 182.0 to 182.6
=====  ======  ======  ==============================

The wide pin leaves the rectifier straight down to the bottom edge, away
from the RF input and the channel between the cells.

3. Operating conditions
=======================

Every figure of section 4 holds under the conditions below.

======================  ===================================================
Condition               Value
======================  ===================================================
Supply                  1.62 to 1.98 V
Temperature             -40 to 85 C
Reference current       2 uA into ibias
Source                  50 ohm behind the receiver's 2 pF coupling capacitor
Tone at the pin         300 to 500 mV, 100 MHz to 5 GHz
Load on each output     0.5 pF MIM sampling capacitor through an nfet_01v8
                        switch (W/L = 1/0.15), held on
Enable                  1 ns edge through 1 kohm
======================  ===================================================

The sampling capacitor must not be reset between samples. Reset to either
rail at a 20 MHz sampling clock, it reads far below A. The tone must be kept
off the pin while en is low and while the supply ramps up, because M1's
gate-to-drain voltage then exceeds the 1.8 V devices' rating.

Each row is judged at the corners below. ff_passives_high is the project's
own, where the hold node's final approach is slowest.

================  =======  =======  ======  ========================
Corner            Process  Supply   Temp.   Resistors and capacitors
================  =======  =======  ======  ========================
tt                tt       1.80 V   27 C    typical
slow              ss       1.62 V   -40 C   high
fast              ff       1.98 V   85 C    low
ff_passives_high  ff       1.98 V   85 C    high
================  =======  =======  ======  ========================

4. Electrical characteristics
=============================

The table below gives every row of the sign-off configurations with its
limit, its worst figure over the row's corners and points, and where that
worst figure falls. Figures marked macro come from the macro's extraction,
its four drawn leaves and the wiring between them, and extracted cell from a
drawn cell alone. The model row compares the Python model of section 5 with
the macro's transistors, and the tail ratio is one of the model's block fits.
Every figure comes from ``signoff run`` of its configuration: signoff/peaksense.toml
at commit b63decb (with ``--release``), signoff/macro.toml and
signoff/rectifier.toml at commit b30142c, and the other leaves' at commit
a416487. The wide mode's rows are in section 4.4.

.. list-table::
   :header-rows: 1
   :widths: 18 16 16 30 12

   * - Row
     - Limit
     - Worst
     - Corner and point
     - Source
   * - function_tt
     - -5 to 5 %
     - -1.95 %
     - tt, 100 MHz
     - macro
   * - function
     - -5 to 5 %
     - -2.88 %
     - slow, 100 MHz
     - macro
   * - detect_error
     - -5 to 5 %
     - -3.67 to 3.03 %
     - slow, 500 mV; ff_passives_high, 300 mV
     - macro
   * - hf_vs_lf
     - -2 to 2 %
     - 0.09 %
     - tt
     - macro
   * - drift
     - at most 12 mV
     - 9.41 mV
     - fast
     - macro
   * - offset_sigma
     - at most 5 mV
     - 2.79 mV
     - tt, 30 samples
     - macro
   * - settle_rise
     - at most 250 ns
     - 217.0 ns
     - ff_passives_high
     - macro
   * - settle_fall
     - at most 5000 ns
     - 411.5 ns
     - ff_passives_high
     - macro
   * - loop_pm
     - at least 55 deg
     - 67.5 deg
     - fast, 500 mV
     - leaves' extractions and the macro's wiring
   * - supply_current
     - at most 45 uA
     - 32.6 uA
     - tt
     - macro
   * - startup
     - at most 10 us
     - 4.96 us
     - ff_passives_high
     - macro
   * - model
     - -1.5 to 1.5 %
     - 0.18 %
     - tt, 400 mV
     - model against the macro
   * - model_range
     - -1 to 1 %
     - 0.00 to 0.23 %
     - tt, 200 mV; tt, 600 mV
     - model against the macro
   * - stretch_200mv
     - -10 to 10 %
     - 11.84 %, missed
     - ff_passives_high
     - macro
   * - stretch_5ghz
     - -3 to 3 %
     - 0.38 %
     - tt
     - macro
   * - detect_dc_coupled
     - -5 to 5 %
     - -3.70 %
     - slow, 500 mV, VB - 50 mV
     - macro
   * - ota_gain
     - at least 54 dB
     - 80.0 dB
     - fast and ff_passives_high, 300 mV
     - leaves' extractions and the macro's wiring
   * - headroom
     - at least 50 mV
     - 72.3 mV
     - slow, 300 mV
     - leaves' extractions and the macro's wiring
   * - supply_rejection
     - at least 40 dB
     - 46.4 dB
     - fast, 5 MHz
     - macro
   * - tail_ratio
     - 0.95 to 1.05
     - 0.99997
     - fast
     - model fit
   * - replica_cancel
     - -5 to 15 %
     - -0.30 to 13.01 %
     - slow, 500 mV; fast, 300 mV
     - extracted cell
   * - ota_block_gain
     - at least 54 dB
     - 82.3 dB
     - fast
     - extracted cell
   * - bias_vb
     - 500 to 720 mV
     - 543 to 671 mV
     - fast; slow
     - extracted cell
   * - bias_tail
     - 1.2 to 1.5 uA
     - 1.33 to 1.37 uA
     - slow; fast
     - extracted cell
   * - gate_source_diff
     - -10 to 20 mV
     - 4.97 to 5.70 mV
     - fast; slow
     - extracted cell
   * - macro_error
     - -5 to 5 %
     - -2.73 %
     - slow, 400 mV
     - macro alone
   * - supply_reached
     - 0
     - 0
     - tt
     - macro's LEF in a power grid
   * - supply_unblocked
     - 0
     - 0
     - tt
     - macro's LEF in a power grid

A range gives the least and the greatest figure over the row's points. The
function rows take the worse of 2.4 GHz and 100 MHz. Detection error is
relative to the amplitude measured at the pin, the pin's positive peak above
its own mean. stretch_200mv and stretch_5ghz are stretch rows, which are
printed and gate nothing. stretch_200mv misses at fast, where the 200 mV
tone reads 11.8% high, and at ff_passives_high, where it reads 11.8% high.
supply_rejection is 20 mV of ripple on vdd at 1 and 5 MHz over its
component in OUTP - OUTN, with a 400 mV tone at 100 MHz on the input. The
offset sigma row takes 30 fixed-seed samples. supply_reached counts the
macro's supply shapes and pins that a metal4/metal5 power grid leaves
unconnected in OpenROAD, and supply_unblocked the supply pins under the
macro's obstructions (section 2). With 200 samples at tt the
sigma reads 2.89 mV (``make mismatch``, runs/mismatch.md, commit 0370e2f).
The loop bench breaks the loop at VO, which the macro's flat extraction
cannot, so it builds the loop from the leaves' extractions and adds the
macro's top-level wiring on VO, S1 and S2 as capacitors of 16, 5 and 6 fF
(15.8, 4.5 and 5.5 fF extracted).

Every drawn cell and the macro are signed off on their own with zero drc
errors in Magic and in KLayout and an lvs match, and the macro's LEF abstract
passes signoff's lef check. The cells occupy 2,700 um² (rectifier), 2,712 um²
(OTA), 9,450 um² (bias) and 3,959 um² (followers). The macro is 194.3 x
134.0 um (26,036 um²) in its LEF abstract, and 26,048 um² by signoff's
figure, which includes the implant's margin round its substrate taps.

4.1 Rows at each corner
-----------------------

The table below gives the project's own rows of the detector at each corner,
from the same release run at commit b63decb. supply_rejection gives 1 MHz,
then 5 MHz, and model_range 200 mV, then 600 mV.

=================  ==============  =============  ==============  =============  ================
Row                Limit           tt             slow            fast           ff_passives_high
=================  ==============  =============  ==============  =============  ================
detect_dc_coupled  -5 to 5 %       -3.25 to 0.83  -3.70 to -0.73  -2.83 to 2.47  -2.22 to 3.12
ota_gain           at least 54 dB  82.7           83.5            80.0           80.0
headroom           at least 50 mV  81.1           72.3            90.0           90.0
supply_rejection   at least 40 dB  52.3, 59.2     50.6, 55.2      52.6, 46.4     51.5, 59.4
model_range        -1 to 1 %       -0.00, 0.23
tail_ratio         0.95 to 1.05    1.000          1.000           1.000          1.000
=================  ==============  =============  ==============  =============  ================

Against the release run at commit df846e0, before the wide mode, supply
rejection at fast and 5 MHz fell from 50.0 to 46.4 dB while every other
point rose by 1.3 to 6.5 dB. The switched fingers' floating drain dw and the
drain switch's junction to its n-well on vdd are new paths from vdd towards
S2, and they were not traced further. The crossings read 46.6 dB or more
(runs/crossings_wide.md).

The psrr bench puts 20 mV at 1 or 5 MHz on vdd through the harness's 1 ohm,
with a 400 mV tone at 100 MHz on the input. It reads the ripple's component
in OUTP - OUTN over the whole periods from 1 to 3 us, after the loop has
settled. The bench adds the kit's junction diode of each follower's deep
n-well pocket, which the extraction holds only as a fixed capacitance.

tail_ratio is the model's fit of the replica's tail over the rectifier's. A
replica tail of twice the width reads 2.00 and moves the model's own error at
400 mV from -0.52% to +7.15% (signoff sim of the model_fits bench at tt,
commit 952fd56, without and with tests/faults/replica_tail_doubled.patch).

4.2 Drawn cells
---------------

Every drawn cell and the macro have configurations of their own, each signed
off at tt, slow and fast on its own extraction with drc, lvs and pex, and the
macro with its LEF abstract too. The table below gives their rows, from
``signoff run`` of each configuration at commit a416487, and of
signoff/rectifier.toml and signoff/macro.toml at commit b30142c, with the
wide pin.

======================  ================  ===============  ============  =============  =============
Configuration           Row               Limit            tt            slow           fast
======================  ================  ===============  ============  =============  =============
signoff/rectifier.toml  replica_cancel    -5 to 15 % of A  2.73 to 7.89  -0.30 to 2.66  5.73 to 13.01
signoff/ota.toml        ota_block_gain    at least 54 dB   83.5          83.7           82.3
signoff/bias.toml       bias_vb           500 to 720 mV    602           671            543
signoff/bias.toml       bias_tail         1.2 to 1.5 uA    1.35          1.33           1.37
signoff/followers.toml  gate_source_diff  -10 to 20 mV     5.14          5.70           4.97
signoff/macro.toml      macro_error       -5 to 5 %        -1.86         -2.73          -0.93
signoff/macro.toml      supply_reached    0                0
signoff/macro.toml      supply_unblocked  0                0
======================  ================  ===============  ============  =============  =============

replica_cancel is the replica gate at balance less VB + A, with the input
held at the DC level that gives M1 the mean current of a tone of amplitude A.
It holds n·UT at 35 mV, so it reads above the transient detection error, and
more so when hot. A replica drawn at M1's width reads -16 to -23%. bias_vb is
VB with R_in to an open input, and bias_tail the current of one rectifier
tail from nbias, with the other three tails of the nbias line beside it. In
one-off runs on an edited copy of the netlist, not kept, MREF at twice its
width took the tail to 0.56 to 0.65 uA. gate_source_diff is the followers'
VGS on inp less that on inn, with inp 400 mV above inn. In the same kind of
run, a follower with its body on vss instead of its source read -32 or
+97 mV at tt. macro_error is the detection error of the macro alone at
400 mV and 2.4 GHz.

4.3 Crossings
-------------

detect, settle, loop, function, drift and startup were also run on the
macro's extraction at seven more crossings of process, supply, temperature
and passives (``make crossings``, runs/crossings.md, circuit of commit
a416487). From 300 to 500 mV they read -4.18% to +3.35%, the 6 dB rise
settles in 235 ns or less, drift is 9.74 mV or less and start-up takes at
most 5.11 us. Every crossing keeps 71 mV or more of headroom, 69.2 degrees
or more of phase margin and 66.8 dB or more of OTA gain. The stretch row
stretch_200mv misses at the three hot crossings at 1.62 V, by up to 14.46% at
fs_hot.

4.4 Wide-range mode
-------------------

With wide high the replica's width ratio is 5, and the detected value falls
by the replica's offset per decade times log10(0.5) at every amplitude. The
ratio was taken from the model's own fits in the wide mode before the
rectifier was redrawn (runs/wide_ratio.md, fits on the leaves' schematics):
the neighbouring whole-finger
ratios, 4 and 6.7, put 425 mV at fast or 120 mV at fast outside 1 dB. The
table below compares the two modes. The ranges are the lower ends, up to
600 mV, of the model curve of ``make model-sweep`` (runs/model_sweep.md,
the model fitted on the extracted cells), the offset sigma from ``make mismatch``
(runs/mismatch.md, commit e97ffff), and the other figures from ``signoff run
signoff/peaksense.toml --release`` at commit b63decb, on the macro's
extraction.

========================================================  ========================  ==========================
Figure                                                    Normal mode               Wide mode
========================================================  ========================  ==========================
Within 1 dB at tt, slow, fast, model curve (mV)           171, 144, 196             92, 74, 106
Error at 200 mV at tt, slow, fast, ff_passives_high (%)   7.83, 4.31, 11.77, 11.84  -6.80, -7.92, -5.35, -4.93
Error at 400 mV, worst corner (%)                         -2.73 (slow)              -9.30 (fast)
Supply current at tt, 400 mV (uA)                         32.60                     32.60
Phase margin at 400 mV, worst corner (deg)                67.52 (fast)              67.97 (fast)
Output settled after a mode change, worst (ns)            none                      137.3 (ff_passives_high)
Offset sigma, 200 samples at tt (mV)                      3.048                     2.767
========================================================  ========================  ==========================

The wide mode has rows of the project's own, which the table below gives
from the same release run, with their worst figure over tt, slow, fast and
ff_passives_high.

=============  ==================  =================  ===============================
Row            Limit               Worst              Corner and point
=============  ==================  =================  ===============================
wide_error     -10.9 to +12.2 %    -9.30 to +6.44 %   fast, 400 mV; fast, 120 mV
wide_200mv     -10 to 10 %         -7.92 %            slow
wide_headroom  at least 50 mV      -43.4 mV (missed)  slow, 120 mV, rectifier tails
wide_pm        at least 55 deg     67.97 deg          fast
wide_settle    at most 1000 ns     137.3 ns           ff_passives_high
wide_current   at most 45 uA       32.60 uA           tt
model_wide     -1 to 1 %           -0.04 to +0.23 %   tt, 120 mV; tt, 600 mV
=============  ==================  =================  ===============================

wide_headroom is not met. The rectifier tails' margin, the hold node less
0.2 V, runs out at 120 and 200 mV in either mode, because the hold node falls
with the amplitude, and one bias level cannot keep 50 mV at 120 mV and at the
OTA tail at 600 mV at slow. The detection error itself stays within 1 dB
there. The row stands in signoff/pending with three attempts in
runs/wide_headroom/ and the failure note Rectifier tails short of headroom
at the wide mode's low end.

At the seven crossings (``make crossings-wide``, runs/crossings_wide.md,
commit 22b9cac, on the macro's extraction) the wide mode reads -9.38% to +7.28% from 120 to 600 mV
except at fs_hot and 120 mV, +16.80%, where the OTA input pair leaves
saturation as well. The phase margin is 69.9 degrees or more, and supply
rejection in the normal mode is 46.6 dB or more at 1 and 5 MHz.

When wide changes with a tone on, only VO and S2 move, by the mode's shift,
at the loop's bandwidth, and S1 takes a small kick through the OTA pair's
gate. The mode_settle bench toggles wide each way under a 400 mV tone at
100 MHz and reads the output within 1% of A of its final value in each mode.
With en low every branch is off in either mode, and the inverter of the wide
pin draws no static current.

5. Model
========

5.1 Equation
------------

The model in model/law.py solves the averaged subthreshold law of the
rectifier with scipy's exact Bessel function. For a tone of amplitude A at
the pin it gives

.. code-block:: text

   OUTP - OUTN = n·UT·ln(rho) + m·UT·ln I0(A·(1 - n·k)/(m·UT)) - n·Vos - dVf

with UT = kT/q at the corner's temperature. The tone drives M1's gate, whose
weight in M1's current is set by m, M1's gate slope with its source held. A
share k of the tone reaches the hold node, and it counts n times, n being the
source slope (the gate's rise over the source's at constant current). The
two slopes differ in this 0.5 um channel: m reads 1.54 to 1.58 and n 1.19
to 1.22 from 200 to 600 mV at tt. rho is the ratio of M2's current
density to M1's, Vos the OTA's input offset S1 - S2, which the loop
multiplies by n at VO, and dVf the followers' gate-source difference with
their gates VO - VDC apart.

5.2 Fits
--------

Every fit is simulated by the model bench itself, at the bench's corner, on
the netlists that signoff gives it: each leaf's own extraction, and the
macro's for k. Each DC fit holds VO where the law puts it, VB + S with
S = OUTP - OUTN + dVf, because VO sits at VB + A only near 400 mV (at 50 mV
it sits near VB + 2.2·A). S comes from a first set of fits taken at
VB + A. The runs are given below.

=====================  ====================================================
Fit                    Block simulation
=====================  ====================================================
n                      DC: inverse slope of S2 against VO at VO = VB + S
m                      DC: M1's gate from its DC-equivalent level to the
                       tone's peak VB + A, over UT·ln of M1's current
                       there, with S1 held at the hold level
rho                    DC: M1's gate at which S1 meets S2 with VO at
                       VB + S; n·UT·ln(rho) is VB + S less that gate
k                      Transient: S1's carrier over the pin's, 10 ns after
                       a start at the hold level, on the macro, with the
                       tone of amplitude A at the pin
Vos                    DC: the OTA's input difference at which it gives no
                       current into its output, held at VB + S
dVf                    DC: S less OUTP - OUTN, gates at VDC + S and VDC
tail ratio             DC: replica tail over rectifier tail, both sources
                       held at the hold level
=====================  ====================================================

The model bench (``python3 -m model.bench``) first fits the model at the
row's amplitude, to start the whole detector near its steady state, then
runs the whole detector at 2.4 GHz under the function bench's conditions,
fits the model again at the amplitude measured at the pin in that run, and
prints agreement_pct, the model less the transistors in % of A. It also
prints each term of the law beside the same quantity read off the run's
nodes. The fits at tt are given below, at the pin amplitude of 401.3 mV
(``signoff run signoff/peaksense.toml --release``, commit df846e0).

==========================  ===========
Fit or figure               tt
==========================  ===========
n                           1.198
m                           1.562
n·UT·ln(rho)                93.0 mV
rho                         20.07
k                           2.57 %
Vos                         -196 uV
dVf                         5.14 mV
Tail ratio                  1.000
Model, OUTP - OUTN          394.64 mV
Transistors, OUTP - OUTN    393.88 mV
agreement_pct               0.19 %
Model's own error           -1.66 %
==========================  ===========

rho reads 20, not the width ratio of 10, because it is the value that makes
n·UT·ln(rho) equal the measured gate difference with the fitted n.

The two fits that carry the tone are taken as the tone sees them. M1 is off
for most of each cycle, when its gate couples to S1 through overlap only, so
the carrier's share on S1 with the tone on is about half the small-signal
share at the DC-equivalent gate (2.2 to 3.6% against 5.0% at tt). M1 leaves
weak inversion towards the crests, where it carries the rectified current,
so m is the chord from the DC-equivalent gate to the crest, which reads 5 to
6% above the local slope there. Until these fits were mended, the model
took n in the Bessel term and the small-signal k, fitted at VO = VB + A, and
read 3.9% of A above the transistors at 200 mV (tt). The term that carried
that gap was found by setting each term of the law beside the same quantity
read off the whole detector's nodes (runs/model_sweep.md, section Terms, and
runs/model_range.md).

5.3 Sweep
---------

``make model-sweep`` runs the model bench at 50, 75, 100, 120, 150, 200,
300, 400, 450, 500 and 600 mV at 2.4 GHz at tt, slow and fast in both modes,
each point compared at the amplitude measured at the pin, and fits and
evaluates the model alone every 25 mV from 50 to 600 mV. runs/model_sweep.md
records the tables and the command. Its transistor points were run at commit
2ac80fa and its model curves at commit 6916b5f. No cell, bench, fit or law
changed between those and commit 3cfc7de, which the record's header names.
The table below gives the model less
the transistors at each point, in mV up to 150 mV and in % of A from 200 mV
up, first in the normal mode and then with wide high.

======  ======  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====
Mode    Corner  50     75     100    120    150    200    300    400    450    500    600
======  ======  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====
normal  tt      +0.19  +0.12  +0.03  -0.03  -0.07  -0.00  +0.11  +0.18  +0.20  +0.21  +0.23
normal  slow    +0.17  +0.04  -0.09  -0.16  -0.19  -0.06  +0.05  +0.10  +0.11  +0.12  +0.14
normal  fast    +0.22  +0.19  +0.12  +0.06  +0.01  +0.02  +0.13  +0.22  +0.24  +0.26  +0.28
wide    tt      +0.19  +0.12  +0.01  -0.05  -0.09  -0.01  +0.11  +0.17  +0.19  +0.21  +0.23
wide    slow    +0.17  +0.04  -0.10  -0.16  -0.19  -0.06  +0.06  +0.11  +0.12  +0.13  +0.14
wide    fast    +0.21  +0.18  +0.10  +0.04  -0.03  -0.00  +0.11  +0.20  +0.23  +0.25  +0.27
======  ======  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====

From 200 to 600 mV the model holds within 0.28% of A of the transistors in
both modes at every corner, and from 50 to 150 mV within 0.22 mV of their
output. The wide mode needs no change to the law, only its own fits, because
the switched fingers change the replica's density ratio alone. Before the
fits of section 5.2 were mended, the sweep read +3.9 to +4.2% at 200 mV and
+3.2 to +8.1 mV from 50 to 150 mV (runs/model_sweep_before.md, commit
199d159).

The detector's dynamic range, the amplitudes whose detection error lies
within 1 dB (-10.9% to +12.2% of A), is given below from the same record, up
to 600 mV, where the sweep ends.

======  ======================  ===================  ==============================
Mode    Corner                  Model curve          Between the transistor points
======  ======================  ===================  ==============================
normal  tt                      171 to 600 mV        175 to 605 mV
normal  slow                    144 to 600 mV        145 to 610 mV
normal  fast                    196 to 600 mV        196 to 598 mV
wide    tt                      92 to 600 mV         91 to 605 mV
wide    slow                    74 to 600 mV         74 to 610 mV
wide    fast                    106 to 600 mV        105 to 598 mV
======  ======================  ===================  ==============================

5.4 The 200 mV stretch row
--------------------------

stretch_200mv stays unmet at fast and ff_passives_high, where a 200 mV tone
reads 11.8% high. The model sweep on the macro, whose model reads within 0.1%
of A of the transistors at 200 mV, splits the error there into the
feedthrough loss, m·UT·ln I0(A(1 - n·k)/(m·UT)) less m·UT·ln I0(A/(m·UT)),
and the rest, which is mostly the n·UT·ln term that the width ratio cancels
only near 400 mV. The table below gives the split, worked from the sweep's
printed fits at 200 mV with model/law.py (runs/model_sweep.md, commit
df846e0).

======  =====  =====  ======  ===============  ================  =======  ===========
Corner  n      m      k       Model at 200 mV  Feedthrough loss  Rest     Transistors
======  =====  =====  ======  ===============  ================  =======  ===========
tt      1.214  1.563  3.46 %  8.04 %           -3.74 %           11.78 %  8.04 %
slow    1.211  1.667  2.96 %  4.43 %           -3.27 %           7.69 %   4.48 %
fast    1.217  1.528  4.02 %  12.04 %          -4.24 %           16.28 %  12.01 %
======  =====  =====  ======  ===============  ================  =======  ===========

The uncancelled term grows as A falls below the ratio's centre, and it is
largest hot, where the thermal voltage is largest. Three attempts on the
rectifier were run on the schematic at the four corners (``sh
runs/stretch.sh``, runs/stretch_200mv.md, patches in runs/stretch/). A width
ratio of 9.1 instead of 10 meets the stretch row at every corner (9.3% at
ff_passives_high), but moves the binding row's 500 mV point at slow from
-3.46% to -4.31%, which gives up more than half of its margin. Less
feedthrough, with a doubled hold capacitor and tails or with M1 and M2
narrowed to 60 and 6 um, raises the 200 mV error by more than the 400 mV
error (at tt by 2.9 and 1.9% of A, and by 6.5 and 4.0%), to 14.1% and 17.6%
at ff_passives_high. A ratio recentred on top of either therefore cannot
bring 200 mV within 10% at a smaller cost at 500 mV than the first attempt,
and the row stays in signoff/pending with its best figure, 11.83%.

6. Noise
========

ngspice has no periodic noise analysis and the rectifier switches, so the
noise below is an estimate from ``.noise``. It is the small-signal output
noise of OUTP - OUTN of the macro's extraction, top-level wiring included,
with the loop held at its DC-equivalent operating point. The pin is driven
through 50 ohm at the level of M1's gate that gives the hold node where a
400 mV tone leaves it, at tt (the model bench of ``signoff run
signoff/peaksense.toml --release``, commit df846e0). R_in then carries DC into the bias
cell, so VB and VDC sit about 0.3 V higher than in operation, with every
follower and sink still saturated. Driven instead through the benches' 2 pF
coupling capacitor at the idle operating point, the same deck read 379.8 uV
rms (one run outside the record, on the macro before its metal4 straps).

=================================  ==================
Figure                             Estimate
=================================  ==================
Density at 1 kHz                   563 nV/sqrt(Hz)
Density at 1 MHz                   95.2 nV/sqrt(Hz)
Density at 100 MHz                 9.98 nV/sqrt(Hz)
Integrated, 1 kHz to 100 MHz       382 uV rms
=================================  ==================

The band is 1 kHz to 100 MHz. At its upper edge the density has fallen to a
tenth of its value at 1 MHz, so the integral holds nearly all of the noise
that a sample on the ADC's capacitor takes. Below 1 kHz the density keeps
rising as flicker noise does. That noise reads as a slow drift of the
offset, and the density at 1 kHz stands for it. The estimate on the leaves
alone, without the top-level wiring and with the bias cell's input tap left
open, read 388 uV rms and 789 nV/sqrt(Hz) at 1 kHz (commit a416487). The
1 kHz density is lower on the macro because the pin, held at 50 ohm, shunts
the flicker noise of VB's diode pair that reached VDC through the open tap.

The same run checks that each of the ten poly resistors of the macro's
extraction (R_in, the two VDC filter resistors, the nbias filter resistor,
the OTA's zero resistor and the quiet filter's five segments) makes noise,
taking their paths under the deck's instance of peaksense. The bias cell's
dummy resistors have both ends on vss, carry no current and make no noise,
so the check passes over them. At 300 mV the integrated noise is 0.13% of A.

7. Typical curves
=================

The curves are made by ``make datasheet`` (doc/plots.py), and the caption in
each image names the run that made it and its commit. The curves are at tt
unless they say otherwise.

The detection error against amplitude (figure 1) shows the model alone at
tt, slow and fast as lines and the whole detector as points, each at the
amplitude measured at the pin. The light band is the 1 dB range and the
darker box the specification's ±5% from 300 to 500 mV. Where the sweep holds
rows of the wide mode, they are drawn dashed with square points beside the
normal mode. The error scale is linear to ±15% and logarithmic beyond.

.. figure:: figures/error_vs_amplitude.png

   Figure 1. Detection error against amplitude at 2.4 GHz (runs/model_sweep.csv).

The detected value against temperature (figure 2) is OUTP - OUTN less A at
400 mV and 2.4 GHz.

.. figure:: figures/drift.png

   Figure 2. Detected value against temperature (drift bench, tt).

.. figure:: figures/settle.png

   Figure 3. 6 dB rise and fall at a 100 MHz carrier (settle bench, tt).

.. figure:: figures/loop_gain.png

   Figure 4. Rectifier loop gain at 400 mV (loop bench, tt).

The drawn cells and the macro are rendered from their GDS in the kit's layer
colours (figures 5 to 9). In the rectifier, M2 sits between the M1 fingers on
the upper row, with the tails to its right, and C1 and C2 below. In the
macro, the rectifier and the OTA form the bottom row and the bias cell and
the followers the top row, with the channel of VO, VDC, nbias and pbias
tracks between them.

.. figure:: figures/layout_rectifier.png

   Figure 5. Rectifier layout (layout/rectifier.tcl).

.. figure:: figures/layout_ota.png

   Figure 6. OTA layout (layout/ota.tcl).

.. figure:: figures/layout_bias.png

   Figure 7. Bias cell layout (layout/bias.tcl).

.. figure:: figures/layout_followers.png

   Figure 8. Follower pair layout (layout/followers.tcl).

.. figure:: figures/layout_peaksense.png

   Figure 9. Detector macro layout (layout/peaksense.tcl).

8. Layout
=========

8.1 Cells
---------

Every cell is drawn from the kit's device generators by its own short Magic
Tcl script in layout/. Each leaf script places its devices in rows, one
generator call a finger, and draws the straps, taps and labels. Matching is
set by the finger order, given in the table below.

=========  ===============================  =================================
Cell       Devices                          Order (left to right)
=========  ===============================  =================================
rectifier  M1, M2 (5/0.5 fingers)           D, 5 M1, M2, 10 M1, M2, 5 M1, D
rectifier  tails (3/3 fingers)              D, T1, T2, T2, T1, D
ota        pair (10/2.5 fingers)            D, A, B, B, A, A, B, B, A, D
ota        load (8/4 fingers)               D, A, B, B, A, D
bias       MREF, MPREF (4/3 fingers)        D, A, B, B, A, D
bias       MPDIODE, MVBSRC (4/2 fingers)    D, A, B, B, A, D
bias       resistors (0.35 x 44.5 um)       D, R_in, RDC1, RDC2, D
followers  tails (4/3 fingers)              D, A, B, B, A, D
=========  ===============================  =================================

D is a dummy with every terminal on its own supply, which lvs drops and the
simulations keep. M2 sits on M1's centroid, so a gradient along the row moves
both alike. Alternate fingers of the rectifier row are mirrored, so that
neighbours share a net, which about halves the coupling from S1 to vdd. C1,
C2, Cc, CNB, CDC1, CDC2 and CVB are the kit's MIM capacitor, and the
resistors are the kit's 0.35 um high-po resistor. CVB is four units of
24.9 um, 5.03 pF in all, drawn in the schematic as four instances so that lvs
matches unit for unit. The bias cell's MIM sits beside its devices, not over
them.

The two followers (8 fingers of 10/2 each) stand mirror-symmetric, each in an
isolated p-well inside a deep n-well pocket of its own, 6.3 um from the
other. Each pocket's p-well tap and n-well ring are tied to its own
follower's source, so neither well junction of an output reaches vdd. The
native cascodes (1/0.9) stand above the pockets, mirrored, with the quiet
filter between them: five 0.35 x 40 um high-po segments in series and six
10/10 gate-capacitor fingers. The OTA's input pair has its own n-well, with a
tap row on quiet under the vdd rail, 1.3 um from the tail and load well on
vdd. Every port is labelled on metal in the cell's top, and the OTA's inner
nets tail, mirror, stage and zero and the followers' drainp and drainn are
labelled too, because benches probe them.

8.2 Macro
---------

The macro, layout/peaksense.tcl, reads the four leaves from the GDS files
that their scripts wrote and never redraws them, so ``make layout`` draws it
last and redraws it whenever a leaf changes. It places the rectifier and the
OTA in the bottom row and the bias cell and followers above them, and draws
the wiring with explicit straps. The table below gives the nets between the
cells.

=================  ==========================================================================
Net                Route
=================  ==========================================================================
in                 metal2 from the left edge to M1's gate strap, and up to R_in
S1, S2             mirror images: metal2 stub, 4.875 um of metal3, metal2 onto the OTA's
                   gate strap
VO                 metal4 track in the channel from the OTA output to M2's gates and the
                   OUTP follower
VDC, nbias, pbias  metal4 tracks in the channel between the rows
quiet              metal4 track under the top row, from the followers' pad to a metal3 riser
                   on the OTA's well row
vdd, vss           metal1 rails with substrate taps, vss on the bottom and left edges, vdd on
                   the top and right, each joined to a full-height metal4 strap at the
                   macro's edge
=================  ==========================================================================

The RF input enters on the left edge, with vss below it and a vss shield
above it. It runs 14.8 um on metal2 to M1's gate strap, with a branch of
22 um up to R_in, and is kept away from S1, VO, VDC, OUTP and OUTN. The
top-level wiring adds 3.3 fF on in, 4.5 fF on S1, 5.5 fF on S2 and 15.8 fF on
VO, and couples in to VO by 0.03 fF and to VDC by 0.04 fF. It adds no
coupling from in to S1, OUTP or OUTN (signoff run signoff/macro.toml at
commit 218b9a5, net totals of the macro's extraction less the leaves' own).
The nets s1, s2, vo, vb, vdc, nbias and pbias are labelled in the macro's top
cell, so that they keep their names in its flat extraction. The OTA's inner
nets take the instance's name there, as xota_stage.

The macro is 194.3 x 134.0 um (26,036 um²) in its LEF abstract,
build/layout/peaksense.lef, which Magic writes with the inner geometry as
obstructions. The OTA's vdd rail is reached from above, because its Miller
zero sits on metal2 beside the rail's right end. Section 2 gives the pins.

8.3 Supply pins and integration
-------------------------------

vdd and vss are full-height metal4 straps, 3 um wide, in the macro's edge
columns, as the kit's SRAM macros draw theirs, so a top level's metal5 straps
drop vias onto them. The metal1 rails of the cells reach each strap through
via stacks on metal4 tabs beside it, never under it, because Magic's
``lef write -hide`` ends a pin at the first contact. The LEF gives each
supply as one metal4 pin along the whole strap, with the obstruction cut
round it. The vdd strap sits in a column of its own, 3 um wider than the
cells' row, to keep it 8.7 um from OUTN's wire.

The integration bench (``python3 -m integrate.bench``, bench integrate of
signoff/macro.toml) reads the kit's technology LEF, sky130_fd_sc_hd's LEF and
the macro's LEF into OpenROAD, places the macro on a 320 by 280 um die under
metal4 and metal5 core straps with a macro grid, and runs check_power_grid on
both nets, each under ``catch``. It prints the number of PSM-0038 and
PSM-0039 lines (supply shapes and pins left unconnected) and of PDN-0006 and
PDN-0007 messages that name the macro's instance (pins wholly or partly
under obstruction), and each supply pin's length in the LEF. A wholly
blocked pin stops pdngen, so the bench then rebuilds the grid without the
macro grid and counts what stays unconnected. Any other OpenROAD error, a
log line it cannot read, a missing LEF or a missing supply port fails the
bench. Rows supply_reached and supply_unblocked hold both counts at 0, at tt
only, because the LEF read has no corner. On the straps both counts read 0
and each supply pin is 134.0 um long (signoff run signoff/macro.toml at
commit 8404729). The macro's earlier metal1 pins are compared with the
straps in *peaksense figures before and after design changes*, section 2.

9. Verification
===============

signoff/peaksense.toml lists peaksense with its layout beside the four
leaves, each with its own. signoff extracts the listed macro flat, drops the
deck's own subcircuit of that name, and still gives a bench that
instantiates a leaf that leaf's own extraction. In the generated run.sp of
the detect bench (tt, 400 mV, commit 218b9a5) the deck's include of
spice/peaksense.spice is gone, and its cells.spice holds one subcircuit, the
macro's flat extraction with 129 devices. The loop bench's cells.spice holds
the four leaves' extractions instead, and so do the model's block fits.

Five faults are planted as patches in tests/faults/, each listed in the
configuration whose checks must catch it. They are given in the table below.

===========================  ======================  =====================================================
Patch                        Configuration           Fault and what catches it
===========================  ======================  =====================================================
replica_width.patch          signoff/peaksense.toml  M2 at the width of M1 in the schematic and the layout
                                                     alike, so lvs still matches and function_tt fails on
                                                     the macro
replica_tail_doubled.patch   signoff/peaksense.toml  the replica's tail doubled in both views, which the
                                                     model's tail_ratio catches
m1_finger_to_s2.patch        signoff/rectifier.toml  one M1 finger's source on the S2 strap, which lvs
                                                     catches
follower_pwell_vss.patch     signoff/followers.toml  a follower's isolated p-well tapped to vss instead of
                                                     its source, which lvs catches
vss_pin_metal1.patch         signoff/macro.toml      vss's pin back on its metal1 strip while the metal4
                                                     strap stays drawn and joined, which lvs and signoff's
                                                     LEF check accept and the integration bench catches
===========================  ======================  =====================================================

The macro's script places the OTA from the rectifier's drawn width, so a
widened rectifier still fits and the first fault reaches simulation.
