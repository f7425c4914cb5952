# ----------------------------------------------------------------------
# chip.py   the block runs and the packet run on the same chip
# ----------------------------------------------------------------------

from .cycles import logic, runs
from .waves import RecordError, value_at

# VL is read this long before the first reset ends
GUARD = 10e-9

# shortest span with S3 and S4 closed that counts as the reset
RESET_MIN = 100e-9

# largest distance between the two decks' readings on one chip; nominal
# runs at reltol 1e-4 (packet) and 1e-5 (history) differ by under 1 nV at
# every corner, and chips differ by offsets of a millivolt
TOLERANCE_MV = 0.005


def reset_offset(record, s3="s3", s4="s4"):
    """VL against V_CM, in mV, at the end of the first integrator reset:
    the OTA's own offset, which mismatch moves."""
    times = record["time"]
    closed = logic(record, s3) & logic(record, s4)
    for first, last in runs(closed):
        if last == len(times) - 1:
            break
        if times[last] - times[first] >= RESET_MIN:
            at = float(times[last]) - GUARD
            return (value_at(record, "vl", at) - value_at(record, "vcm", at)) * 1e3
    raise RecordError("no integrator reset ends within the record")


def same_chip(packet_mv, block_mv, tolerance_mv=TOLERANCE_MV):
    """The packet run's and the history run's reset offsets, and their
    distance; fails when the two decks cannot hold the same chip."""
    distance = abs(packet_mv - block_mv)
    if distance > tolerance_mv:
        raise RecordError(f"VL in the reset reads {packet_mv:.4f} mV in the packet run and "
                          f"{block_mv:.4f} mV in the history run, {distance:.4f} mV apart against "
                          f"{tolerance_mv:g} mV: the block runs do not hold the packet run's chip")
    return distance
