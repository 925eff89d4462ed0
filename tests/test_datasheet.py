# ------------------------------------------------------------------------
# test_datasheet.py
# Datasheet tables from a run folder
# ------------------------------------------------------------------------

import pytest

from cowbird import datasheet, runs

VALUES = """\
row,where,value,unit,netlist
gain,tt,39.93,dB,schematic
gain,ss,39.87,dB,schematic
gain,fs,39.75,dB,schematic
cmrr,tt sample 1,61.2,dB,schematic
cmrr,tt sample 2,56.3,dB,schematic
"""

TABLE = """\
| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Gain at 10 Hz | at least 39.5, at most 40.5 | 39.75 | dB | fs | 39.75 | 39.93 | met on the schematic |
| CMRR at 50 Hz | at least 50 | 56.3 | dB | tt sample 2 | 56.3 | 61.2 | met on the schematic |
| Noise, stretch | at most 4 | 5.1 | uVrms | ff | 1.5 | 5.1 | missed on the schematic (stretch) |
"""

ROWS = [
    datasheet.Row("gain", "Gain at 10 Hz", "ac", "dB", 39.5, 40.5, 0, False),
    datasheet.Row("cmrr", "CMRR at 50 Hz", "cmrr", "dB", 50, None, 30, False),
]


def write_run(folder):
    (folder / "spec" / "ac" / "tt").mkdir(parents=True)
    (folder / "spec" / "values.csv").write_text(VALUES)
    (folder / "spec" / "table.md").write_text(TABLE)
    (folder / "spec" / "ac" / "tt" / "cells.spice").write_text(".subckt cowbird_ota a b\n.ends\n")
    (folder / "spec" / "cmrr" / "tt").mkdir(parents=True)
    (folder / "spec" / "cmrr" / "tt" / "cells.spice").write_text(".subckt cowbird_bias a b\n.ends\n")
    (folder / "netlists").mkdir()
    (folder / "netlists" / "cowbird_ota.spice").write_text("*\n")
    return runs.Run(folder)


def test_status_words(tmp_path):
    run = write_run(tmp_path)
    status = datasheet.read_status(run.folder / "spec" / "table.md")
    assert status == {"Gain at 10 Hz": "met", "CMRR at 50 Hz": "met",
                      "Noise, stretch": "missed (stretch)"}


def test_garbled_table_fails(tmp_path):
    run = write_run(tmp_path)
    table = run.folder / "spec" / "table.md"
    table.write_text(TABLE.replace("| met on the schematic |\n| CMRR", "|\n| CMRR"))
    with pytest.raises(runs.RunError):
        datasheet.read_status(table)


def test_unknown_status_fails(tmp_path):
    run = write_run(tmp_path)
    table = run.folder / "spec" / "table.md"
    table.write_text(TABLE.replace("met on the schematic |\n| CMRR", "fine |\n| CMRR"))
    with pytest.raises(runs.RunError):
        datasheet.read_status(table)


def test_characteristics_spread(tmp_path):
    run = write_run(tmp_path)
    status = datasheet.read_status(run.folder / "spec" / "table.md")
    lines = datasheet.characteristics(run, ROWS, status)
    gain = [line for line in lines if line.startswith("| Gain")][0].split(" | ")
    assert gain[1] == "tt, ss, fs"
    assert gain[2] == "39.75" and gain[3] == "39.93" and gain[4] == "39.93"
    assert "extracted cowbird_ota" in gain[8]
    cmrr = [line for line in lines if line.startswith("| CMRR")][0].split(" | ")
    assert cmrr[1] == "30 mismatch samples at tt"
    assert cmrr[2] == "56.3" and cmrr[4] == "61.2"


def test_pending_entry_without_reason_fails(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("# header\ncowbird:spec:noise   over by 1 uV\nmodel\n")
    with pytest.raises(runs.RunError, match="model"):
        datasheet.pending_lines(pending)


def test_pending_table(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("# header\n\ncowbird:spec:noise   over by 1 uV\n")
    assert datasheet.pending_lines(pending)[-1] == "| `cowbird:spec:noise` | over by 1 uV |"


def test_number_format():
    assert datasheet.number(39.93382) == "39.93"
    assert datasheet.number(4.3e4) == "4.3e+04"
    assert datasheet.number(None) == ""
