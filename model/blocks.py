# ------------------------------------------------------------------------------
# blocks.py  block simulations that fit the model
# ------------------------------------------------------------------------------
"""Each fit is simulated at the corner of the header and netlist that signoff
gives the command, so the cells are those signed off: the extraction of a
drawn cell and the schematic of the others."""
import math
import os
from pathlib import Path

from . import spice
from .law import Fits, detected, thermal_voltage

# ------------------------------------------------------------------------------
# shared deck parts
# ------------------------------------------------------------------------------

OPENING = """\
peaksense model, @TITLE@
.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/peaksense.spice
"""

# supply and reference as in the harness
SUPPLY = """\
vsup   vdd 0 {vdd}
iref   0 ibias 2u
rref   ibias 0 100meg
ven    en 0 {vdd}
vwide  wide 0 {@WIDE@*vdd}
"""

# The bias cell's input tap stays on its own node, so R_in carries no DC and
# VB and VDC sit where a coupled tone leaves them.
BIAS = SUPPLY + """\
xbias  vdd 0 en ibias tap vb vdc nbias pbias bias
"""

# pin driven at a DC gate level with a unit AC tone, through 50 ohm
SOURCE = """\
vin   source 0 dc @GATE@ ac 1
rsrc  source in 50
"""


def fill(text, **values):
    for name, value in values.items():
        text = text.replace(f"@{name.upper()}@", str(value))
    if "@" in text.replace("$&", ""):
        left = text[text.index("@"):].split("@")[1]
        raise ValueError(f"deck template: @{left}@ is not filled")
    return text


def range_mode(text):
    """1 for the wide-range mode, 0 for the normal one, from the row's wide
    parameter; a row that does not set it runs the normal mode."""
    if text is None:
        return 0
    try:
        value = float(text)
    except ValueError:
        raise RuntimeError(f"SIGNOFF_WIDE is not a number: {text!r}") from None
    if value not in (0.0, 1.0):
        raise RuntimeError(f"SIGNOFF_WIDE must be 0 or 1, not {text}")
    return int(value)


class Corner:
    """The run's corner and range mode, from the environment that signoff sets."""

    def __init__(self, environment=None):
        environment = os.environ if environment is None else environment
        try:
            self.header = environment["SIGNOFF_HEADER"]
            self.netlist = environment["SIGNOFF_NETLIST"]
            self.folder = Path(environment["SIGNOFF_DIR"])
            self.temperature = float(environment["SIGNOFF_TEMP"])
        except KeyError as missing:
            raise RuntimeError(f"{missing.args[0]} is not set; run under signoff") from None
        except ValueError:
            raise RuntimeError("SIGNOFF_TEMP is not a number") from None
        self.wide = range_mode(environment.get("SIGNOFF_WIDE"))
        for path in (self.header, self.netlist):
            if not Path(path).is_file():
                raise RuntimeError(f"{path} does not exist")

    def deck(self, title, body, **values):
        opening = fill(OPENING, title=title, header=self.header,
                       netlist=self.netlist, root=spice.ROOT)
        return opening + fill(body, **{"wide": self.wide, **values})

    def run(self, name, title, body, **values):
        return spice.run(self.deck(title, body, **values), self.folder / name, name)


# ------------------------------------------------------------------------------
# rectifier: slope factor, hold level, DC-equivalent gate and tails
# ------------------------------------------------------------------------------
# M2's gate is held at the fit's VO, where the loop puts it. n is the inverse
# slope of S2 against VO there. M1's gate is then swept for the level at which S1
# meets S2, which is where M1 carries its tail current at the same source.

REPLICA = BIAS + """\
xrect  vdd 0 in vo s1 s2 nbias wide rectifier
.param gate = 0.5
.param replica = 1.0
vin   in 0 {gate}
vvo   vo 0 {replica}

.control
set num_threads=1
op
let replica_level = v(vb) + @SWING@
let low = replica_level - 2m
let high = replica_level + 3m
let gate_low = v(vb) - 0.3
let gate_high = replica_level + 0.1
set operating_point = $curplot
alterparam replica = $&replica_level
reset

* slope at the fit's VO, over three points
* The sweep stops half a step past its third point, because rounding can
* drop a point that falls on the stop value.
dc vvo $&low $&high 2m
let source_level = v(s2)[1]
let slope_factor = (v(vo)[2] - v(vo)[0]) / (v(s2)[2] - v(s2)[0])
set slope_run = $curplot

* M1's gate at S1 = S2
setplot $operating_point
dc vin $&gate_low $&gate_high 0.2m
let source_level = {$slope_run}.source_level
let slope_factor = {$slope_run}.slope_factor
let vb_level = {$operating_point}.v(vb)
meas dc gate_level when v(s1)=$&source_level
let replica_offset = {$operating_point}.replica_level - gate_level
print vb_level source_level slope_factor gate_level replica_offset

* M1's gate at the hold levels of a whole-detector run
meas dc hold_gate when v(s1)=@HOLD@
meas dc replica_gate when v(s1)=@REPLICA_HOLD@
print hold_gate replica_gate
.endc
.end
"""

TAILS = BIAS + """\
xrect  vdd 0 0 0 s1 s2 nbias wide rectifier
vs1   s1 0 @LEVEL@
vs2   s2 0 @LEVEL@

.control
set num_threads=1
op
let tail_rectifier_ua = -1e6 * i(vs1)
let tail_replica_ua = -1e6 * i(vs2)
let tail_ratio = i(vs2) / i(vs1)
print tail_rectifier_ua tail_replica_ua tail_ratio
.endc
.end
"""

# M1's gate slope with its source held at the hold level, as the chord from
# its DC-equivalent gate to the tone's peak, over which M1 carries the
# rectified current. The local slope at the DC-equivalent gate reads 5 to 6 %
# lower, because M1 leaves weak inversion towards the peak. The tail's current
# stays put with S1 held, so M1's own current is read against its gate pulled
# 0.3 V below VB, where M1 is off.

GATE_SLOPE = BIAS + """\
xrect  vdd 0 in vo s1 s2 nbias wide rectifier
vs1   s1 0 @LEVEL@
vvo   vo 0 @REPLICA@
vin   in 0 @GATE@

.control
set num_threads=1
alter vin dc = @OFF@
op
let tail = i(vs1)
set off_run = $curplot
alter vin dc = @GATE@
op
let low = i(vs1)
set low_run = $curplot
alter vin dc = @PEAK@
op
let high = i(vs1) - {$off_run}.tail
let low = {$low_run}.low - {$off_run}.tail
let gate_slope = (@PEAK@ - @GATE@) / (@THERMAL@ * ln(high / low))
print gate_slope
.endc
.end
"""

# ------------------------------------------------------------------------------
# OTA offset with its output held at the fit's VO
# ------------------------------------------------------------------------------
# The offset is the input difference at which the OTA gives no current into
# the held output, read on a 20 uV grid.

OTA = BIAS + """\
xota  vdd 0 inp inn out pbias vdd ota
vinn  inn 0 @LEVEL@
vinp  inp inn 0
vout  out 0 @OUTPUT@

.control
set num_threads=1
dc vinp -20m 20m 20u
meas dc ota_offset when i(vout)=0
let ota_offset_uv = 1e6 * ota_offset
print ota_offset_uv
.endc
.end
"""

# ------------------------------------------------------------------------------
# followers with their gates at VDC and VO
# ------------------------------------------------------------------------------

FOLLOWERS = BIAS + """\
xfol  vdd 0 gate vdc outp outn nbias quiet followers
vgate gate vdc @SWING@
.include @ROOT@/benches/loads.sp

.control
set num_threads=1
op
let follower_difference_mv = 1000 * (@SWING@ - (v(outp) - v(outn)))
print follower_difference_mv
.endc
.end
"""

# ------------------------------------------------------------------------------
# macro at the DC-equivalent input, and feedthrough onto the hold node
# ------------------------------------------------------------------------------

# The noise estimate runs on the whole macro, so that its top-level wiring is
# in it. R_in then carries DC, which moves VB but not M1, whose source follows
# its gate at the tail current.
DUT = SUPPLY + """\
xdut   vdd 0 en wide ibias in outp outn peaksense
.include @ROOT@/benches/loads.sp
"""

MACRO = DUT + SOURCE

# carrier components of the pin and S1, averaged over whole cycles between
# the control variables carrier_from and carrier_to
CARRIER = """\
let carrier_cos = cos(2 * pi * @FREQUENCY@ * time)
let carrier_sin = sin(2 * pi * @FREQUENCY@ * time)
let pin_cos = v(in) * carrier_cos
let pin_sin = v(in) * carrier_sin
let hold_cos = v(xdut.s1) * carrier_cos
let hold_sin = v(xdut.s1) * carrier_sin
meas tran pin_cos_avg avg pin_cos from=$&carrier_from to=$&carrier_to
meas tran pin_sin_avg avg pin_sin from=$&carrier_from to=$&carrier_to
meas tran hold_cos_avg avg hold_cos from=$&carrier_from to=$&carrier_to
meas tran hold_sin_avg avg hold_sin from=$&carrier_from to=$&carrier_to
let pin_fundamental = 2 * sqrt(pin_cos_avg^2 + pin_sin_avg^2)
let hold_fundamental = 2 * sqrt(hold_cos_avg^2 + hold_sin_avg^2)
"""

# The share is taken with the tone on, in a short run started at the hold
# level, because M1 is off for most of the cycle and its gate then couples
# to S1 through overlap only: the small-signal share at the DC-equivalent
# gate is about twice as large.
FEEDTHROUGH = DUT + """\
vin   source 0 sin(@VB@ @AMPLITUDE@ @FREQUENCY@)
rsrc  source in 50
.ic v(xdut.s1)=@HOLD@ v(xdut.s2)=@HOLD@ v(xdut.vo)=@OUTPUT@

.control
set num_threads=1
save in xdut.s1
tran 2p @STOP@ 0 2p
let carrier_from = @START@
let carrier_to = @STOP@
""" + CARRIER + """\
let feedthrough = hold_fundamental / pin_fundamental
print feedthrough
.endc
.end
"""

# whole cycles in the feedthrough's window, after 10 ns to settle
SETTLE = 10e-9
WINDOW = 10e-9


def fit(corner, amplitude, frequency, holds=("$&source_level", "$&source_level"), swing=None):
    """Fits at one corner for a tone of amplitude A at the given carrier,
    with VO held swing above VB (A unless given). holds are S1 and S2 of a
    whole-detector run, at which M1's DC gate is also read; without one, the
    replica's own hold level stands in."""
    swing = amplitude if swing is None else swing
    if not amplitude > 0 or not frequency > 0 or not swing > 0:
        raise ValueError("amplitude, frequency and swing must be positive")
    logs = {"replica": corner.run("replica", "replica fits", REPLICA, swing=swing,
                                  hold=holds[0], replica_hold=holds[1])}
    level = spice.figure(logs["replica"], "source_level")
    vb = spice.figure(logs["replica"], "vb_level")
    gate = spice.figure(logs["replica"], "gate_level")

    logs["tails"] = corner.run("tails", "tail currents", TAILS, level=level)
    thermal = thermal_voltage(corner.temperature)
    logs["gate_slope"] = corner.run("gate_slope", "M1 gate slope", GATE_SLOPE,
                                    level=level, replica=vb + swing, gate=gate,
                                    off=vb - 0.3, peak=max(vb + amplitude, gate + 2e-3),
                                    thermal=thermal)
    logs["ota"] = corner.run("ota", "OTA offset", OTA, level=level, output=vb + swing)
    logs["followers"] = corner.run("followers", "follower difference", FOLLOWERS,
                                   swing=swing, root=spice.ROOT)
    cycles = max(1, round(WINDOW * frequency))
    logs["feedthrough"] = corner.run("feedthrough", "feedthrough", FEEDTHROUGH,
                                     vb=vb, amplitude=amplitude, frequency=frequency,
                                     hold=level, output=vb + swing, root=spice.ROOT,
                                     start=SETTLE, stop=SETTLE + cycles / frequency)
    return assemble(logs, corner.temperature)


def output_swing(amplitude, fits):
    """VO above VB that the law puts a tone of amplitude A at: the detected
    value and the followers' difference."""
    return float(detected(amplitude, fits)) + fits.follower_difference


# VO sits at VB + A only near 400 mV: at 50 mV it sits at VB + 2.2 A, where
# the replica's offset and the followers' difference differ by up to 3 mV.
# A first fit at VB + A gives the law's own level, at which the second is
# taken.
def operating_fit(corner, amplitude, frequency, holds=("$&source_level", "$&source_level")):
    """Fits at the operating point that the law itself gives."""
    fits, _ = fit(corner, amplitude, frequency, holds)
    return fit(corner, amplitude, frequency, holds, output_swing(amplitude, fits))


def assemble(logs, temperature):
    """Fits and the levels they were taken at, from the block runs' logs."""
    replica = logs["replica"]
    slope_factor = spice.figure(replica, "slope_factor")
    n_ut = slope_factor * thermal_voltage(temperature)
    fits = Fits(
        slope_factor=slope_factor,
        gate_slope=spice.figure(logs["gate_slope"], "gate_slope"),
        density_ratio=math.exp(spice.figure(replica, "replica_offset") / n_ut),
        feedthrough=spice.figure(logs["feedthrough"], "feedthrough"),
        ota_offset=1e-6 * spice.figure(logs["ota"], "ota_offset_uv"),
        follower_difference=1e-3 * spice.figure(logs["followers"], "follower_difference_mv"),
        temperature=temperature,
    )
    levels = {
        "vb_level": spice.figure(replica, "vb_level"),
        "gate_level": spice.figure(replica, "gate_level"),
        "hold_level": spice.figure(replica, "source_level"),
        "tail_ratio": spice.figure(logs["tails"], "tail_ratio"),
        "hold_gate": spice.figure(replica, "hold_gate"),
        "replica_gate": spice.figure(replica, "replica_gate"),
    }
    return fits, levels


# ------------------------------------------------------------------------------
# whole detector, as the function bench runs it at its high carrier
# ------------------------------------------------------------------------------
# Only the row's amp and freq from the header set the tone. The model is then
# fitted and evaluated at the amplitude that this run measures at the pin.

DETECTOR = """\
.include @ROOT@/benches/harness.sp

* The harness holds wide low; the later .param sets the run's own mode.
.param wide = @WIDE@

* RF source: 50 ohm behind the 2 pF coupling capacitor
.param gain = {1.075 + 0.0145*freq/1e9}
vrf   rf 0 sin(0 {amp*gain} {freq})
rsrc  rf rfs 50
xcc   rfs in sky130_fd_pr__cap_mim_m3_1 w=31 l=31

* start at the levels that the fits give
.ic v(xdut.s1)=@HOLD@ v(xdut.s2)=@HOLD@ v(xdut.vo)=@OUTPUT@

.control
set num_threads=1
save in outp outn xdut.s1 xdut.s2 xdut.vo xdut.vdc
tran 2p 400n 0 2p
let pin = v(in)
let detected = v(outp) - v(outn)
let window_from = 300n
let window_to = 400n
.endc
.include @ROOT@/benches/measure/amplitude.inc
.control
print amp_pin out_avg error_pct

* node levels, and the carrier's share on S1 over 240 whole cycles
let carrier_from = window_from
let carrier_to = window_to
""" + CARRIER + """\
meas tran hold_avg avg v(xdut.s1) from=$&window_from to=$&window_to
meas tran replica_hold_avg avg v(xdut.s2) from=$&window_from to=$&window_to
meas tran vo_avg avg v(xdut.vo) from=$&window_from to=$&window_to
meas tran vdc_avg avg v(xdut.vdc) from=$&window_from to=$&window_to
let pin_mean = amplitude_mean
print pin_fundamental hold_fundamental pin_mean hold_avg replica_hold_avg vo_avg vdc_avg
.endc
.end
"""

NODES = ("amp_pin", "out_avg", "error_pct", "pin_fundamental", "hold_fundamental",
         "pin_mean", "hold_avg", "replica_hold_avg", "vo_avg", "vdc_avg")


def transistors(corner, hold, output, frequency):
    """Pin amplitude, detected value, error and node levels of the whole
    detector, started with S1 and S2 at hold and VO at output."""
    log = corner.run("detector", "whole detector", DETECTOR, root=spice.ROOT,
                     hold=hold, output=output, frequency=frequency)
    return {name: spice.figure(log, name) for name in NODES}
