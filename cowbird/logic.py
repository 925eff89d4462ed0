# ------------------------------------------------------------------------
# logic.py
# Icarus runs of the control logic testbenches
# ------------------------------------------------------------------------

import functools
import re
import subprocess
import sys
from pathlib import Path

from cowbird import command

RTL       = Path(__file__).resolve().parent.parent / "rtl"
DESIGN    = RTL / "cowbird_control.sv"
TIMEOUT_S = 600

# top module, figure it prints
BENCHES = [
    ("cowbird_control_tb",       "failures"),
    ("cowbird_control_reset_tb", "unknown_outputs"),
]

REPORTED    = re.compile(r"^(ERROR|FATAL):", re.MULTILINE)
FINISHED    = re.compile(r"\$finish called at", re.MULTILINE)
UNSUPPORTED = re.compile(r"\bsorry:", re.IGNORECASE)


class LogicError(RuntimeError):
    """A logic bench could not produce a trustworthy figure."""


# ---------------------------------------------------------------- log reading

def read_count(log, name):
    """The count a bench printed as `name = N`.

    The line must appear once in a log that reached $finish, and a count of
    zero must not come with an error that the bench reported.
    """
    lines = re.findall(rf"^{re.escape(name)}\s*=(.*)$", log, re.MULTILINE)
    if not lines:
        raise LogicError(f"no '{name} =' line in the log")
    if len(lines) > 1:
        raise LogicError(f"'{name} =' printed {len(lines)} times")
    text = lines[0].strip()
    if not re.fullmatch(r"\d+", text):
        raise LogicError(f"{name} reads {text!r}, not a count")
    if not FINISHED.search(log):
        raise LogicError("the bench did not reach $finish")
    count = int(text)
    if count == 0 and REPORTED.search(log):
        raise LogicError(f"{name} is 0 but the log holds an error")
    return count


# ---------------------------------------------------------------- runs

def call(command, folder, log_name):
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True,
                                timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise LogicError(f"{command[0]} ran past {TIMEOUT_S} s") from None
    log = result.stdout + result.stderr
    (Path(folder) / log_name).write_text(log)
    if result.returncode != 0:
        raise LogicError(f"{command[0]} exited with {result.returncode}, see {log_name}")
    return log


def simulate(folder, top, name):
    bench = RTL / f"{top}.sv"
    for path in (DESIGN, bench):
        if not path.is_file():
            raise LogicError(f"missing file {path}")

    # Icarus says "sorry" for a construct it parses but does not model
    compiled = f"{top}.vvp"
    log = call(["iverilog", "-g2012", "-Wall", "-o", compiled, "-s", top, str(DESIGN), str(bench)],
               folder, f"{top}_compile.log")
    unsupported = [line for line in log.splitlines() if UNSUPPORTED.search(line)]
    if unsupported:
        raise LogicError(f"iverilog: {unsupported[0].strip()}")

    log = call(["vvp", "-n", compiled], folder, f"{top}.log")
    return read_count(log, name)


# ---------------------------------------------------------------- command

environment = functools.partial(command.environment, error=LogicError)


def run():
    folder = environment("SIGNOFF_DIR")
    return [(name, simulate(folder, top, name)) for top, name in BENCHES]


def main():
    return command.main("logic", run, (LogicError, OSError))


if __name__ == "__main__":
    sys.exit(main())
