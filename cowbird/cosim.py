# ------------------------------------------------------------------------
# cosim.py
# Power-up sequence and figures with the logic in the loop
# ------------------------------------------------------------------------

from __future__ import annotations

import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from cowbird import rawfile, recovery
from cowbird.recovery import RecoveryError

RAW_NAME      = "cosim.raw"
VECTORS       = recovery.VECTORS + ("v(rst_n)",)
CLOCK_HZ      = recovery.CLOCK_HZ
# the deck's digital clock rises at every whole period from the first
FIRST_RISE_S  = 1.0 / CLOCK_HZ
SYNC_STAGES   = 2
RESTORE_COUNT = 4
INPUT_COUNT   = 1536
OUTPUT_COUNT  = 1024
# A state that is one cycle long or short is a fault of the logic, so the
# measured length must round to the count.
COUNT_SLACK   = 0.5


@dataclass
class Sequence:
    release: float
    event: recovery.Event
    restore_cycles: int
    input_cycles: float
    output_cycles: float

    def describe(self) -> str:
        return (f"rst_n released at {self.release:.6f} s, restore ends at "
                f"{self.event.input_settle:.6f} s after {self.restore_cycles} clock edges, "
                f"input settle ends at {self.event.output_settle:.6f} s after "
                f"{self.input_cycles:.2f} cycles, output settle ends at "
                f"{self.event.normal:.6f} s after {self.output_cycles:.2f} cycles")


# ------------------------------------------------------------------------
# Sequence
# ------------------------------------------------------------------------

def clock_edges(stop: float) -> np.ndarray:
    """Rising edges of the deck's clock up to stop."""
    count = int(stop * CLOCK_HZ) + 1
    return FIRST_RISE_S + np.arange(count) / CLOCK_HZ


def read_sequence(time, rst_n, restore_gp, restore_gn, settle_gp, settle_gn) -> Sequence:
    """The one power-up event, with its state lengths in clock cycles."""
    events = recovery.sequence(time, restore_gp, restore_gn, settle_gp, settle_gn)
    if len(events) != 1:
        raise RecoveryError(f"{len(events)} restore events in a power-up record, one expected")
    event = events[0]

    releases = recovery.edges(time, rst_n, rising=True)
    if len(releases) != 1:
        raise RecoveryError(f"rst_n is released {len(releases)} times, once expected")
    release = float(releases[0])
    if not release < event.input_settle:
        raise RecoveryError(f"restore ends at {event.input_settle:.6f} s, before rst_n is "
                            f"released at {release:.6f} s")

    # The edge that ends restore comes a few tens of ns before the pin moves.
    rising = clock_edges(event.input_settle)
    counted = int(np.count_nonzero((rising > release) & (rising <= event.input_settle)))

    return Sequence(release, event, counted,
                    CLOCK_HZ * (event.output_settle - event.input_settle),
                    CLOCK_HZ * (event.normal - event.output_settle))


def check_sequence(seen: Sequence) -> None:
    """Refuse a sequence whose states are not as long as the logic is built for."""
    expected = (("restore, with the reset synchroniser", seen.restore_cycles,
                 RESTORE_COUNT + SYNC_STAGES),
                ("input settle", seen.input_cycles, INPUT_COUNT),
                ("output settle", seen.output_cycles, OUTPUT_COUNT))
    wrong = [f"{name} lasts {counted:.2f} cycles, not {wanted}"
             for name, counted, wanted in expected if abs(counted - wanted) >= COUNT_SLACK]
    if wrong:
        raise RecoveryError("; ".join(wrong))


# ------------------------------------------------------------------------
# Sign-off post script
# ------------------------------------------------------------------------

def main() -> int:
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("cosim: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2

    seen = None
    try:
        plot = rawfile.find_plot(rawfile.read(Path(folder) / RAW_NAME), *VECTORS)
        time = plot.real("time")
        seen = read_sequence(time, plot.real("v(rst_n)"),
                             plot.real("v(restore_gp)"), plot.real("v(restore_gn)"),
                             plot.real("v(settle_gp)"), plot.real("v(settle_gn)"))
        check_sequence(seen)
        figures = recovery.event_figures(time, plot.real("v(out)"), plot.real("v(vref)"),
                                         plot.real("v(xch.xlead.gp)"), plot.real("v(xch.xlead.gn)"),
                                         seen.event, first=True)
    except (rawfile.RawFileError, RecoveryError) as error:
        if seen is not None:
            print(f"sequence: {seen.describe()}")
        print(f"cosim: {error}".replace(" = ", "="), file=sys.stderr)
        return 1

    print(f"sequence: {seen.describe()}")
    print(f"power-up: restore {figures.restore_error_mv:.3f} mV, gp {figures.gp_error_mv:.2f} mV, "
          f"baseline {figures.baseline_error_mv:.2f} mV, swing {figures.swing_pct:.1f} %")
    print(f"restore_end_s = {seen.event.input_settle:.6f}")
    print(f"input_settle_end_s = {seen.event.output_settle:.6f}")
    print(f"output_settle_end_s = {seen.event.normal:.6f}")
    print(f"restore_cycles = {seen.restore_cycles}")
    print(f"input_settle_cycles = {seen.input_cycles:.3f}")
    print(f"output_settle_cycles = {seen.output_cycles:.3f}")
    print(f"restore_error_mv = {figures.restore_error_mv:.4f}")
    print(f"gp_error_mv = {figures.gp_error_mv:.4f}")
    print(f"powerup_error_mv = {figures.baseline_error_mv:.4f}")
    print(f"swing_pct = {figures.swing_pct:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
