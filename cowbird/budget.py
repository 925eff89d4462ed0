# ------------------------------------------------------------------------
# budget.py
# Gain, noise, CMRR and current budget report
# ------------------------------------------------------------------------

from __future__ import annotations

import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from cowbird.runs import Run, RunError, worst

LIMITS_FILE = Path(__file__).resolve().parent.parent / "signoff" / "cowbird.limits.toml"
CORNERS     = ("tt", "ss", "ff", "sf", "fs")

NOMINAL_GAIN_DB = 40.0

# architecture current budget, uA
CURRENT_PLAN = (
    ("Bias core and start-up",          2.0),
    ("OTA, reference diode and tail",   3.5),
    ("Output stage",                    1.5),
)


@dataclass(frozen=True)
class Line:
    item: str
    value: float
    unit: str
    where: str
    netlist: str
    source: str


# ---------------------------------------------------------------- limits

def read_limits(path: Path = LIMITS_FILE) -> dict[str, dict]:
    try:
        with open(path, "rb") as handle:
            limits = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise RunError(f"cannot read {path}: {error}") from None
    return {spec["name"]: spec for spec in limits.get("spec", [])}


def limit_text(spec: dict) -> str:
    parts = []
    if "min" in spec:
        parts.append(f"at least {spec['min']:g}")
    if "max" in spec:
        parts.append(f"at most {spec['max']:g}")
    return " and ".join(parts) + f" {spec.get('unit', '')}".rstrip()


# ---------------------------------------------------------------- sections

def gain_lines(runs: list[Run]) -> list[Line]:
    lines = []
    for index, run in enumerate(runs, start=1):
        tag = run.netlist_tag("ac")
        for value in run.rows("gain"):
            lines.append(Line("Gain error at 10 Hz, measured", value.value - NOMINAL_GAIN_DB,
                              "dB", value.where, tag, f"ac, run {index}"))
        for corner in CORNERS:
            figures = model_figures(run, corner)
            if figures and "gain_error_db" in figures:
                lines.append(Line("Gain error at 10 Hz, model", figures["gain_error_db"],
                                  "dB", corner, "model", f"model, run {index}"))
    return lines


def noise_lines(runs: list[Run]) -> list[Line]:
    lines = []
    for index, run in enumerate(runs, start=1):
        tag = run.netlist_tag("noise")
        for value in run.rows("noise"):
            lines.append(Line("Input noise, measured", value.value, "uVrms",
                              value.where, tag, f"noise, run {index}"))
            figures = run.figures("noise", value.where)
            parts = (("amplifier_noise_uvrms", "Amplifier and network, .noise"),
                     ("gate_noise_uvrms", "Gate networks, 4kT Re(Y) at both gates"))
            for name, item in parts:
                if name not in figures:
                    raise RunError(f"the noise run at {value.where} printed no {name}")
                lines.append(Line(item, figures[name], "uVrms", value.where, tag,
                                  f"noise, run {index}"))
        for corner in CORNERS:
            figures = model_figures(run, corner)
            if figures and "model_noise_uvrms" in figures:
                lines.append(Line("Input noise, model", figures["model_noise_uvrms"], "uVrms",
                                  corner, "model", f"model, run {index}"))
    return lines


def cmrr_lines(runs: list[Run]) -> list[Line]:
    lines = []
    for index, run in enumerate(runs, start=1):
        tag = run.netlist_tag("cmrr")
        samples = run.rows("cmrr")
        if samples:
            low = worst(samples, larger_is_worse=False)
            lines.append(Line(f"CMRR at 50 Hz, lowest of {len(samples)} mismatch samples",
                              low.value, "dB", low.where, tag, f"cmrr, run {index}"))
        for value in run.rows("cmrr_nominal"):
            lines.append(Line("CMRR at 50 Hz, no mismatch", value.value, "dB",
                              value.where, tag, f"cmrr, run {index}"))
    return lines


def current_lines(runs: list[Run]) -> list[Line]:
    lines = [Line(f"{name}, planned", current, "uA", "tt", "plan", "architecture budget")
             for name, current in CURRENT_PLAN]
    lines.append(Line("Total, planned", sum(current for _, current in CURRENT_PLAN), "uA",
                      "tt", "plan", "architecture budget"))
    for index, run in enumerate(runs, start=1):
        for value in run.rows("supply"):
            lines.append(Line("Supply current, measured", value.value, "uA", value.where,
                              run.netlist_tag("supply"), f"supply, run {index}"))
        for value in run.rows("startup"):
            lines.append(Line("Bias current after start-up, untrimmed", value.value, "uA",
                              value.where, run.netlist_tag("startup"), f"startup, run {index}"))
    return lines


def model_figures(run: Run, corner: str) -> dict[str, float] | None:
    folder = run.folder / "spec" / "model" / corner
    if not folder.is_dir():
        return None
    return run.figures("model", corner)


# ---------------------------------------------------------------- report

def table(lines: list[Line]) -> list[str]:
    header = ("Item", "Value", "Unit", "Corner", "Netlist", "Source")
    rows = [(line.item, f"{line.value:.4g}", line.unit, line.where, line.netlist, line.source)
            for line in lines]
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    text = ["  ".join(cell.ljust(width) for cell, width in zip(header, widths)).rstrip()]
    text.append("  ".join("-" * width for width in widths))
    text += ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip()
             for row in rows]
    return text


def report(runs: list[Run]) -> str:
    limits = read_limits()
    sections = [
        ("Gain error", "gain", gain_lines(runs)),
        ("Input-referred noise, 0.5 to 250 Hz", "noise", noise_lines(runs)),
        ("CMRR", "cmrr", cmrr_lines(runs)),
        ("Current", "supply", current_lines(runs)),
    ]
    out = []
    for title, row, lines in sections:
        measured = [line for line in lines if "measured" in line.item or "lowest" in line.item]
        if not measured:
            raise RunError(f"no run holds the {row} row, so the {title.lower()} "
                           "budget cannot be written")
        out.append(f"{title} (specification: {limit_text(limits[row])})")
        out += table(lines)
        out.append("")
    out.append("Runs")
    for index, run in enumerate(runs, start=1):
        verdict = f", verdict {run.verdict}" if run.verdict else ""
        out.append(f"  run {index}: {run.label()}{verdict}")
    return "\n".join(out)


def main(argv: list[str]) -> int:
    if not argv:
        print("usage: python3 -m cowbird.budget RUN_FOLDER [RUN_FOLDER ...]", file=sys.stderr)
        return 2
    try:
        runs = [Run(folder) for folder in argv]
        print(report(runs))
    except (RunError, ValueError, OSError) as error:
        print(f"budget failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
