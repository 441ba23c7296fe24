import subprocess
import sys
from pathlib import Path

import pytest

from rdc import period

CASES = Path(__file__).parent / "cases"
WAVE = CASES / "osc_3u2_duty30.txt"
PERIOD = 3.2e-6


def test_period_on_both_edges():
    times, values = period.read_wrdata(WAVE)
    for edge in ("rise", "fall"):
        assert period.period(times, values, 0.9, edge) == pytest.approx(PERIOD, rel=1e-4)


def test_edges_are_not_swapped():
    times, values = period.read_wrdata(WAVE)
    rises = period.crossings(times, values, 0.9, "rise")
    falls = period.crossings(times, values, 0.9, "fall")
    assert rises[0] == pytest.approx(0.5e-6, rel=1e-4)
    assert falls[0] - rises[0] == pytest.approx(0.96e-6, rel=1e-3)


def test_second_vector_is_the_inverse():
    times, values = period.read_wrdata(WAVE, column=1)
    rises = period.crossings(times, values, 0.9, "rise")
    assert rises[0] == pytest.approx(0.5e-6 + 0.96e-6, rel=1e-3)
    assert period.period(times, values, 0.9, "rise") == pytest.approx(PERIOD, rel=1e-4)


def test_skip_leaves_out_first_edges():
    times, values = period.read_wrdata(WAVE)
    assert period.period(times, values, 0.9, "rise", skip=1) == pytest.approx(PERIOD, rel=1e-4)
    with pytest.raises(period.WaveformError):
        period.period(times, values, 0.9, "rise", skip=4)


def test_missing_file_fails(tmp_path):
    with pytest.raises(period.WaveformError):
        period.read_wrdata(tmp_path / "absent.txt")


def test_garbled_file_fails():
    with pytest.raises(period.WaveformError):
        period.read_wrdata(CASES / "osc_garbled.txt")


def test_command_line_fails_on_garbled_file():
    done = subprocess.run([sys.executable, "-m", "rdc.period", str(CASES / "osc_garbled.txt"), "--level", "0.9"],
                          capture_output=True, text=True, cwd=Path(__file__).parents[1])
    assert done.returncode != 0
    assert "period_rise" not in done.stdout


def test_command_line_prints_both_edges():
    done = subprocess.run([sys.executable, "-m", "rdc.period", str(WAVE), "--level", "0.9"],
                          capture_output=True, text=True, cwd=Path(__file__).parents[1], check=True)
    values = dict(line.split(" = ") for line in done.stdout.strip().splitlines())
    assert float(values["period_rise"]) == pytest.approx(PERIOD, rel=1e-4)
    assert float(values["period_fall"]) == pytest.approx(PERIOD, rel=1e-4)
