# ------------------------------------------------------------------------
# command.py
# Run settings and output of the command benches
# ------------------------------------------------------------------------

import os
import sys
from pathlib import Path
from typing import NamedTuple


class Corner(NamedTuple):
    header: Path
    netlist: Path
    folder: Path
    vdd: float
    temp: float
    vdig: float


def environment(name: str, error: type[Exception]) -> str:
    """A setting that signoff gives a command bench; raises `error` if unset."""
    value = os.environ.get(name)
    if not value:
        raise error(f"{name} is not set; run this through signoff")
    return value


def corner(error: type[Exception]) -> Corner:
    """The run's corner header, cell netlist, folder, supplies and temperature."""
    header  = Path(environment("SIGNOFF_HEADER", error))
    netlist = Path(environment("SIGNOFF_NETLIST", error))
    folder  = Path(environment("SIGNOFF_DIR", error))
    for path in (header, netlist):
        if not path.is_file():
            raise error(f"missing file {path}")
    try:
        vdd  = float(environment("SIGNOFF_VDD", error))
        temp = float(environment("SIGNOFF_TEMP", error))
        vdig = float(environment("SIGNOFF_VDIG", error))
    except ValueError as failure:
        raise error(f"unreadable corner setting: {failure}") from None
    return Corner(header, netlist, folder, vdd, temp, vdig)


def main(label, run, errors, number_format=".4f") -> int:
    """Print the figures that `run` returns, or why it failed."""
    try:
        figures = run()
    except errors as error:
        print(f"{label} failed: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        if isinstance(value, int):
            print(f"{name} = {value}")
        else:
            print(f"{name} = {value:{number_format}}")
    return 0
