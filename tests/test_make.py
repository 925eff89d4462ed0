# ------------------------------------------------------------------------
# test_make.py
# Make targets against a stand-in signoff command
# ------------------------------------------------------------------------

import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

ROOT     = Path(__file__).resolve().parent.parent
MAKEFILE = ROOT / "Makefile"
PENDING  = ROOT / "signoff" / "pending"

# logs its arguments, exits with FAKE_STATUS or 1 for a configuration in FAKE_FAIL
FAKE_SIGNOFF = """\
#!/bin/sh
echo "$*" >> "$FAKE_LOG"
echo "row trim, stand-in output"
case " $* " in
  *" $FAKE_FAIL "*) echo "SIGNOFF FAIL"; exit 1 ;;
esac
exit "${FAKE_STATUS:-0}"
"""

# writes its arguments into the file named by -o
FAKE_IVERILOG = """\
#!/bin/sh
out=""
previous=""
for argument in "$@"; do
  [ "$previous" = "-o" ] && out="$argument"
  previous="$argument"
done
echo "$*" > "$out"
"""


@pytest.fixture
def project(tmp_path):
    tools = tmp_path / "bin"
    tools.mkdir()
    fake = tools / "signoff"
    fake.write_text(FAKE_SIGNOFF)
    fake.chmod(0o755)
    iverilog = tools / "iverilog"
    iverilog.write_text(FAKE_IVERILOG)
    iverilog.chmod(0o755)
    work = tmp_path / "work"
    (work / "rtl").mkdir(parents=True)
    (work / "rtl" / "cowbird_control.sv").write_text("module cowbird_control; endmodule\n")
    return work


def clean_environment():
    environment = dict(os.environ)
    for name in ("TEMP", "CORNER", "JOBS", "BENCHES", "MAKEFLAGS", "MFLAGS", "MAKELEVEL"):
        environment.pop(name, None)
    return environment


def make(work, *arguments, status=0, fail="none", extra=None):
    environment = clean_environment()
    environment["PYTHON"] = sys.executable
    environment.update(extra or {})
    environment["PATH"] = f"{work.parent / 'bin'}:{environment['PATH']}"
    environment["FAKE_LOG"] = str(work / "calls.log")
    environment["FAKE_STATUS"] = str(status)
    environment["FAKE_FAIL"] = fail
    return subprocess.run(["make", "--no-print-directory", "-f", str(MAKEFILE), *arguments],
                          cwd=work, env=environment, capture_output=True, text=True)


def calls(work):
    return (work / "calls.log").read_text().splitlines()


# ---------------------------------------------------------------- trim

def test_trim_record_by_corner(project):
    result = make(project, "trim", "CORNER=ff")
    assert result.returncode == 0, result.stderr
    assert (project / "runs" / "trim_ff.txt").read_text().startswith("row trim")
    assert "--at" not in calls(project)[0]


def test_trim_record_by_corner_and_temperature(project):
    result = make(project, "trim", "CORNER=ss", "TEMP=0")
    assert result.returncode == 0, result.stderr
    assert (project / "runs" / "trim_ss_0C.txt").is_file()
    assert not (project / "runs" / "trim_ss.txt").exists()
    assert "--at temp=0" in calls(project)[0]


@pytest.mark.parametrize("status", [1, 2])
def test_trim_failure_through_tee(project, status):
    result = make(project, "trim", "CORNER=ff", status=status)
    assert result.returncode != 0
    assert not (project / "runs" / "trim_ff.txt").exists()
    assert not (project / "runs" / "trim_ff.txt.part").exists()


def test_trim_failure_keeps_previous_record(project):
    (project / "runs").mkdir()
    (project / "runs" / "trim_ff.txt").write_text("previous\n")
    assert make(project, "trim", "CORNER=ff", status=1).returncode != 0
    assert (project / "runs" / "trim_ff.txt").read_text() == "previous\n"


# ---------------------------------------------------------------- tb

def test_tb_keeps_trim_at_its_own_temperature(project):
    result = make(project, "tb", "CORNER=ss", "TEMP=0")
    assert result.returncode == 0, result.stderr
    swept, trimmed = calls(project)
    assert "--at temp=0" in swept and " trim " not in swept
    assert trimmed.split()[2] == "trim" and "--at" not in trimmed


def test_tb_without_temperature_is_one_run(project):
    result = make(project, "tb", "CORNER=tt")
    assert result.returncode == 0, result.stderr
    [run] = calls(project)
    assert " trim " in run and "--at" not in run


def test_tb_builds_the_logic_first(project):
    result = make(project, "tb", "CORNER=tt")
    assert result.returncode == 0, result.stderr
    logic = project / "build" / "rtl" / "cowbird_control.vvp"
    assert logic.read_text().split() == ["-g2012", "-o", "build/rtl/cowbird_control.vvp",
                                         "rtl/cowbird_control.sv"]


def test_signoff_builds_the_logic_first(project):
    (project / "signoff").mkdir()
    (project / "signoff" / "b.toml").write_text("")
    assert make(project, "signoff").returncode == 0
    assert (project / "build" / "rtl" / "cowbird_control.vvp").is_file()


def test_tb_failure(project):
    assert make(project, "tb", "CORNER=ss", "TEMP=0", status=2).returncode != 0


def test_tb_runs_trim_after_a_failed_sweep(project):
    result = make(project, "tb", "CORNER=ss", "TEMP=0", fail="pseudores")
    assert result.returncode != 0
    assert len(calls(project)) == 2


# ---------------------------------------------------------------- signoff

def test_signoff_runs_every_configuration(project):
    folder = project / "signoff"
    folder.mkdir()
    for name in ("a.toml", "b.toml", "a.limits.toml"):
        (folder / name).write_text("")
    result = make(project, "signoff", "JOBS=2", fail="signoff/a.toml")
    assert result.returncode != 0
    assert calls(project) == ["run signoff/a.toml -j 2", "run signoff/b.toml -j 2"]


def test_signoff_passes_when_all_pass(project):
    (project / "signoff").mkdir()
    (project / "signoff" / "b.toml").write_text("")
    result = make(project, "signoff", "JOBS=2")
    assert result.returncode == 0, result.stderr
    assert calls(project) == ["run signoff/b.toml -j 2"]


# ---------------------------------------------------------------- budget

def test_budget_runs_its_benches_where_no_run_exists(project):
    environment_root = {"PYTHONPATH": str(ROOT)}
    result = make(project, "budget", extra=environment_root)
    assert result.returncode != 0
    assert "budget failed" in result.stderr and "values.csv is missing" in result.stderr
    runs = calls(project)
    corners = [run.split("--corner ")[1].split()[0] for run in runs]
    assert corners == ["tt", "ss", "ff", "sf", "fs"]
    assert all(run.startswith("sim signoff/cowbird.toml ") and " model " in run for run in runs)


def test_budget_reads_the_last_run(project):
    (project / "build" / "signoff" / "cowbird" / "spec").mkdir(parents=True)
    (project / "build" / "signoff" / "cowbird" / "spec" / "values.csv").write_text("garbled\n")
    result = make(project, "budget", extra={"PYTHONPATH": str(ROOT)})
    assert result.returncode != 0
    assert "budget failed" in result.stderr and "columns" in result.stderr
    assert not (project / "calls.log").exists()


# ---------------------------------------------------------------- ecg

def test_ecg_fits_the_model_at_the_corner_first(project):
    result = make(project, "ecg", "CORNER=ff", extra={"PYTHONPATH": str(ROOT)})
    assert result.returncode != 0
    assert calls(project) == ["sim signoff/cowbird.toml model --corner ff --out build/ecg/ff"]
    assert "ecg failed" in result.stderr and "missing file" in result.stderr
    assert not (project / "runs" / "ecg_ff.txt").exists()
    assert not (project / "runs" / "ecg_ff.txt.part").exists()


def test_ecg_stops_when_the_model_bench_fails(project):
    (project / "runs").mkdir()
    (project / "runs" / "ecg_tt.txt").write_text("previous\n")
    result = make(project, "ecg", status=1, extra={"PYTHONPATH": str(ROOT)})
    assert result.returncode != 0
    assert "ecg failed" not in result.stderr
    assert (project / "runs" / "ecg_tt.txt").read_text() == "previous\n"


# ---------------------------------------------------------------- bench list

def test_bench_list_matches_configuration():
    with open(ROOT / "signoff" / "cowbird.toml", "rb") as handle:
        configured = {bench["name"] for bench in tomllib.load(handle)["bench"]}
    result = subprocess.run(["make", "--no-print-directory", "-f", str(MAKEFILE),
                             "--eval", "bench-list: ; @echo $(BENCHES)", "bench-list"],
                            cwd=ROOT, env=clean_environment(), capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    listed = result.stdout.split()
    assert len(listed) == len(set(listed))
    assert set(listed) == configured
