# peaksense

peaksense is the amplitude detector in the gain-control loop of a 2.4 GHz
receiver on SKY130. It reports the peak A of a 300 to 500 mV tone as the
differential voltage OUTP - OUTN, from one 1.62 to 1.98 V supply, over -40 to
85 C, on 33 uA at typical.

A subthreshold nfet_01v8 (M1, 20 fingers) rectifies the tone onto a 1.25 pF
hold capacitor. A replica M2 of two fingers with an equal tail is driven by an
OTA until its source matches the hold node. Its gate, VO, then sits at the
input's DC level plus A, because the 10:1 width ratio cancels the
n·UT·ln(sqrt(2·pi·A/(n·UT))) term of the Bessel law near 400 mV, with a few
mV to spare for the loss to M1's overlap capacitance. Threshold, body
effect and the hold level cancel between M1 and M2. Two matched followers
buffer VO and the input's DC level into the ADC's sampling capacitors, so
their drops cancel too. The technique follows *A Low-Power High-Frequency CMOS
Peak Detector* (Li, Gao and Qin, Chinese Journal of Semiconductors, 2006),
section 2, Detection principle.

## 1. Block diagram

```
            vdd
             |
 in ----+----+ M1 ---- S1 ----+---- C1 1.25 pF        +----------------+
        |    (20 x 5/0.5)     |                       |   ota          |
        |                     +--------------------(+)| 5T core, lvt   |
        |                                             | pair, CS stage |---+-- VO
        |   R_in 46 k                      S2 -----(-)| Miller 1 pF    |   |
        +---/\/\--- VB (5.2 pF)             |         +----------------+   |
        |           bias: ibias mirrors,    +-- C2 0.1 pF                  |
        |           VB diode, enable        +-- M2 (2 x 5/0.5) -- gate ----+
        |
        +---/\/\---+---/\/\---+--- VDC, the input's DC level
            46 k    =     46 k    =
                   1 pF          1 pF

                       VO  --- follower (nfet_01v8_lvt, body on source) --- outp
                       VDC --- follower (same)                          --- outn
```

The leaf cells are xschem schematics in cells/. The rectifier and the OTA
are also drawn, by the Magic Tcl scripts in layout/, and every row of the
detector simulates their extracted netlists (section 4). The bias cell and
the followers stay schematic. The top level, spice/peaksense.spice, is
hand-written SPICE. It includes no leaf netlist, because signoff supplies
each cell, and it holds the estimated wire loads: the bias and follower
cells' own wiring, and the wiring between the rectifier, the OTA and the
input pin, which no layout holds yet.

## 2. Ports

The top cell `peaksense` has these ports, in this order.

| Port  | Direction | Function                                                  |
|-------|-----------|-----------------------------------------------------------|
| vdd   | supply    | 1.62 to 1.98 V                                            |
| vss   | supply    | ground                                                    |
| en    | input     | enable, 1.8 V CMOS; low turns every branch off            |
| ibias | input     | 2 uA reference current into the pin                       |
| in    | input     | RF input, 100 MHz to 5 GHz; AC-coupled, or DC-coupled within 50 mV of VB |
| outp  | output    | follower on VO                                            |
| outn  | output    | follower on the input's DC level                          |

VB is 0.60 V at typical (loop bench operating point, tt). An AC-coupled input
is biased at VB through R_in. A DC-coupled input may sit anywhere within 50 mV
of VB, because OUTN follows the input's own DC level through a two-section RC
low-pass.

## 3. Results

The table below gives every row of the specification and of the project's own
configuration. The rectifier and OTA are their extracted layouts (capacitance
only), and the bias cell and followers are schematics with estimated wire
loads and junction areas. Each figure comes from `signoff run
signoff/peaksense.toml` at commit 09bc191, which gave the same transistor
figures as the single-bench runs at commit 64765cb. The datasheet,
doc/datasheet.rst, gives each row's worst figure, the model and the noise
estimate. ff_passives_high is the project's own corner (ff, 1.98 V,
85 C, resistors and capacitors high), where the hold node settles slowest.

| Row               | Limit           | tt            | slow           | fast          | ff_passives_high | Status  |
|-------------------|-----------------|---------------|----------------|---------------|------------------|---------|
| function_tt       | -5 to 5 %       | -1.74         |                |               |                  | met     |
| function          | -5 to 5 %       | -1.74         | -2.67          | -0.73         | -0.41            | met     |
| detect_error      | -5 to 5 %       | -2.97 to 1.19 | -3.45 to -0.48 | -2.45 to 3.05 | -2.01 to 3.33    | met     |
| hf_vs_lf          | -2 to 2 %       | 0.14          |                |               |                  | met     |
| drift             | at most 12 mV   | 9.32          | 9.20           | 9.40          | 9.14             | met     |
| offset_sigma      | at most 5 mV    | 2.49 (30 samples) |            |               |                  | met     |
| settle_rise       | at most 250 ns  | 168           | 186            | 167           | 217              | met     |
| settle_fall       | at most 5000 ns | 352           | 381            | 332           | 402              | met     |
| loop_pm           | at least 55 deg | 76.3          | 76.2           | 67.9          | 79.8             | met     |
| supply_current    | at most 45 uA   | 32.6          |                |               |                  | met     |
| startup           | at most 10 us   | 4.15          | 4.43           | 3.59          | 4.71             | met     |
| model             | -1.5 to 1.5 %   | 1.17          |                |               |                  | met     |
| stretch_200mv     | -10 to 10 %     | 8.28          | 4.68           | 12.33         | 12.29            | missed (stretch) |
| stretch_5ghz      | -3 to 3 %       | 0.43          |                |               |                  | met (stretch) |
| detect_dc_coupled | -5 to 5 %       | -3.05 to 1.07 | -3.49 to -0.48 | -2.62 to 2.72 | -2.04 to 3.34    | met (own row) |
| ota_gain          | at least 54 dB  | 82.8          | 83.4           | 80.8          | 80.8             | met (own row) |
| headroom          | at least 50 mV  | 84            | 75             | 93            | 93               | met (own row) |
| tail_ratio        | 0.95 to 1.05    | 1.000         | 1.000          | 1.000         | 1.000            | met (own row) |

A range gives the least and the greatest value over the row's amplitudes
(300, 400 and 500 mV). Each other figure is the worst over the row's runs. The
function rows take the worse of 2.4 GHz and 100 MHz. At tt and 400 mV the
2.4 GHz error is -1.61% and the 100 MHz error -1.74%. In signoff's table every
row reads "met on the schematic", because the bias cell and the followers
are not drawn. The model row is the Python model less the transistors at
400 mV, and tail_ratio is the model's fit of the replica's tail over the
rectifier's. A replica tail of twice the width reads 2.00 and moves the
model's own error at 400 mV from -0.52% to +7.15% (signoff sim of the
model_fits bench at tt, commit 952fd56, without and with
tests/faults/replica_tail_doubled.patch).

detect, settle, loop, function, drift and startup were also run on the
extracted core at seven more crossings of process, supply, temperature and
passives (runs/crossings.md, commit 64765cb). From 300 to 500 mV they read
-3.92% to +3.76%, the 6 dB rise settles in 226 ns or less, drift is 9.72 mV or
less, start-up takes 4.80 us or less, and every crossing keeps 75 mV or more
of headroom, 69 degrees or more of phase margin and 66.6 dB or more of OTA
gain.

The drawn cells have configurations of their own, each signed off at tt, slow
and fast on its extraction with drc, lvs and pex.

| Configuration         | Own row         | Limit            | tt    | slow  | fast  |
|-----------------------|-----------------|------------------|-------|-------|-------|
| signoff/rectifier.toml | replica_cancel | -5 to 15 % of A  | 2.73 to 7.89 | -0.30 to 2.66 | 5.73 to 13.01 |
| signoff/ota.toml      | ota_block_gain  | at least 54 dB   | 83.5  | 83.7  | 82.3  |

replica_cancel is the replica gate at balance less VB + A, with the input held
at the DC level that gives M1 the mean current of a tone of amplitude A. It
holds n·UT at 35 mV, so it reads above the transient detection error, and
more so when hot. A replica drawn at M1's width reads -16 to -23%. The
figures come from `signoff run` of each configuration at commit 09bc191.

## 4. Layout

The rectifier and the OTA are drawn from the kit's device generators by
layout/rectifier.tcl and layout/ota.tcl. Each script places its devices in
rows, one generator call a finger, and draws the straps, taps and labels.
Matching is set by the finger order, given in the table below.

| Cell      | Devices                | Order (left to right)                         |
|-----------|------------------------|-----------------------------------------------|
| rectifier | M1, M2 (5/0.5 fingers) | D, 5 M1, M2, 10 M1, M2, 5 M1, D               |
| rectifier | tails (3/3 fingers)    | D, T1, T2, T2, T1, D                          |
| ota       | pair (10/2.5 fingers)  | D, A, B, B, A, A, B, B, A, D                  |
| ota       | load (8/4 fingers)     | D, A, B, B, A, D                              |

D is a dummy with every terminal on its own supply, which lvs drops. M2 sits
on M1's centroid, so a gradient along the row moves both alike. Alternate
fingers of the rectifier row are mirrored, so that neighbours share a net,
which about halves the coupling from S1 to vdd. C1, C2 and Cc are the kit's MIM
capacitor and RZ is the kit's 0.35 um high-po resistor. Every port is
labelled on metal in the cell's top, and the OTA's inner nets tail, mirror,
stage and zero are labelled too, because benches probe them.

signoff/rectifier.toml and signoff/ota.toml sign each cell off on its own:
zero drc errors in Magic's full rules and the kit's KLayout deck, an lvs
match, and an own row on the extracted cell (section 3). Two faults are
planted as patches (tests/faults/). One gives M2 the width of M1 in the
schematic and the layout alike, so lvs still matches and function_tt fails.
The other puts one M1 finger's source on the S2 strap, which lvs catches.

## 5. Use

The project needs these tools on PATH, with the kit under PDK_ROOT:

- `signoff`, the sign-off command. Only a last line of `SIGNOFF PASS` is
  signed off. A row of the specification that stands in signoff/pending
  makes the verdict `SIGNOFF OPEN`. The list now holds only the stretch row
  stretch_200mv, which gates nothing, and every configuration ends in
  `SIGNOFF PASS`, with `--release` too.
- xschem, for the leaf netlists, and ngspice 45.
- Magic, for the layouts, with netgen and KLayout, which signoff calls for
  extraction, lvs and drc.
- GNU make, patch and awk, and Python 3 with pip. `make check` installs the
  pinned packages of requirements.txt (numpy, scipy, matplotlib, pytest)
  before it runs. The layout plots need KLayout's Python module, which the
  interpreter named by PYTHON_EXE provides.

The commands are:

```
make sim          # whole detector at typical, 400 mV at 2.4 GHz: pin amplitude, OUTP - OUTN, error in %
make layout       # build/layout/rectifier.gds and ota.gds from the Magic scripts
make check        # the test command: packages, netlists and layouts, tests, signoff run on each configuration
make crossings    # detect, settle, loop, function, drift and startup at the crossings, outside CI
make model-sweep  # model from 50 to 600 mV against detect points at tt, slow and fast, outside CI
make datasheet    # curves of doc/datasheet.rst, remade from the runs they name
```

`make sim` prints `amp_pin` (the pin's positive peak above its mean),
`out_avg` (OUTP - OUTN averaged over the last 100 ns) and `error_pct`.

## 6. Layout of the repository

| Path        | Contents                                                  |
|-------------|-----------------------------------------------------------|
| cells/      | leaf schematics: bias, rectifier, ota, followers           |
| layout/     | Magic Tcl scripts of the drawn rectifier and OTA           |
| spice/      | hand-written top level and wire-load parts                |
| benches/    | ngspice testbenches, one per figure group, and their shared measurements in benches/measure/ |
| signoff/    | sign-off configurations (detector, rectifier, OTA), locked limits copy, pending list |
| runs/       | configurations for the corner crossings and the model sweep, run outside CI, and their records |
| tests/      | netlist test, measurement and model tests with known answers (inputs in tests/cases/), planted faults |
| model/      | Python model of the rectifier law, its block fits, noise estimate and sweep |
| doc/        | datasheet and its curves, operating point, design review record, design failures |
