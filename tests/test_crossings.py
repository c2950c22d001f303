# ------------------------------------------------------------------------------
# test_crossings.py  wide-mode crossing record
# ------------------------------------------------------------------------------
import shutil
import sys

import pytest

from figures import ROOT, FigureError

sys.path.insert(0, str(ROOT / "runs"))
import crossings  # noqa: E402

CASE = ROOT / "tests/cases/crossings_known"
CONFIG = ROOT / "signoff/peaksense.toml"


def test_record_lists_each_missed_row(tmp_path):
    path = tmp_path / "record.md"
    missed = crossings.record(CASE, CONFIG, path, ["fs_hot"])
    assert missed == [
        "wide_error at fs_hot, amp = 120 mV: 13.50",
        "wide_error at fs_hot, amp = 600 mV: -11.00",
        "wide_headroom at fs_hot, amp = 120 mV: 42.00",
        "supply_rejection at fs_hot, fripple = 5 MHz: 39.00",
    ]
    text = path.read_text()
    assert "| fs_hot | 13.50 (missed) | -4.25 | -9.50 | -11.00 (missed) |" in text
    assert "| fs_hot | 42.00 (missed) | 61.00 | 88.00 | 95.00 |" in text
    assert "| fs_hot | 70.50 |" in text
    assert "Rows missed: 4." in text


def test_missing_run_fails(tmp_path):
    shutil.copytree(CASE, tmp_path / "runs")
    shutil.rmtree(tmp_path / "runs/loop_wide_fs_hot")
    with pytest.raises(FigureError):
        crossings.record(tmp_path / "runs", CONFIG, tmp_path / "record.md", ["fs_hot"])


def test_garbled_figure_fails(tmp_path):
    shutil.copytree(CASE, tmp_path / "runs")
    log = next((tmp_path / "runs/psrr_fs_hot/spec/psrr").glob("*_fripple_1000000.0")) / "run.log"
    log.write_text("rejection_db = many\n")
    with pytest.raises(FigureError):
        crossings.record(tmp_path / "runs", CONFIG, tmp_path / "record.md", ["fs_hot"])
