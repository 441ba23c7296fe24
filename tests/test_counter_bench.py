import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).parents[1]
BENCHES = ROOT / "benches"
sys.dont_write_bytecode = True
sys.path.insert(0, str(BENCHES))

import counter_reset  # noqa: E402
import counter_tb  # noqa: E402

HEADER = "corner,resistance_ohm,period_ns,high_ns,rf_ohm_hz,period_g2_ns,high_g2_ns"
CAPS = {"tt": 20e-12, "ss": 22.7e-12, "ff": 18e-12}


def table_rows():
    rows = []
    for corner, cap in CAPS.items():
        for step in range(21):
            ohms = 10 ** (4 + step / 4)
            period_ns = 4 * ohms * (0.5 * cap - 2e-12) * 1e9
            period_g2_ns = 4 * ohms * (0.75 * cap - 2e-12) * 1e9
            rows.append(f"{corner},{ohms:.6g},{period_ns:.6g},{period_ns / 2:.6g},{ohms / period_ns:.6g},"
                        f"{period_g2_ns:.6g},{period_g2_ns / 2:.6g}")
    return rows


def write_table(path, rows, header=HEADER):
    path.write_text("# model sweep\n" + header + "\n" + "\n".join(rows) + "\n")
    return path


def run_bench(tmp_path, table):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path / "run"))
    return subprocess.run([sys.executable, str(BENCHES / "counter_tb.py"), "--table", str(table)],
                          capture_output=True, text=True, cwd=ROOT, env=env)


def test_table_skips_comments_and_extra_columns(tmp_path):
    table = counter_tb.read_table(write_table(tmp_path / "sweep.csv", table_rows()))
    assert sorted(table) == ["ff", "ss", "tt"]
    ohms, period_ps, high_ps, period_g2_ps, high_g2_ps = table["tt"][0]
    assert ohms == 10e3
    assert period_ps == pytest.approx(320e3)
    assert high_ps == pytest.approx(160e3)
    assert period_g2_ps == pytest.approx(520e3)
    assert high_g2_ps == pytest.approx(260e3)
    assert table["ss"][-1][0] == pytest.approx(1e9)


@pytest.mark.parametrize("damage", [
    lambda rows: rows[:1] + [rows[1].replace("tt,", "typ,")] + rows[2:],
    lambda rows: rows[:3] + [rows[3].rsplit(",", 3)[0]] + rows[4:],
    lambda rows: rows[:5] + [rows[5].replace(rows[5].split(",")[2], "fast")] + rows[6:],
    lambda rows: rows[:7] + [rows[7].replace(rows[7].split(",")[2], "nan")] + rows[8:],
    lambda rows: [row for row in rows if not row.startswith("ss,1e+09")],
    lambda rows: rows + rows[-1:],
], ids=["corner", "short_row", "text", "nan", "no_ss_1gohm", "duplicate"])
def test_damaged_table_is_refused(tmp_path, damage):
    path = write_table(tmp_path / "sweep.csv", damage(table_rows()))
    with pytest.raises(counter_tb.BenchError):
        counter_tb.read_table(path)


def test_table_without_a_column_is_refused(tmp_path):
    path = write_table(tmp_path / "sweep.csv", table_rows(), header=HEADER.replace("high_ns", "duty"))
    with pytest.raises(counter_tb.BenchError):
        counter_tb.read_table(path)


@pytest.mark.parametrize("column", ["period_g2_ns", "high_g2_ns"])
def test_table_without_a_g2_column_is_refused(tmp_path, column):
    path = write_table(tmp_path / "sweep.csv", table_rows(), header=HEADER.replace(column, "spare"))
    with pytest.raises(counter_tb.BenchError, match=column):
        counter_tb.read_table(path)


def test_short_g2_phase_is_refused(tmp_path):
    rows = table_rows()
    fields = rows[0].split(",")
    fields[-1] = "40"
    path = write_table(tmp_path / "sweep.csv", [",".join(fields)] + rows[1:])
    with pytest.raises(counter_tb.BenchError, match="two clock cycles"):
        counter_tb.read_table(path)


def test_runner_fails_on_table_without_g2_columns(tmp_path):
    header = HEADER.rsplit(",", 2)[0]
    path = write_table(tmp_path / "sweep.csv", [row.rsplit(",", 2)[0] for row in table_rows()], header=header)
    done = run_bench(tmp_path, path)
    assert done.returncode != 0
    assert "period_g2_ns" in done.stderr
    assert "failures" not in done.stdout


def test_stimulus_is_read_by_the_testbench_grammar(tmp_path):
    table = counter_tb.read_table(write_table(tmp_path / "sweep.csv", table_rows()))
    cases = {}
    for part in counter_tb.PARTS:
        stimulus = counter_tb.build(table, part)
        lines = stimulus.text().splitlines()
        assert lines[0].startswith("start ") and lines[-1] == "end"
        for line in lines[1:-1]:
            words = line.split()
            assert (words[0], len(words)) in {("case", 2), ("row", 5), ("high", 3), ("low", 3), ("period", 3),
                                              ("overflow", 1)}, line
        cases[part] = [line.split()[1] for line in lines if line.startswith("case ")]
        assert stimulus.overflows == {"short": 0, "long": 2}[part]
    # both parts start from the same release, and share no other case
    assert cases["short"][0] == cases["long"][0] == "reset_high"
    assert not set(cases["short"][1:]) & set(cases["long"][1:])
    assert {"overflow", "dual_overflow", "sweep_tt", "dual_sweep_ff"} <= set(cases["long"])
    with pytest.raises(counter_tb.BenchError):
        counter_tb.build(table, "middle")
    assert counter_tb.group_periods(3) == 4 * 64 + 2


def test_runner_fails_on_garbled_table(tmp_path):
    path = tmp_path / "sweep.csv"
    path.write_text(HEADER + "\ntt,10k,320,160,0\n")
    done = run_bench(tmp_path, path)
    assert done.returncode != 0
    assert "failures" not in done.stdout


def test_runner_fails_on_missing_table(tmp_path):
    done = run_bench(tmp_path, tmp_path / "absent.csv")
    assert done.returncode != 0
    assert "failures" not in done.stdout


def test_runner_refuses_to_run_without_signoff_dir(tmp_path):
    env = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    for runner in ("counter_tb.py", "counter_reset.py"):
        done = subprocess.run([sys.executable, str(BENCHES / runner)], capture_output=True, text=True,
                              cwd=ROOT, env=env)
        assert done.returncode != 0
        assert "SIGNOFF_DIR" in done.stderr
        assert "=" not in done.stdout


SUMMARY = """case reset_high valids 4 checks 20 failures 1
FAIL reset_high at 13.890625 us: valid with code 75 ovf 0 and no complete gate behind it
counter_tb lines = 10
counter_tb edges = 24
counter_tb simulated_us = 31
counter_tb gates = 4
counter_tb overflows = 0
counter_tb valids = 5
counter_tb checks = 20
counter_tb failures = 1
counter_tb end
"""


def test_summary_is_read():
    failures, cases, figures = counter_tb.parse(SUMMARY)
    assert len(failures) == 1 and len(cases) == 1
    assert figures["failures"] == 1 and figures["checks"] == 20


@pytest.mark.parametrize("log", [
    SUMMARY.replace("counter_tb end\n", ""),
    SUMMARY.replace("counter_tb failures = 1\n", ""),
    SUMMARY.replace("counter_tb failures = 1", "counter_tb failures = 0"),
    SUMMARY.replace("counter_tb checks = 20", "counter_tb checks = 0"),
    SUMMARY + "VCD info: dumpfile opened\n",
    "ERROR stimulus line 3 unreadable\n" + SUMMARY,
    SUMMARY.replace("counter_tb gates = 4", "counter_tb gates = four"),
    SUMMARY.replace("counter_tb simulated_us = 31\n", ""),
    SUMMARY.replace("valids 4 checks 20 failures 1", "valids 4 failures 1"),
])
def test_bad_summary_is_refused(log):
    with pytest.raises(counter_tb.BenchError):
        counter_tb.parse(log)


RESET = """counter_reset samples = 1829
counter_reset valids = 14
counter_reset g2_codes = 4
counter_reset unknown code 1 valid 0 ovf 0 gsel 0 tag_g2 1 tag_pos 0
counter_reset unknown_outputs = 2
counter_reset end
"""


def test_reset_summary_is_read():
    figures, ports = counter_reset.parse(RESET)
    assert figures["unknown_outputs"] == 2 and ports["code"] == 1 and ports["tag_g2"] == 1


@pytest.mark.parametrize("log", [
    RESET.replace("counter_reset end\n", ""),
    RESET.replace("counter_reset unknown_outputs = 2", "counter_reset unknown_outputs = 1"),
    RESET.replace("counter_reset samples = 1829", "counter_reset samples = 0"),
    RESET.replace("counter_reset g2_codes = 4", "counter_reset g2_codes = 0"),
    RESET.replace("counter_reset g2_codes = 4\n", ""),
    RESET.replace("counter_reset unknown code 1 valid 0 ovf 0 gsel 0 tag_g2 1 tag_pos 0\n", ""),
    RESET.replace(" gsel 0 tag_g2 1 tag_pos 0", ""),
    "x" + RESET,
])
def test_bad_reset_summary_is_refused(log):
    with pytest.raises(counter_tb.BenchError):
        counter_reset.parse(log)
