# ------------------------------------------------------------------------
# test_trim.py
# Trim search and ngspice log reading
# ------------------------------------------------------------------------

import random

import pytest

from cowbird import trim

# unequal steps, code 9 nearest to 1.0 uA from below, code 10 further above
CURRENTS = {
    6:  0.912,
    7:  0.947,
    8:  0.971,
    9:  0.9931,
    10: 1.0112,
    11: 1.034,
    12: 1.062,
}


def test_ascending():
    points = sorted(CURRENTS.items())
    assert trim.closest_code(points) == 9


def test_descending():
    points = sorted(CURRENTS.items(), reverse=True)
    assert trim.closest_code(points) == 9


def test_shuffled():
    points = list(CURRENTS.items())
    random.Random(7).shuffle(points)
    assert trim.closest_code(points) == 9


# code 13 lies 4 nA above the target and code 12 9 nA below it
ABOVE = {
    11: 0.962,
    12: 0.991,
    13: 1.004,
    14: 1.029,
}


@pytest.mark.parametrize("descending", [False, True])
def test_nearest_code_above_the_target(descending):
    points = sorted(ABOVE.items(), key=lambda point: point[1], reverse=descending)
    assert trim.closest_code(points) == 13


def test_other_target():
    assert trim.closest_code(CURRENTS.items(), target=1.04) == 11


def test_empty_list_fails():
    with pytest.raises(ValueError):
        trim.closest_code([])


@pytest.mark.parametrize("bad", [(9, None), (9, float("nan")), (9,)])
def test_missing_current_fails(bad):
    points = [(8, 0.971), bad, (10, 1.0112)]
    with pytest.raises(ValueError):
        trim.closest_code(points)


# ---------------------------------------------------------------- log reading

POINTS = [("untrimmed", 16, 1.1, 27.0), ("trimmed", 21, 1.1, 27.0)]

GOOD_LOG = """\
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
trimpoint untrimmed op1 8.79203E-07
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
trimpoint trimmed op2 1.00251E-06
"""


def test_log_read():
    currents = trim.read_points(GOOD_LOG, POINTS)
    assert currents["untrimmed"] == pytest.approx(0.879203)
    assert currents["trimmed"] == pytest.approx(1.00251)


def test_truncated_log_fails():
    truncated = GOOD_LOG.splitlines(keepends=True)[:3]
    with pytest.raises(trim.TrimError):
        trim.read_points("".join(truncated), POINTS)


def test_reused_plot_fails():
    stale = GOOD_LOG.replace("op2", "op1")
    with pytest.raises(trim.TrimError):
        trim.read_points(stale, POINTS)


def test_garbled_value_fails():
    with pytest.raises(trim.TrimError):
        trim.read_points(GOOD_LOG.replace("1.00251E-06", "1.00251E-0x"), POINTS)


def test_wrong_temperature_fails():
    with pytest.raises(trim.TrimError):
        trim.read_points(GOOD_LOG.replace("TEMP = 27.0", "TEMP = 70.0", 1), POINTS)


def test_ngspice_error_fails():
    with pytest.raises(trim.TrimError):
        trim.read_points(GOOD_LOG + "doAnalyses: op simulation(s) aborted\n", POINTS)
