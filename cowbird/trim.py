# ------------------------------------------------------------------------
# trim.py
# Bias trim search and trimmed current
# ------------------------------------------------------------------------

import math
import os
import re
import sys
import tomllib
from pathlib import Path

from cowbird import command, kit, ngspice

TARGET_UA      = 1.0
SEARCH_VDD     = 1.2
SEARCH_TEMP    = 27.0
UNTRIMMED_CODE = 16
CODE_BITS      = 5
LIMITS_FILE    = Path(__file__).resolve().parent.parent / "signoff" / "cowbird.limits.toml"

POINT_LINE    = re.compile(r"^trimpoint\s+(\w+)\s+(\S+)\s+(\S+)\s*$")
ANALYSIS_TEMP = re.compile(r"Doing analysis at TEMP = (\S+)")


class TrimError(RuntimeError):
    """The trim run could not produce a trustworthy figure."""


# ---------------------------------------------------------------- search

def closest_code(points, target=TARGET_UA):
    """Return the code whose current is closest to `target`.

    `points` holds (code, current) pairs in any order. Equal distances go
    to the lower code, so the answer does not depend on the order.
    """
    best = None
    for point in points:
        if len(point) != 2:
            raise ValueError(f"expected (code, current), got {point!r}")
        code, current = point
        if current is None or isinstance(current, bool):
            raise ValueError(f"code {code} has no current")
        current = float(current)
        if not math.isfinite(current):
            raise ValueError(f"code {code} has a current of {current}")
        key = (abs(current - target), code)
        if best is None or key < best[0]:
            best = (key, code)
    if best is None:
        raise ValueError("no codes to search")
    return best[1]


# ---------------------------------------------------------------- kit

def kit_name(limits_file=LIMITS_FILE):
    """Kit of the configuration, SIGNOFF_KIT taking precedence."""
    name = os.environ.get("SIGNOFF_KIT")
    if name:
        return name
    try:
        with open(limits_file, "rb") as handle:
            limits = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise TrimError(f"cannot read the kit from {limits_file}: {error}") from None
    if "kit" not in limits:
        raise TrimError(f"{limits_file} names no kit")
    return limits["kit"]


def probe_device(name=None):
    """The lvt PMOS that stands in for the OTA's diode."""
    return kit.devices(kit_name() if name is None else name)["pmos_lvt"]


# ---------------------------------------------------------------- deck

def deck(header, netlist, probe, vdig, points):
    """A deck with one operating point per (label, code, vdd, temp)."""
    lines = [
        "cowbird_bias trim points",
        f".include {header}",
        f".include {netlist}",
        ".option gmin=1e-15",
        "",
        "Vsupply  vdd    0  1.2",
    ]
    for bit in range(CODE_BITS):
        lines.append(f"Vcode{bit}   drive{bit} 0  0")
        lines.append(f"Rcode{bit}   drive{bit} code{bit}  1k")
    lines += [
        "Xdut     vdd 0 code0 code1 code2 code3 code4 ibias cowbird_bias",
        "Vprobe   diode  ibias  0",
        f"Xprobe   diode  diode  vdd  vdd  {probe}  w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58",
        "",
        ".control",
        "set num_threads=1",
    ]
    for label, code, vdd, temp in points:
        lines.append(f"option temp={temp:g}")
        lines.append(f"alter vsupply dc={vdd:g}")
        for bit in range(CODE_BITS):
            level = vdig if (code >> bit) & 1 else 0.0
            lines.append(f"alter vcode{bit} dc={level:g}")
        lines.append("op")
        lines.append(f'echo "trimpoint {label} $curplot $&i(vprobe)"')
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def read_points(log, points):
    """Currents in uA by label, from the ngspice log of a `deck` run.

    Each point must appear once, from its own analysis, at its own temperature.
    """
    failures = [line for line in log.splitlines() if ngspice.FAILURE_TEXT.search(line)]
    if failures:
        raise TrimError(f"ngspice reported: {failures[0].strip()}")

    temps = [float(value) for value in ANALYSIS_TEMP.findall(log)]
    wanted = [float(temp) for _, _, _, temp in points]
    if len(temps) != len(wanted) or any(abs(a - b) > 1e-6 for a, b in zip(temps, wanted)):
        raise TrimError(f"analysis temperatures {temps} differ from the requested {wanted}")

    currents = {}
    plots = set()
    for line in log.splitlines():
        match = POINT_LINE.match(line.strip())
        if not match:
            continue
        label, plot, value = match.groups()
        if label in currents or plot in plots:
            raise TrimError(f"point {label} repeats or reuses plot {plot}")
        try:
            currents[label] = float(value) * 1e6
        except ValueError:
            raise TrimError(f"point {label} has no number: {value!r}") from None
        plots.add(plot)

    missing = [label for label, _, _, _ in points if label not in currents]
    if missing:
        raise TrimError(f"no current printed for {', '.join(missing)}")
    for label, value in currents.items():
        if not 0.0 < value < 100.0:
            raise TrimError(f"point {label} reads {value:.4g} uA, outside any working state")
    return currents


def simulate(directory, name, header, netlist, probe, vdig, points):
    try:
        log = ngspice.run(directory, name, deck(header, netlist, probe, vdig, points))
    except ngspice.NgspiceError as error:
        raise TrimError(str(error)) from None
    return read_points(log, points)


# ---------------------------------------------------------------- command

def run():
    header, netlist, folder, vdd, temp, vdig = command.corner(TrimError)
    probe = probe_device()

    # search at the trim condition
    sweep = [(f"c{code}", code, SEARCH_VDD, SEARCH_TEMP) for code in range(2 ** CODE_BITS)]
    found = simulate(folder, "trim_search", header, netlist, probe, vdig, sweep)
    code = closest_code([(c, found[f"c{c}"]) for c in range(2 ** CODE_BITS)])
    with open(Path(folder) / "trim_search.csv", "w") as table:
        table.write("code,ibias_ua\n")
        for c in range(2 ** CODE_BITS):
            table.write(f"{c},{found[f'c{c}']:.6f}\n")

    # both codes at the run's own supply and temperature
    check = [("untrimmed", UNTRIMMED_CODE, vdd, temp), ("trimmed", code, vdd, temp)]
    measured = simulate(folder, "trim_measure", header, netlist, probe, vdig, check)

    print(f"trim search at {SEARCH_VDD:g} V and {SEARCH_TEMP:g} C picked code {code} "
          f"({found[f'c{code}']:.4f} uA)")
    return [
        ("ibias_untrimmed_ua", measured["untrimmed"]),
        ("ibias_trimmed_ua",   measured["trimmed"]),
        ("code",               code),
    ]


def main():
    return command.main("trim", run, (TrimError, kit.UnknownKitError, ValueError, OSError))


if __name__ == "__main__":
    sys.exit(main())
