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
    for corner, g in (("tt", 0.4), ("ff", 3.55)):
        log = folder / "spec" / "noise" / corner
        log.mkdir(parents=True)
        (log / "run.log").write_text(f"op check: ibias\ng_gp_ps = {g}\ng_gn_ps = {g}\n")
    return folder


# ---------------------------------------------------------------- arithmetic

def test_junction_noise_known_answer():
    # 1 pS at 70 C through 17.9 pF gives 1.73 uVrms from 0.5 to 250 Hz
    assert budget.junction_noise_uvrms(1e-12, 70.0, cin_f=17.9e-12) == pytest.approx(1.73, abs=0.01)


def test_junction_noise_scales_with_root_conductance():
    one = budget.junction_noise_uvrms(1e-12, 27.0)
    four = budget.junction_noise_uvrms(4e-12, 27.0)
    assert four == pytest.approx(2 * one)


def test_loop_gain_error_known_answer():
    # 80 dB open loop with a feedback factor of 1/120
    assert budget.loop_gain_error_db(80.0, 1 / 120) == pytest.approx(-0.1036, abs=2e-4)


def test_loop_gain_error_sign():
    assert budget.loop_gain_error_db(60.0, 0.01) < budget.loop_gain_error_db(80.0, 0.01) < 0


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
    assert run.netlist_tag() == "schematic"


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


def test_missing_junction_figures_fail(tmp_path):
    folder = write_run(tmp_path / "run")
    (folder / "spec" / "noise" / "ff" / "run.log").write_text("noise run cut short\n")
    with pytest.raises(runs.RunError, match="junction"):
        budget.report([runs.Run(folder)])


def test_figures_skip_words(tmp_path):
    folder = write_run(tmp_path / "run")
    figures = runs.Run(folder).figures("noise", "ff")
    assert figures == {"g_gp_ps": 3.55, "g_gn_ps": 3.55}
    assert all(math.isfinite(value) for value in figures.values())
