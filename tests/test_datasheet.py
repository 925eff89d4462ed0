# ------------------------------------------------------------------------
# test_datasheet.py
# Datasheet tables from a run folder
# ------------------------------------------------------------------------

import json
import shutil
from pathlib import Path

import pytest

from cowbird import datasheet, runs

CASES  = Path(__file__).resolve().parent / "cases"
CONFIG = CASES / "datasheet_config.toml"


def write_run(folder, extracted=("cowbird_ota",)):
    (folder / "spec").mkdir(parents=True)
    (folder / "netlists").mkdir()
    shutil.copy(CASES / "datasheet_values.csv", folder / "spec" / "values.csv")
    shutil.copy(CASES / "datasheet_report.json", folder / "report.json")
    for cell in extracted:
        (folder / "netlists" / f"{cell}.spice").write_text("*\n")
    return runs.Run(folder)


def edit_report(run, change):
    report = json.loads((run.folder / "report.json").read_text())
    change(report)
    (run.folder / "report.json").write_text(json.dumps(report))
    return runs.Run(run.folder)


def section(run, config=CONFIG):
    return datasheet.electrical(run, datasheet.load_rows(config), [], config)


def table_rows(lines):
    return [line for line in lines if line.startswith("| ") and not line.startswith("| Parameter")]


def split(line):
    return [cell.strip() for cell in line.strip().strip("|").split("|")]


def cells_of(lines, about):
    found = [split(line) for line in table_rows(lines) if split(line)[0] == about]
    assert len(found) == 1, about
    return found[0]


def headings(lines):
    return [line for line in lines if line.startswith("### ")]


# ---------------------------------------------------------------- units

@pytest.mark.parametrize("value, unit, text", [
    (12800,    "Hz",  "12.8 kHz"),
    (0.000781, "s",   "781 us"),
    (2.5e-7,   "A",   "250 nA"),
    (3.071e-12, "F",  "3.07 pF"),
    (2.49e11,  "ohm", "249 Gohm"),
    (999.6,    "Hz",  "1 kHz"),
    (0,        "Hz",  "0 Hz"),
    (-8.3e-6,  "s",   "-8.3 us"),
])
def test_engineering(value, unit, text):
    assert datasheet.engineering(value, unit) == text


@pytest.mark.parametrize("value, unit, text", [
    (781000,  "ns",    "781 us"),
    (0.0791,  "ns",    "79.1 ps"),
    (0.8155,  "uA",    "815 nA"),
    (52800,   "Gohm",  "52.8 Tohm"),
    (0.01727, "Hz",    "17.3 mHz"),
    (5.179,   "uVrms", "5.18 uVrms"),
    (0.31,    "mV",    "0.31 mV"),
    (1500,    "mV",    "1500 mV"),
    (39.75,   "dB",    "39.75 dB"),
    (770.5,   "%",     "770%"),
    (0,       "fF",    "0 fF"),
    (3,       "",      "3"),
])
def test_quantity_keeps_stated_units(value, unit, text):
    assert datasheet.quantity(value, unit) == text


def test_limits_in_engineering_units():
    row = datasheet.Row("tau", "tau", "settle", "s", 0.3, 0.9, 0, False)
    assert datasheet.limit_text(row) == "300 to 900 ms"
    row = datasheet.Row("r0", "r0", "pseudores", "Gohm", 2000, None, 0, False)
    assert datasheet.limit_text(row) == "at least 2 Tohm"
    row = datasheet.Row("bias", "bias", "startup", "uA", 0.5, 2.0, 0, False)
    assert datasheet.limit_text(row) == "500 nA to 2 uA"


def test_model_names_carry_units():
    assert datasheet.name_unit("r_pseudo_gp_gohm") == ("r_pseudo_gp", "Gohm")
    assert datasheet.name_unit("white_nv_rthz") == ("white", "nV/rtHz")
    assert datasheet.name_unit("trim_slope_pct_per_code") == ("trim_slope", "%/code")
    assert datasheet.name_unit("flicker_exponent") == ("flicker_exponent", "")


# ---------------------------------------------------------------- grouping

def test_every_row_once(tmp_path):
    run = write_run(tmp_path)
    lines = section(run)
    names = {row.name for row in datasheet.load_rows(CONFIG)} | {value.row for value in run.values}
    rows = datasheet.all_rows(run, datasheet.load_rows(CONFIG), datasheet.spec_items(run))
    assert sorted(row.name for row in rows) == sorted(names)
    shown = [split(line)[0] for line in table_rows(lines)]
    assert len(shown) == len(names)
    for row in rows:
        assert shown.count(datasheet.plain_about(row.about)) == 1, row.name


def test_groups_in_order(tmp_path):
    lines = section(write_run(tmp_path))
    assert headings(lines) == [
        "### 4.1 Gain and bandwidth", "### 4.2 Noise", "### 4.3 Supply, bias and trim",
        "### 4.4 Signal range", "### 4.5 Gate network", "### 4.6 Restore and settle",
        "### 4.7 Control logic and flow", "### 4.8 Other rows"]
    for heading in headings(lines):
        after = lines[lines.index(heading) + 2]
        assert after.endswith(".") and not after.startswith("|")


def test_unknown_rows_go_last(tmp_path):
    lines = section(write_run(tmp_path))
    other = lines[lines.index("### 4.8 Other rows"):]
    assert cells_of(other, "Margin of a row that no group names")[-1] == "not measured"
    unlisted = cells_of(other, "unlisted_row")
    assert unlisted[2] == "781 us" and unlisted[5] == "none configured"


def test_rows_follow_their_name_not_their_bench(tmp_path):
    lines = section(write_run(tmp_path))
    restore = lines[lines.index("### 4.6 Restore and settle"):lines.index("### 4.7 Control logic and flow")]
    assert [split(line)[0] for line in table_rows(restore)] == [
        "gp, gn and out from vref 1 ms into restore",
        "gp from vref at the end of input settle, mean over a mains period",
        "Output baseline from vref after a 300 mV electrode step",
        "Time constant of gp in input settle"]
    assert cells_of(lines, "gp, gn and out from vref 1 ms into restore")[6] == "`cosim`"


def test_model_parameters_without_model_group(tmp_path):
    lines = datasheet.characteristics(write_run(tmp_path), datasheet.load_rows(CONFIG),
                                      set(), ["| Parameter | tt |"])
    assert headings(lines)[-1] == "### 4.9 Model parameters"
    assert lines[-2] == "| Parameter | tt |"


# ---------------------------------------------------------------- rows

def test_row_cells(tmp_path):
    lines = section(write_run(tmp_path))
    gain = cells_of(lines, "Gain at 10 Hz, untrimmed")
    assert gain == ["Gain at 10 Hz, untrimmed", "all corners", "39.75 dB", "39.83 dB", "39.83 dB",
                    "39.5 to 40.5 dB", "`ac`", "met"]
    assert cells_of(lines, "Upper -3 dB frequency into 10 pF")[2] == "12.8 kHz"
    trim = cells_of(lines, "Bias current after trim at 1.2 V, 27 C, held across supply")
    assert trim[1] == "tt, 27 C, 1.1, 1.2, 1.3 V"
    assert trim[2:5] == ["986 nA", "998 nA", "1.01 uA"]
    tail = cells_of(lines, "Tail margin over 4 UT, 30 mismatch samples at tt")
    assert tail[1] == "30 mismatch samples at tt" and tail[3] == "305 mV"
    setup = cells_of(lines, "Worst setup slack, slow and fast corners")
    assert setup[1] == "n/a" and setup[2] == "781 us" and setup[5] == "at least 0 ns"
    assert cells_of(lines, "Routing and DRC violations")[2:6] == ["0", "0", "0", "at most 0"]


def test_netlist_said_once(tmp_path):
    lines = section(write_run(tmp_path))
    assert "Every bench that holds the OTA core simulates it from its extracted layout, and the " \
           "bias, the output stage and the feedback network from their schematics." in lines[2]
    assert not any("extracted" in line.lower() for line in table_rows(lines))
    assert cells_of(lines, "Bias current after a 0 V supply ramp")[1] == "tt, ss, ff"


def test_netlist_sentence_without_extraction(tmp_path):
    lines = section(write_run(tmp_path, extracted=()))
    assert "Every bench simulates the blocks of the channel from their schematics." in lines[2]


def test_netlists_missing_fails(tmp_path):
    run = write_run(tmp_path)
    shutil.rmtree(run.folder / "netlists")
    with pytest.raises(runs.RunError, match="netlists"):
        section(run)


def test_open_rows_show_unmet_with_figure(tmp_path):
    lines = section(write_run(tmp_path))
    r0 = cells_of(lines, "gp pseudo-resistor at 0 V")
    assert r0[2] == "249 Gohm" and r0[5] == "at least 2 Tohm" and r0[-1] == "not met (open)"
    tau = cells_of(lines, "Time constant of gp in input settle")
    assert tau[2:6] == ["217 ms", "538 ms", "931 ms", "300 to 900 ms"]
    assert tau[-1] == "not met (open)"
    assert cells_of(lines, "Input-referred noise, stretch")[-1] == "not met (stretch)"
    assert cells_of(lines, "Input-referred noise, 0.5 to 250 Hz")[-1] == "met"


def test_failed_row_not_pending(tmp_path):
    def fail_gain(report):
        report["checks"]["spec"]["items"][0]["status"] = "fail"
    lines = section(edit_report(write_run(tmp_path), fail_gain))
    assert cells_of(lines, "Gain at 10 Hz, untrimmed")[-1] == "not met"


# ---------------------------------------------------------------- faults in the run

def test_report_without_spec_check_fails(tmp_path):
    run = edit_report(write_run(tmp_path), lambda report: report["checks"].pop("spec"))
    with pytest.raises(runs.RunError, match="no spec check"):
        section(run)


def test_spec_check_that_did_not_run_fails(tmp_path):
    def broken(report):
        report["checks"]["spec"]["items"] = [{"name": "run", "status": "error", "text": "no deck"}]
    with pytest.raises(runs.RunError, match="did not run: no deck"):
        section(edit_report(write_run(tmp_path), broken))


def test_unreadable_item_fails(tmp_path):
    def garble(report):
        report["checks"]["spec"]["items"][0]["status"] = "fine"
    with pytest.raises(runs.RunError, match="unreadable"):
        section(edit_report(write_run(tmp_path), garble))


def test_unjudged_row_with_figures_fails(tmp_path):
    def drop_gain(report):
        report["checks"]["spec"]["items"].pop(0)
    with pytest.raises(runs.RunError, match="judged no row gain"):
        section(edit_report(write_run(tmp_path), drop_gain))


def test_pass_against_limits_fails(tmp_path):
    def pass_r0(report):
        report["checks"]["spec"]["items"][6]["status"] = "pass"
    with pytest.raises(runs.RunError, match="pseudo_r0_gp"):
        section(edit_report(write_run(tmp_path), pass_r0))


# ---------------------------------------------------------------- configuration and pending

def test_project_configuration_reads_with_its_limits():
    names = [row.name for row in datasheet.load_rows()]
    assert "gain" in names and "restore_error" in names
    assert {"logic", "flow"} <= datasheet.cornerless_benches()


def test_pending_entry_without_reason_fails(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("# header\ncowbird:spec:noise   over by 1 uV\nmodel\n")
    with pytest.raises(runs.RunError, match="model"):
        datasheet.pending_lines(pending)


def test_pending_table(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("# header\n\ncowbird:spec:noise   over by 1 uV\n")
    assert datasheet.pending_lines(pending)[-1] == "| `cowbird:spec:noise` | over by 1 uV |"
