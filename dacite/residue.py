# ----------------------------------------------------------------------
# residue.py   post script of the residue bench
# ----------------------------------------------------------------------

import os
import sys
from pathlib import Path

from .settle import COLUMNS, find_windows
from .waves import RecordError, constant, read_record, run_post

RECORD = "residue.dat"

# sensor windows of each edge, the first left out
WINDOWS = 3


def edge_residue(windows, rising):
    """Charge into NF per sensor coupling on one edge, from the window
    openings after the first."""
    edge = [window for window in windows if window.rising == rising]
    if len(edge) != WINDOWS:
        raise RecordError(f"{len(edge)} {'rising' if rising else 'falling'} windows, "
                          f"{WINDOWS} expected")
    if any(window.kind != "x" for window in edge):
        raise RecordError("every window must be a sensor coupling")
    if any(window.reverse == rising for window in edge):
        raise RecordError("rising couplings need REV low and falling ones REV high")

    # charge into NF lowers VL, so it is the fall of C_INT*(VL - NF)
    return -(edge[-1].q_open - edge[1].q_open) / (WINDOWS - 2)


def residue_figures(record):
    """Signed residue of each edge and their mean, in aC."""
    if constant(record, "c_x") != 0:
        raise RecordError("the residue needs C_X removed (cx = 0)")
    windows, _ = find_windows(record)
    rise = edge_residue(windows, True) * 1e18
    fall = edge_residue(windows, False) * 1e18
    return {"residue_rise_ac": rise, "residue_fall_ac": fall,
            "residue_ac": (rise + fall) / 2}


def load(directory=None):
    directory = Path(directory or os.environ.get("SIGNOFF_DIR", "."))
    return read_record(directory / RECORD, required=COLUMNS)


def main():
    return run_post(load, residue_figures)


if __name__ == "__main__":
    sys.exit(main())
