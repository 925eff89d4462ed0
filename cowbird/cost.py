# ------------------------------------------------------------------------
# cost.py
# CPU time table of the sign-off benches
# ------------------------------------------------------------------------

from __future__ import annotations

import datetime
import os
import sys
import tomllib
from pathlib import Path

BUDGET_RUN_S   = 240.0
BUDGET_TOTAL_S = 3600.0
CONFIG         = Path("signoff/cowbird.toml")


def read_time(path: Path) -> float:
    """User plus system seconds from a GNU time record."""
    words = path.read_text().split()
    try:
        return float(words[-2]) + float(words[-1])
    except (IndexError, ValueError) as error:
        raise ValueError(f"{path}: no CPU time in '{' '.join(words)}'") from error


def samples_of(log: Path) -> int:
    """Number of runs that one sign-off sim made, from its run folders."""
    folder = log.with_suffix("")
    runs = [p for p in folder.glob("spec/*/*") if p.is_dir()]
    return max(len(runs), 1)


def fault_benches(config: Path = CONFIG) -> list[str]:
    """Bench of the row that each planted fault must fail."""
    text = tomllib.loads(config.read_text())
    included = tomllib.loads(Path(text["include"]).read_text()) if "include" in text else {}
    rows = {spec["name"]: spec["figure"].split(".")[0]
            for spec in text.get("spec", []) + included.get("spec", [])}
    benches = []
    for fault in text.get("fault", []):
        row = fault["fails"].split(":", 1)[1]
        benches.append(rows[row])
    return benches


def main(argv: list[str]) -> int:
    if len(argv) != 1:
        print("usage: python3 -m cowbird.cost COST_DIR", file=sys.stderr)
        return 2
    folder = Path(argv[0])
    times = sorted(p for p in folder.glob("*_*.time"))
    if not times:
        print(f"cost: no time records in {folder}", file=sys.stderr)
        return 1

    table: dict[str, dict[str, tuple[float, int]]] = {}
    for path in times:
        bench, corner = path.stem.rsplit("_", 1)
        table.setdefault(bench, {})[corner] = (read_time(path),
                                               samples_of(path.with_suffix(".log")))
    ota = read_time(folder / "ota.time")

    corners = sorted({c for row in table.values() for c in row},
                     key=lambda c: ["tt", "ss", "ff", "sf", "fs"].index(c)
                     if c in ("tt", "ss", "ff", "sf", "fs") else 9)
    print("# CPU time of each sign-off bench, user plus system seconds, from")
    print("# `make cost` (each bench and corner run on its own with signoff sim).")
    print(f"# Date {datetime.datetime.now(datetime.timezone.utc):%Y-%m-%d %H:%M} UTC, "
          f"{os.cpu_count()} cores.")
    print("# Runs counts the simulations of a bench (corners, supplies and mismatch")
    print("# samples), and per run is the mean of its costliest corner.")
    print()
    header = f"{'bench':<10}" + "".join(f"{c:>9}" for c in corners) + f"{'total':>9}{'runs':>6}{'per run':>9}"
    print(header)
    grand = 0.0
    worst = 0.0
    for bench in sorted(table):
        row = table[bench]
        total = sum(t for t, _ in row.values())
        runs = sum(n for _, n in row.values())
        longest = max(t / n for t, n in row.values())
        grand += total
        worst = max(worst, longest)
        cells = "".join(f"{row[c][0]:9.1f}" if c in row else f"{'':>9}" for c in corners)
        print(f"{bench:<10}{cells}{total:9.1f}{runs:6d}{longest:9.1f}")
    print(f"{'ota run':<10}{'':>{9 * len(corners)}}{ota:9.1f}")
    grand += ota
    print()
    faults = sum(sum(t for t, _ in table[b].values()) for b in fault_benches() if b in table)
    print(f"benches and OTA configuration: {grand:.0f} s ({grand / 60:.1f} CPU-min)")
    print(f"planted faults, each taken as its row's bench at every corner: {faults:.0f} s")
    print(f"sign-off total: {(grand + faults) / 60:.1f} CPU-min against {BUDGET_TOTAL_S / 60:.0f}")
    print(f"costliest mean run: {worst:.0f} s against {BUDGET_RUN_S:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
