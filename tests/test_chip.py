# ----------------------------------------------------------------------
# test_chip.py   reset offset that ties the block runs to the packet run
# ----------------------------------------------------------------------

import numpy as np
import pytest

from dacite import chip
from dacite.waves import RecordError


def reset_record(offset=0.8e-3, closed_until=500e-9, vdd=1.8):
    """S3 and S4 closed from the start, VL at V_CM + offset there, and VL
    somewhere else once the first window opens."""
    times = np.arange(0, 2e-6, 1e-9)
    closed = times < closed_until
    vcm = np.full(times.shape, 0.6)
    vl = np.where(closed, 0.6 + offset, 0.62)
    s3 = np.where(closed | (times > 1.5e-6), vdd, 0.0)
    s4 = np.where(closed | ((times > 0.6e-6) & (times < 0.8e-6)), vdd, 0.0)
    return {"time": times, "vl": vl, "vcm": vcm, "s3": s3, "s4": s4}


@pytest.mark.parametrize("offset", [0.8e-3, -1.7e-3])
def test_offset_at_the_end_of_the_first_reset(offset):
    assert chip.reset_offset(reset_record(offset)) == pytest.approx(offset * 1e3, abs=1e-9)


def test_hand_over_overlap_is_no_reset():
    # a 20 ns overlap ahead of the real reset is passed over
    record = reset_record(closed_until=500e-9)
    times = record["time"]
    record["s3"] = np.where(times < 20e-9, 1.8, record["s3"])
    record["s4"] = np.where(times < 20e-9, 1.8, 0.0) + np.where((times > 100e-9) & (times < 500e-9), 1.8, 0.0)
    record["vl"] = np.where((times > 100e-9) & (times < 500e-9), 0.6009, 0.62)
    assert chip.reset_offset(record) == pytest.approx(0.9, abs=1e-6)


def test_record_without_a_finished_reset_fails():
    with pytest.raises(RecordError):
        chip.reset_offset(reset_record(closed_until=3e-6))


@pytest.mark.parametrize("first, second", [(0.512, 0.515), (0.515, 0.512)])
def test_same_chip_in_both_orders(first, second):
    assert chip.same_chip(first, second, tolerance_mv=0.005) == pytest.approx(0.003)
    with pytest.raises(RecordError):
        chip.same_chip(first, second, tolerance_mv=0.002)
