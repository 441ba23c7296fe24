import subprocess
import sys
from pathlib import Path

import pytest

from rdc import convert

ROOT = Path(__file__).parents[1]


@pytest.mark.parametrize("text, ohms", [("1meg", 1e6), ("470k", 470e3), ("2.2e6", 2.2e6), ("1000000", 1e6),
                                        ("100MEG", 100e6), ("10k", 10e3), ("1meg ohm", 1e6)])
def test_resistance_values(text, ohms):
    assert convert.resistance(text) == pytest.approx(ohms)


@pytest.mark.parametrize("text", ["1M", "1m", "abc", "", "-1meg", "1kk", "9.9k", "101meg", "1g"])
def test_bad_resistance_is_refused(text):
    with pytest.raises(convert.ConvertError):
        convert.resistance(text)


def test_corners():
    assert convert.corner("ss") == "ss"
    for text in ("TT", "nokit", "sf", ""):
        with pytest.raises(convert.ConvertError):
            convert.corner(text)


def test_figures_read_from_a_log(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Circuit: x\nperiod_us = 32.1\ncode = 1027\nrf_ohm_hz = 3.06e+10\nnoise line = abc\n")
    assert convert.figures(log) == {"period_us": 32.1, "code": 1027.0, "rf_ohm_hz": 3.06e10}


def test_first_error_read_from_a_log(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Circuit: x\nperiod_us = 32.1\nerror: the reversal at 7.2e-05 s lies outside every fine-step window\n"
                   "Error: no such vector osc\n")
    assert convert.failure(log) == "error: the reversal at 7.2e-05 s lies outside every fine-step window"
    log.write_text("Circuit: x\nperiod_us = 32.1\n")
    assert convert.failure(log) is None


def test_bad_value_gets_an_error_and_no_run(tmp_path):
    done = subprocess.run([sys.executable, "-m", "rdc.convert", "--resistance", "1M", "--out", str(tmp_path)],
                          capture_output=True, text=True, cwd=ROOT)
    assert done.returncode == 2
    assert "error: R='1M'" in done.stderr
    assert list(tmp_path.iterdir()) == []
    done = subprocess.run([sys.executable, "-m", "rdc.convert", "--corner", "nokit", "--out", str(tmp_path)],
                          capture_output=True, text=True, cwd=ROOT)
    assert done.returncode == 2 and "CORNER='nokit'" in done.stderr
