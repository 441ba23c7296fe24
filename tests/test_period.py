import subprocess
import sys
from pathlib import Path

import pytest

from rdc import period

CASES = Path(__file__).parent / "cases"
WAVE = CASES / "osc_3u2_duty30.txt"
SPLIT = CASES / "osc_3u2_runt.txt"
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
    done = subprocess.run([sys.executable, "-m", "rdc.period", "edges", str(CASES / "osc_garbled.txt"), "--level", "0.9"],
                          capture_output=True, text=True, cwd=Path(__file__).parents[1])
    assert done.returncode != 0
    assert "period_rise" not in done.stdout


def test_command_line_prints_both_edges():
    done = subprocess.run([sys.executable, "-m", "rdc.period", "edges", str(WAVE), "--level", "0.9"],
                          capture_output=True, text=True, cwd=Path(__file__).parents[1], check=True)
    values = dict(line.split(" = ") for line in done.stdout.strip().splitlines())
    assert float(values["period_rise"]) == pytest.approx(PERIOD, rel=1e-4)
    assert float(values["period_fall"]) == pytest.approx(PERIOD, rel=1e-4)


def run(*words):
    return subprocess.run([sys.executable, "-m", "rdc.period", *map(str, words)],
                          capture_output=True, text=True, cwd=Path(__file__).parents[1])


def test_reversals_alternate_in_time_order():
    found = period.reversals(*period.read_wrdata(WAVE), 0.9)
    assert [edge for _, edge in found[:4]] == ["rise", "fall", "rise", "fall"]
    assert found[0][0] == pytest.approx(0.5e-6, rel=1e-4)
    assert found[1][0] - found[0][0] == pytest.approx(0.96e-6, rel=1e-3)


def test_cycle_starts_at_the_rise_after_a_fall():
    found = period.reversals(*period.read_wrdata(WAVE), 0.9)
    start, length = period.cycle(found, 0.0)
    assert length == pytest.approx(PERIOD, rel=1e-4)
    assert start == pytest.approx(0.5e-6 + PERIOD, rel=1e-4)
    start, length = period.cycle(found, 0.0, first_rise=True)
    assert start == pytest.approx(0.5e-6, rel=1e-4)
    assert length == pytest.approx(PERIOD, rel=1e-4)
    with pytest.raises(period.WaveformError):
        period.cycle(found, 3 * PERIOD)


def test_runt_is_refused():
    clean = period.reversals(*period.read_wrdata(WAVE), 0.9)
    period.refuse_runts(clean, 0.0, PERIOD / 10)
    split = period.reversals(*period.read_wrdata(SPLIT), 0.9)
    with pytest.raises(period.WaveformError, match="lasts"):
        period.refuse_runts(split, 0.0, PERIOD / 10)
    # the runt lies after 4.6 us, so a start past it passes
    period.refuse_runts(split, 4.8e-6, PERIOD / 10)


def test_period_across_a_runt_is_wrong():
    split = period.reversals(*period.read_wrdata(SPLIT), 0.9)
    assert period.cycle(split, 4.0e-6)[1] < 0.75 * PERIOD


def test_marks_cover_each_reversal_at_the_step():
    found = [(1e-6, "rise"), (2e-6, "fall")]
    pairs = period.marks(found, reach=10e-9, step=1e-9, stop=3e-6)
    times, values = pairs[0::2], pairs[1::2]
    assert times[0] == 0.0 and times[-1] == 3e-6
    assert set(values) == {0.0}
    assert times == sorted(times)
    near = [time for time in times if abs(time - 1e-6) <= 10.001e-9]
    assert len(near) == 21
    assert max(b - a for a, b in zip(near, near[1:])) == pytest.approx(1e-9, rel=1e-6)
    doubled = period.marks(found, reach=10e-9, step=2e-9, stop=3e-6)
    assert len(doubled) < len(pairs)


def test_unresolved_reversal_is_refused():
    found = [(1e-6, "rise"), (2e-6, "fall")]
    period.refuse_unresolved(found, [(1.005e-6, "rise"), (1.995e-6, "fall")], 0.0, 10e-9)
    with pytest.raises(period.WaveformError, match="outside"):
        period.refuse_unresolved(found, [(1.02e-6, "rise"), (1.995e-6, "fall")], 0.0, 10e-9)


def test_fine_step_follows_the_ramp():
    # 100 uV at 1 MOhm: 100u * 1meg * 20p / 0.4 = 5 ns, a tenth of it
    assert period.fine_step(1e6) == pytest.approx(0.5e-9)
    assert period.fine_step(1e8) == pytest.approx(50e-9)
    assert period.fine_step(1e4) == pytest.approx(0.1e-9)
    done = run("step", "--resistance", 1e7)
    assert done.returncode == 0 and float(done.stdout) == pytest.approx(5e-9)


def test_command_line_cycle():
    done = run("cycle", WAVE, "--level", 0.9, "--after", 0, "--period", PERIOD)
    assert done.returncode == 0
    start, length = map(float, done.stdout.split())
    assert start == pytest.approx(0.5e-6 + PERIOD, rel=1e-4)
    assert length == pytest.approx(PERIOD, rel=1e-4)
    done = run("cycle", WAVE, "--level", 0.9, "--period", PERIOD, "--reference", WAVE)
    assert done.returncode == 0
    assert float(done.stdout.split()[0]) == pytest.approx(0.5e-6 + PERIOD, rel=1e-4)


def test_command_line_cycle_fails_on_runt_and_garbage():
    for case in (SPLIT, CASES / "osc_garbled.txt", CASES / "absent.txt"):
        done = run("cycle", case, "--level", 0.9, "--after", 0, "--period", PERIOD)
        assert done.returncode != 0 and done.stdout == ""


def test_command_line_marks(tmp_path):
    raw = tmp_path / "marks.raw"
    # a hundredth of 3.2 us reaches 32 ns, and 1 MOhm asks for 0.5 ns steps
    done = run("marks", WAVE, "--level", 0.9, "--period", PERIOD, "--resistance", 1e6, "--stop", 14e-6,
               "--out", raw)
    assert done.returncode == 0
    text = raw.read_text().splitlines()
    count = int(text[5].split(":")[1])
    numbers = [float(line.split()[1]) for line in text[9:]]
    assert len(numbers) == count and count % 2 == 0
    assert numbers[0] == 0.0 and numbers[-2] == pytest.approx(14e-6)
    # nine crossings in 4.3 periods, 129 breakpoints each, and both ends
    assert count // 2 == 9 * 129 + 2


def test_command_line_marks_fails_on_garbage(tmp_path):
    raw = tmp_path / "marks.raw"
    done = run("marks", CASES / "osc_garbled.txt", "--level", 0.9, "--period", PERIOD, "--resistance", 1e6,
               "--stop", 14e-6, "--out", raw)
    assert done.returncode != 0 and not raw.exists()
