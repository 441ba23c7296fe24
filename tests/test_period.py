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


def test_reach_is_a_share_of_the_period_or_fifty_fine_steps():
    assert period.reach(32e-6, 1e6) == pytest.approx(128e-9)
    assert period.reach(3.2e-6, 1e6) == pytest.approx(25e-9)
    assert period.reach(320e-9, 1e4) == pytest.approx(5e-9)
    assert period.reach(320e-6, 1e7) == pytest.approx(1.28e-6)
    assert period.reach(3.2e-3, 1e8) == pytest.approx(12.8e-6)
    with pytest.raises(ValueError):
        period.reach(0.0, 1e6)


def test_command_line_cycle():
    done = run("cycle", WAVE, "--level", 0.9, "--after", 0, "--period", PERIOD)
    assert done.returncode == 0
    start, length = map(float, done.stdout.split())
    assert start == pytest.approx(0.5e-6 + PERIOD, rel=1e-4)
    assert length == pytest.approx(PERIOD, rel=1e-4)
    done = run("cycle", WAVE, "--level", 0.9, "--period", PERIOD, "--reference", WAVE, "--resistance", 1e6)
    assert done.returncode == 0
    assert float(done.stdout.split()[0]) == pytest.approx(0.5e-6 + PERIOD, rel=1e-4)
    done = run("cycle", WAVE, "--level", 0.9, "--period", PERIOD, "--reference", WAVE)
    assert done.returncode != 0 and "--resistance" in done.stderr and done.stdout == ""


def test_command_line_cycle_fails_on_runt_and_garbage():
    for case in (SPLIT, CASES / "osc_garbled.txt", CASES / "absent.txt"):
        done = run("cycle", case, "--level", 0.9, "--after", 0, "--period", PERIOD)
        assert done.returncode != 0 and done.stdout == ""


def test_command_line_marks(tmp_path):
    raw = tmp_path / "marks.raw"
    # 1 MOhm asks for 0.5 ns steps, and 50 of them, 25 ns, reach further than a 250th of 3.2 us
    done = run("marks", WAVE, "--level", 0.9, "--period", PERIOD, "--resistance", 1e6, "--stop", 14e-6,
               "--out", raw)
    assert done.returncode == 0
    text = raw.read_text().splitlines()
    count = int(text[5].split(":")[1])
    numbers = [float(line.split()[1]) for line in text[9:]]
    assert len(numbers) == count and count % 2 == 0
    assert numbers[0] == 0.0 and numbers[-2] == pytest.approx(14e-6)
    # nine crossings in 4.3 periods, 101 breakpoints each, and both ends
    assert count // 2 == 9 * 101 + 2


def test_command_line_marks_fails_on_garbage(tmp_path):
    raw = tmp_path / "marks.raw"
    done = run("marks", CASES / "osc_garbled.txt", "--level", 0.9, "--period", PERIOD, "--resistance", 1e6,
               "--stop", 14e-6, "--out", raw)
    assert done.returncode != 0 and not raw.exists()


DECK = CASES / "channel_run.sp"


def test_counter_is_split_from_the_channel():
    text = period.split_counter(DECK.read_text())
    names = [line.split()[0] for line in text.splitlines()[1:] if line.strip()]
    assert {".subckt", "vosc", "rosc", ".ends", "xsource", "cosc", "+", "vmark", "rmark", ".param"} <= set(names)
    for gone in ("aadc", "agate", "adac", "aclock", "vclock_control", "rclk", "cclk", "vrst", "rrst", "crst", "vnsel",
                 ".control",
                 "tran", ".endc", ".end"):
        assert gone not in names
    assert ".model" not in names
    assert text.splitlines()[0] == DECK.read_text().splitlines()[0]


def test_coarse_deck_runs_the_probe_alone():
    text = period.coarse_deck(DECK.read_text(), stop=14e-6, step=3.2e-10, largest=3.2e-9, wave="coarse")
    control = text[text.index(".control"):].splitlines()
    assert "tran 3.200000e-10 1.400000e-05 0 3.200000e-09" in control
    assert "wrdata coarse v(osc)" in control
    assert control[-1] == ".end" and text.count(".control") == 1


def test_counter_that_drives_an_analog_load_is_refused():
    with pytest.raises(period.DeckError, match="rsense reads valid"):
        period.split_counter((CASES / "channel_run_loaded.sp").read_text())


@pytest.mark.parametrize("change, reason", [
    (("agate [dosc drst] dvalid gate", "agate [dosc drst] dvalid missing"), "not in the deck"),
    ((".model gate d_and", ".model gate gain"), "can't sort"),
    ((".endc\n", ""), "without its .endc"),
    (("rmark mark 0 1meg", "rmark mark 0 1meg\nrprobe clk_s osc 1meg"), "reads clk_s, which a code model drives"),
    (("rmark mark 0 1meg", "rmark mark"), "fewer than 2 nodes"),
    (("rmark mark 0 1meg", "tline mark 0 out 0 z0=50 td=1n"), "kind 't'"),
    (("xsource osc source\ncosc osc 0", "xsource other source\ncosc other 0"), "connected to osc"),
])
def test_garbled_deck_is_refused(change, reason):
    old, new = change
    text = DECK.read_text()
    assert old in text
    with pytest.raises(period.DeckError, match=reason):
        period.split_counter(text.replace(old, new))


def test_deck_without_a_counter_is_refused():
    text = "\n".join(line for line in DECK.read_text().splitlines() if not line.startswith("a"))
    with pytest.raises(period.DeckError, match="no code model"):
        period.split_counter(text)


def test_element_nodes():
    assert period.element_nodes("rload a b 1k") == ["a", "b"]
    assert period.element_nodes("vclk clk_s 0 pulse(0 {vdd} 0 1n 1n 14n 31n)") == ["clk_s", "0"]
    assert period.element_nodes("xdut vdda 0 osc rdc_channel w=2") == ["vdda", "0", "osc"]
    assert period.element_nodes("ebuf out 0 in 0 2") == ["out", "0", "in", "0"]
    assert period.element_nodes("eout out 0 vol='v(in) * 2'") == ["out", "0"]
    assert period.element_nodes("m1 d g s b nch w=1 l=1") == ["d", "g", "s", "b"]


def test_fine_stop_closes_after_the_first_gate():
    found = [(1e-6, "rise"), (2e-6, "fall"), (4e-6, "rise"), (5e-6, "fall"), (7e-6, "rise"), (8e-6, "fall")]
    # the gate opens at the rise at 4 us and closes at 7 us
    assert period.fine_stop(found, 20e-6, 30e-9, after=2.1e-6, tail=0.5e-6) == pytest.approx(7.53e-6)
    assert period.fine_stop(found, 7.2e-6, 30e-9, after=2.1e-6, tail=0.5e-6) == pytest.approx(7.2e-6)
    assert period.fine_stop(found, 20e-6, 30e-9) == 20e-6
    with pytest.raises(period.WaveformError):
        period.fine_stop(found, 20e-6, 30e-9, after=5e-6, tail=0.5e-6)


def test_marks_leave_out_reversals_after_the_stop():
    found = [(1e-6, "rise"), (2e-6, "fall")]
    pairs = period.marks(found, reach=10e-9, step=1e-9, stop=1.5e-6)
    times = pairs[0::2]
    assert max(times) == 1.5e-6 and len(times) == 21 + 2
    assert times == sorted(times)


def test_command_line_coarse_runs_the_channel_alone(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text(DECK.read_text())
    raw = tmp_path / "marks.raw"
    done = run("coarse", deck, "--wave", tmp_path / "coarse", "--level", 0.9, "--period", PERIOD,
               "--resistance", 1e5, "--stop", 14e-6, "--after", 2.1e-6, "--tail", 0.5e-6, "--out", raw)
    assert done.returncode == 0, done.stderr
    # the gate runs from the rise at 3.71 us to the one at 6.91 us, then the 12.8 ns reach and the tail
    assert float(done.stdout) == pytest.approx(6.91e-6 + 12.8e-9 + 0.5e-6, rel=1e-3)
    coarse = (tmp_path / "coarse.sp").read_text()
    assert "aadc" not in coarse and "aclock" not in coarse and "rclk" not in coarse
    found = period.reversals(*period.read_wrdata(tmp_path / "coarse"), 0.9)
    assert [round(time * 1e6, 2) for time, _ in found[:3]] == [0.51, 1.47, 3.71]
    # five reversals before the stop, 257 steps of 0.1 ns across each window, and both ends
    count = int(raw.read_text().splitlines()[5].split(":")[1])
    assert count == 2 * (5 * 257 + 2)


def test_command_line_coarse_fails_on_a_bad_deck(tmp_path):
    raw = tmp_path / "marks.raw"
    arguments = ("--wave", tmp_path / "coarse", "--level", 0.9, "--period", PERIOD, "--resistance", 1e5,
                 "--stop", 14e-6, "--out", raw)
    deck = tmp_path / "run.sp"
    for text in ((CASES / "channel_run_loaded.sp").read_text(),
                 DECK.read_text().replace("rosc osc_s out 1k", "rosc osc_s out {undefined}")):
        deck.write_text(text)
        done = run("coarse", deck, *arguments)
        assert done.returncode != 0 and done.stdout == "" and not raw.exists()
    done = run("coarse", tmp_path / "absent.sp", *arguments)
    assert done.returncode != 0 and "no such file" in done.stderr
    fresh = tmp_path / "fresh"
    fresh.mkdir()
    (fresh / "run.sp").write_text(DECK.read_text())
    done = run("coarse", fresh / "run.sp", *arguments, "--after", 2.1e-6, "--tail=-5e-7")
    assert done.returncode != 0 and "tail" in done.stderr and not (fresh / "coarse.sp").exists()


def test_command_line_cycle_refuses_a_reversal_outside_every_window(tmp_path):
    times, values = period.read_wrdata(WAVE)
    moved = tmp_path / "reference.txt"
    # the reference's second fall comes ten samples (100 ns) late, beyond the 25 ns reach
    fall = 0.5e-6 + PERIOD + 0.96e-6
    late = [values[index - 10] if abs(time - fall) < 200e-9 else value
            for index, (time, value) in enumerate(zip(times, values))]
    rows = [f"{time:.9e} {value:.9e}" for time, value in zip(times, late)]
    moved.write_text("\n".join(rows) + "\n")
    done = run("cycle", WAVE, "--level", 0.9, "--period", PERIOD, "--reference", moved, "--after", 0,
               "--resistance", 1e6)
    assert done.returncode != 0 and "outside every fine-step window" in done.stderr and done.stdout == ""
    # the gate opens after the moved fall, and the fall is still checked
    done = run("cycle", WAVE, "--level", 0.9, "--period", PERIOD, "--reference", moved, "--after", 2.5 * PERIOD,
               "--first-rise", "--resistance", 1e6)
    assert done.returncode != 0 and "outside every fine-step window" in done.stderr
    done = run("cycle", WAVE, "--level", 0.9, "--period", PERIOD, "--reference", WAVE, "--after", 2.5 * PERIOD,
               "--first-rise", "--resistance", 1e6)
    assert done.returncode == 0


def test_edge_stop_counts_edges_of_one_kind_after_the_time():
    found = [(1e-6, "fall"), (2e-6, "rise"), (3e-6, "fall"), (4e-6, "rise"), (5e-6, "fall"), (6e-6, "rise")]
    assert period.edge_stop(found, 1, 0.0, 1e-8) == pytest.approx(2e-6 + 1e-8)
    assert period.edge_stop(found, 2, 2.5e-6, 1e-8) == pytest.approx(6e-6 + 1e-8)
    assert period.edge_stop(found, 2, 0.0, 1e-8, "fall") == pytest.approx(3e-6 + 1e-8)
    with pytest.raises(period.WaveformError):
        period.edge_stop(found, 3, 2.5e-6, 1e-8)
    with pytest.raises(ValueError):
        period.edge_stop(found, 0, 0.0, 1e-8)


def test_cycle_from_a_fall_runs_to_the_next_fall():
    found = [(1e-6, "fall"), (2e-6, "rise"), (3.1e-6, "fall"), (4e-6, "rise"), (5.3e-6, "fall")]
    assert period.cycle(found, 0.5e-6, from_fall=True) == pytest.approx((1e-6, 2.1e-6))
    assert period.cycle(found, 1.5e-6, from_fall=True) == pytest.approx((3.1e-6, 2.2e-6))
    # rise to rise from the first fall, as before
    assert period.cycle(found, 0.5e-6) == pytest.approx((2e-6, 2e-6))
    with pytest.raises(period.WaveformError):
        period.cycle(found, 3.5e-6, from_fall=True)


def test_command_line_marks_through_a_rise(tmp_path):
    raw = tmp_path / "marks.raw"
    # rises at 0.5 us and 3.7 us follow a twentieth of the period; the second plus the 25 ns reach ends the marks
    # (a 250th of 3.2 us is less than fifty 0.5 ns steps)
    done = run("marks", WAVE, "--level", 0.9, "--period", PERIOD, "--resistance", 1e6, "--stop", 14e-6,
               "--out", raw, "--through-rise", 2)
    assert done.returncode == 0
    assert float(done.stdout) == pytest.approx(3.7e-6 + 25e-9, rel=1e-4)
    numbers = [float(line.split()[1]) for line in raw.read_text().splitlines()[9:]]
    assert max(numbers) == pytest.approx(3.7e-6 + 25e-9, rel=1e-4)

    done = run("marks", WAVE, "--level", 0.9, "--period", PERIOD, "--resistance", 1e6, "--stop", 14e-6,
               "--out", raw, "--through-rise", 9)
    assert done.returncode != 0 and not raw.exists()


def test_debounce_takes_out_a_split_reversal_with_both_its_edges():
    found = [(1e-6, "fall"), (2e-6, "rise"), (2.01e-6, "fall"), (2.02e-6, "rise"), (3e-6, "fall"), (4e-6, "rise")]
    assert period.debounce(found, 0.1e-6) == [(1e-6, "fall"), (2e-6, "rise"), (3e-6, "fall"), (4e-6, "rise")]
    # chatter at the start, a short level followed by a whole one, goes with both its edges
    start = [(7e-9, "fall"), (28e-9, "rise"), (2e-6, "fall"), (3.7e-6, "rise")]
    assert period.debounce(start, 0.1e-6) == [(2e-6, "fall"), (3.7e-6, "rise")]
    # a short level at the very end goes the same way
    tail = found[:2] + [(2.01e-6, "fall")]
    assert period.debounce(tail, 0.1e-6) == found[:1]
    # whole levels are kept as they are
    assert period.debounce(found[:2] + found[4:], 0.1e-6) == found[:2] + found[4:]


def test_fine_stop_closes_after_the_last_of_several_gates():
    found = [(t, "rise") for t in (1e-6, 3e-6, 5e-6, 7e-6)] + [(t, "fall") for t in (2e-6, 4e-6, 6e-6)]
    found.sort()
    assert period.fine_stop(found, 20e-6, 1e-8, after=0.5e-6, tail=1e-7, gates=3) == pytest.approx(7e-6 + 1.1e-7)
    with pytest.raises(period.WaveformError):
        period.fine_stop(found, 20e-6, 1e-8, after=0.5e-6, tail=1e-7, gates=4)
    with pytest.raises(ValueError):
        period.fine_stop(found, 20e-6, 1e-8, after=0.5e-6, tail=1e-7, gates=0)


def test_strip_control_keeps_the_counter():
    text = DECK.read_text()
    kept = period.strip_control(text)
    assert ".control" not in kept and ".endc" not in kept
    assert "aadc" in kept and "aclock" in kept and "xsource osc source" in kept
    assert kept.splitlines()[0] == text.splitlines()[0]
    with pytest.raises(period.DeckError):
        period.strip_control("title\n.control\nop\n")


def test_command_line_rises_lists_the_rising_edges(tmp_path):
    done = run("rises", WAVE, "--level", 0.9, "--period", PERIOD, "--after", 1e-6, "--count", 3,
               "--reference", WAVE, "--resistance", 1e6)
    assert done.returncode == 0, done.stderr
    rises = [float(word) for word in done.stdout.split()]
    assert rises == pytest.approx([0.5e-6 + PERIOD, 0.5e-6 + 2 * PERIOD, 0.5e-6 + 3 * PERIOD], rel=1e-4)
    done = run("rises", WAVE, "--level", 0.9, "--period", PERIOD, "--after", 1e-6, "--count", 9,
               "--reference", WAVE, "--resistance", 1e6)
    assert done.returncode != 0 and done.stdout == ""
    done = run("rises", SPLIT, "--level", 0.9, "--period", PERIOD, "--after", 0, "--count", 2,
               "--reference", SPLIT, "--resistance", 1e6)
    assert done.returncode != 0 and done.stdout == ""


def test_command_line_marks_through_a_fall(tmp_path):
    raw = tmp_path / "marks.raw"
    # falls at 1.46 us and 4.66 us; the second plus the 25 ns reach ends the marks
    done = run("marks", WAVE, "--level", 0.9, "--period", PERIOD, "--resistance", 1e6, "--stop", 14e-6,
               "--out", raw, "--through-fall", 2)
    assert done.returncode == 0, done.stderr
    assert float(done.stdout) == pytest.approx(4.66e-6 + 25e-9, rel=1e-3)
    done = run("marks", WAVE, "--level", 0.9, "--period", PERIOD, "--resistance", 1e6, "--stop", 14e-6,
               "--out", raw, "--through-fall", 2, "--through-rise", 2)
    assert done.returncode != 0 and not raw.exists()
    done = run("cycle", WAVE, "--level", 0.9, "--period", PERIOD, "--from-fall", "--reference", WAVE,
               "--resistance", 1e6)
    assert done.returncode == 0
    start, length = map(float, done.stdout.split())
    assert start == pytest.approx(1.46e-6, rel=1e-3) and length == pytest.approx(PERIOD, rel=1e-4)
