import csv

from rdc import records

DECK_LOG = """Note: Compatibility modes selected: hs a
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
sum_max             =  1.198231e+00 at=  3.360132e-06
rf_1meg = 2.89466E+10
dev_100k_pct = 0.117385
"""


def make_run(folder, bench, run, text, log="run.log"):
    place = folder / "spec" / bench / run
    place.mkdir(parents=True)
    (place / log).write_text(text)


def read(path):
    lines = path.read_text().splitlines()
    comments = [line for line in lines if line.startswith("#")]
    rows = list(csv.DictReader(line for line in lines if not line.startswith("#")))
    return comments, [(row["bench"], row["run"], row["figure"], row["value"]) for row in rows]


def test_good_folder(tmp_path):
    folder = tmp_path / "signoff"
    make_run(folder, "linearity", "tt", DECK_LOG)
    make_run(folder, "mismatch", "tt_sample_10", "dev_100k_pct = 0.2\n")
    make_run(folder, "mismatch", "tt_sample_2", "dev_100k_pct = 0.1\n")
    make_run(folder, "model", "tt", "rf_err_pct = 0.09405\n", log="command.log")
    (folder / "spec" / "table.md").write_text("| Row |\n")
    out = tmp_path / "figures.csv"

    assert records.main([str(folder), "--out", str(out)]) == 0
    comments, rows = read(out)
    assert "rdc/records.py" in comments[0] and str(folder) in comments[0]
    assert rows == [
        ("linearity", "tt", "dev_100k_pct", "0.117385"),
        ("linearity", "tt", "rf_1meg", "2.89466E+10"),
        ("linearity", "tt", "sum_max", "1.198231e+00"),
        ("mismatch", "tt_sample_2", "dev_100k_pct", "0.1"),
        ("mismatch", "tt_sample_10", "dev_100k_pct", "0.2"),
        ("model", "tt", "rf_err_pct", "0.09405"),
    ]


def test_later_folder_wins(tmp_path):
    first, second = tmp_path / "first", tmp_path / "second"
    make_run(first, "drift", "tt", "dev_162_m40_pct = 0.1\nrf_drift_pct = 0.3\n")
    make_run(first, "drift", "ss", "rf_drift_pct = 0.2\n")
    make_run(second, "drift", "tt", "rf_drift_pct = 0.4\n")
    out = tmp_path / "figures.csv"

    assert records.main([str(first), str(second), "--out", str(out)]) == 0
    comments, rows = read(out)
    assert str(first) in comments[0] and str(second) in comments[0]
    assert rows == [
        ("drift", "ss", "rf_drift_pct", "0.2"),
        ("drift", "tt", "dev_162_m40_pct", "0.1"),
        ("drift", "tt", "rf_drift_pct", "0.4"),
    ]


def test_missing_folder(tmp_path, capsys):
    good = tmp_path / "good"
    make_run(good, "linearity", "tt", DECK_LOG)
    out = tmp_path / "figures.csv"

    assert records.main([str(good), str(tmp_path / "absent"), "--out", str(out)]) != 0
    assert "absent" in capsys.readouterr().err
    assert not out.exists()


def test_folder_without_runs(tmp_path, capsys):
    (tmp_path / "empty" / "spec").mkdir(parents=True)
    out = tmp_path / "figures.csv"

    assert records.main([str(tmp_path / "empty"), "--out", str(out)]) != 0
    assert "no runs" in capsys.readouterr().err
    assert not out.exists()


def test_garbled_line(tmp_path, capsys):
    folder = tmp_path / "signoff"
    make_run(folder, "linearity", "tt", DECK_LOG + "dev_10meg_pct = 0.04e\n")
    out = tmp_path / "figures.csv"

    assert records.main([str(folder), "--out", str(out)]) != 0
    error = capsys.readouterr().err
    assert "run.log:6" in error and "dev_10meg_pct" in error
    assert not out.exists()
