import json
import math
import random
import subprocess
import sys
from pathlib import Path

import pytest

from rdc import model

ROOT = Path(__file__).parents[1]
VCM, VA, C, CP = 0.9, 0.4, 20e-12, 2e-12


def ideal_data(**changes):
    """Parameters with every extra term at its ideal value."""
    flat = lambda value: {"at": [1e4, 1e9], "values": [value, value]}
    data = {
        "corner": "tt", "capacitance": C, "shunt": CP,
        "ref_cm": VCM, "ref_hi": VCM + VA, "ref_lo": VCM - VA,
        "tap_hi": VCM + VA / 2, "tap_lo": VCM - VA / 2, "trip_hi": VCM + VA / 2, "trip_lo": VCM - VA / 2,
        "opamp_gain": 1e30, "leakage": 0.0, "rz": 1300.0,
        "sum_hi": flat(VCM), "sum_lo": flat(VCM), "level_hi": flat(VCM + VA), "level_lo": flat(VCM - VA),
        "buffer_delay_rise": flat(0.0), "buffer_delay_fall": flat(0.0), "ceff": flat(0.0),
        "excursion_rise": flat(0.0), "excursion_fall": flat(0.0),
        "delay_rise": {"at": [1.0, 1e7], "values": [0.0, 0.0]},
        "delay_fall": {"at": [1.0, 1e7], "values": [0.0, 0.0]},
    }
    for key, value in changes.items():
        data[key] = flat(value) if key in model.BY_RESISTANCE + model.BY_SLOPE and not isinstance(value, dict) \
            else value
    return data


def period(resistance=1e6, **changes):
    return model.period(model.from_dict(ideal_data(**changes)), resistance)


@pytest.mark.parametrize("resistance", [1e4, 1e5, 1e6, 1e8, 1e9])
def test_ideal_terms_give_the_period_equation(resistance):
    assert period(resistance) == pytest.approx(4 * resistance * (0.5 * C - CP), rel=1e-12)


def test_one_megohm_is_32_us():
    assert period() == pytest.approx(32e-6, rel=1e-12)


def test_delay_enters_four_times_and_rz_cancels_it():
    # a factor of 2 lost or doubled in the delay or the Rz lead moves these by 20 ns or more
    delay, tx, ceff, rz = 5e-9, 3e-9, 20e-12, 1300.0
    assert period(delay_rise=delay, delay_fall=delay) == pytest.approx(32e-6 + 4 * delay, rel=1e-9)
    assert period(buffer_delay_rise=tx, buffer_delay_fall=tx) == pytest.approx(32e-6 + 4 * tx, rel=1e-9)
    assert period(ceff=ceff) == pytest.approx(32e-6 - 4 * rz * ceff, rel=1e-9)


def test_shunt_step_is_four_r_cp():
    assert period(shunt=3e-12) - period() == pytest.approx(-4 * 1e6 * 1e-12, rel=1e-9)


@pytest.mark.parametrize("changes, sign", [
    ({"delay_rise": 10e-9, "delay_fall": 10e-9}, 1),
    ({"buffer_delay_rise": 5e-9, "buffer_delay_fall": 5e-9}, 1),
    ({"excursion_rise": 1e-9, "excursion_fall": 1e-9}, 1),
    ({"ceff": 20e-12}, -1),
    ({"shunt": 2.5e-12}, -1),
    ({"level_hi": VCM + VA + 0.01, "level_lo": VCM - VA - 0.01}, -1),
    ({"trip_hi": VCM + VA / 2 + 0.001}, 1),
    ({"trip_lo": VCM - VA / 2 + 0.001}, -1),
    ({"leakage": 1e-9}, 1),
    ({"leakage": -1e-9}, 1),
    ({"opamp_gain": 1000.0}, 1),
    ({"sum_hi": VCM + 0.001, "sum_lo": VCM - 0.001}, 1),
    ({"capacitance": 21e-12}, 1),
])
def test_each_term_moves_the_period_its_own_way(changes, sign):
    change = period(**changes) - period()
    assert change * sign > 0


def test_common_offsets_cancel_to_first_order():
    moved = period(sum_hi=VCM + 0.001, sum_lo=VCM + 0.001, level_hi=VCM + VA + 0.001, level_lo=VCM - VA + 0.001)
    assert moved == pytest.approx(32e-6, rel=1e-9)
    shifted = period(trip_hi=VCM + VA / 2 + 0.001, trip_lo=VCM - VA / 2 + 0.001)
    assert shifted == pytest.approx(32e-6, rel=1e-12)


def test_shares_vanish_when_the_terms_are_ideal():
    shares = model.shares(model.from_dict(ideal_data()), 1e6)
    assert all(abs(value) < 1e-9 for name, value in shares.items() if name != "cp_step")
    assert shares["cp_step"] == pytest.approx(-25.0, rel=1e-9)


def test_ideal_undoes_every_extra_term():
    data = ideal_data(delay_rise=8e-9, delay_fall=9e-9, ceff=21e-12, excursion_rise=1e-9, leakage=1e-12,
                      trip_hi=VCM + VA / 2 + 3e-4, level_hi=VCM + VA - 2e-3, sum_hi=VCM + 1e-3, opamp_gain=1300.0)
    assert model.period(model.ideal(model.from_dict(data)), 1e6) == pytest.approx(32e-6, rel=1e-12)


def test_round_trip_through_a_file(tmp_path):
    path = tmp_path / "params.json"
    path.write_text(json.dumps(ideal_data()))
    assert model.period(model.load(path), 1e6) == pytest.approx(32e-6, rel=1e-12)
    assert model.to_dict(model.load(path))["capacitance"] == C


def test_missing_file_fails(tmp_path):
    with pytest.raises(model.ModelError):
        model.load(tmp_path / "absent.json")


@pytest.mark.parametrize("text", ["", "{", "not json", "[]", json.dumps({"corner": "tt"})])
def test_garbled_file_fails(tmp_path, text):
    path = tmp_path / "params.json"
    path.write_text(text)
    with pytest.raises(model.ModelError):
        model.load(path)


@pytest.mark.parametrize("key, value", [
    ("capacitance", "20p"), ("capacitance", None), ("rz", -1.0), ("leakage", float("nan")),
    ("level_hi", {"at": [1e6, 1e4], "values": [1.3, 1.3]}), ("delay_rise", {"at": [1.0], "values": []}),
    ("ceff", [1, 2]),
])
def test_bad_value_fails(key, value):
    data = ideal_data()
    data[key] = value
    with pytest.raises(model.ModelError):
        model.from_dict(data)


def test_missing_parameter_fails():
    data = ideal_data()
    del data["trip_lo"]
    with pytest.raises(model.ModelError, match="trip_lo"):
        model.from_dict(data)


def test_command_fails_on_a_garbled_file(tmp_path):
    path = tmp_path / "params.json"
    path.write_text('{"corner": "tt", "capacitance": ')
    done = subprocess.run([sys.executable, "-m", "rdc.model", "period", str(path)], cwd=ROOT,
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "error" in done.stderr


def with_noise(data, resistance, total, quiet, comparator, frequency):
    data["noise"] = {f"{resistance:.6g}": {"frequency": frequency, "total": total, "without_sensor": quiet}}
    data["comparator_noise"] = {"frequency": frequency, "density": comparator}
    return model.from_dict(data)


LOG_GRID = [10 ** (index / 40) for index in range(-40, 400)]


def test_jitter_of_the_sensor_matches_its_thermal_noise():
    # white current noise 4kT/R into the integrator, as .noise would give it at vout
    resistance, boltzmann, kelvin = 1e6, 1.380649e-23, 300.15
    density = [math.sqrt(4 * boltzmann * kelvin / resistance) / (2 * math.pi * f * C) for f in LOG_GRID]
    zero = [0.0] * len(LOG_GRID)
    data = ideal_data(delay_rise={"at": [1.0, 1e7], "values": [1e-9, 1e-9]})
    params = with_noise(data, resistance, density, zero, zero, LOG_GRID)
    expected = math.sqrt(2 * boltzmann * kelvin * resistance * 32e-6) / VA
    found = model.jitter(params, resistance)
    assert found["sensor"] == pytest.approx(expected, rel=0.05)
    assert found["core"] == found["comparator"] == 0.0
    assert found["total"] == pytest.approx(found["sensor"])
    with pytest.raises(model.ModelError):
        model.jitter(params, 2e6)


def test_jitter_of_white_noise_at_the_comparator_input():
    # density d up to the band B: every crossing inside a period counts twice, so one period collects
    # (1 + 4 + 1) d^2 B; sampled at the two ends alone it would collect 2 d^2 B
    density = 100e-9
    data = ideal_data(delay_rise={"at": [1.0, 1e7], "values": [10e-9, 10e-9]})
    zero = [0.0] * len(LOG_GRID)
    params = with_noise(data, 1e6, zero, zero, [density] * len(LOG_GRID), LOG_GRID)
    band = model.noise_band(params)
    assert band == pytest.approx(1 / (2 * math.pi * 10e-9))
    slope = VA / (1e6 * C)
    found = model.jitter(params, 1e6)
    assert found["comparator"] == pytest.approx(math.sqrt(6 * density ** 2 * band) / slope, rel=0.02)
    moved = with_noise(ideal_data(delay_rise={"at": [1.0, 1e7], "values": [10e-9, 10e-9]}), 1e6,
                       zero, [density] * len(LOG_GRID), zero, LOG_GRID)
    assert model.jitter(moved, 1e6)["core"] == pytest.approx(found["comparator"], rel=1e-9)
    assert model.jitter(params, 1e6, periods=4)["comparator"] == pytest.approx(
        math.sqrt(30 * density ** 2 * band) / slope, rel=0.02)


def test_threshold_noise_in_a_relaxation_oscillator_counts_each_inner_crossing_twice():
    # a discrete oscillator: vout ramps at unit slope between thresholds 0 and 1 that carry independent
    # noise at each crossing; the period's spread is sqrt(6) times the threshold's
    generator = random.Random(7)
    sigma, level, rising, crossings = 1e-3, 0.0, True, []
    time = 0.0
    for _ in range(40001):
        target = (1.0 if rising else 0.0) + generator.gauss(0, sigma)
        time += abs(target - level)
        level, rising = target, not rising
        crossings.append(time)
    periods = [b - a for a, b in zip(crossings[0::2], crossings[2::2])]
    mean = sum(periods) / len(periods)
    spread = math.sqrt(sum((p - mean) ** 2 for p in periods) / len(periods))
    assert spread == pytest.approx(math.sqrt(6) * sigma, rel=0.03)
    assert model.crossing_weight(1e9, 1.0) == 6


@pytest.mark.parametrize("periods", [1, 2, 4, 16])
def test_crossing_weight(periods):
    length = 1e-6
    assert model.crossing_weight(0.3 / length, length, 1) == pytest.approx(16 * math.sin(math.pi * 0.3 / 2) ** 4)
    assert model.crossing_weight(2 / length, length, periods) == 8 * periods - 2
    assert model.crossing_weight(1e-4 / length, length, periods) < 1e-9
    grid = [0.5 + index for index in range(200)]
    assert sum(model.crossing_weight(0.999 * f / (200 * length), length, periods) for f in grid) / 200 \
        == pytest.approx(8 * periods - 2, rel=0.1)


def test_jitter_refuses_a_file_without_comparator_noise():
    data = ideal_data()
    data["noise"] = {"1e+06": {"frequency": [1.0, 2.0], "total": [1.0, 1.0], "without_sensor": [1.0, 1.0]}}
    with pytest.raises(model.ModelError, match="comparator"):
        model.jitter(model.from_dict(data), 1e6)


@pytest.mark.parametrize("entry", [{"frequency": [1.0, 2.0]}, {"frequency": [1.0], "density": [1.0]},
                                   {"frequency": "12", "density": "34"}, {"frequency": [1, 2], "density": [1, "x"]}])
def test_garbled_comparator_noise_fails(entry):
    data = ideal_data()
    data["comparator_noise"] = entry
    with pytest.raises(model.ModelError):
        model.from_dict(data)


def test_divider_spread_against_the_period_equation():
    # T = 4R(GC - Cp), so R*f moves by -C dG / (GC - Cp) in each sample
    data = ideal_data()
    highs, lows = [0.502, 0.499, 0.497, 0.503], [0.501, 0.498, 0.5, 0.502]
    data["divider_ratios"] = {"hi": highs, "lo": lows}
    params = model.from_dict(data)
    ratio_sigma, rf_sigma = model.divider_spread(params, 1e6)
    ratios = [(a + b) / 2 for a, b in zip(highs, lows)]
    values = [1 / (4 * (g * C - CP)) for g in ratios]
    def spread(x):
        mean = sum(x) / len(x)
        return math.sqrt(sum((v - mean) ** 2 for v in x) / (len(x) - 1)) / mean
    assert ratio_sigma == pytest.approx(100 * spread(ratios), rel=1e-9)
    assert rf_sigma == pytest.approx(100 * spread(values), rel=1e-6)
    assert rf_sigma == pytest.approx(ratio_sigma * C * 0.5 / (0.5 * C - CP), rel=0.01)
    assert model.period(params, 1e6) == pytest.approx(32e-6, rel=1e-12)


@pytest.mark.parametrize("entry", [None, {"hi": [0.5, 0.5]}, {"hi": [0.5], "lo": [0.5]},
                                   {"hi": [0.5, 1.5], "lo": [0.5, 0.5]}, {"hi": [0.5, 0.5], "lo": [0.5, 0.5, 0.5]}])
def test_divider_spread_refuses_missing_or_garbled_samples(entry):
    data = ideal_data()
    if entry is None:
        with pytest.raises(model.ModelError, match="divider"):
            model.divider_spread(model.from_dict(data), 1e6)
        return
    data["divider_ratios"] = entry
    with pytest.raises(model.ModelError):
        model.from_dict(data)


def test_tables_follow_the_sensor_current_between_points():
    # a step that follows 1/R: halfway in 1/R between 1 MOhm and 10 MOhm is 1.818 MOhm
    table = model.Table((1e6, 1e7), (1e-3, 1e-4), inverse=True)
    assert table(1 / (0.5 / 1e6 + 0.5 / 1e7)) == pytest.approx(0.55e-3)
    assert table(1e8) == 1e-4 and table(1e5) == 1e-3


def test_sweep_writes_every_column(tmp_path):
    data = ideal_data(delay_rise={"at": [1.0, 1e7], "values": [10e-9, 10e-9]})
    frequency = [1.0, 1e3, 1e6, 1e9]
    data["noise"] = {f"{r:.6g}": {"frequency": frequency, "total": [1e-7] * 4, "without_sensor": [1e-8] * 4}
                     for r in model.sweep_resistances()}
    data["comparator_noise"] = {"frequency": frequency, "density": [1e-8] * 4}
    path = tmp_path / "params.json"
    path.write_text(json.dumps(data))
    out = tmp_path / "sweep.csv"
    done = subprocess.run([sys.executable, "-m", "rdc.model", "sweep", str(path), "--out", str(out)], cwd=ROOT,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    lines = [line for line in out.read_text().splitlines() if not line.startswith("#")]
    assert lines[0].split(",") == ["corner", "resistance_ohm", "period_ns", "high_ns", "rf_ohm_hz", "rf_dev_pct",
                                   "jitter_sensor_ns_est", "jitter_core_ns_est", "jitter_comparator_ns_est",
                                   "jitter_total_ns_est", "code_nsel0", "code_nsel2", "overflow_nsel2"]
    assert len(lines) == 1 + len(model.sweep_resistances())
    assert "noise band" in out.read_text()
