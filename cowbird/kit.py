# ------------------------------------------------------------------------
# kit.py
# Device subcircuit names for each known kit
# ------------------------------------------------------------------------

DEVICES = {
    "sky130": {
        "nmos":      "sky130_fd_pr__nfet_01v8",
        "nmos_lvt":  "sky130_fd_pr__nfet_01v8_lvt",
        "pmos":      "sky130_fd_pr__pfet_01v8",
        "pmos_lvt":  "sky130_fd_pr__pfet_01v8_lvt",
        "resistor":  "sky130_fd_pr__res_high_po",
        "capacitor": "sky130_fd_pr__cap_mim_m3_1",
    },
}


class UnknownKitError(ValueError):
    """A kit name with no device table."""


def devices(name):
    """Return the device names of kit `name`."""
    if name not in DEVICES:
        known = ", ".join(sorted(DEVICES))
        raise UnknownKitError(f"unknown kit '{name}' (known: {known})")
    return dict(DEVICES[name])
