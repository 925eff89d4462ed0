# ------------------------------------------------------------------------
# ngspice.py
# Batch ngspice runs of the command benches
# ------------------------------------------------------------------------

from __future__ import annotations

import re
import subprocess
from pathlib import Path

BENCH_FOLDER = Path(__file__).resolve().parent.parent / "bench"

# When every DC method fails, ngspice settles the op by a short transient,
# which can leave the fA nodes of the gate network far from DC. Such an op
# counts as a failure, as does a deck's own "check failed" line.
FAILURE_TEXT = re.compile(r"\berrors?\b|aborted|no convergence|singular|timestep too small|"
                          r"check failed|transient op", re.IGNORECASE)
PLACEHOLDER  = re.compile(r"\{(\w+)\}")


class NgspiceError(RuntimeError):
    """A deck that cannot be built, or a run that ngspice did not finish cleanly."""


# ---------------------------------------------------------------- decks

def fill(text: str, values: dict) -> str:
    """A deck with every {name} replaced by its value.

    Every placeholder must have a value and every value a placeholder, so a
    renamed field fails here and not in the simulator. Control-language
    references such as {$plot} are left alone.
    """
    found = set(PLACEHOLDER.findall(text))
    missing = sorted(found - set(values))
    unused = sorted(set(values) - found)
    if missing:
        raise NgspiceError(f"no value for {', '.join(missing)}")
    if unused:
        raise NgspiceError(f"the deck has no place for {', '.join(unused)}")
    return PLACEHOLDER.sub(lambda match: str(values[match.group(1)]), text)


def bench_deck(name: str, header, netlist, values: dict | None = None) -> str:
    """A bench/ deck with the run's header and cells after its title line."""
    path = BENCH_FOLDER / name
    try:
        text = path.read_text()
    except OSError as error:
        raise NgspiceError(f"cannot read {path}: {error}") from None
    title, _, body = text.partition("\n")
    if not title.strip() or title.startswith((".", "*")):
        raise NgspiceError(f"{path} does not begin with a title line")
    return f"{title}\n.include {header}\n.include {netlist}\n{fill(body, values or {})}"


# ---------------------------------------------------------------- runs

def run(folder, name: str, text: str) -> str:
    """Write NAME.sp in folder, run it in batch mode and return its log.

    The log is kept as NAME.log. A non-zero exit or any failure line in the
    log raises NgspiceError.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder,
                                capture_output=True, text=True)
    except OSError as error:
        raise NgspiceError(f"cannot start ngspice: {error}") from None
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise NgspiceError(f"ngspice exited with {result.returncode} on {name}, see {name}.log")
    failures = [line for line in log.splitlines() if FAILURE_TEXT.search(line)]
    if failures:
        raise NgspiceError(f"{name}: ngspice reported: {failures[0].strip()}")
    return log
