import os

import pytest

from rdc import bench_times


def make_run(folder, name, start, seconds):
    folder.mkdir(parents=True)
    command = folder / f"{name}.log.cmd"
    log = folder / f"{name}.log"
    command.write_text("ngspice -b run.sp\n")
    log.write_text("done\n")
    os.utime(command, (start, start))
    os.utime(log, (start + seconds, start + seconds))


def test_runs_are_summed_by_bench(tmp_path):
    make_run(tmp_path / "spec" / "linearity" / "tt", "run", 1000, 120)
    make_run(tmp_path / "spec" / "linearity" / "ss", "run", 1000, 300)
    make_run(tmp_path / "spec" / "model" / "tt", "command", 2000, 600)
    make_run(tmp_path / "spec" / "mismatch" / "tt_sample_1", "run", 3000, 60)
    rows = bench_times.totals(bench_times.runs(tmp_path))
    assert rows == [("model", 1, pytest.approx(10.0)), ("linearity", 2, pytest.approx(7.0)),
                    ("mismatch", 1, pytest.approx(1.0))]


def test_a_run_outside_spec_is_named_by_its_folders(tmp_path):
    make_run(tmp_path / "cells" / "rdc_core", "extract", 1000, 30)
    assert bench_times.runs(tmp_path)[0][0] == "cells/rdc_core"


def test_a_run_without_its_log_or_an_empty_folder_fails(tmp_path):
    with pytest.raises(bench_times.TimingError):
        bench_times.runs(tmp_path)
    make_run(tmp_path / "spec" / "idd" / "tt", "run", 1000, 30)
    (tmp_path / "spec" / "idd" / "tt" / "run.log").unlink()
    with pytest.raises(bench_times.TimingError, match="wrote no run.log"):
        bench_times.runs(tmp_path)
    assert bench_times.main([str(tmp_path / "absent")]) == 1


def test_a_log_older_than_its_command_fails(tmp_path):
    make_run(tmp_path / "spec" / "idd" / "tt", "run", 1000, -5)
    with pytest.raises(bench_times.TimingError, match="older"):
        bench_times.runs(tmp_path)
