# ------------------------------------------------------------------------
# test_kit.py
# Kit device names and unknown kits
# ------------------------------------------------------------------------

import pytest

from cowbird import kit, trim


def test_sky130_devices():
    names = kit.devices("sky130")
    assert names["pmos_lvt"] == "sky130_fd_pr__pfet_01v8_lvt"
    assert names["nmos"] == "sky130_fd_pr__nfet_01v8"
    assert names["resistor"] == "sky130_fd_pr__res_high_po"


def test_unknown_kit_fails():
    with pytest.raises(kit.UnknownKitError):
        kit.devices("nokit")


def test_configured_kit_is_known(monkeypatch):
    monkeypatch.delenv("SIGNOFF_KIT", raising=False)
    assert trim.kit_name() == "sky130"
    assert trim.probe_device() == "sky130_fd_pr__pfet_01v8_lvt"


def test_trim_lookup_of_unknown_kit_fails(monkeypatch):
    monkeypatch.setenv("SIGNOFF_KIT", "nokit")
    with pytest.raises(kit.UnknownKitError):
        trim.probe_device()
