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

ROOT        = Path(__file__).resolve().parent.parent
CONFIG      = ROOT / "signoff" / "cowbird.toml"
LIMITS      = ROOT / "signoff" / "cowbird.limits.toml"
PENDING     = ROOT / "signoff" / "pending"
CORNERS     = ("tt", "ss", "ff", "sf", "fs")
PLOT_DPI    = 80
STATUS_WORD = re.compile(r"^(met|missed|not measured)")

# benches that run without transistors
OWN_SIMULATORS = {
    "logic": "RTL in Icarus",
    "flow":  "routed netlist in OpenSTA",
    "model": "model against transistors",
}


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


# ---------------------------------------------------------------- configuration

def load_rows(config: Path = CONFIG) -> list[Row]:
    """Rows of the configuration and of the limits file it includes."""
    rows = []
    for path in (config.parent / "cowbird.limits.toml", config):
        try:
            with open(path, "rb") as handle:
                data = tomllib.load(handle)
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise RunError(f"cannot read {path}: {error}") from None
        for spec in data.get("spec", []):
            rows.append(Row(spec["name"], spec.get("about", spec["name"]),
                            spec["figure"].split(".")[0], spec.get("unit", ""),
                            spec.get("min"), spec.get("max"),
                            int(spec.get("samples", 0)), bool(spec.get("stretch", False))))
    if not rows:
        raise RunError(f"{config} holds no rows")
    return rows


def read_status(table: Path) -> dict[str, str]:
    """Status of each row by its description, from the run's spec/table.md."""
    if not table.is_file():
        raise RunError(f"{table} is missing")
    status = {}
    for line in table.read_text().splitlines()[2:]:
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != 8:
            raise RunError(f"{table} has a line with {len(cells)} columns: {line!r}")
        if not STATUS_WORD.match(cells[7]):
            raise RunError(f"{table} has an unknown status {cells[7]!r}")
        word = STATUS_WORD.match(cells[7]).group(1)
        status[cells[0]] = f"{word} (stretch)" if "stretch" in cells[7] else word
    return status


# ---------------------------------------------------------------- formatting

def number(value: float | None) -> str:
    if value is None:
        return ""
    if value == 0:
        return "0"
    magnitude = abs(value)
    if magnitude >= 1e4 or magnitude < 1e-2:
        return f"{value:.3g}"
    return f"{value:.4g}"


def limit_text(row: Row) -> str:
    parts = []
    if row.low is not None:
        parts.append(f"min {number(row.low)}")
    if row.high is not None:
        parts.append(f"max {number(row.high)}")
    text = ", ".join(parts)
    return f"{text} (stretch)" if row.stretch else text


def netlist_of(run: Run, row: Row) -> str:
    if row.bench in OWN_SIMULATORS:
        return OWN_SIMULATORS[row.bench]
    tag = run.netlist_tag(row.bench)
    return tag.replace(", other blocks schematic", "")


def condition_of(row: Row, wheres: list[str]) -> str:
    if row.samples:
        return f"{row.samples} mismatch samples at tt"
    corners = sorted({where.split()[0] for where in wheres}, key=lambda c: CORNERS.index(c)
                     if c in CORNERS else len(CORNERS))
    extra = sorted({" ".join(where.split()[1:]) for where in wheres} - {""})
    text = ", ".join(corners)
    if extra:
        text += "; " + "; ".join(extra)
    return text


def spread(values) -> tuple[float, float, float]:
    numbers = [value.value for value in values]
    typical = [value.value for value in values if value.where == "tt"]
    middle = typical[0] if typical else statistics.median(numbers)
    return min(numbers), middle, max(numbers)


# ---------------------------------------------------------------- tables

def characteristics(run: Run, rows: list[Row], status: dict[str, str]) -> list[str]:
    lines = [
        "| Parameter | Condition | Min | Typ | Max | Unit | Limit | Bench | Netlist | Status |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for row in rows:
        values = run.rows(row.name)
        state = status.get(row.about, "not in the run's table")
        if values:
            low, typical, high = spread(values)
            cells = [condition_of(row, [value.where for value in values]),
                     number(low), number(typical), number(high)]
        else:
            cells = ["", "", "", ""]
        lines.append("| " + " | ".join([row.about, *cells, row.unit, limit_text(row),
                                         f"`{row.bench}`", netlist_of(run, row), state]) + " |")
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
        lines.append(f"| `{name}` | " + " | ".join(number(figures[c][name]) for c in corners) + " |")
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


def write(run_folder: Path, ota_folder: Path, doc: Path, ecg_record: Path) -> Path:
    run = Run(run_folder)
    if run.report is None:
        raise RunError(f"{run_folder} is not a sign-off run (no report.json)")
    rows = load_rows()
    status = read_status(run.folder / "spec" / "table.md")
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
        "## 4. Electrical characteristics",
        "",
        "The following table gives every row of the specification and of the project. Min and "
        "max are taken over the corners (or samples) in the Condition column, and Typ is the tt "
        "value. The Netlist column says whether the OTA core was simulated from its layout "
        "extraction. A row marked missed is open and is listed in section 8.",
        "",
        *characteristics(run, rows, status),
        "",
        "### 4.1 Model",
        "",
        "The Verilog-A model takes these parameters from block simulations at each corner of the "
        "same run (`model` bench).",
        "",
        *model_table(run),
        "",
        "## 5. Restore and settle sequence",
        "",
        "After `rst_n` is released, and after each `restore_req`, `cowbird_control` runs the "
        "channel through four states with the pin levels and counts below.",
        "",
        STATES,
        "",
        "`rst_n` must stay low until `vdd`, `vref` and the bias have settled. The power-up "
        "row was simulated with a supply ramp of 10 ms and `rst_n` released 1 ms after it. "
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
        "| Figure | Value | Unit |",
        "|---|---|---|",
        f"| Worst setup slack | {number(logic['setup_slack_ns'])} | ns |",
        f"| Worst hold slack | {number(logic['hold_slack_ns'])} | ns |",
        f"| Routing and DRC violations | {number(logic['violations'])} | |",
        f"| Self-checking testbench failures | {number(logic['failures'])} | |",
        f"| Outputs unknown after reset | {number(logic['unknown_outputs'])} | |",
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
