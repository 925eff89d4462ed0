# ------------------------------------------------------------------------
# test_logic.py
# Reading the logic testbench logs
# ------------------------------------------------------------------------

import subprocess
from pathlib import Path

import pytest

from cowbird import logic
from cowbird.logic import LogicError

CASES = Path(__file__).resolve().parent / "cases"


def case(name):
    return (CASES / name).read_text()


# ---------------------------------------------------------------- counts

def test_passing_bench():
    assert logic.read_count(case("logic_bench.log"), "failures") == 0


def test_failing_bench():
    assert logic.read_count(case("logic_bench_failing.log"), "failures") == 169


def test_reset_bench():
    assert logic.read_count(case("logic_reset.log"), "unknown_outputs") == 0


def test_other_bench_figure_is_not_read():
    with pytest.raises(LogicError):
        logic.read_count(case("logic_reset.log"), "failures")


def test_missing_line_fails():
    log = case("logic_bench.log").replace("failures = 0\n", "")
    with pytest.raises(LogicError):
        logic.read_count(log, "failures")


def test_truncated_log_fails():
    log = "".join(case("logic_bench.log").splitlines(keepends=True)[:2])
    with pytest.raises(LogicError):
        logic.read_count(log, "failures")


@pytest.mark.parametrize("garbled", ["failures = x", "failures = -1", "failures = 2.5",
                                     "failures ="])
def test_garbled_count_fails(garbled):
    log = case("logic_bench.log").replace("failures = 0", garbled)
    with pytest.raises(LogicError):
        logic.read_count(log, "failures")


def test_repeated_line_fails():
    log = "failures = 0\n" + case("logic_bench.log")
    with pytest.raises(LogicError):
        logic.read_count(log, "failures")


def test_zero_with_reported_error_fails():
    log = case("logic_bench_failing.log").replace("failures = 169", "failures = 0")
    with pytest.raises(LogicError):
        logic.read_count(log, "failures")


# ---------------------------------------------------------------- command

def test_every_bench_has_its_file():
    for top, _ in logic.BENCHES:
        assert (logic.RTL / f"{top}.sv").is_file()


def test_without_run_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert logic.main() != 0
    assert "SIGNOFF_DIR" in capsys.readouterr().err


def test_missing_simulator_fails(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("PATH", str(tmp_path))
    assert logic.main() != 0
    assert "logic failed" in capsys.readouterr().err


def test_time_out_fails(monkeypatch, tmp_path):
    def hang(command, **options):
        raise subprocess.TimeoutExpired(command, options.get("timeout"))

    monkeypatch.setattr(subprocess, "run", hang)
    with pytest.raises(LogicError, match="ran past"):
        logic.call(["vvp", "-n", "bench.vvp"], tmp_path, "bench.log")


def test_failed_compile_fails(monkeypatch, tmp_path):
    def refuse(command, **options):
        return subprocess.CompletedProcess(command, 2, "", "bench.sv:3: syntax error\n")

    monkeypatch.setattr(subprocess, "run", refuse)
    with pytest.raises(LogicError, match="exited with 2"):
        logic.call(["iverilog", "bench.sv"], tmp_path, "compile.log")
    assert "syntax error" in (tmp_path / "compile.log").read_text()


def test_unsupported_construct_fails(monkeypatch, tmp_path):
    def sorry(command, **options):
        return subprocess.CompletedProcess(
            command, 0, "", "bench.sv:40: sorry: constant selects are not supported\n")

    monkeypatch.setattr(subprocess, "run", sorry)
    with pytest.raises(LogicError, match="sorry"):
        logic.simulate(tmp_path, "cowbird_control_tb", "failures")
