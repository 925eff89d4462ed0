# ------------------------------------------------------------------------
# runs.py
# Figures of a recorded sign-off or bench run
# ------------------------------------------------------------------------

from __future__ import annotations

import csv
import json
import math
import re
from dataclasses import dataclass
from datetime import datetime, timezone
from pathlib import Path

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
VALUE_FIELDS = ("row", "where", "value", "unit", "netlist")
LOG_NAMES    = ("run.log", "post.log", "command.log")


class RunError(ValueError):
    """A run folder that lacks what a report needs."""


@dataclass(frozen=True)
class Value:
    row: str
    where: str
    value: float
    unit: str
    netlist: str


# ---------------------------------------------------------------- one run

class Run:
    """A folder left by `signoff run` or `signoff sim`."""

    def __init__(self, folder: str | Path):
        self.folder = Path(folder)
        self.values = read_values(self.folder / "spec" / "values.csv")
        report = self.folder / "report.json"
        self.report = read_report(report) if report.is_file() else None

    @property
    def kind(self) -> str:
        return "signoff run" if self.report is not None else "signoff sim"

    @property
    def verdict(self) -> str | None:
        return None if self.report is None else self.report.get("verdict")

    @property
    def made(self) -> str:
        table = self.folder / "spec" / "values.csv"
        stamp = datetime.fromtimestamp(table.stat().st_mtime, tz=timezone.utc)
        return stamp.strftime("%Y-%m-%d %H:%M UTC")

    def label(self) -> str:
        return f"{self.kind} in {self.folder} ({self.made})"

    def extracted_cells(self) -> list[str]:
        """Blocks simulated from their layout extraction in this run."""
        folder = self.folder / "netlists"
        if not folder.is_dir():
            raise RunError(f"{folder} is missing, so the netlists of the run are unknown")
        return sorted(path.stem for path in folder.glob("*.spice")
                      if not path.name.endswith(".schematic.spice"))

    def netlist_tag(self, bench: str) -> str:
        """Which blocks one bench simulated from their layout extraction."""
        decks = sorted((self.folder / "spec" / bench).glob("*/cells.spice"))
        if not decks:
            raise RunError(f"the run holds no cells of bench {bench}")
        text = decks[0].read_text(errors="replace").lower()
        cells = [cell for cell in self.extracted_cells() if f".subckt {cell} " in text]
        if not cells:
            return "schematic"
        return "extracted " + ", ".join(cells) + ", other blocks schematic"

    def rows(self, row: str) -> list[Value]:
        return [value for value in self.values if value.row == row]

    def figures(self, bench: str, where: str) -> dict[str, float]:
        """Every `name = number` printed by one run of a bench."""
        folder = self.folder / "spec" / bench / where.replace(" ", "_")
        if not folder.is_dir():
            raise RunError(f"{folder} is missing")
        found: dict[str, float] = {}
        logs = [folder / name for name in LOG_NAMES if (folder / name).is_file()]
        if not logs:
            raise RunError(f"{folder} holds no log")
        for log in logs:
            for line in log.read_text(errors="replace").splitlines():
                match = FIGURE_LINE.match(line)
                if not match:
                    continue
                try:
                    number = float(match.group(2))
                except ValueError:
                    continue
                if math.isfinite(number):
                    found[match.group(1)] = number
        return found


# ---------------------------------------------------------------- files

def read_values(path: Path) -> list[Value]:
    if not path.is_file():
        raise RunError(f"{path} is missing; run the sign-off or the benches first")
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if tuple(reader.fieldnames or ()) != VALUE_FIELDS:
            raise RunError(f"{path} has columns {reader.fieldnames}, expected {list(VALUE_FIELDS)}")
        values = []
        for number, record in enumerate(reader, start=2):
            if None in record.values() or None in record:
                raise RunError(f"{path} line {number} is cut short or too long")
            try:
                value = float(record["value"])
            except ValueError:
                raise RunError(f"{path} line {number} has no number: {record['value']!r}") from None
            values.append(Value(record["row"], record["where"], value,
                                record["unit"], record["netlist"]))
    if not values:
        raise RunError(f"{path} holds no values")
    return values


def read_report(path: Path) -> dict:
    try:
        report = json.loads(path.read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise RunError(f"cannot read {path}: {error}") from None
    if "verdict" not in report or "checks" not in report:
        raise RunError(f"{path} has no verdict or checks")
    return report


def worst(values: list[Value], larger_is_worse: bool) -> Value:
    """The worst of a row's values, whatever their order."""
    if not values:
        raise RunError("no values to choose from")
    pick = max if larger_is_worse else min
    return pick(values, key=lambda value: value.value)
