# ------------------------------------------------------------------------
# test_cost.py
# Tests of the CPU time table
# ------------------------------------------------------------------------

import pytest

from cowbird import cost


def write_run(folder, bench, corner, seconds, runs=1):
    (folder / f"{bench}_{corner}.time").write_text(f"{seconds / 2} {seconds / 2}\n")
    (folder / f"{bench}_{corner}.log").write_text("")
    for k in range(runs):
        (folder / f"{bench}_{corner}" / "spec" / bench / f"{corner}_{k}").mkdir(parents=True)


def test_table(tmp_path, capsys):
    write_run(tmp_path, "ac", "tt", 10.0)
    write_run(tmp_path, "ac", "ff", 8.0)
    write_run(tmp_path, "cmrr", "tt", 62.0, runs=31)
    (tmp_path / "ota.time").write_text("30.0 4.0\n")
    assert cost.main([str(tmp_path)]) == 0
    text = capsys.readouterr().out
    assert "benches and OTA configuration: 114 s" in text
    assert "costliest mean run: 10 s" in text


def test_unreadable_time(tmp_path):
    (tmp_path / "ac_tt.time").write_text("Command terminated by signal 9\n")
    with pytest.raises(ValueError):
        cost.read_time(tmp_path / "ac_tt.time")


def test_no_records(tmp_path):
    assert cost.main([str(tmp_path)]) == 1
