# peaksense

peaksense is the amplitude detector in the gain-control loop of a 2.4 GHz
receiver on SKY130. It reports the peak A of a 300 to 500 mV tone as the
differential voltage OUTP - OUTN, from one 1.62 to 1.98 V supply, over -40 to
85 C, on 32 uA at typical.

A subthreshold nfet_01v8 (M1, 20 fingers) rectifies the tone onto a 1.5 pF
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
 in ----+----+ M1 ---- S1 ----+---- C1 1.5 pF         +----------------+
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

The leaf cells are xschem schematics in cells/. The top level,
spice/peaksense.spice, is hand-written SPICE and holds each leaf's estimated
wire loads in a part of its own.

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
configuration. Every figure is from the schematic netlists with estimated wire
loads and junction areas, from one run of `signoff run signoff/peaksense.toml`
on commit 573e0aa (the CI configuration, corners tt, slow and fast). No layout
is drawn yet, so no figure comes from an extracted netlist.

| Row               | Limit           | tt            | slow           | fast          | Status  |
|-------------------|-----------------|---------------|----------------|---------------|---------|
| function_tt       | -5 to 5 %       | -1.52         |                |               | met     |
| function          | -5 to 5 %       | -1.52         | -2.31          | -0.66         | met     |
| detect_error      | -5 to 5 %       | -2.65 to 1.29 | -3.03 to -0.16 | -2.25 to 2.91 | met     |
| hf_vs_lf          | -2 to 2 %       | 0.15          |                |               | met     |
| drift             | at most 12 mV   | 8.85          | 8.54           | 9.07          | met     |
| offset_sigma      | at most 5 mV    | 3.17 (30 samples) |            |               | met     |
| settle_rise       | at most 250 ns  | 194           | 194            | 196           | met     |
| settle_fall       | at most 5000 ns | 471           | 508            | 441           | met     |
| loop_pm           | at least 55 deg | 74.1          | 77.5           | 64.9          | met     |
| supply_current    | at most 45 uA   | 31.8          |                |               | met     |
| startup           | at most 10 us   | 4.01          | 4.22           | 3.40          | met     |
| model             | -1.5 to 1.5 %   | not built     |                |               | pending |
| stretch_200mv     | -10 to 10 %     | 8.06          | 4.84           | 11.67         | missed (stretch) |
| stretch_5ghz      | -3 to 3 %       | 0.39          |                |               | met (stretch) |
| detect_dc_coupled | -5 to 5 %       | -2.67 to 1.29 | -3.00 to -0.08 | -2.35 to 2.74 | met (own row) |
| ota_gain          | at least 54 dB  | 82.9          | 83.5           | 81.1          | met (own row) |
| headroom          | at least 50 mV  | 84            | 75             | 93            | met (own row) |

A range gives the least and the greatest value over the row's amplitudes
(300, 400 and 500 mV). Each other figure is the worst over the row's runs. The
function rows take the worse of 2.4 GHz and 100 MHz. The run ends in SIGNOFF
OPEN: the model row and the parts not built yet are listed in signoff/pending.

detect, settle and loop were also run at eight crossings of process, supply,
temperature and passives (runs/crossings.md). From 300 to 500 mV they read
-3.56% to +3.82%, the 6 dB rise settles in 245 ns or less, and every crossing
keeps 75 mV or more of headroom, 67 degrees or more of phase margin and 68.8
dB or more of OTA gain.

## 4. Use

The project needs these tools on PATH, with the kit under PDK_ROOT:

- `signoff`, the sign-off command. Only a last line of `SIGNOFF PASS` is
  signed off. While rows stand in signoff/pending the verdict is
  `SIGNOFF OPEN`.
- xschem, for the leaf netlists, and ngspice 45.
- GNU make, patch and awk, and Python 3 with pytest (.ci/run installs
  pytest 8.3.4).

The two commands are:

```
make sim      # whole detector at typical, 400 mV at 2.4 GHz: pin amplitude, OUTP - OUTN, error in %
make check    # netlists from source, tests, signoff run on each configuration in signoff/
```

`make sim` prints `amp_pin` (the pin's positive peak above its mean),
`out_avg` (OUTP - OUTN averaged over the last 100 ns) and `error_pct`.

## 5. Layout of the repository

| Path        | Contents                                                  |
|-------------|-----------------------------------------------------------|
| cells/      | leaf schematics: bias, rectifier, ota, followers           |
| spice/      | hand-written top level and wire-load parts                |
| benches/    | ngspice testbenches, one per figure group, and their shared measurements in benches/measure/ |
| signoff/    | sign-off configuration, locked limits copy, pending list  |
| runs/       | configuration for the corner crossings, run outside CI, and its records |
| tests/      | netlist test, measurement tests on signals with known answers (decks in tests/cases/), planted fault |
| doc/        | operating point, design review record, design failures    |
