# ------------------------------------------------------------------------------
# test_mismatch.py  offset statistics of a mismatch run
# ------------------------------------------------------------------------------
import math

import pytest

from figures import ROOT, FigureError
from model.mismatch import offsets, summary

CASES = ROOT / "tests/cases"


def test_offsets_of_three_samples():
    assert offsets(CASES / "mismatch_known") == {1: 1.0, 2: -3.0, 3: 2.0}


def test_summary_of_known_offsets():
    stats = summary({1: 1.0, 2: -3.0, 3: 2.0})
    assert stats["mean"] == pytest.approx(0.0, abs=1e-12)
    assert stats["sigma"] == pytest.approx(math.sqrt(7.0))
    assert (stats["worst_sample"], stats["worst"]) == (2, -3.0)


@pytest.mark.parametrize("values, worst", [
    ({1: -4.0, 2: 3.0}, (1, -4.0)),
    ({1: 3.0, 2: -4.0}, (2, -4.0)),
    ({1: 4.0, 2: -3.0}, (1, 4.0)),
    ({1: -3.0, 2: 4.0}, (2, 4.0)),
])
def test_worst_sample_in_both_orders(values, worst):
    stats = summary(values)
    assert (stats["worst_sample"], stats["worst"]) == worst


@pytest.mark.parametrize("case", ["mismatch_garbled", "mismatch_missing"])
def test_bad_sample_fails(case):
    with pytest.raises(FigureError):
        offsets(CASES / case)


def test_one_sample_has_no_sigma():
    with pytest.raises(FigureError):
        summary({1: 1.0})
