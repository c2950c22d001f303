# peaksense

peaksense is the amplitude detector in the gain-control loop of a 2.4 GHz
receiver on SKY130. It reports the peak A of a 300 to 500 mV tone as the
differential voltage OUTP - OUTN, from one 1.62 to 1.98 V supply, over -40 to
85 C, on 33 uA at typical.

A subthreshold nfet_01v8 (M1, 20 fingers) rectifies the tone onto a 1.25 pF
hold capacitor. A replica M2 of two fingers with an equal tail is driven by an
OTA until its source matches the hold node. Its gate, VO, then sits at the
input's DC level plus A, because the 10:1 width ratio cancels the
n·UT·ln(sqrt(2·pi·A/(n·UT))) term of the Bessel law near 400 mV. Threshold,
body effect and the hold level cancel between M1 and M2. Two matched
followers buffer VO and the input's DC level into the ADC's sampling
capacitors, so their drops cancel too. A filtered copy of vdd, quiet, keeps
supply ripple off the hold nodes and VDC. The technique follows *A Low-Power
High-Frequency CMOS Peak Detector* (Li, Gao and Qin, Chinese Journal of
Semiconductors, 2006), section 2, Detection principle.

A second mode serves weak signals. While the wide pin is high, two more
fingers join M2, which halves the width ratio to 5 and lowers the output by
the replica's offset per decade times log10(0.5), 28 mV at tt, at every
amplitude. On the model curve, the range within 1 dB then reaches down to
74 to 106 mV at tt, slow and fast, against 144 to 196 mV in the normal mode
(section 2.1).

## 1. Block diagram

Each leaf is an xschem schematic drawn by its own Magic script. The macro
places the four leaves and wires them, and the detector's rows simulate
extracted layout.

```
 in ──┬── M1 (20 x 5/0.5) ── S1 ──┬── C1 1.25 pF
      │                           └── tail 1.5 uA
      ├── R_in 46 k ── VB, 5.0 pF      bias: ibias mirrors, VB diode, enable
      └── 46 k ──┬── 46 k ──┬── VDC, the input's DC level
               1 pF       1 pF

 OTA (+S1, -S2): 5T core with lvt pair, CS stage, Miller 1 pF ── VO

 VO ──┬── M2  gate (2 x 5/0.5) ──┬── S2 ──┬── C2 0.1 pF
      └── M2W gate (2 x 5/0.5) ──┘        └── tail 1.5 uA
          drain to vdd only while wide is high

 VO  ── follower (nfet_01v8_lvt, body on source) ── outp
 VDC ── follower (same)                          ── outn
 vdd ── 205 k ── quiet, 4.7 pF ── OTA pair's n-well, native cascodes on the followers' drains
```

M2W sits on M1's centroid beside M2's own fingers, and its drain switch and
the wide pin's inverter sit in the rectifier cell, off the RF path and off
S1, S2 and VO.

## 2. Results

The table below gives every row of the specification, from
`signoff run signoff/peaksense.toml --release` at commit b63decb, on the
macro's extraction (capacitance only), in the normal mode. ff_passives_high
is the project's own corner (ff, 1.98 V, 85 C, resistors and capacitors
high), where the hold node settles slowest.

| Row            | Limit           | tt                | slow           | fast          | ff_passives_high | Status           |
|----------------|-----------------|-------------------|----------------|---------------|------------------|------------------|
| function_tt    | -5 to 5 %       | -1.95             |                |               |                  | met              |
| function       | -5 to 5 %       | -1.95             | -2.88          | -0.97         | -0.60            | met              |
| detect_error   | -5 to 5 %       | -3.19 to 0.87     | -3.67 to -0.76 | -2.70 to 2.68 | -2.21 to 3.03    | met              |
| hf_vs_lf       | -2 to 2 %       | 0.09              |                |               |                  | met              |
| drift          | at most 12 mV   | 9.34              | 9.26           | 9.41          | 9.19             | met              |
| offset_sigma   | at most 5 mV    | 2.79 (30 samples) |                |               |                  | met              |
| settle_rise    | at most 250 ns  | 176               | 196            | 167           | 217              | met              |
| settle_fall    | at most 5000 ns | 352               | 372            | 332           | 411              | met              |
| loop_pm        | at least 55 deg | 75.9              | 76.4           | 67.5          | 79.6             | met              |
| supply_current | at most 45 uA   | 32.6              |                |               |                  | met              |
| startup        | at most 10 us   | 4.57              | 4.79           | 3.83          | 4.96             | met              |
| model          | -1.5 to 1.5 %   | 0.18              |                |               |                  | met              |
| stretch_200mv  | -10 to 10 %     | 7.83              | 4.31           | 11.77         | 11.84            | missed (stretch) |
| stretch_5ghz   | -3 to 3 %       | 0.38              |                |               |                  | met (stretch)    |

A range gives the least and the greatest value over 300, 400 and 500 mV,
and every other figure is the worst over the row's runs. The function rows
take the worse of 2.4 GHz and 100 MHz, and the model row is the Python model
less the transistors at 400 mV. With 200 samples the offset sigma reads
3.048 mV (`make mismatch`, runs/mismatch.md, commit e97ffff), against
2.89 mV at commit 0370e2f. The peaksense datasheet gives the project's own
rows, the model and the noise estimate.

The stretch row stretch_200mv is not met. The width ratio cancels the
n·UT·ln term only near 400 mV, and below it the term grows as A falls and is
largest hot. Three attempts on the rectifier (runs/stretch_200mv.md) met
200 mV only by taking the 500 mV point at slow from -3.46% to -4.31%, so the
row stands in signoff/pending with its best figure, 11.84%. The wide mode
reads -4.93 to -7.92% at 200 mV.

### 2.1 Wide-range mode

The normal mode keeps every row of the specification, and the wide mode has
rows of the project's own. The table below compares the modes. Ranges are
the lower ends, up to 600 mV, of the model curve of `make model-sweep`
(runs/model_sweep.md, the model fitted on the extracted cells), the offset
comes from `make mismatch` (commit e97ffff, extracted macro), and the rest
from the release run above.

| Figure                                           | Normal mode     | Wide mode          |
|--------------------------------------------------|-----------------|--------------------|
| Within 1 dB at tt, slow, fast, model curve (mV)  | 171, 144, 196   | 92, 74, 106        |
| Error at 200 mV, worst corner (%)                | 11.84           | -7.92              |
| Error at 120, 400 and 600 mV, worst corner (%)   | not a row       | -9.30 to +6.44     |
| Least headroom at 120 and 200 mV (mV)            | not a row       | -43.4, not met     |
| Phase margin at 400 mV, worst corner (deg)       | 67.5            | 68.0               |
| Output settled after a mode change (ns)          |                 | 137                |
| Supply current at tt (uA)                        | 32.6            | 32.6               |
| Offset sigma, 200 samples at tt (mV)             | 3.048           | 2.767              |

wide_headroom is not met: at 120 and 200 mV the rectifier tails' drains, the
hold nodes, sit closer to ground than their 0.2 V need plus 50 mV, in either
mode. The detection error there stays within 1 dB at every corner. Three
attempts (runs/wide_headroom/) showed that one bias level cannot serve both
ends of a 120 to 600 mV range at slow, so the row stands in signoff/pending
as out of reach, and the detector's verdict is `SIGNOFF OPEN`. The failure
note doc/failures/wide_headroom_window.rst gives the analysis.

## 3. Use

The project needs `signoff`, the sign-off command, on PATH. Only a last line
of `SIGNOFF PASS` is signed off, and a row of the specification that stands
in signoff/pending makes the verdict `SIGNOFF OPEN`. These two commands sign
the design off:

```
make check                          # the test command of CI: packages, netlists, layouts, tests, signoff run on every configuration
signoff run signoff/peaksense.toml  # the detector alone, after make netlist layout
```

The kit must be under PDK_ROOT, with xschem, ngspice 45, Magic, netgen,
KLayout and OpenROAD on PATH, as well as GNU make, patch, awk and Python 3
with pip. `make check` installs the pinned packages of requirements.txt
(numpy, scipy, matplotlib, pytest). The layout plots need KLayout's Python
module, which the interpreter named by PYTHON_EXE provides.

The other targets, listed below, run outside CI.

```
make sim            # whole detector at typical, 400 mV at 2.4 GHz: pin amplitude, OUTP - OUTN, error in %
make crossings      # detect, settle, loop, function, drift and startup at the crossings, runs/crossings.md
make crossings-wide # the wide mode's rows and psrr at the crossings, runs/crossings_wide.md
make mismatch       # offset bench with 200 fixed-seed samples at tt in each mode, runs/mismatch.md
make model-sweep    # model against the whole detector from 50 to 600 mV at tt, slow and fast in each mode, runs/model_sweep.md
sh runs/stretch.sh  # 200 mV stretch attempts on the schematic, runs/stretch_200mv.md
sh runs/wide_headroom.sh  # wide-mode headroom attempts on the schematic, runs/wide_headroom/NAME.md
make datasheet      # every curve of the datasheet, each captioned with the run that made it
```

## 4. Ports

The top cell `peaksense` has the ports below, in this order.

| Port  | Direction | Function                                                                  |
|-------|-----------|---------------------------------------------------------------------------|
| vdd   | supply    | 1.62 to 1.98 V                                                            |
| vss   | supply    | ground                                                                    |
| en    | input     | enable, 1.8 V CMOS; low turns every branch off                            |
| wide  | input     | range select, 1.8 V CMOS like en; high selects the wide range             |
| ibias | input     | 2 uA reference current into the pin                                       |
| in    | input     | RF input, 100 MHz to 5 GHz; AC-coupled, or DC-coupled within 50 mV of VB  |
| outp  | output    | follower on VO                                                            |
| outn  | output    | follower on the input's DC level                                          |

VB is 0.60 V at typical (loop bench operating point, tt). An AC-coupled input
is biased at VB through R_in. A DC-coupled input may sit anywhere within
50 mV of VB, because OUTN follows the input's own DC level through a
two-section RC low-pass. The macro is 194.3 x 134.0 um, with vdd and vss as
full-height metal4 straps at its edges, and the datasheet gives every pin's
position.

The sampling capacitors on the outputs must not be reset between samples,
and the tone must be kept off the pin while en is low and while the supply
ramps up. The datasheet's operating conditions, section 3, give the reasons.

## 5. Repository

The folders of the project are listed below.

| Path     | Contents                                                                                   |
|----------|--------------------------------------------------------------------------------------------|
| cells/   | leaf schematics: bias, rectifier, ota, followers                                           |
| layout/  | Magic Tcl scripts of the four leaves and the macro                                         |
| spice/   | hand-written top level, the macro's lvs reference                                          |
| benches/ | ngspice testbenches, one per figure group, and their shared measurements in benches/measure/ |
| signoff/ | sign-off configurations (detector, macro, each leaf), locked limits copy, pending list     |
| runs/    | configurations and scripts of the runs made outside CI, and their records                  |
| tests/   | netlist, measurement and model tests with known answers (inputs in tests/cases/), planted faults |
| model/   | Python model of the rectifier law, its block fits, noise estimate and sweep                 |
| integrate/ | integration bench: the macro's LEF under an OpenROAD power grid                          |
| doc/     | datasheet and its curves, operating point, design review record, design failures, figures before and after past changes |
