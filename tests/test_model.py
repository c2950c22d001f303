# ------------------------------------------------------------------------------
# test_model.py  model equations, fit assembly and noise check
# ------------------------------------------------------------------------------
import math
from pathlib import Path

import pytest

from figures import ROOT
from model import law, noise
from model.bench import agreement_pct, terms
from model.blocks import Corner, assemble, fill, output_swing, range_mode
from model.spice import FigureError
from model.sweep import ONE_DB_PCT, dynamic_range, misses, point, worst

TYPICAL = law.Fits(slope_factor=1.3, gate_slope=1.3, density_ratio=10.0, feedthrough=0.0,
                   ota_offset=0.0, follower_difference=0.0, temperature=27.0)


def fits(**changes):
    values = dict(TYPICAL.__dict__)
    values.update(changes)
    return law.Fits(**values)


# law

def test_thermal_voltage_at_room_temperature():
    assert law.thermal_voltage(27.0) == pytest.approx(0.025865, abs=2e-6)


def test_small_tone_leaves_the_replica_offset():
    n_ut = 1.3 * law.thermal_voltage(27.0)
    assert law.detected(1e-6, TYPICAL) == pytest.approx(n_ut * math.log(10.0), abs=1e-7)


def test_feedthrough_scales_the_amplitude_by_one_less_n_k():
    leaky = fits(feedthrough=0.02)
    scaled = 0.4 * (1 - 1.3 * 0.02)
    assert law.rectified_level(0.4, leaky) == pytest.approx(
        law.rectified_level(scaled, TYPICAL), rel=1e-12)
    # 1 - k alone would read about 2.4 mV higher here
    assert law.rectified_level(0.4 * (1 - 0.02), TYPICAL) - law.rectified_level(0.4, leaky) > 2e-3


def test_gate_slope_sets_the_bessel_term_and_source_slope_the_ripple():
    split = fits(gate_slope=1.5, slope_factor=1.2, feedthrough=0.05)
    m_ut = 1.5 * law.thermal_voltage(27.0)
    x = 0.2 * (1 - 1.2 * 0.05) / m_ut
    series = sum((x / 2) ** (2 * m) / math.factorial(m) ** 2 for m in range(80))
    assert law.rectified_level(0.2, split) == pytest.approx(m_ut * math.log(series), rel=1e-12)
    # about 9 mV below the level with n in the Bessel term at 200 mV
    same = fits(gate_slope=1.2, slope_factor=1.2, feedthrough=0.05)
    drop = law.rectified_level(0.2, same) - law.rectified_level(0.2, split)
    assert 8e-3 < drop < 11e-3


def test_large_tone_meets_the_asymptotic_law():
    # ln I0(x) - x + ln sqrt(2 pi x) = 1/(8x) + ..., so n UT / (8x) apart
    for amplitude in (2.0, 4.0):
        exact = law.detected(amplitude, TYPICAL)
        asymptote = law.large_amplitude_level(amplitude, 1.3, 27.0, 10.0)
        x = amplitude / (1.3 * law.thermal_voltage(27.0))
        assert exact - asymptote == pytest.approx(1.3 * law.thermal_voltage(27.0) / (8 * x), rel=0.05)


def test_bessel_term_is_exact_where_the_asymptote_is_not():
    n_ut = 1.3 * law.thermal_voltage(27.0)
    x = 0.05 / n_ut
    series = sum((x / 2) ** (2 * m) / math.factorial(m) ** 2 for m in range(40))
    assert law.rectified_level(0.05, TYPICAL) == pytest.approx(n_ut * math.log(series), rel=1e-12)


def test_detected_value_rises_with_amplitude():
    amplitudes = [0.01 * step for step in range(1, 100)]
    values = [float(law.detected(amplitude, TYPICAL)) for amplitude in amplitudes]
    assert all(later > earlier for earlier, later in zip(values, values[1:]))


def test_offsets_pull_the_output_down_with_their_sign():
    base = law.detected(0.4, TYPICAL)
    assert law.detected(0.4, fits(ota_offset=1e-3)) - base == pytest.approx(-1.3e-3, abs=1e-9)
    assert law.detected(0.4, fits(follower_difference=2e-3)) - base == pytest.approx(-2e-3, abs=1e-9)


def test_error_of_a_known_output():
    # rho chosen so that the output equals A at 400 mV
    level = law.rectified_level(0.4, TYPICAL)
    n_ut = 1.3 * law.thermal_voltage(27.0)
    exact = fits(density_ratio=math.exp((0.4 - level) / n_ut))
    assert law.error_pct(0.4, exact) == pytest.approx(0.0, abs=1e-9)
    assert law.error_pct(0.4, fits(density_ratio=exact.density_ratio * 2)) == pytest.approx(
        100 * n_ut * math.log(2) / 0.4, rel=1e-9)


@pytest.mark.parametrize("changes", [
    {"slope_factor": float("nan")},
    {"slope_factor": 0.9},
    {"gate_slope": 3.5},
    {"density_ratio": -1.0},
    {"feedthrough": 0.9},
    {"ota_offset": "0.1"},
    {"follower_difference": None},
    {"temperature": float("inf")},
])
def test_garbled_fit_fails(changes):
    with pytest.raises(ValueError):
        fits(**changes)


def test_amplitude_must_be_positive():
    with pytest.raises(ValueError):
        law.error_pct(0.0, TYPICAL)


# agreement

def test_agreement_sign_and_scale():
    assert agreement_pct(0.4, 0.404, 0.400) == pytest.approx(1.0)
    assert agreement_pct(0.4, 0.400, 0.404) == pytest.approx(-1.0)
    with pytest.raises(ValueError):
        agreement_pct(0.0, 0.4, 0.4)


# fit assembly from block logs

LOGS = {
    "replica": "vb_level = 0.6\nsource_level = 0.38\nslope_factor = 1.2\n"
               "gate_level = 0.9\nreplica_offset = 0.1\n"
               "hold_gate = 0.905\nreplica_gate = 0.906\n",
    "tails": "tail_ratio = 2.0\n",
    "gate_slope": "gate_slope = 1.5\n",
    "ota": "ota_offset_uv = -200\n",
    "followers": "follower_difference_mv = 5\n",
    "feedthrough": "feedthrough = 0.05\n",
}


def test_fits_from_block_logs():
    fitted, levels = assemble(LOGS, 27.0)
    n_ut = 1.2 * law.thermal_voltage(27.0)
    assert fitted.slope_factor == 1.2
    assert fitted.gate_slope == 1.5
    assert n_ut * math.log(fitted.density_ratio) == pytest.approx(0.1, rel=1e-12)
    assert fitted.ota_offset == pytest.approx(-200e-6)
    assert fitted.follower_difference == pytest.approx(5e-3)
    assert fitted.feedthrough == 0.05
    assert levels["tail_ratio"] == 2.0
    assert levels["gate_level"] == 0.9
    assert levels["hold_gate"] == 0.905


# terms against the transistors' nodes

MEASURED = {"pin_mean": 0.60, "vo_avg": 1.00, "vdc_avg": 0.602, "out_avg": 0.392,
            "hold_fundamental": 0.0105, "pin_fundamental": 0.42}


def test_transistor_terms_add_up_to_the_output():
    fitted, levels = assemble(LOGS, 27.0)
    found = terms(0.4, fitted, levels, MEASURED)
    assert found["rectified"][1] == pytest.approx(0.305, abs=1e-12)
    assert found["replica"][1] == pytest.approx(0.095, abs=1e-12)
    assert found["followers"][1] == pytest.approx(-0.006, abs=1e-12)
    assert found["bias"][1] == pytest.approx(-0.002, abs=1e-12)
    assert found["feedthrough"][1] == pytest.approx(0.025, rel=1e-12)
    total = sum(found[name][1] for name in ("rectified", "replica", "followers", "bias"))
    assert total == pytest.approx(MEASURED["out_avg"], abs=1e-12)


def test_model_terms_add_up_to_the_law():
    fitted, levels = assemble(LOGS, 27.0)
    found = terms(0.4, fitted, levels, MEASURED)
    total = sum(found[name][0] for name in ("rectified", "replica", "followers", "bias"))
    assert total == pytest.approx(float(law.detected(0.4, fitted)), abs=1e-12)
    assert found["replica"][0] == pytest.approx(0.1 + 1.2 * 200e-6, rel=1e-9)
    assert found["followers"][0] == pytest.approx(-5e-3)


@pytest.mark.parametrize("block", sorted(LOGS))
def test_missing_fit_fails(block):
    logs = dict(LOGS, **{block: "nothing printed\n"})
    with pytest.raises(FigureError):
        assemble(logs, 27.0)


def test_garbled_fit_log_fails():
    logs = dict(LOGS, followers="follower_difference_mv = 5.0.1\n")
    with pytest.raises(FigureError):
        assemble(logs, 27.0)


def test_deck_template_must_be_filled():
    assert fill("vin in 0 @GATE@", gate=0.5) == "vin in 0 0.5"
    with pytest.raises(ValueError):
        fill("vin in 0 @GATE@ @LEVEL@", gate=0.5)


def test_range_mode_from_the_row():
    assert range_mode(None) == 0
    assert range_mode("0") == 0
    assert range_mode("1.0") == 1
    for text in ("0.5", "2", "high", ""):
        with pytest.raises(RuntimeError):
            range_mode(text)


def test_corner_needs_signoff():
    with pytest.raises(RuntimeError):
        Corner({"SIGNOFF_HEADER": "/nonexistent"})


# noise check

def test_noise_totals_need_the_output_total():
    log = "onoise_total_r.xbias.xrnb.x0.rbody = 2e-5\n"
    with pytest.raises(FigureError):
        noise.totals(log)
    assert noise.totals(log + "onoise_total = 4e-4\n")["onoise_total"] == 4e-4


# worst point of a sweep

def test_worst_error_in_both_orders():
    low, high = ("tt", 300, -4.0), ("fast", 500, 3.0)
    assert worst([low, high]) == low
    assert worst([high, low]) == low
    assert worst([("slow", 400, 1.0), ("tt", 600, -0.5)]) == ("slow", 400, 1.0)
    with pytest.raises(ValueError):
        worst([])


# aim of the sweep

def test_sweep_misses_by_range():
    points = {("tt", 100): {"gap_pct": 2.5, "gap_mv": 2.5},
              ("tt", 150): {"gap_pct": 1.0, "gap_mv": -1.5},
              ("slow", 200): {"gap_pct": -1.2, "gap_mv": -2.4},
              ("fast", 600): {"gap_pct": 0.9, "gap_mv": 5.4}}
    assert misses(points) == ["slow, 200 mV: -1.20 % of A", "tt, 100 mV: +2.50 mV"]


def test_sweep_point_needs_every_term():
    log = "".join(f"{name} = 1.0\n" for name in (
        "amp_pin_mv", "transistor_error_pct", "agreement_pct", "agreement_mv"))
    with pytest.raises(FigureError):
        point(log)


def test_one_db_band():
    assert ONE_DB_PCT[0] == pytest.approx(-10.87, abs=0.01)
    assert ONE_DB_PCT[1] == pytest.approx(12.20, abs=0.01)


def test_dynamic_range_edge_in_both_orders():
    curve = [(100, 40.0), (150, 20.0), (200, 10.0), (400, -2.0), (600, -4.0)]
    # 12.2 % lies 0.78 of the way from 150 to 200 mV
    assert dynamic_range(curve) == pytest.approx((189.0, 600.0), abs=0.05)
    assert dynamic_range(list(reversed(curve))) == pytest.approx((189.0, 600.0), abs=0.05)


def test_dynamic_range_low_edge_and_none():
    assert dynamic_range([(50, -20.0), (100, -9.0), (600, 1.0)]) == pytest.approx(
        (50 + 50 * 9.13 / 11.0, 600.0), abs=0.1)
    assert dynamic_range([(50, 1.0), (600, 20.0)]) is None
    with pytest.raises(ValueError):
        dynamic_range([(50, 1.0)])


def test_output_swing_is_the_detected_value_and_the_followers_difference():
    leaky = fits(follower_difference=3e-3)
    assert output_swing(0.05, leaky) == pytest.approx(float(law.detected(0.05, leaky)) + 3e-3, abs=1e-12)
    # a small tone leaves VO far above VB + A
    assert output_swing(0.05, leaky) > 1.5 * 0.05
