import csv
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
        "tap_hi2": VCM + 0.75 * VA, "tap_lo2": VCM - 0.75 * VA, "trip_hi2": VCM + 0.75 * VA,
        "trip_lo2": VCM - 0.75 * VA,
        "delay_rise2": {"at": [1.0, 1e7], "values": [0.0, 0.0]},
        "delay_fall2": {"at": [1.0, 1e7], "values": [0.0, 0.0]},
    }
    tables = model.BY_RESISTANCE + model.BY_SLOPE + ("delay_rise2", "delay_fall2")
    for key, value in changes.items():
        data[key] = flat(value) if key in tables and not isinstance(value, dict) else value
    return data


def period(resistance=1e6, threshold=1, **changes):
    return model.period(model.from_dict(ideal_data(**changes)), resistance, threshold)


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
    data = ideal_data(delay_rise={"at": [1.0, 1e7], "values": [10e-9, 10e-9]},
                      delay_rise2={"at": [1.0, 1e7], "values": [10e-9, 10e-9]})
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
                                   "jitter_total_ns_est", "code_nsel0", "code_nsel2", "overflow_nsel2",
                                   "period_g2_ns", "high_g2_ns", "rf_dual_dev_pct", "cp_read_pf", "code_nsel3"]
    assert len(lines) == 1 + len(model.sweep_resistances())
    assert "noise band" in out.read_text()

    # at 1 MOhm: 52 us and the rising delay twice, of which the falling half holds one; the delay
    # cancels in the difference and leaves the shunt read 20 ns / 4 MOhm low
    rows = {row["resistance_ohm"]: row for row in csv.DictReader(lines)}
    row = rows["1e+06"]
    assert float(row["period_g2_ns"]) == pytest.approx(52000 + 2 * 10, rel=1e-6)
    assert float(row["high_g2_ns"]) == pytest.approx(26000 + 10, rel=1e-6)
    assert float(row["rf_dual_dev_pct"]) == 0.0
    assert float(rows["1e+08"]["rf_dual_dev_pct"]) == 0.0
    assert float(row["cp_read_pf"]) == pytest.approx(2.0 - 20e-9 / 4e6 * 1e12, abs=1e-5)
    assert float(row["code_nsel3"]) == pytest.approx(64 * float(row["period_ns"]) * 1e-9 * model.CLOCK, abs=0.1)
    scales = [line for line in out.read_text().splitlines() if line.startswith("# full scale")]
    assert len(scales) == 2 and "G2 = 0.75" in scales[1] and all("nsel 3" in line for line in scales)


def test_sweep_refuses_a_file_without_the_second_threshold(tmp_path):
    data = ideal_data()
    for name in model.SECOND:
        del data[name]
    path = tmp_path / "params.json"
    path.write_text(json.dumps(data))
    done = subprocess.run([sys.executable, "-m", "rdc.model", "sweep", str(path), "--out", str(tmp_path / "sweep.csv")],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode != 0
    assert "G2" in done.stderr


# two-threshold mode

@pytest.mark.parametrize("resistance", [1e4, 1e5, 1e6, 1e8, 1e9])
@pytest.mark.parametrize("shunt", [0.0, 0.5e-12, 2e-12, 4e-12])
def test_ideal_terms_give_the_period_equation_at_both_thresholds(resistance, shunt):
    params = model.from_dict(ideal_data(shunt=shunt))
    first, second = model.period(params, resistance, 1), model.period(params, resistance, 2)
    assert first == pytest.approx(4 * resistance * (0.5 * C - shunt), rel=1e-12)
    assert second == pytest.approx(4 * resistance * (0.75 * C - shunt), rel=1e-12)
    assert second - first == pytest.approx(4 * resistance * C * 0.25, rel=1e-12)
    assert model.rf_dual(params, resistance) == pytest.approx(1 / (4 * C * 0.25), rel=1e-12)
    assert model.rf_dual_deviation(params, resistance) == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("resistance", [1e5, 1e6, 1e7])
@pytest.mark.parametrize("shunt", [0.5e-12, 2e-12, 4e-12])
def test_shunt_is_read_exactly_when_the_terms_are_ideal(resistance, shunt):
    # a doubled K or T(G1)/(4R), or a flipped sign in either, reads 5 pF or more off
    assert model.cp_read(model.from_dict(ideal_data(shunt=shunt)), resistance) == pytest.approx(shunt, rel=1e-9)


def test_read_shunt_from_known_periods():
    # K = (52 - 32) us / 4 MOhm = 5 pF, so Cp = 2 * 5 pF - 320.4 us / 40 MOhm = 1.99 pF
    assert model.read_shunt(32e-6, 52e-6, 320.4e-6, 1e7) == pytest.approx(1.99e-12, rel=1e-9)
    assert model.read_shunt(32e-6, 52e-6, 32e-6, 1e6) == pytest.approx(2e-12, rel=1e-9)


def test_second_threshold_reads_its_own_taps_trip_points_and_delays():
    # each G2 delay enters four times over at G2 and not at G1, and the G1 tables not at G2
    delay = 10e-9
    base_first, base_second = period(threshold=1), period(threshold=2)
    assert base_second == pytest.approx(52e-6, rel=1e-12)
    moved = dict(delay_rise2=delay, delay_fall2=delay)
    assert period(threshold=2, **moved) == pytest.approx(base_second + 4 * delay, rel=1e-9)
    assert period(threshold=1, **moved) == pytest.approx(base_first, rel=1e-12)
    assert period(threshold=2, delay_rise=delay, delay_fall=delay) == pytest.approx(base_second, rel=1e-12)
    assert period(threshold=2, trip_hi2=VCM + 0.75 * VA + 0.001) > base_second
    assert period(threshold=2, trip_lo2=VCM - 0.75 * VA + 0.001) < base_second
    assert period(threshold=1, trip_hi2=VCM + 0.75 * VA + 0.001) == pytest.approx(base_first, rel=1e-12)
    # the taps alone, with the trip points left on the design's, move nothing
    assert period(threshold=2, tap_hi2=VCM + 0.75 * VA + 0.01) == pytest.approx(base_second, rel=1e-12)


def test_a_delay_common_to_both_thresholds_leaves_the_difference():
    delay = 10e-9
    params = model.from_dict(ideal_data(delay_rise=delay, delay_fall=delay, delay_rise2=delay, delay_fall2=delay))
    assert model.period(params, 1e6, 2) - model.period(params, 1e6, 1) == pytest.approx(20e-6, rel=1e-9)
    # the delay remains in T(G1), so the shunt reads tau/R low: 40 ns over 4 MOhm
    assert model.cp_read(params, 1e6) == pytest.approx(CP - 40e-9 / 4e6, rel=1e-9)


def test_shares_vanish_at_the_second_threshold_when_the_terms_are_ideal():
    shares = model.shares(model.from_dict(ideal_data()), 1e6, 2)
    assert all(abs(value) < 1e-9 for name, value in shares.items() if name != "cp_step")
    assert shares["cp_step"] == pytest.approx(-100 * 8e-6 / 52e-6, rel=1e-9)
    data = ideal_data(delay_rise2=8e-9, trip_hi2=VCM + 0.75 * VA + 3e-4, tap_lo2=VCM - 0.75 * VA - 2e-3)
    assert model.period(model.ideal(model.from_dict(data)), 1e6, 2) == pytest.approx(52e-6, rel=1e-12)


def test_a_file_without_the_second_threshold_loads_and_refuses_it(tmp_path):
    data = ideal_data()
    for name in model.SECOND:
        del data[name]
    params = model.from_dict(data)
    assert model.period(params, 1e6) == pytest.approx(32e-6, rel=1e-12)
    for ask in (lambda: model.period(params, 1e6, 2), lambda: model.cp_read(params, 1e6),
                lambda: model.rf_dual(params, 1e6)):
        with pytest.raises(model.ModelError, match="G2"):
            ask()
    assert "tap_hi2" not in model.to_dict(params)


@pytest.mark.parametrize("name", model.SECOND)
def test_a_missing_second_threshold_parameter_fails(name):
    data = ideal_data()
    del data[name]
    with pytest.raises(model.ModelError, match=name):
        model.from_dict(data)


@pytest.mark.parametrize("key, value", [("tap_hi2", "1.2"), ("trip_lo2", None), ("delay_fall2", [1, 2]),
                                        ("delay_rise2", {"at": [1e7, 1.0], "values": [0.0, 0.0]})])
def test_a_bad_second_threshold_value_fails(key, value):
    data = ideal_data()
    data[key] = value
    with pytest.raises(model.ModelError):
        model.from_dict(data)


def test_second_threshold_round_trip_through_a_file(tmp_path):
    data = ideal_data(delay_rise2={"at": [1.0, 1e7], "values": [3e-9, 2e-9]})
    data["divider_ratios"] = {"hi": [0.5, 0.501], "lo": [0.499, 0.5], "hi2": [0.75, 0.752], "lo2": [0.749, 0.75]}
    path = tmp_path / "params.json"
    path.write_text(json.dumps(model.to_dict(model.from_dict(data))))
    params = model.load(path)
    assert params.delay_rise2.values == (3e-9, 2e-9) and params.tap_lo2 == VCM - 0.75 * VA
    assert params.divider_ratios_g2 == ((0.75, 0.749), (0.752, 0.75))


def test_nsel_3_is_64_periods_and_a_second_threshold_gate_is_longer():
    params = model.from_dict(ideal_data())
    assert model.GATES[3] == 64
    assert model.code(params, 1e5, 3)[0] == pytest.approx(64 * 3.2e-6 * model.CLOCK)
    assert model.code(params, 1e5, 3, 2)[0] == pytest.approx(64 * 5.2e-6 * model.CLOCK)
    assert model.full_scale(params, 3) == pytest.approx(model.full_scale(params, 2) / 4, rel=1e-6)
    assert model.full_scale(params, 0, 2) == pytest.approx(model.full_scale(params, 0) * 8 / 13, rel=1e-6)


def test_readout_ratio_spread_from_known_samples():
    data = ideal_data()
    data["divider_ratios"] = {"hi": [0.5, 0.51, 0.5], "lo": [0.5, 0.5, 0.49],
                              "hi2": [0.75, 0.75, 0.76], "lo2": [0.75, 0.74, 0.75]}
    high, low, both = model.readout_spread(model.from_dict(data))
    def spread(values):
        mean = sum(values) / len(values)
        return 100 * math.sqrt(sum((v - mean) ** 2 for v in values) / (len(values) - 1)) / mean
    assert high == pytest.approx(spread([2.0, 0.51 / 0.24, 0.5 / 0.26]), rel=1e-9)
    assert low == pytest.approx(spread([2.0, 0.5 / 0.24, 0.49 / 0.26]), rel=1e-9)
    assert both == pytest.approx(spread([2.0, 1.01 / 0.48, 0.99 / 0.52]), rel=1e-9)


@pytest.mark.parametrize("entry", [{"hi": [0.5, 0.5], "lo": [0.5, 0.5], "hi2": [0.75, 0.75]},
                                   {"hi": [0.5, 0.5], "lo": [0.5, 0.5], "hi2": [0.75], "lo2": [0.75]},
                                   {"hi": [0.5, 0.5], "lo": [0.5, 0.5], "hi2": [0.75, 1.75], "lo2": [0.75, 0.75]}])
def test_garbled_second_threshold_samples_fail(entry):
    data = ideal_data()
    data["divider_ratios"] = entry
    with pytest.raises(model.ModelError):
        model.from_dict(data)


def test_readout_spread_refuses_missing_or_inverted_samples():
    data = ideal_data()
    data["divider_ratios"] = {"hi": [0.5, 0.5], "lo": [0.5, 0.5]}
    with pytest.raises(model.ModelError, match="second threshold"):
        model.readout_spread(model.from_dict(data))
    data["divider_ratios"].update(hi2=[0.75, 0.45], lo2=[0.75, 0.75])
    with pytest.raises(model.ModelError, match="inside"):
        model.readout_spread(model.from_dict(data))


def test_second_threshold_halves_follow_each_drive():
    # 20 mV more high drive: the falling half at G2 is (0.6 V - Cp*(0.44 + 0.4) V/C) * R*C / 0.44 V
    params = model.from_dict(ideal_data(level_hi=VCM + VA + 0.04))
    row = {r["resistance_ohm"]: r for r in model.sweep_rows(params)}["1e+06"]
    fall, rise = (0.6 - 0.084) * 20e-6 / 0.44, (0.6 - 0.084) * 20e-6 / 0.4
    assert float(row["high_g2_ns"]) == pytest.approx(fall * 1e9, rel=1e-6)
    assert float(row["period_g2_ns"]) == pytest.approx((fall + rise) * 1e9, rel=1e-6)


def test_at_threshold_swaps_in_every_second_threshold_parameter():
    data = ideal_data(delay_rise2=1e-9, delay_fall2=2e-9)
    second = model.at_threshold(model.from_dict(data), 2)
    assert (second.tap_hi, second.tap_lo, second.trip_hi, second.trip_lo) == (
        data["tap_hi2"], data["tap_lo2"], data["trip_hi2"], data["trip_lo2"])
    assert second.delay_rise(1e3) == 1e-9 and second.delay_fall(1e3) == 2e-9
    with pytest.raises(ValueError):
        model.at_threshold(second, 3)
