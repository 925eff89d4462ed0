# ------------------------------------------------------------------------
# test_ngspice.py
# Deck filling and batch runs of ngspice
# ------------------------------------------------------------------------

import pytest

from cowbird import ngspice
from cowbird.ngspice import NgspiceError

DIVIDER = """\
divider
v1 a 0 {vdd}
r1 a b 1k
r2 b 0 1k
.control
op
echo "value mid $&v(b)"
.endc
.end
"""


# ---------------------------------------------------------------- decks

def test_fill_replaces_every_field():
    assert ngspice.fill("v1 a 0 {vdd}\nlet x = {$first}.gain", {"vdd": 1.2}) \
        == "v1 a 0 1.2\nlet x = {$first}.gain"


@pytest.mark.parametrize("values", [{}, {"vdd": 1.2, "vdig": 1.8}])
def test_fill_with_a_missing_or_spare_value_fails(values):
    with pytest.raises(NgspiceError):
        ngspice.fill("v1 a 0 {vdd}", values)


def test_bench_deck_without_a_title_fails(tmp_path, monkeypatch):
    (tmp_path / "bare.sp").write_text("* no title\nv1 a 0 1\n.end\n")
    monkeypatch.setattr(ngspice, "BENCH_FOLDER", tmp_path)
    with pytest.raises(NgspiceError):
        ngspice.bench_deck("bare.sp", "h.spice", "n.spice")


def test_missing_bench_deck_fails():
    with pytest.raises(NgspiceError):
        ngspice.bench_deck("no_such_deck.sp", "h.spice", "n.spice")


# ---------------------------------------------------------------- runs

def test_run_returns_the_log(tmp_path):
    log = ngspice.run(tmp_path, "divider", ngspice.fill(DIVIDER, {"vdd": 1.2}))
    assert "value mid 0.6" in log
    assert (tmp_path / "divider.log").read_text() == log


def test_run_with_an_error_fails(tmp_path):
    with pytest.raises(NgspiceError):
        ngspice.run(tmp_path, "broken", DIVIDER.replace("r2 b 0 1k", "r2 b 0 1k 2k 3k"))


def test_run_with_a_failed_check_fails(tmp_path):
    deck = DIVIDER.replace("op\n", 'op\necho "sweep check failed: mid"\n')
    with pytest.raises(NgspiceError):
        ngspice.run(tmp_path, "check", ngspice.fill(deck, {"vdd": 1.2}))
