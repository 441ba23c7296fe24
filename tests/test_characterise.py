import math
import re

import pytest

import waveforms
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


def test_curve_is_exact_on_a_parabola_and_gives_its_slope():
    times = [0.01 * index ** 1.3 for index in range(60)]
    values = [0.4 - 2.0 * (t - 1.0) + 0.3 * (t - 1.0) ** 2 for t in times]
    curve = characterise.Curve(times, values, 0.0, times[-1], 0.5)
    assert curve(1.0) == pytest.approx(0.4, abs=1e-12)
    assert curve(-1.0) == pytest.approx(0.4 + 4.0 + 1.2, abs=1e-9)
    assert curve.slope(1.0) == pytest.approx(-2.0)
    assert curve.slope(2.0) == pytest.approx(-1.4)


def test_settled_skips_a_decaying_transient_and_keeps_a_clean_ramp():
    times = [index * 1e-9 for index in range(400)]
    clean = [0.5 + 1e6 * t for t in times]
    assert characterise.settled(times, clean, 50e-9, 390e-9) == pytest.approx(50e-9)
    tail = [v + 0.01 * math.exp(-t / 20e-9) for t, v in zip(times, clean)]
    start = characterise.settled(times, tail, 50e-9, 390e-9)
    assert 20e-9 * math.log(0.01 / 100e-6) - 5e-9 < start < 20e-9 * math.log(0.01 / 100e-6) + 5e-9


@pytest.mark.parametrize("after, before, sign", [(1.3, 0.5, 1), (0.5, 1.3, -1)])
def test_excitation_delay_of_a_late_step(after, before, sign):
    # a 2 ns edge centred 3 ns after q: 3 ns either way; half or double would read 1.5 or 6 ns
    times = [index * 0.01e-9 for index in range(8000)]
    edge = 20e-9
    excitation = [waveforms._ramp_edge(t, edge + 3e-9, 2e-9, before, after) for t in times]
    assert characterise.excitation_delay(times, excitation, edge, before, after, 70e-9) == pytest.approx(3e-9, rel=1e-3)


def test_excitation_moving_before_q_counts_against_the_delay():
    times = [index * 0.01e-9 for index in range(8000)]
    excitation = [waveforms._ramp_edge(t, 18e-9, 2e-9, 0.5, 1.3) for t in times]
    assert characterise.excitation_delay(times, excitation, 20e-9, 0.5, 1.3, 70e-9) == pytest.approx(-2e-9, rel=1e-3)


def test_excitation_delay_refuses_a_step_of_nothing():
    with pytest.raises(characterise.BenchError):
        characterise.excitation_delay([0.0, 1.0], [0.5, 0.5], 0.5, 0.5, 0.5, 1.0)


def test_excursion_is_the_area_against_each_side_s_ramp():
    times = [index * 0.05e-9 for index in range(4000)]
    before, after = (lambda t: 0.9), (lambda t: 0.9 + 10.0 * t)
    node = [before(t) if t < 50e-9 else after(t) - 1e-3 * math.exp(-(t - 50e-9) / 10e-9) for t in times]
    assert characterise.excursion(times, node, 50e-9, before, after, 190e-9) == pytest.approx(-1e-11, rel=1e-3)


@pytest.mark.parametrize("changes", [
    {},
    {"delay_rise": 8e-9, "delay_fall": 3e-9},
    {"excursion_rise": -1e-9, "excursion_fall": -2.5e-9},
    {"shunt": 4e-12, "ceff": 21e-12},
    {"sum_hi": 0.8991, "sum_lo": 0.9012},
    {"resistance": 2e5, "half": 3.2e-6, "rz": 2600.0, "gain": 3000.0},
])
def test_loop_analysis_recovers_every_figure(tmp_path, changes):
    # each figure within 1 %: a lost factor of 2 or a flipped sign in any of them, or in any term of
    # the charge balance that gives Ceff, moves Ceff by 20 % or more
    case = waveforms.Loop(**changes)
    path = waveforms.write(tmp_path / "integrator", waveforms.loop_rows(case))
    found = characterise.analyse_loop(path, case.resistance, case.shunt, case.vdd / 2)
    jumps = case.jump()
    expected = {
        "capacitance": case.capacitance, "gain": case.gain, "rz": case.rz, "ceff": case.ceff,
        "level_hi": case.level_hi, "level_lo": case.level_lo,
        "delay_rise": case.delay_rise, "delay_fall": case.delay_fall,
        "excursion_rise": case.excursion_rise, "excursion_fall": case.excursion_fall,
        "jump_fall": jumps["fall"], "jump_rise": jumps["rise"],
    }
    for name, value in expected.items():
        assert found[name] == pytest.approx(value, rel=0.01), name
    assert found["sum_hi"] == pytest.approx(case.sum_hi, abs=10e-6)
    assert found["sum_lo"] == pytest.approx(case.sum_lo, abs=10e-6)


def test_loop_analysis_refuses_a_core_comparator_that_fires(tmp_path):
    case = waveforms.Loop()
    rows = [row[:6] + ((case.vdd if row[0] < 2.2e-6 else 0.0),) for row in waveforms.loop_rows(case)]
    path = waveforms.write(tmp_path / "integrator", rows)
    with pytest.raises(characterise.BenchError, match="fired"):
        characterise.analyse_loop(path, case.resistance, case.shunt, case.vdd / 2)


def test_loop_analysis_refuses_q_edges_out_of_order(tmp_path):
    case = waveforms.Loop()
    rows = [row[:5] + (case.vdd - row[5], row[6]) for row in waveforms.loop_rows(case)]
    path = waveforms.write(tmp_path / "integrator", rows)
    with pytest.raises(characterise.BenchError, match="rise once"):
        characterise.analyse_loop(path, case.resistance, case.shunt, case.vdd / 2)


def test_loop_analysis_refuses_a_current_that_does_not_reverse(tmp_path):
    case = waveforms.Loop(level_lo=0.95)
    path = waveforms.write(tmp_path / "integrator", waveforms.loop_rows(case))
    with pytest.raises(characterise.BenchError):
        characterise.analyse_loop(path, case.resistance, case.shunt, case.vdd / 2)


@pytest.mark.parametrize("text", ["", "1 2 3 4\n" * 20, "0 0.8 0 0.9 0 x 0 1 0 0 0 1.8\n" * 20])
def test_loop_analysis_refuses_a_garbled_file(tmp_path, text):
    path = tmp_path / "integrator"
    path.write_text(text)
    with pytest.raises((characterise.BenchError, ValueError)):
        characterise.analyse_loop(path, 1e5, 2e-12, 0.9)


def test_loop_analysis_refuses_a_missing_file(tmp_path):
    with pytest.raises((characterise.BenchError, ValueError)):
        characterise.analyse_loop(tmp_path / "absent", 1e5, 2e-12, 0.9)


@pytest.mark.parametrize("slope", [1.9e5, -1.9e5, 1.9e3, -1.9e6])
def test_ramp_level_is_the_line_at_the_decision_without_the_kick(tmp_path, slope):
    decision = 2e-6 if abs(slope) > 1e4 else 2e-4
    path = waveforms.write(tmp_path / "ramp", waveforms.ramp_rows(slope, decision, 1.1013))
    level, fitted, found = characterise.ramp_level(path, "rise" if slope > 0 else "fall", slope, 0.9)
    assert level == pytest.approx(1.1013, abs=2e-6)
    assert fitted == pytest.approx(slope, rel=1e-6)
    assert found == pytest.approx(decision, abs=0.5e-9)


def test_ramp_level_refuses_a_ramp_of_another_slope_or_edge(tmp_path):
    path = waveforms.write(tmp_path / "ramp", waveforms.ramp_rows(1.9e5, 2e-6, 1.1))
    with pytest.raises(characterise.BenchError, match="ramps at"):
        characterise.ramp_level(path, "rise", 3.8e5, 0.9)
    with pytest.raises(characterise.BenchError, match="no fall"):
        characterise.ramp_level(path, "fall", -1.9e5, 0.9)


def test_ramp_level_takes_the_first_edge_of_a_bounce_and_refuses_two_decisions(tmp_path):
    # 20 uV of ramp is 105 ns at 190 V/s and 1 ns at 19 kV/s; q drops out for 0.5 ns, 2 or 15 ns after its edge
    def bounced(slope, after):
        rows = waveforms.ramp_rows(slope, 2e-3, 1.1)
        return [(t, 0.0 if 2e-3 + after < t < 2e-3 + after + 0.5e-9 else q, v) for t, q, v in rows]
    path = waveforms.write(tmp_path / "ramp", bounced(190.0, 2e-9))
    level, _, decision = characterise.ramp_level(path, "rise", 190.0, 0.9)
    assert decision == pytest.approx(2e-3, abs=1e-10)
    assert level == pytest.approx(1.1, abs=1e-6)
    path = waveforms.write(tmp_path / "ramp", bounced(1.9e4, 15e-9))
    with pytest.raises(characterise.BenchError, match="another"):
        characterise.ramp_level(path, "rise", 1.9e4, 0.9)


def test_comparator_tables_from_known_delays():
    # ramps cross 0.7001 V falling and 1.0999 V rising, and q follows after the true delays; the
    # slowest ramp's overshoot sits in the trip point and the other delays are counted from it
    slopes = [1.9e3, 1.9e4, 1.9e5, 1.9e6]
    delays = [20e-9, 15e-9, 9e-9, 7e-9]
    found = {"fall": [(0.7001 - s * d, -s) for s, d in zip(slopes, delays)],
             "rise": [(1.0999 + s * d, s) for s, d in zip(slopes, delays)]}
    trips, tables = characterise.comparator_tables(found)
    overshoot = slopes[0] * delays[0]
    assert trips["trip_lo"] == pytest.approx(0.7001 - overshoot, abs=1e-12)
    assert trips["trip_hi"] == pytest.approx(1.0999 + overshoot, abs=1e-12)
    for edge in ("fall", "rise"):
        at, values = tables[edge]
        assert at == pytest.approx(slopes)
        assert values == pytest.approx([d - overshoot / s for s, d in zip(slopes, delays)], rel=1e-9, abs=1e-18)
        assert values[1] == pytest.approx(13e-9, rel=1e-9)


def test_comparator_tables_refuse_ramps_out_of_order():
    found = {"fall": [(0.69, -1.9e4), (0.7, -1.9e3)], "rise": [(1.1, 1.9e3), (1.11, 1.9e4)]}
    with pytest.raises(characterise.BenchError, match="order"):
        characterise.comparator_tables(found)


def test_mismatch_header_switches_mismatch_on_with_a_fixed_seed(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.param MC_MM_SWITCH=0\n.param MC_PR_SWITCH=0\n.option seed=1 \n.temp 27\n")
    text = characterise.mismatch_header(header, 7)
    assert ".param MC_MM_SWITCH=1\n" in text and ".param MC_PR_SWITCH=0\n" in text
    assert ".option seed=7\n" in text and "seed=1" not in text


@pytest.mark.parametrize("text", ["* tt\n.option seed=1\n", "* tt\n.param MC_MM_SWITCH=0\n",
                                  "* tt\n.param MC_MM_SWITCH=0\n.param MC_MM_SWITCH=0\n.option seed=1\n"])
def test_mismatch_header_refuses_a_header_it_does_not_know(tmp_path, text):
    header = tmp_path / "header.spice"
    header.write_text(text)
    with pytest.raises(characterise.BenchError):
        characterise.mismatch_header(header, 7)


def test_divider_ratios_from_printed_taps():
    figures = {"ref_cm": 0.9, "ref_hi": 1.3, "ref_lo": 0.5, "tap_hi_0": 1.1004, "tap_lo_0": 0.6992,
               "tap_hi_1": 1.0990, "tap_lo_1": 0.7002}
    ratios = characterise.divider_ratios(figures, 2)
    assert ratios[0] == pytest.approx((0.501, 0.502))
    assert ratios[1] == pytest.approx((0.4975, 0.4995))


def test_divider_ratios_refuse_missing_or_undrawn_copies():
    figures = {"ref_cm": 0.9, "ref_hi": 1.3, "ref_lo": 0.5, "tap_hi_0": 1.1, "tap_lo_0": 0.7}
    with pytest.raises(characterise.BenchError, match="tap_hi_1"):
        characterise.divider_ratios(figures, 2)
    figures.update(tap_hi_1=1.1, tap_lo_1=0.7)
    with pytest.raises(characterise.BenchError, match="drew nothing"):
        characterise.divider_ratios(figures, 2)


def test_resistor_noise_ratio_against_4ktr():
    density = math.sqrt(4 * characterise.BOLTZMANN * 300.0 * 51e3)
    assert characterise.resistor_noise_ratio({"check_ohm": 51e3, "check_density": density}, 300.0) == pytest.approx(1.0)
    assert characterise.resistor_noise_ratio({"check_ohm": 51e3, "check_density": 2 * density}, 300.0) == pytest.approx(2.0)


@pytest.mark.parametrize("text, value", [("2p", 2e-12), ("2pF", 2e-12), ("1.5meg", 1.5e6), ("10k", 1e4),
                                         ("3e-12", 3e-12), ("470f", 470e-15), ("1M", 1e-3)])
def test_spice_number(text, value):
    assert characterise.spice_number(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["", "p2", "2 p", "two"])
def test_spice_number_refuses_a_garbled_value(text):
    with pytest.raises(characterise.BenchError):
        characterise.spice_number(text)


def test_shunt_capacitance_is_the_specifications_2_pf():
    assert characterise.shunt_capacitance() == pytest.approx(2e-12)


def test_shunt_capacitance_from_a_file(tmp_path):
    path = tmp_path / "shunt.inc"
    path.write_text("* shunt\n.param sensor_shunt=3.5p\ncsensor a b {sensor_shunt}\n")
    assert characterise.shunt_capacitance(path) == pytest.approx(3.5e-12)


@pytest.mark.parametrize("text", ["* nothing\n", ".param sensor_shunt=2p\n.param sensor_shunt=3p\n",
                                  ".param sensor_shunt=2\n", ".param sensor_shunt=abc\n"])
def test_shunt_capacitance_refuses_a_garbled_file(tmp_path, text):
    path = tmp_path / "shunt.inc"
    path.write_text(text)
    with pytest.raises(characterise.BenchError):
        characterise.shunt_capacitance(path)
    with pytest.raises(characterise.BenchError):
        characterise.shunt_capacitance(tmp_path / "absent.inc")


def test_deviations_after_the_trim():
    # the model's R*f is 0.1 % low at 100 kOhm, the transistors' 0.2 % high
    model_periods = {1e6: 32e-6, 1e5: 3.2e-6 / 0.999}
    transistor_periods = {1e6: 33e-6, 1e5: 3.3e-6 / 1.002}
    found = characterise.deviations(model_periods, transistor_periods)
    mine, theirs, apart = found[1e5]
    assert mine == pytest.approx(-0.1)
    assert theirs == pytest.approx(0.2)
    assert apart == pytest.approx(100 * (0.999 / 1.002 - 1))
    assert set(found) == {1e5}


def test_labels():
    assert [characterise.label(r) for r in (1e4, 1e5, 1e6, 1e7, 1e8)] == ["10k", "100k", "1meg", "10meg", "100meg"]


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
        characterise.compose("integrator.sp", "integrator", tmp_path, THALF="16u")
    deck = characterise.compose("integrator.sp", "integrator", tmp_path, RSEN="1e6", THALF="16u")
    assert "@" not in deck.read_text()


def test_every_model_deck_takes_the_shunt_from_the_include():
    for deck in ("integrator.sp", "ramp.sp", "noise.sp"):
        text = (characterise.DECKS / deck).read_text()
        assert '.include "@ROOT@/benches/sensor_shunt.inc"' in text
        assert "cpar" not in text
    assert '.include "$ROOT/benches/sensor_shunt.inc"' in (characterise.ROOT / "benches" / "channel_fixture.inc").read_text()


def test_bench_refuses_to_run_outside_signoff(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert characterise.main() == 2
    assert "SIGNOFF_DIR" in capsys.readouterr().err


@pytest.fixture
def fake_runs(tmp_path, monkeypatch):
    """Decks composed into tmp_path and 'run' by returning the given figures."""
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    printed = {}
    def simulate(deck, expected=()):
        missing = [name for name in expected if name not in printed]
        if missing:
            raise characterise.BenchError(f"{deck.name}: no figure {missing[0]}")
        return dict(printed)
    monkeypatch.setattr(characterise, "simulate", simulate)
    return tmp_path, printed


def spectrum(path, density):
    path.write_text("".join(f" {f:.6e} {density:.6e}\n" for f in (10.0 ** (index / 4) for index in range(40))))


def test_noise_refuses_silent_poly_resistors(fake_runs):
    folder, printed = fake_runs
    for index in range(len(characterise.model.sweep_resistances())):
        spectrum(folder / f"noise_total_{index}", 2e-7)
        spectrum(folder / f"noise_quiet_{index}", 1e-7)
    density = math.sqrt(4 * characterise.BOLTZMANN * 300.0 * 51e3)
    printed.update(leakage=-1e-18, opamp_offset_dc=-3e-3, check_ohm=51e3, check_density=density)
    leakage, offset, spectra = characterise.noise(folder, 300.0)
    assert leakage == 1e-18 and offset == -3e-3 and len(spectra) == len(characterise.model.sweep_resistances())
    printed.update(check_density=0.1 * density)
    with pytest.raises(characterise.BenchError, match="poly resistor"):
        characterise.noise(folder, 300.0)


def test_comparator_noise_averages_both_thresholds_and_refuses_an_unbalanced_servo(fake_runs):
    folder, printed = fake_runs
    spectrum(folder / "comparator_noise_lo", 30e-9)
    spectrum(folder / "comparator_noise_hi", 40e-9)
    printed.update(decide_lo=1e-3, decide_hi=-2e-3)
    found = characterise.comparator_noise(folder, {"tap_lo": 0.7, "tap_hi": 1.1})
    assert found["density"][5] == pytest.approx(math.sqrt((30e-9 ** 2 + 40e-9 ** 2) / 2))
    printed.update(decide_hi=0.3)
    with pytest.raises(characterise.BenchError, match="servo"):
        characterise.comparator_noise(folder, {"tap_lo": 0.7, "tap_hi": 1.1})


def test_divider_run_writes_a_mismatch_header_and_reads_each_copy(fake_runs, monkeypatch):
    folder, printed = fake_runs
    (folder / "header.spice").write_text("* tt\n.param MC_MM_SWITCH=0\n.option seed=1\n")
    monkeypatch.setattr(characterise, "DIVIDER_COPIES", 3)
    printed.update(ref_cm=0.9, ref_hi=1.3, ref_lo=0.5, tap_hi_0=1.1, tap_lo_0=0.7, tap_hi_1=1.102, tap_lo_1=0.7,
                   tap_hi_2=1.1, tap_lo_2=0.698, tap_hi2_0=1.2, tap_lo2_0=0.6, tap_hi2_1=1.2, tap_lo2_1=0.601,
                   tap_hi2_2=1.199, tap_lo2_2=0.6)
    first, second = characterise.divider(folder)
    assert [value for pair in first for value in pair] == pytest.approx([0.5, 0.5, 0.505, 0.5, 0.5, 0.505])
    assert [value for pair in second for value in pair] == pytest.approx([0.75, 0.75, 0.75, 0.7475, 0.7475, 0.75])
    assert ".param MC_MM_SWITCH=1" in (folder / "header_mismatch.spice").read_text()
    deck = (folder / "divider.sp").read_text()
    assert "xsw2 vdda 0 vcm vhi vlo q qb gsel vexr2 vth2 rdc_sw" in deck and "header_mismatch.spice" in deck
    assert "let tap_lo2_2 = v(xsw2.tap_lo2)" in deck and "print tap_hi_2 tap_lo_2 tap_hi2_2 tap_lo2_2" in deck


def test_parameters_hold_ceff_from_the_runs_up_to_one_megohm(monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    loop = {"capacitance": 21e-12, "gain": 1300.0, "rz": 1310.0, "sum_hi": 0.9, "sum_lo": 0.899,
            "level_hi": 1.3, "level_lo": 0.5, "delay_rise": 4e-9, "delay_fall": 4e-9,
            "excursion_rise": 1e-9, "excursion_fall": 2e-9}
    loops = {r: dict(loop, ceff=21e-12 * (1 - r / 1e9)) for r in (1e4, 1e5, 1e6, 1e7, 1e8)}
    levels = {"ref_cm": 0.9, "ref_hi": 1.3, "ref_lo": 0.5, "tap_hi": 1.1, "tap_lo": 0.7}
    delays = {"rise": ([1e3, 1e4], [0.0, 5e-9]), "fall": ([1e3, 1e4], [0.0, 6e-9])}
    data = characterise.parameters(levels, {"trip_hi": 1.1, "trip_lo": 0.7}, delays, loops, 2e-12)
    assert data["ceff"]["at"] == [1e4, 1e5, 1e6]
    assert data["sum_hi"]["at"] == [1e4, 1e5, 1e6, 1e7, 1e8]
    params = characterise.model.from_dict(data)
    assert params.ceff(1e8) == pytest.approx(21e-12 * (1 - 1e-3))


# second threshold

def taps_at_both_thresholds(**changes):
    found = {"ref_cm": 0.9, "ref_hi": 1.3, "ref_lo": 0.5, "exr_hi": 1.3, "exr_lo": 0.5,
             "tap_lo": 0.7, "tap_hi": 1.1, "tap_lo2": 0.6, "tap_hi2": 1.2}
    found.update(changes)
    return found


def test_taps_at_both_thresholds(fake_runs):
    folder, printed = fake_runs
    printed.update(taps_at_both_thresholds())
    assert characterise.taps(folder)["tap_hi2"] == 1.2
    assert "alter vgsel dc=$&supply" in (folder / "taps.sp").read_text()
    printed.update(tap_hi2=1.05)
    with pytest.raises(characterise.BenchError, match="order"):
        characterise.taps(folder)
    del printed["tap_lo2"]
    with pytest.raises(characterise.BenchError, match="tap_lo2"):
        characterise.taps(folder)


def test_ramps_at_the_second_threshold_take_its_taps_with_gsel_high(fake_runs, monkeypatch):
    # the comparator 'decides' at the expected crossing 0.2 mV past the tap it is given
    folder, printed = fake_runs
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    decks = []
    def simulate(deck, expected=()):
        decks.append(deck.read_text())
        (folder / "ramp").write_text("")
        return {}
    def ramp_level(path, edge, slope, level):
        text = decks[-1]
        tap = float(text.split("v(xcore.vth)=")[1].split()[0])
        start = float(text.split("v(xcore.vout)=")[1].split()[0])
        sign = 1 if edge == "rise" else -1
        return tap + sign * 2e-4, slope, abs(start - tap) / abs(slope)
    monkeypatch.setattr(characterise, "simulate", simulate)
    monkeypatch.setattr(characterise, "ramp_level", ramp_level)
    loops = {r: {"sum_hi": 0.9, "sum_lo": 0.9, "capacitance": 20e-12, "rz": 0.0}
             for r in characterise.SLOPE_RESISTANCES}
    levels = taps_at_both_thresholds()
    trips, _ = characterise.ramps(folder, levels, 0.4, loops, threshold=2)
    assert trips == pytest.approx({"trip_lo": 0.5998, "trip_hi": 1.2002})
    assert all("vgsel gsel 0 {vdd}" in text for text in decks) and len(decks) == 10
    # each ramp starts as far from its tap as at G1
    assert {text.split("v(xcore.vout)=")[1].split()[0] for text in decks} == {"0.8", "1"}
    assert (folder / "ramp_fall_100meg_g2.data").is_file()
    decks.clear()
    trips, _ = characterise.ramps(folder, levels, 0.4, loops)
    assert trips == pytest.approx({"trip_lo": 0.6998, "trip_hi": 1.1002})
    assert all("vgsel gsel 0 0\n" in text for text in decks)
    assert {text.split("v(xcore.vout)=")[1].split()[0] for text in decks} == {"0.9"}


def test_divider_pairs_from_printed_taps():
    figures = {"ref_cm": 0.9, "ref_hi": 1.3, "ref_lo": 0.5, "tap_hi_0": 1.1004, "tap_lo_0": 0.6992,
               "tap_hi2_0": 1.2008, "tap_lo2_0": 0.5996, "tap_hi_1": 1.0990, "tap_lo_1": 0.7002,
               "tap_hi2_1": 1.1990, "tap_lo2_1": 0.6}
    first, second = characterise.divider_pairs(figures, 2)
    assert first[0] == pytest.approx((0.501, 0.502))
    assert second[0] == pytest.approx((0.752, 0.751))
    assert second[1] == pytest.approx((0.7475, 0.75))


@pytest.mark.parametrize("change, message", [
    ({"tap_hi2_1": None}, "tap_hi2_1"),
    ({"tap_lo2_0": 0.75}, "out of order"),
    ({"tap_hi2_0": 1.35}, "out of order"),
    ({"tap_hi2_1": 1.2, "tap_lo2_1": 0.6}, "drew nothing"),
])
def test_divider_pairs_refuse_a_garbled_print(change, message):
    figures = {"ref_cm": 0.9, "ref_hi": 1.3, "ref_lo": 0.5, "tap_hi_0": 1.1004, "tap_lo_0": 0.6992,
               "tap_hi2_0": 1.2, "tap_lo2_0": 0.6, "tap_hi_1": 1.0990, "tap_lo_1": 0.7002,
               "tap_hi2_1": 1.1990, "tap_lo2_1": 0.6003}
    for name, value in change.items():
        if value is None:
            del figures[name]
        else:
            figures[name] = value
    with pytest.raises(characterise.BenchError, match=message):
        characterise.divider_pairs(figures, 2)


@pytest.mark.parametrize("line", ["tap_hi2_0 = 1.2x", "tap_hi2_0 =", "tap_lo2_0 = 6.0e-01 tap_hi2_0"])
def test_a_garbled_divider_print_fails(tmp_path, monkeypatch, line):
    deck = tmp_path / "divider.sp"
    deck.write_text("* divider\n")
    class Done:
        returncode = 0
    def run(command, cwd, stdout, stderr):
        stdout.write(f"ref_cm = 0.9\nref_hi = 1.3\nref_lo = 0.5\n{line}\n")
        return Done()
    monkeypatch.setattr(characterise.subprocess, "run", run)
    with pytest.raises(characterise.BenchError, match="tap_"):
        characterise.simulate(deck, ("ref_cm",))


def test_gsel_must_rise_inside_the_dropped_period(tmp_path):
    # cycles of 32 us from 31 us, the first at G2 from 110 us; gsel rises 60 ns after 63 us
    characterise.check_gsel((31e-6, 32e-6), (110e-6, 52e-6), 63.06e-6)
    for rise in (62e-6, 111e-6, 30e-6):
        with pytest.raises(characterise.BenchError, match="gsel"):
            characterise.check_gsel((31e-6, 32e-6), (110e-6, 52e-6), rise)


def test_gsel_rise_from_a_waveform(tmp_path):
    times = [index * 1e-6 for index in range(200)]
    once = [(t, 0.0, t, 1.8 if t > 63e-6 else 0.0) for t in times]
    path = tmp_path / "fine_dual_1meg"
    path.write_text("".join(" ".join(f"{v:.6e}" for v in row) + "\n" for row in once))
    assert characterise.gsel_rise(path, 0.9) == pytest.approx(63.5e-6)
    twice = [(t, 0.0, t, 1.8 if 63e-6 < t < 80e-6 or t > 90e-6 else 0.0) for t in times]
    path.write_text("".join(" ".join(f"{v:.6e}" for v in row) + "\n" for row in twice))
    with pytest.raises(characterise.BenchError, match="2 times"):
        characterise.gsel_rise(path, 0.9)
    path.write_text("".join(f"{t:.6e} 0 {t:.6e} 0\n" for t in times))
    with pytest.raises(characterise.BenchError, match="0 times"):
        characterise.gsel_rise(path, 0.9)


def test_dual_deck_drives_gsel_and_takes_both_cycles(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    deck = characterise.compose("channel_dual.sp", "channel_dual_1meg", tmp_path, FIXTURE="fixture.inc",
                                RSEN="1e6", TAG="dual_1meg", TSTOP="1.7e-4").read_text()
    assert not re.search(r"@[A-Z_]+@", deck)
    assert "benches/gsel_drive.inc" in deck and "gsel_static" not in deck
    assert "--through-fall 4" in deck and "--from-fall" in deck and "--after $&after" in deck
    assert "wrdata fine_dual_1meg v(osc) v(gsel)" in deck
    assert "benches/gsel_static.inc" in (characterise.DECKS / "channel.sp").read_text()


def test_parameters_carry_the_second_threshold(monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    loop = {"capacitance": 20e-12, "gain": 1e12, "rz": 1300.0, "sum_hi": 0.9, "sum_lo": 0.9,
            "level_hi": 1.3, "level_lo": 0.5, "delay_rise": 0.0, "delay_fall": 0.0,
            "excursion_rise": 0.0, "excursion_fall": 0.0, "ceff": 0.0}
    loops = {r: dict(loop) for r in (1e4, 1e5, 1e6, 1e7, 1e8)}
    levels = taps_at_both_thresholds()
    delays = {"rise": ([1e3, 1e4], [0.0, 0.0]), "fall": ([1e3, 1e4], [0.0, 0.0])}
    delays2 = {"rise": ([1e3, 1e4], [5e-9, 5e-9]), "fall": ([1e3, 1e4], [0.0, 0.0])}
    data = characterise.parameters(levels, {"trip_hi": 1.1, "trip_lo": 0.7}, delays, loops, 2e-12,
                                   second=({"trip_hi": 1.2, "trip_lo": 0.6}, delays2))
    params = characterise.model.from_dict(data)
    assert characterise.model.period(params, 1e6) == pytest.approx(32e-6, rel=1e-9)
    assert characterise.model.period(params, 1e6, 2) == pytest.approx(52e-6 + 2 * 5e-9, rel=1e-9)
    without = characterise.parameters(levels, {"trip_hi": 1.1, "trip_lo": 0.7}, delays, loops, 2e-12)
    with pytest.raises(characterise.model.ModelError, match="G2"):
        characterise.model.period(characterise.model.from_dict(without), 1e6, 2)


def test_loop_run_guard_sits_on_the_upper_g2_tap_of_its_own_references():
    # the core's comparator starts on the tap that gsel high selects from references at vcm +- 1.75 va
    text = (characterise.DECKS / "integrator.sp").read_text()
    core = next(line for line in text.splitlines() if line.startswith("xcore "))
    assert core.split()[-2] == "vdda"
    scale = float(re.search(r"vhi_core hi_core_s 0 \{vcm \+ ([\d.]+) \* va\}", text).group(1))
    start = float(re.search(r"v\(xcore\.vth\)=\{vcm \+ ([\d.]+) \* va\}", text).group(1))
    assert start == pytest.approx(characterise.model.SECOND_RATIO * scale)
