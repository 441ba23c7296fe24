import json
import math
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


def test_jitter_of_the_sensor_matches_its_thermal_noise():
    # white current noise 4kT/R into the integrator, as .noise would give it at vout
    resistance, boltzmann, kelvin = 1e6, 1.380649e-23, 300.15
    frequency = [10 ** (index / 40) for index in range(-40, 360)]
    density = [math.sqrt(4 * boltzmann * kelvin / resistance) / (2 * math.pi * f * C) for f in frequency]
    data = ideal_data(delay_rise={"at": [1.0, 1e7], "values": [1e-9, 1e-9]})
    data["noise"] = {"1e+06": {"frequency": frequency, "total": density, "without_sensor": [0.0] * len(frequency)}}
    params = model.from_dict(data)
    expected = math.sqrt(2 * boltzmann * kelvin * resistance * 32e-6) / VA
    assert model.jitter(params, resistance)["sensor"] == pytest.approx(expected, rel=0.05)
    with pytest.raises(model.ModelError):
        model.jitter(params, 2e6)
