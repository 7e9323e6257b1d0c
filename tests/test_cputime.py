import os

import pytest

from kulta import cputime


def make_run(folder, start, end):
    folder.mkdir(parents=True)
    command = folder / "run.log.cmd"
    command.write_text("ngspice -b run.sp\n")
    os.utime(command, (start, start))
    log = folder / "run.log"
    log.write_text("done\n")
    os.utime(log, (end, end))


def test_bench_seconds_adds_the_runs_of_each_bench(tmp_path):
    make_run(tmp_path / "mc" / "tt_sample_1", 1000, 1030)
    make_run(tmp_path / "mc" / "tt_sample_2", 1000, 1045)
    make_run(tmp_path / "ac" / "tt", 2000, 2010)
    table = cputime.bench_seconds(tmp_path)
    assert table["mc"] == (2, pytest.approx(75))
    assert table["ac"] == (1, pytest.approx(10))


def test_a_run_without_its_command_file_fails(tmp_path):
    (tmp_path / "ac" / "tt").mkdir(parents=True)
    (tmp_path / "ac" / "tt" / "run.log").write_text("done\n")
    with pytest.raises(FileNotFoundError):
        cputime.bench_seconds(tmp_path)


def test_an_empty_spec_folder_fails(tmp_path):
    with pytest.raises(SystemExit):
        cputime.bench_seconds(tmp_path)
