# ------------------------------------------------------------------------
# test_budget.py
# Budget arithmetic and run folder reading
# ------------------------------------------------------------------------

import math

import pytest

from cowbird import budget, runs

VALUES = """\
row,where,value,unit,netlist
gain,tt,39.93,dB,schematic
gain,ff,39.78,dB,schematic
noise,tt,1.65,uVrms,schematic
noise,ff,5.08,uVrms,schematic
cmrr,tt sample 1,61.2,dB,schematic
cmrr,tt sample 2,56.3,dB,schematic
cmrr,tt sample 3,58.9,dB,schematic
supply,tt,7.04,uA,schematic
"""


def write_run(folder, values=VALUES, extracted=True):
    (folder / "spec").mkdir(parents=True)
    (folder / "spec" / "values.csv").write_text(values)
    (folder / "netlists").mkdir()
    (folder / "netlists" / "cowbird_bias.schematic.spice").write_text("*\n")
    if extracted:
        (folder / "netlists" / "cowbird_ota.spice").write_text("*\n")
    for corner, gate in (("tt", 1.7), ("ff", 4.88)):
        log = folder / "spec" / "noise" / corner
        log.mkdir(parents=True)
        (log / "post.log").write_text(f"noise_uvrms = 9\namplifier_noise_uvrms = 1.6\n"
                                      f"gate_noise_uvrms = {gate}\ng_gp_ps = 0.8\n")
    for bench in ("ac", "noise", "cmrr", "supply"):
        deck = folder / "spec" / bench / "tt"
        deck.mkdir(parents=True, exist_ok=True)
        (deck / "cells.spice").write_text(".subckt cowbird_ota vdd vss\n.ends\n")
    deck = folder / "spec" / "startup" / "tt"
    deck.mkdir(parents=True)
    (deck / "cells.spice").write_text(".subckt cowbird_bias vdd vss\n.ends\n")
    return folder


# ---------------------------------------------------------------- worst value

def test_worst_in_both_orders():
    values = [runs.Value("cmrr", f"tt sample {k}", v, "dB", "schematic")
              for k, v in enumerate((61.2, 56.3, 58.9), start=1)]
    assert runs.worst(values, larger_is_worse=False).value == 56.3
    assert runs.worst(values[::-1], larger_is_worse=False).value == 56.3
    assert runs.worst(values, larger_is_worse=True).value == 61.2
    assert runs.worst(values[::-1], larger_is_worse=True).value == 61.2


# ---------------------------------------------------------------- run folders

def test_report_from_a_run(tmp_path):
    run = runs.Run(write_run(tmp_path / "run"))
    text = budget.report([run])
    assert "extracted cowbird_ota, other blocks schematic" in text
    assert "lowest of 3 mismatch samples" in text
    low = [line for line in text.splitlines() if "lowest of 3" in line][0]
    assert "56.3" in low and "tt sample 2" in low
    gain = [line for line in text.splitlines() if "measured" in line and " ff " in line][0]
    assert "-0.22" in gain


def test_schematic_tag(tmp_path):
    run = runs.Run(write_run(tmp_path / "run", extracted=False))
    assert run.netlist_tag("ac") == "schematic"


def test_tag_follows_the_bench(tmp_path):
    run = runs.Run(write_run(tmp_path / "run"))
    assert run.netlist_tag("ac") == "extracted cowbird_ota, other blocks schematic"
    assert run.netlist_tag("startup") == "schematic"
    with pytest.raises(runs.RunError):
        run.netlist_tag("psrr")


def test_missing_values_fail(tmp_path):
    with pytest.raises(runs.RunError):
        runs.Run(tmp_path)


def test_truncated_values_fail(tmp_path):
    cut = VALUES.splitlines()
    cut[3] = "noise,tt"
    with pytest.raises(runs.RunError):
        runs.Run(write_run(tmp_path / "run", "\n".join(cut) + "\n"))


def test_garbled_value_fails(tmp_path):
    with pytest.raises(runs.RunError):
        runs.Run(write_run(tmp_path / "run", VALUES.replace("7.04", "seven")))


def test_wrong_columns_fail(tmp_path):
    with pytest.raises(runs.RunError):
        runs.Run(write_run(tmp_path / "run", VALUES.replace("netlist", "kind")))


def test_missing_row_fails(tmp_path):
    values = "\n".join(line for line in VALUES.splitlines() if not line.startswith("cmrr"))
    run = runs.Run(write_run(tmp_path / "run", values + "\n"))
    with pytest.raises(runs.RunError, match="cmrr"):
        budget.report([run])


def test_missing_noise_parts_fail(tmp_path):
    folder = write_run(tmp_path / "run")
    (folder / "spec" / "noise" / "ff" / "post.log").write_text("noise_uvrms = 9\n")
    with pytest.raises(runs.RunError, match="amplifier_noise_uvrms"):
        budget.report([runs.Run(folder)])


def test_noise_parts_reported(tmp_path):
    text = budget.report([runs.Run(write_run(tmp_path / "run"))])
    gate = [line for line in text.splitlines() if line.startswith("Gate networks") and " ff " in line]
    assert gate and "4.88" in gate[0]


def test_figures_skip_words(tmp_path):
    folder = write_run(tmp_path / "run")
    (folder / "spec" / "noise" / "ff" / "run.log").write_text("gate check: gp 0.1 mV\nvalue = x\n")
    figures = runs.Run(folder).figures("noise", "ff")
    assert figures == {"noise_uvrms": 9, "amplifier_noise_uvrms": 1.6,
                       "gate_noise_uvrms": 4.88, "g_gp_ps": 0.8}
    assert all(math.isfinite(value) for value in figures.values())
