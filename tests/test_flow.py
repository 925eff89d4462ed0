# ------------------------------------------------------------------------
# test_flow.py
# Reading the OpenROAD flow reports
# ------------------------------------------------------------------------

import shutil
from pathlib import Path

import pytest

from cowbird import flow
from cowbird.flow import FlowError

CASES = Path(__file__).resolve().parent / "cases"

SAMPLES = {
    "flow_6_report.json":  "logs/sky130hd/cowbird_control/base/6_report.json",
    "flow_5_2_route.json": "logs/sky130hd/cowbird_control/base/5_2_route.json",
    "flow_5_2_route.log":  "logs/sky130hd/cowbird_control/base/5_2_route.log",
    "flow_6_finish.rpt":   "reports/sky130hd/cowbird_control/base/6_finish.rpt",
}


def case(name):
    return (CASES / name).read_text()


@pytest.fixture
def work(tmp_path):
    for sample, place in SAMPLES.items():
        target = tmp_path / place
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(CASES / sample, target)
    return tmp_path


def replace_in(work, sample, old, new):
    path = work / SAMPLES[sample]
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


# ---------------------------------------------------------------- whole run

def test_known_figures(work):
    figures = flow.read_results(work)
    assert figures["setup_slack_ns"] == pytest.approx(781247)
    assert figures["hold_slack_ns"] == pytest.approx(0.0791192)
    assert figures["violations"] == 3
    assert figures["setup_corner"] == "fast"
    assert figures["hold_corner"] == "fast"


def test_report_slack_below_the_metric_wins(work):
    replace_in(work, "flow_6_report.json", "0.0791192", "0.5")
    figures = flow.read_results(work)
    assert figures["hold_slack_ns"] == pytest.approx(0.08)


@pytest.mark.parametrize("sample", list(SAMPLES))
def test_missing_report_fails(work, sample):
    (work / SAMPLES[sample]).unlink()
    with pytest.raises(FlowError):
        flow.read_results(work)


@pytest.mark.parametrize("key", ["finish__timing__setup__ws", "finish__timing__hold__ws"])
def test_missing_timing_key_fails(work, key):
    replace_in(work, "flow_6_report.json", f'"{key}"', '"renamed"')
    with pytest.raises(FlowError):
        flow.read_results(work)


def test_missing_drc_key_fails(work):
    replace_in(work, "flow_5_2_route.json", '"detailedroute__route__drc_errors":',
               '"detailedroute__route__drc":')
    with pytest.raises(FlowError):
        flow.read_results(work)


def test_truncated_metrics_fail(work):
    path = work / SAMPLES["flow_6_report.json"]
    path.write_text(path.read_text()[:200])
    with pytest.raises(FlowError):
        flow.read_results(work)


@pytest.mark.parametrize("value", ['"N/A"', "null", "true", "1e+30", "-1e+30"])
def test_garbled_slack_fails(work, value):
    replace_in(work, "flow_6_report.json", "0.0791192", value)
    with pytest.raises(FlowError):
        flow.read_results(work)


def test_fractional_drc_count_fails(work):
    replace_in(work, "flow_5_2_route.json", '"detailedroute__route__drc_errors": 2',
               '"detailedroute__route__drc_errors": 2.5')
    with pytest.raises(FlowError):
        flow.read_results(work)


# ---------------------------------------------------------------- worst paths

def test_paths_by_corner():
    paths = flow.read_worst_paths(case("flow_6_finish.rpt"))
    assert paths["min"] == [("fast", 0.08), ("slow", 0.21)]
    assert paths["max"] == [("slow", 976561.19), ("fast", 781247.55)]


def test_worst_in_both_orders():
    paths = [("fast", 0.08), ("slow", 0.21)]
    for order in (paths, paths[::-1]):
        assert flow.worst(0.5, order, "hold") == (0.08, "fast")
        assert flow.worst(0.05, order, "hold") == (0.05, "fast")


def swap_min_paths(text):
    start = text.index("finish report_checks -path_delay min")
    first = text.index("Startpoint:", start)
    second = text.index("Startpoint:", first + 1)
    end = text.index("\n\n\n", second)
    return text[:first] + text[second:end] + "\n\n\n" + text[first:second].rstrip("\n") + text[end:]


def test_worst_of_reordered_report(work):
    path = work / SAMPLES["flow_6_finish.rpt"]
    swapped = swap_min_paths(path.read_text())
    assert flow.read_worst_paths(swapped)["min"] == [("slow", 0.21), ("fast", 0.08)]
    replace_in(work, "flow_6_report.json", "0.0791192", "0.5")
    path.write_text(swapped)
    figures = flow.read_results(work)
    assert (figures["hold_slack_ns"], figures["hold_corner"]) == (pytest.approx(0.08), "fast")


def test_slow_corner_worst():
    text = case("flow_6_finish.rpt").replace("0.21   slack (MET)", "-0.02   slack (VIOLATED)")
    paths = flow.read_worst_paths(text)
    assert flow.worst(0.0791192, paths["min"], "hold") == (-0.02, "slow")


def test_truncated_report_fails():
    text = case("flow_6_finish.rpt")
    cut = text.index("0.21   slack (MET)")
    with pytest.raises(FlowError):
        flow.read_worst_paths(text[:cut])


def test_report_without_max_paths_fails():
    text = case("flow_6_finish.rpt")
    cut = text.index("finish report_checks -path_delay max")
    with pytest.raises(FlowError):
        flow.read_worst_paths(text[:cut])


def test_path_without_corner_fails():
    with pytest.raises(FlowError):
        flow.read_worst_paths(case("flow_6_finish.rpt").replace("Corner: slow\n", "", 1))


def test_unknown_corner_fails():
    with pytest.raises(FlowError):
        flow.read_worst_paths(case("flow_6_finish.rpt").replace("Corner: fast", "Corner: typ", 1))


def test_garbled_slack_in_report_fails():
    with pytest.raises(FlowError):
        flow.read_worst_paths(case("flow_6_finish.rpt").replace("0.08   slack", "0.0.8   slack"))


# ---------------------------------------------------------------- antennas

def test_last_antenna_check_counts():
    assert flow.read_antenna_count(case("flow_5_2_route.log")) == 1


def test_route_log_without_antenna_check_fails():
    log = "".join(line for line in case("flow_5_2_route.log").splitlines(keepends=True)
                  if "ANT-0002" not in line)
    with pytest.raises(FlowError):
        flow.read_antenna_count(log)


def test_garbled_antenna_count_fails():
    log = case("flow_5_2_route.log").replace("Found 1 net", "Found one net")
    with pytest.raises(FlowError):
        flow.read_antenna_count(log)


# ---------------------------------------------------------------- command

def test_without_run_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert flow.main() != 0
    assert "SIGNOFF_DIR" in capsys.readouterr().err


def test_failed_flow_fails(monkeypatch, tmp_path, capsys):
    home = tmp_path / "flow_home"
    home.mkdir()
    (home / "Makefile").write_text("all:\n\texit 2\n")
    run = tmp_path / "run"
    run.mkdir()
    monkeypatch.setenv("SIGNOFF_DIR", str(run))
    monkeypatch.setenv("FLOW_HOME", str(home))
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert flow.main() != 0
    assert "the flow exited" in capsys.readouterr().err
    assert (run / "flow.log").is_file()
