import pytest

from rdc import characterise


def test_integral_of_a_line_between_samples():
    times = [0.0, 1.0, 2.0, 3.0]
    values = [0.0, 1.0, 2.0, 3.0]
    assert characterise.integral(times, values, 0.5, 2.5) == pytest.approx(3.0)
    assert characterise.mean(times, values, 0.0, 3.0) == pytest.approx(1.5)


def test_line_fit_is_exact_on_a_line_with_uneven_steps():
    times = [0.0, 0.1, 0.15, 0.4, 0.45, 0.9, 1.0, 1.3, 1.35, 1.8, 2.0, 2.2]
    values = [0.25 - 3.0 * t for t in times]
    slope, intercept = characterise.line_fit(times, values, 0.0, 2.2)
    assert slope == pytest.approx(-3.0)
    assert intercept == pytest.approx(0.25)


def test_line_fit_refuses_a_window_with_too_few_samples():
    with pytest.raises(characterise.BenchError):
        characterise.line_fit([0.0, 1.0, 2.0], [0.0, 1.0, 2.0], 0.0, 2.0)


def test_read_columns(tmp_path):
    path = tmp_path / "wave"
    path.write_text("".join(f" {t:.3e} {2 * t:.3e} {t:.3e} {3 * t:.3e}\n" for t in range(12)))
    time, first, second = characterise.read_columns(path, 2)
    assert time[5] == 5.0 and first[5] == 10.0 and second[5] == 15.0


@pytest.mark.parametrize("text", ["", "1 2 3\n" * 12, "1 2 x 4\n" * 12])
def test_read_columns_refuses_a_garbled_file(tmp_path, text):
    path = tmp_path / "wave"
    path.write_text(text)
    with pytest.raises((characterise.BenchError, ValueError)):
        characterise.read_columns(path, 2)


def test_compose_refuses_a_missing_value(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    with pytest.raises(characterise.BenchError, match="RSEN"):
        characterise.compose("buffer.sp", "buffer", tmp_path)
    deck = characterise.compose("buffer.sp", "buffer", tmp_path, RSEN="1e6")
    assert "@" not in deck.read_text()


def test_bench_refuses_to_run_outside_signoff(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert characterise.main() == 2
    assert "SIGNOFF_DIR" in capsys.readouterr().err
