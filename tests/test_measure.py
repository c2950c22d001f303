# ------------------------------------------------------------------------------
# test_measure.py  bench measurements on signals with known answers
# ------------------------------------------------------------------------------
import math

import pytest

from figures import FigureError, figure, run_case


# amplitude and detection error

def test_amplitude_of_a_sine():
    log = run_case("amplitude_sine.sp")
    assert figure(log, "amp_pin") == pytest.approx(0.4, rel=1e-3)
    assert figure(log, "out_avg") == pytest.approx(0.39, rel=1e-3)
    assert figure(log, "error_pct") == pytest.approx(-2.5, abs=0.02)


def test_amplitude_with_output_above_the_tone():
    log = run_case("amplitude_high.sp")
    assert figure(log, "amp_pin") == pytest.approx(0.3, rel=1e-3)
    assert figure(log, "error_pct") == pytest.approx(10.0, abs=0.05)


def test_amplitude_without_output_fails():
    with pytest.raises(FigureError):
        figure(run_case("amplitude_missing.sp"), "error_pct")


# settling time

def test_settling_of_a_rise():
    log = run_case("settling_rise.sp")
    assert figure(log, "final_value") == pytest.approx(0.4, rel=1e-4)
    assert figure(log, "settle_time") == pytest.approx(20e-9 * math.log(50), abs=0.2e-9)


def test_settling_of_a_fall():
    log = run_case("settling_fall.sp")
    assert figure(log, "final_value") == pytest.approx(0.2, rel=1e-4)
    assert figure(log, "settle_time") == pytest.approx(20e-9 * math.log(100), abs=0.2e-9)


@pytest.mark.parametrize("deck", ["settling_late_small.sp", "settling_late_large.sp"])
def test_settling_takes_the_later_excursion(deck):
    assert figure(run_case(deck), "settle_time") == pytest.approx(220e-9, abs=0.2e-9)


def test_settling_without_a_step_is_negative():
    assert figure(run_case("settling_flat.sp"), "settle_time") < 0


def test_settling_without_signal_fails():
    with pytest.raises(FigureError):
        figure(run_case("settling_missing.sp"), "settle_time")


# extremes

def test_extremes_in_both_orders():
    log = run_case("extremes_orders.sp")
    for prefix in ("first_", ""):
        assert figure(log, prefix + "highest") == pytest.approx(5.5)
        assert figure(log, prefix + "lowest") == pytest.approx(-1.5)
        assert figure(log, prefix + "spread") == pytest.approx(7.0)


def test_extremes_without_values_fails():
    with pytest.raises(FigureError):
        figure(run_case("extremes_missing.sp"), "spread")


# headroom

def test_headroom_takes_the_least_margin_in_the_window():
    log = run_case("headroom_orders.sp")
    assert figure(log, "margin_tails") == pytest.approx(0.1, abs=1e-4)
    assert figure(log, "margin_ota_tail") == pytest.approx(0.25, abs=1e-4)
    assert figure(log, "margin_pair_stage") == pytest.approx(0.15, abs=1e-4)
    assert figure(log, "margin_pair_mirror") == pytest.approx(0.2, abs=1e-4)
    assert figure(log, "headroom_mv") == pytest.approx(100, abs=0.1)
    assert figure(log, "swapped_mv") == pytest.approx(150, abs=0.1)
    assert figure(log, "swapped_stage") == pytest.approx(0.2, abs=1e-4)
    assert figure(log, "stage_mv") == pytest.approx(30, abs=0.1)
    assert figure(log, "supply_mv") == pytest.approx(60, abs=0.1)


def test_headroom_without_the_pair_fails():
    with pytest.raises(FigureError):
        figure(run_case("headroom_missing.sp"), "headroom_mv")


# loop gain

def test_loop_gain_of_a_two_pole_loop():
    log = run_case("loop_gain_two_pole.sp")
    ratio = math.sqrt((math.sqrt(5) - 1) / 2)
    f_unity = 1e6 * ratio
    margin = 180 - math.degrees(math.atan(f_unity / 1e3) + math.atan(ratio))
    assert figure(log, "f_unity") == pytest.approx(f_unity, rel=0.01)
    assert figure(log, "pm_deg") == pytest.approx(margin, abs=0.3)


def test_loop_gain_without_current_run_fails():
    with pytest.raises(FigureError):
        figure(run_case("loop_gain_missing.sp"), "pm_deg")


# replica balance

def test_balance_of_a_linear_replica():
    log = run_case("balance_linear.sp")
    assert figure(log, "vo_balance") == pytest.approx(1.05, abs=1e-3)
    assert figure(log, "cancel_error_pct") == pytest.approx(12.5, abs=0.3)


def test_balance_without_crossing_fails():
    with pytest.raises(FigureError):
        figure(run_case("balance_missing.sp"), "cancel_error_pct")


# DC gain

def test_dc_gain_of_a_60_db_amplifier():
    log = run_case("dc_gain_rising.sp")
    assert figure(log, "input_at") == pytest.approx(0.4, abs=1e-5)
    assert figure(log, "gain_db") == pytest.approx(60.0, abs=0.1)


def test_dc_gain_of_an_inverting_amplifier_fails():
    with pytest.raises(FigureError):
        figure(run_case("dc_gain_falling.sp"), "gain_db")


def test_dc_gain_without_target_fails():
    with pytest.raises(FigureError):
        figure(run_case("dc_gain_missing.sp"), "gain_db")


# supply ripple

def test_ripple_of_a_40_db_rejection():
    log = run_case("ripple_known.sp")
    assert figure(log, "reference_ripple") == pytest.approx(0.02, rel=1e-3)
    assert figure(log, "signal_ripple") == pytest.approx(0.2e-3, rel=0.01)
    assert figure(log, "rejection_db") == pytest.approx(40.0, abs=0.1)


@pytest.mark.parametrize("deck", ["ripple_missing.sp", "ripple_no_reference.sp"])
def test_ripple_without_a_vector_fails(deck):
    with pytest.raises(FigureError):
        figure(run_case(deck), "rejection_db")
