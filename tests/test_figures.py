# ------------------------------------------------------------------------------
# test_figures.py  the ngspice log reader
# ------------------------------------------------------------------------------
import pytest

from figures import FigureError, figure, figures

LOG = """Circuit: * example
out_avg             =  3.899995e-01 from=  3.000000e-07 to=  4.000000e-07
amp_pin = 3.999993e-01
error_pct = -2.49995e+00
error_pct = 1.5e+00
"""


def test_reads_printed_value():
    assert figure(LOG, "amp_pin") == pytest.approx(0.3999993)


def test_keeps_sign_and_order():
    assert figures(LOG, "error_pct") == [pytest.approx(-2.49995), pytest.approx(1.5)]


def test_skips_measure_lines():
    with pytest.raises(FigureError):
        figure(LOG, "out_avg")


def test_missing_name_fails():
    with pytest.raises(FigureError):
        figure(LOG, "settle_time")


def test_repeated_name_fails_as_single():
    with pytest.raises(FigureError):
        figure(LOG, "error_pct")


def test_garbled_value_fails():
    with pytest.raises(FigureError):
        figure("pm_deg = 6.5e+0x1\n", "pm_deg")


def test_empty_log_fails():
    with pytest.raises(FigureError):
        figure("", "pm_deg")
