# ------------------------------------------------------------------------
# datasheet.py
# Datasheet writer from a sign-off run
# ------------------------------------------------------------------------

from __future__ import annotations

import math
import re
import statistics
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from cowbird import noise, rawfile
from cowbird.runs import Run, RunError

ROOT     = Path(__file__).resolve().parent.parent
CONFIG   = ROOT / "signoff" / "cowbird.toml"
LIMITS   = ROOT / "signoff" / "cowbird.limits.toml"
PENDING  = ROOT / "signoff" / "pending"
CORNERS  = ("tt", "ss", "ff", "sf", "fs")
PLOT_DPI = 80

# ---------------------------------------------------------------- units

PREFIXES = {"a": -18, "f": -15, "p": -12, "n": -9, "u": -6, "m": -3, "": 0,
            "k": 3, "M": 6, "G": 9, "T": 12}
EXPONENTS = {exponent: prefix for prefix, exponent in PREFIXES.items()}

# Units outside this list (V, uVrms, dB, %, deg, ppm) keep the prefix the
# specification states its limits in.
SCALED_UNITS = ("V/rtHz", "ohm", "Hz", "A", "F", "S", "s")

# model bench figures carry their unit in the name
NAME_UNITS = {
    "pct_per_code": "%/code",
    "nv_rthz":      "nV/rtHz",
    "uvrms":        "uVrms",
    "gohm":         "Gohm",
    "ppm":          "ppm",
    "pct":          "%",
    "db":           "dB",
    "hz":           "Hz",
    "ua":           "uA",
    "fa":           "fA",
    "ff":           "fF",
    "pf":           "pF",
    "ps":           "pS",
    "uv":           "uV",
    "ns":           "ns",
    "v":            "V",
}

# ---------------------------------------------------------------- row groups

GROUPS = (
    ("Gain and bandwidth",
     "The closed-loop gain, the band edges and the loop phase margin are as follows.",
     ("gain", "bandwidth", "band_low", "phase_margin", "phase_margin_settle")),
    ("Noise",
     "The input-referred noise is integrated from 0.5 to 250 Hz with the noise of both gate "
     "networks counted.",
     ("noise", "noise_stretch")),
    ("Rejection",
     "Common-mode and supply rejection at 50 Hz and the mains products in the output are as follows.",
     ("cmrr", "cmrr_nominal", "psrr", "mains_products")),
    ("Supply, bias and trim",
     "The supply current and the bias current at start-up and after trim are as follows.",
     ("supply", "startup", "trim")),
    ("Signal range",
     "Each window margin is the source-drain voltage of a critical transistor above 4 UT. "
     "The transient gain and distortion are taken at 0.5 Vpp out.",
     ("headroom", "window_tail", "window_pair", "window_load", "window_output",
      "window_tail_mismatch", "window_pair_mismatch", "window_load_mismatch",
      "function", "function_typical")),
    ("Gate network",
     "The pseudo-resistors and hold elements at the amplifier inputs (`gp`, `gn`) have the "
     "following characteristics.",
     ("pseudo_r0_gp", "pseudo_r0_gn", "pseudo_i250_gp", "pseudo_i250_gn", "gate_sag")),
    ("Restore and settle",
     "The restore and settle sequence of section 5 leaves the following errors and time constants.",
     ("restore_error", "input_settle_error", "powerup_error", "release_baseline",
      "release_swing", "release_step", "tau_input_settle", "tau_output_settle",
      "offset_mismatch")),
    ("Model",
     "The Verilog-A model is compared with the transistors at each corner.",
     ("model_noise",)),
    ("Right-leg drive",
     "The right-leg drive of the three-lead front end is judged alone, with the body model, its "
     "electrodes and each lead's input as 20 pF, loop broken at `rl`.",
     ("drive_unity_low", "drive_unity_high", "drive_phase_margin", "drive_attenuation",
      "drive_attenuation_goal", "drive_rl_dc", "drive_short_vdd", "drive_short_vss",
      "drive_supply")),
    ("Control logic and flow",
     "The control logic is simulated as RTL in Icarus and timed as a routed netlist in OpenSTA "
     "at the flow's own slow and fast corners. No transistor corner applies to these rows.",
     ("logic_bench", "logic_reset", "logic_setup", "logic_hold", "logic_route")),
)
OTHER_GROUP = ("Other rows", "The following rows belong to none of the groups above.")

# friendly cell names for the netlist sentence
CELL_WORDS = {
    "cowbird_ota":      "the OTA core",
    "cowbird_bias":     "the bias",
    "cowbird_output":   "the output stage",
    "cowbird_feedback": "the feedback network",
}

# units of the conditions that a row's `at` sets
SETTING_UNITS = {"temp": "C", "vdd": "V"}

EXTRACTED_WORDS = re.compile(r",?\s*(extracted OTA core|OTA core extracted)\b", re.IGNORECASE)


@dataclass(frozen=True)
class Row:
    name: str
    about: str
    bench: str
    unit: str
    low: float | None
    high: float | None
    samples: int
    stretch: bool


@dataclass(frozen=True)
class Verdict:
    met: bool | None
    open: bool


# ---------------------------------------------------------------- configuration

def read_toml(path: Path) -> dict:
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise RunError(f"cannot read {path}: {error}") from None


def config_files(config: Path) -> list[Path]:
    """The configuration after the files it includes, which are named from the project's root."""
    included = read_toml(config).get("include", [])
    if isinstance(included, str):
        included = [included]
    files = []
    for name in included:
        files += config_files(ROOT / name)
    return files + [config]


def load_rows(config: Path = CONFIG) -> list[Row]:
    rows = []
    for path in config_files(config):
        for spec in read_toml(path).get("spec", []):
            rows.append(Row(spec["name"], spec.get("about", spec["name"]),
                            spec["figure"].rpartition(".")[0], spec.get("unit", ""),
                            spec.get("min"), spec.get("max"),
                            int(spec.get("samples", 0)), bool(spec.get("stretch", False))))
    if not rows:
        raise RunError(f"{config} holds no rows")
    return rows


def cornerless_benches(config: Path = CONFIG) -> set[str]:
    return {bench["name"] for path in config_files(config)
            for bench in read_toml(path).get("bench", []) if bench.get("no_corners")}


def library_cells(config: Path = CONFIG) -> list[str]:
    cells = []
    for path in config_files(config):
        cells += read_toml(path).get("library", {}).get("cells", [])
    return cells


# ---------------------------------------------------------------- run judgement

def spec_items(run: Run) -> dict[str, dict]:
    """The spec check's items in the run's report.json, by name."""
    if run.report is None:
        raise RunError(f"{run.folder} is not a sign-off run (no report.json)")
    check = run.report["checks"].get("spec")
    if check is None:
        raise RunError(f"{run.folder / 'report.json'} has no spec check")
    items = {}
    for item in check.get("items", []):
        if "name" not in item or item.get("status") not in ("pass", "fail", "error"):
            raise RunError(f"{run.folder / 'report.json'} has an unreadable spec item: {item!r}")
        items[item["name"]] = item
    if "run" in items and items["run"]["status"] == "error":
        raise RunError(f"the run's spec check did not run: {items['run'].get('text', '')}")
    return items


def all_rows(run: Run, rows: list[Row], items: dict[str, dict]) -> list[Row]:
    """The configuration's rows, followed by rows that only the run holds."""
    known = {row.name for row in rows}
    extra = []
    for value in run.values:
        if value.row not in known:
            extra.append(Row(value.row, value.row, "", value.unit, None, None, 0, False))
            known.add(value.row)
    for name in items:
        if "/" not in name and name not in known and name not in ("run", "corners"):
            extra.append(Row(name, name, "", "", None, None, 0, False))
            known.add(name)
    return rows + extra


def within(row: Row, value: float) -> bool:
    return ((row.low is None or value >= row.low) and
            (row.high is None or value <= row.high))


def verdict_of(run: Run, row: Row, items: dict[str, dict]) -> Verdict:
    values = run.rows(row.name)
    limited = row.low is not None or row.high is not None
    own = all(within(row, value.value) for value in values) if values and limited else None
    item = items.get(row.name)

    if item is None or row.stretch:
        if values and limited and not row.stretch:
            raise RunError(f"the spec check of {run.folder} judged no row {row.name}, "
                           "though spec/values.csv holds its figures")
        return Verdict(own, False)

    passed = item["status"] == "pass"
    if passed and own is False:
        raise RunError(f"report.json passes {row.name}, but its figures in spec/values.csv "
                       "break the configured limits")
    return Verdict(passed, "pending" in item)


def status_text(row: Row, verdict: Verdict, measured: bool) -> str:
    if not measured:
        word = "not measured"
    elif verdict.met is None:
        word = "measured"
    else:
        word = "met" if verdict.met else "not met"
    if verdict.open:
        word += " (open)"
    if row.stretch:
        word += " (stretch)"
    return word


# ---------------------------------------------------------------- formatting

def plain(value: float, digits: int = 3) -> str:
    """A number to so many significant digits, without an exponent or trailing zeros."""
    if value == 0 or not math.isfinite(value):
        return f"{value:g}"
    rounded = float(f"{value:.{digits}g}")
    decimals = max(digits - 1 - math.floor(math.log10(abs(rounded))), 0)
    text = f"{rounded:.{decimals}f}"
    if "." in text:
        text = text.rstrip("0").rstrip(".")
    return text


def joined(number: str, unit: str) -> str:
    if not unit:
        return number
    return f"{number}{unit}" if unit.startswith("%") else f"{number} {unit}"


def prefixed(value: float, unit: str, digits: int = 3) -> tuple[str, str]:
    if value == 0 or not math.isfinite(value):
        return f"{value:g}", unit
    rounded = float(f"{value:.{digits}g}")
    exponent = 3 * math.floor(math.log10(abs(rounded)) / 3)
    exponent = min(max(exponent, min(EXPONENTS)), max(EXPONENTS))
    return plain(rounded / 10 ** exponent, digits), EXPONENTS[exponent] + unit


def engineering(value: float, unit: str, digits: int = 3) -> str:
    """A value in a base unit (Hz, s, A, F, ohm) with the SI prefix that suits it."""
    return joined(*prefixed(value, unit, digits))


def split_unit(unit: str) -> tuple[float, str] | None:
    """Scale and base of a unit that is printed with its own prefix, as (1e-6, "A") for uA."""
    for base in SCALED_UNITS:
        prefix = unit[:-len(base)]
        if unit.endswith(base) and prefix in PREFIXES:
            return 10.0 ** PREFIXES[prefix], base
    return None


def figure_parts(value: float, unit: str, digits: int = 3) -> tuple[str, str]:
    scaled = split_unit(unit)
    if value == 0:
        return "0", unit
    if scaled:
        return prefixed(value * scaled[0], scaled[1], digits)
    # the gain window is 1 dB wide, so figures in dB keep a fourth digit
    if unit == "dB":
        digits = max(digits, 4)
    return plain(value, digits), unit


def quantity(value: float | None, unit: str, digits: int = 3) -> str:
    """A figure in a row's unit, as the datasheet prints it."""
    if value is None:
        return ""
    return joined(*figure_parts(value, unit, digits))


def limit_text(row: Row) -> str:
    if row.low is not None and row.high is not None:
        (low, low_unit), (high, high_unit) = (figure_parts(bound, row.unit)
                                              for bound in (row.low, row.high))
        if low_unit == high_unit:
            return f"{low} to {joined(high, high_unit)}"
        return f"{joined(low, low_unit)} to {joined(high, high_unit)}"
    if row.low is not None:
        return f"at least {quantity(row.low, row.unit)}"
    if row.high is not None:
        return f"at most {quantity(row.high, row.unit)}"
    return "none configured"


def name_unit(name: str) -> tuple[str, str]:
    """A printed figure's name without its unit suffix, and that unit."""
    for suffix, unit in NAME_UNITS.items():
        if name.endswith("_" + suffix):
            return name[:-len(suffix) - 1], unit
    return name, ""


def plain_about(text: str) -> str:
    """A row's description without the netlist words that section 4 states once."""
    return EXTRACTED_WORDS.sub("", text).strip()


def condition_of(row: Row, wheres: list[str], cornerless: set[str]) -> str:
    if row.bench in cornerless:
        return "n/a"
    tokens = [where.replace(",", " ").split() for where in wheres]
    corners = sorted({words[0] for words in tokens if words},
                     key=lambda corner: CORNERS.index(corner) if corner in CORNERS else len(CORNERS))
    settings: dict[str, list[str]] = {}
    for words in tokens:
        for word in words[1:]:
            name, equals, value = word.partition("=")
            if equals and value not in settings.setdefault(name, []):
                settings[name].append(value)
    if row.samples:
        text = f"{row.samples} mismatch samples at {', '.join(corners)}"
    elif set(corners) == set(CORNERS):
        text = "all corners"
    else:
        text = ", ".join(corners)
    for name, values in settings.items():
        if name in SETTING_UNITS:
            text += f", {', '.join(values)} {SETTING_UNITS[name]}"
        else:
            text += f", {name} " + ", ".join(values)
    return text


def spread(values) -> tuple[float, float, float]:
    numbers = [value.value for value in values]
    typical = [value.value for value in values if value.where == "tt"]
    middle = typical[0] if typical else statistics.median(numbers)
    return min(numbers), middle, max(numbers)


# ---------------------------------------------------------------- tables

def grouped(rows: list[Row]) -> list[tuple[str, str, list[Row]]]:
    """Rows by function, in the groups' order. A row that no group names goes to the last one."""
    by_name = {row.name: row for row in rows}
    placed = set()
    groups = []
    for title, sentence, names in GROUPS:
        members = [by_name[name] for name in names if name in by_name and name not in placed]
        placed.update(row.name for row in members)
        if members:
            groups.append((title, sentence, members))
    rest = [row for row in rows if row.name not in placed]
    if rest:
        groups.append((*OTHER_GROUP, rest))
    return groups


def row_line(run: Run, row: Row, items: dict[str, dict], cornerless: set[str]) -> str:
    values = run.rows(row.name)
    verdict = verdict_of(run, row, items)
    cells = ["", "", "", ""]
    if values:
        low, typical, high = spread(values)
        unit = row.unit or values[0].unit
        condition = condition_of(row, [value.where for value in values], cornerless)
        cells = [condition, quantity(low, unit), quantity(typical, unit), quantity(high, unit)]
    bench = f"`{row.bench}`" if row.bench else ""
    return "| " + " | ".join([plain_about(row.about), *cells, limit_text(row), bench,
                              status_text(row, verdict, bool(values))]) + " |"


def group_table(run: Run, rows: list[Row], items: dict[str, dict], cornerless: set[str]) -> list[str]:
    lines = ["| Parameter | Condition | Min | Typ | Max | Limit | Bench | Status |",
             "|---|---|---|---|---|---|---|---|"]
    return lines + [row_line(run, row, items, cornerless) for row in rows]


def netlist_sentence(run: Run, cells: list[str]) -> str:
    def words(names: list[str], joint: str) -> str:
        named = [CELL_WORDS.get(name, f"`{name}`") for name in names]
        return named[0] if len(named) == 1 else ", ".join(named[:-1]) + f" {joint} " + named[-1]

    extracted = run.extracted_cells()
    schematic = [cell for cell in cells if cell not in extracted]
    if not extracted:
        return "Every bench simulates the blocks of the channel from their schematics."
    text = (f"Every bench that holds {words(extracted, 'or')} simulates "
            f"{'it from its extracted layout' if len(extracted) == 1 else 'them from their extracted layouts'}")
    if schematic:
        text += f", and {words(schematic, 'and')} from their schematics"
    return text + "."


def characteristics(run: Run, rows: list[Row], cornerless: set[str],
                    model_lines: list[str]) -> list[str]:
    items = spec_items(run)
    lines = []
    number = 0
    placed_model = False
    for number, (title, sentence, members) in enumerate(grouped(all_rows(run, rows, items)), 1):
        lines += [f"### 4.{number} {title}", "", sentence, "",
                  *group_table(run, members, items, cornerless), ""]
        if title == "Model" and model_lines:
            lines += ["The model takes these parameters from block simulations at each corner of "
                      "the same run (`model` bench).", "", *model_lines, ""]
            placed_model = True
    if model_lines and not placed_model:
        lines += [f"### 4.{number + 1} Model parameters", "",
                  "The Verilog-A model takes these parameters from block simulations at each "
                  "corner of the same run (`model` bench).", "", *model_lines, ""]
    return lines


def pending_lines(path: Path = PENDING) -> list[str]:
    if not path.is_file():
        raise RunError(f"{path} is missing")
    lines = []
    for line in path.read_text().splitlines():
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        key, _, reason = line.strip().partition(" ")
        if not reason.strip():
            raise RunError(f"{path} has an entry without a reason: {key}")
        lines.append(f"| `{key}` | {reason.strip()} |")
    return ["| Item | Reason |", "|---|---|", *lines]


# ---------------------------------------------------------------- plots

def finish_plot(figure, axes, ylabel: str, path: Path) -> None:
    import matplotlib.pyplot as plt

    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel(ylabel)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=PLOT_DPI)
    plt.close(figure)


def plot_gain(run: Run, path: Path) -> list[str]:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6, 3.4))
    used = []
    for corner in CORNERS:
        raw = run.folder / "spec" / "ac" / corner / "ac.raw"
        if not raw.is_file():
            continue
        plot = rawfile.find_plot(rawfile.read(raw), "frequency", "v(out)", "v(sigp)", "v(sign)")
        frequency = np.real(plot["frequency"])
        gain = 20 * np.log10(np.abs(plot["v(out)"] / (plot["v(sigp)"] - plot["v(sign)"])))
        axes.semilogx(frequency, gain, label=corner)
        used.append(corner)
    if not used:
        raise RunError("the run holds no ac.raw, so the gain plot cannot be drawn")
    axes.set_ylim(0, 45)
    finish_plot(figure, axes, "Gain (dB)", path)
    return used


def read_corners(limits_file: Path = LIMITS) -> list[dict]:
    with open(limits_file, "rb") as handle:
        corners = tomllib.load(handle).get("corner", [])
    if not corners:
        raise RunError(f"{limits_file} names no corners")
    return corners


def corner_temps() -> dict[str, float]:
    return {corner["name"]: float(corner["temp"]) for corner in read_corners()}


def total_density(folder: Path, temp_c: float):
    """Amplifier and gate network noise density over the band, in V/sqrt(Hz)."""
    amplifier = rawfile.find_plot(rawfile.read(folder / noise.RAW_NAME), "frequency", noise.VECTOR)
    names = [f"{quantity}_{gate}" for quantity in ("y", "z") for gate in noise.GATES]
    gates = rawfile.find_plot(rawfile.read(folder / noise.GATE_RAW_NAME), "frequency", *names)
    frequency = amplifier.real("frequency")
    band = (frequency >= noise.BAND_LOW_HZ) & (frequency <= noise.BAND_HIGH_HZ)
    power = amplifier.real(noise.VECTOR)[band] ** 2
    for gate in noise.GATES:
        power = power + noise.gate_noise_power(gates[f"y_{gate}"][band],
                                               gates[f"z_{gate}"][band], temp_c)
    return frequency[band], np.sqrt(power)


def plot_noise(run: Run, path: Path) -> list[str]:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    temps = corner_temps()
    figure, axes = plt.subplots(figsize=(6, 3.4))
    used = []
    for corner in CORNERS:
        folder = run.folder / "spec" / "noise" / corner
        if not (folder / noise.RAW_NAME).is_file():
            continue
        frequency, density = total_density(folder, temps[corner])
        axes.loglog(frequency, 1e9 * density, label=corner)
        used.append(corner)
    if not used:
        raise RunError("the run holds no noise.raw, so the noise plot cannot be drawn")
    finish_plot(figure, axes, "Input noise (nV/rtHz)", path)
    return used


# ---------------------------------------------------------------- logic timing

def flow_figures(run: Run) -> dict[str, float]:
    found = {}
    for bench in ("logic", "flow"):
        folders = sorted((run.folder / "spec" / bench).glob("*"))
        if not folders:
            raise RunError(f"the run has no {bench} bench results")
        found.update(run.figures(bench, folders[0].name))
    for name in ("failures", "unknown_outputs", "setup_slack_ns", "hold_slack_ns", "violations"):
        if name not in found:
            raise RunError(f"the logic and flow benches printed no {name}")
    return found


def model_table(run: Run) -> list[str]:
    corners = [corner for corner in CORNERS if (run.folder / "spec" / "model" / corner).is_dir()]
    if not corners:
        raise RunError("the run has no model bench results")
    figures = {corner: run.figures("model", corner) for corner in corners}
    names = [name for name in figures[corners[0]] if all(name in figures[c] for c in corners)]
    lines = ["| Parameter | " + " | ".join(corners) + " |",
             "|---|" + "---|" * len(corners)]
    for name in names:
        shown, unit = name_unit(name)
        lines.append(f"| `{shown}` | " + " | ".join(quantity(figures[c][name], unit)
                                                    for c in corners) + " |")
    return lines


# ---------------------------------------------------------------- document

DESCRIPTION = """\
cowbird-afe is the ECG input channel of a wearable Holter chip on SKY130. It is a capacitively \
coupled amplifier with a gain of 100 (40 dB) from 0.5 to 250 Hz, for differential signals of up \
to 5 mVpp on up to 300 mV of electrode offset, from a 1.2 V supply at 0 to 70 C. The output \
swings 0.5 Vpp about the 0.5 V reference `vref` into the 10 pF input of the next ADC.

Each electrode drives a 20 pF input capacitor of 100 MIM units, and one unit of 200 fF closes \
the loop. The amplifier is a two-stage Miller OTA with a weak-inversion lvt PMOS input pair, \
split-length NMOS loads and indirect compensation to their split node, followed by a class-A \
output stage. A constant-gm beta multiplier with a five-bit trim biases both stages. Pfet \
pseudo-resistors and bias-tracking hold elements set the DC level of the amplifier inputs, and \
four control states, sequenced by `cowbird_control`, restore them after power-up or an electrode \
step."""

CHANNEL_PINS = """\
| Pin | Direction | Domain | Function |
|---|---|---|---|
| `vdd`, `vss` | supply | 1.1 to 1.3 V | Analog supply and ground |
| `inp`, `inn` | input | electrode | Differential input, through the electrode's own impedance |
| `vref` | input | 0.5 V | Output and input reference, from the host |
| `out` | output | 0.25 to 0.75 V | Output into 10 pF |
| `restore_gp`, `restore_gn`, `settle_gp`, `settle_gn` | input | `vdig` | Control states, from `cowbird_control` |
| `code0` to `code4` | input | `vdig` | Bias trim, from `cowbird_control` |"""

CONTROL_PINS = """\
| Pin | Direction | Domain | Function |
|---|---|---|---|
| `clk` | input | `vdig` | 1.024 kHz clock |
| `rst_n` | input | `vdig` | Asynchronous reset, active low, released on the clock |
| `load` | input | `vdig` | Loads `code_in` into the trim register at a rising clock edge |
| `code_in[4:0]` | input | `vdig` | Trim code to load |
| `restore_req` | input | `vdig` | Restore request, synchronised by two flip-flops |
| `code[4:0]` | output | `vdig` | Trim register, 16 after reset |
| `restore_gp`, `restore_gn`, `settle_gp`, `settle_gn` | output | `vdig` | Control states, registered |"""

STATES = """\
| State | `restore_gp` | `restore_gn` | `settle_gp` | `settle_gn` | Cycles | Duration at 1.024 kHz |
|---|---|---|---|---|---|---|
| Restore | 1 | 1 | 0 | 0 | through reset, then 4 after the synchroniser | ends 4.9 to 5.9 ms after `rst_n` rises |
| Input settle | 0 | 1 | 1 | 0 | 1536 | 1.5 s |
| Output settle | 0 | 0 | 0 | 1 | 1024 | 1.0 s |
| Normal | 0 | 0 | 0 | 0 | until the next request | |"""


def conditions() -> list[str]:
    corners = read_corners()
    lines = ["| Corner | Process | `vdd` (V) | Temperature (C) | Resistors and capacitors | `vdig` (V) |",
             "|---|---|---|---|---|---|"]
    for corner in corners:
        params = corner.get("params", {})
        lines.append(f"| {corner['name']} | {corner['process']} | {corner['vdd']:g} | "
                     f"{corner['temp']:g} | {corner.get('res', 'typical')} | "
                     f"{params.get('vdig', '')} |")
    return lines


def layout_text(ota_run: Path) -> str:
    report = ota_run / "report.json"
    if not report.is_file():
        raise RunError(f"{report} is missing; run the OTA's sign-off first")
    from cowbird.runs import read_report
    checks = read_report(report)["checks"]
    parts = []
    for name in ("drc", "lvs", "pex", "spec"):
        check = checks.get(name)
        if check is None:
            raise RunError(f"{report} has no {name} check")
        items = "; ".join(item["text"] for item in check.get("items", []))
        parts.append(f"| {name.upper()} | {check['status']} | {items} |")
    return "\n".join(["| Check | Status | Result |", "|---|---|---|", *parts])


def electrical(run: Run, rows: list[Row], model_lines: list[str],
               config: Path = CONFIG) -> list[str]:
    return [
        "## 4. Electrical characteristics",
        "",
        "The tables below give every row of the specification and of the project, grouped by "
        "function. Min and Max are taken over the corners or mismatch samples in the Condition "
        "column, and Typ is the value at tt (the median where tt was run under several "
        "conditions or samples). " + netlist_sentence(run, library_cells(config)) + " The status "
        "of a binding row is the run's own judgement. A row marked open is not met and is listed in section 8, "
        "and a stretch row is printed but gates nothing.",
        "",
        *characteristics(run, rows, cornerless_benches(config), model_lines),
    ]


def write(run_folder: Path, ota_folder: Path, doc: Path, ecg_record: Path) -> Path:
    run = Run(run_folder)
    if run.report is None:
        raise RunError(f"{run_folder} is not a sign-off run (no report.json)")
    logic = flow_figures(run)
    stamp = run.made

    gain_corners = plot_gain(run, doc / "gain.png")
    noise_corners = plot_noise(run, doc / "noise_density.png")
    if not (doc / "ota_layout.png").is_file():
        raise RunError(f"{doc / 'ota_layout.png'} is missing")
    if not (doc / "ecg.png").is_file() or not ecg_record.is_file():
        raise RunError(f"{doc / 'ecg.png'} or {ecg_record} is missing; run make ecg first")
    ecg_lines = [line for line in ecg_record.read_text().splitlines()
                 if re.match(r"^\w+ = \S+$", line.strip())]
    if not ecg_lines:
        raise RunError(f"{ecg_record} holds no figures")

    source = f"the sign-off run of {stamp} (`make check`, verdict {run.verdict})"
    text = [
        "# cowbird-afe datasheet",
        "",
        "<!-- Written by make datasheet (cowbird/datasheet.py) from a sign-off run. "
        "Edit the generator, not this file. -->",
        "",
        f"Every figure and plot below comes from {source}, unless its caption names another run.",
        "",
        "## 1. Description",
        "",
        DESCRIPTION,
        "",
        "## 2. Pins",
        "",
        "The channel has the following pins.",
        "",
        CHANNEL_PINS,
        "",
        "The control logic `cowbird_control` runs on the 1.8 V digital rail `vdig` in the "
        "sky130hd library and has the following pins.",
        "",
        CONTROL_PINS,
        "",
        "## 3. Operating conditions",
        "",
        "The channel is specified from 1.1 to 1.3 V and from 0 to 70 C, with `vref` at 0.5 V, "
        "a 10 pF load and the electrodes modelled as 51 kOhm parallel 47 nF in each lead. Every "
        "row is simulated at the following corners.",
        "",
        *conditions(),
        "",
        *electrical(run, load_rows(), model_table(run)),
        "## 5. Restore and settle sequence",
        "",
        "After `rst_n` is released, and after each `restore_req`, `cowbird_control` runs the "
        "channel through four states with the pin levels and counts below.",
        "",
        STATES,
        "",
        "`rst_n` must stay low until `vdd`, `vref` and the bias have settled. The power-up "
        "row was simulated with a supply ramp of 10 ms, the clock started at 10.5 ms and "
        "`rst_n` released at 11 ms. "
        "`rst_n` is asserted asynchronously and released on the clock through two flip-flops, "
        "so restore ends six rising clock edges after `rst_n` rises. `restore_req` must stay "
        "high for at least two clock periods. While it is high the channel stays in restore, "
        "and the sequence starts again when it falls. A request that arrives in the last "
        "restore cycle can let input settle show for one or two cycles before restore returns. "
        "That case was simulated on the logic only, not on the channel. `load` and `code_in` are sampled at the rising clock edge "
        "and must come from the clock's own domain on the host. A load in the first two clock "
        "edges after `rst_n` rises is ignored, because the trim register is still held in reset.",
        "",
        "The durations scale with the clock period. The channel's sequence was simulated at "
        "1.024 kHz only. The logic itself has the following timing after placement and "
        "routing at the slow and fast corners with a 5% derate.",
        "",
        "| Figure | Value |",
        "|---|---|",
        f"| Worst setup slack | {quantity(logic['setup_slack_ns'], 'ns')} |",
        f"| Worst hold slack | {quantity(logic['hold_slack_ns'], 'ns')} |",
        f"| Routing and DRC violations | {plain(logic['violations'])} |",
        f"| Self-checking testbench failures | {plain(logic['failures'])} |",
        f"| Outputs unknown after reset | {plain(logic['unknown_outputs'])} |",
        "",
        "## 6. Layout",
        "",
        "The OTA core is drawn in Magic (Figure 1) and signed off on its own with these results.",
        "",
        layout_text(ota_folder),
        "",
        "![OTA core layout](ota_layout.png)",
        "",
        "Figure 1. OTA core layout, drawn by `layout/cowbird_ota.tcl`.",
        "",
        "## 7. Typical curves",
        "",
        "![Gain against frequency](gain.png)",
        "",
        f"Figure 2. Gain against frequency at {', '.join(gain_corners)}, "
        f"`ac` bench, {source}.",
        "",
        "![Input noise density](noise_density.png)",
        "",
        f"Figure 3. Input-referred noise density from 0.5 to 250 Hz at "
        f"{', '.join(noise_corners)}, `noise` bench, {source}. It is the channel's `.noise` "
        "plus 4kT Re(Y) of each gate network through its transfer to the input.",
        "",
        "![ECG record on the model](ecg.png)",
        "",
        "Figure 4. Ten-second ECG-like record on the Verilog-A model, from `make ecg` "
        f"(record in `{ecg_record.relative_to(ROOT) if ecg_record.is_relative_to(ROOT) else ecg_record}`), "
        "which printed the following.",
        "",
        "```",
        *ecg_lines,
        "```",
        "",
        "## 8. Open items",
        "",
        "The following rows and parts are not met or not built yet.",
        "",
        *pending_lines(),
        "",
    ]
    output = doc / "datasheet.md"
    output.write_text("\n".join(text))
    return output


def main(argv: list[str]) -> int:
    if len(argv) != 3:
        print("usage: python3 -m cowbird.datasheet RUN_FOLDER OTA_RUN_FOLDER ECG_RECORD",
              file=sys.stderr)
        return 2
    try:
        output = write(Path(argv[0]), Path(argv[1]), ROOT / "doc", Path(argv[2]).resolve())
    except (RunError, rawfile.RawFileError, noise.NoiseError, KeyError, ValueError, OSError) as error:
        print(f"datasheet failed: {error}", file=sys.stderr)
        return 1
    print(f"wrote {output}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
