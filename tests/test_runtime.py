import os

import pytest

from tubsteer import runtime


def make_run(folder, start, stop):
    folder.mkdir(parents=True)
    for name, when in (("cells.spice", start), ("run.sp", start + 1), ("run.log", stop)):
        path = folder / name
        path.write_text("")
        os.utime(path, (when, when))


def test_minutes_by_bench_and_corner(tmp_path):
    config = tmp_path / "tubsteer"
    make_run(config / "spec" / "static" / "ss_sample_1", 1000, 1060)
    make_run(config / "spec" / "static" / "ss_sample_2", 1000, 1180)
    make_run(config / "spec" / "tone" / "tt", 2000, 2600)
    text = runtime.table([config])
    assert "| tubsteer | sign-off | static | ss | 2 | 4.0 |" in text
    assert "| tubsteer | sign-off | tone | tt | 1 | 10.0 |" in text
    assert text.splitlines()[-1] == "| all | | | | 3 | 14.0 |"


def test_refuses_a_missing_or_empty_folder(tmp_path):
    with pytest.raises(FileNotFoundError):
        runtime.table([tmp_path / "none"])
    with pytest.raises(FileNotFoundError):
        runtime.table([tmp_path])


def test_counts_command_benches(tmp_path):
    config = tmp_path / "tubsteer"
    folder = config / "spec" / "model" / "tt"
    folder.mkdir(parents=True)
    for name, when in (("header.spice", 3000), ("command.log.cmd", 3001), ("steps.sp", 3010), ("command.log", 3300)):
        path = folder / name
        path.write_text("")
        os.utime(path, (when, when))
    assert "| tubsteer | sign-off | model | tt | 1 | 5.0 |" in runtime.table([config])
