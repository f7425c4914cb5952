# ----------------------------------------------------------------------
# test_xbuf.py   picofarad buffer figures on known records
# ----------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np
import pytest

from dacite.settle import SAMPLE_GUARD
from dacite.waves import RecordError
from dacite.xbuf import COLUMNS, buffer_figures, load
from synthetic import write_record

CASES = Path(__file__).parent / "cases"

VDD = 1.8
V_LO = 0.5
STEP = 2e-3
RISE, FALL = 3e-6, 7e-6
OPEN_DELAY = 1e-6
PF_OFF = 11e-6

# the S4 pin crosses half swing half a grid step before its level changes,
# and VP is read SAMPLE_GUARD before that crossing
LEAD = SAMPLE_GUARD + 0.5e-9
OPENS = (RISE + OPEN_DELAY + LEAD, FALL + OPEN_DELAY + LEAD)


def make_record(rise_error=1e-4, fall_error=1e-4, step=STEP, i_on=400e-6, i_off=300e-6,
                stop=13e-6, pf_off=PF_OFF, opens=OPENS,
                xdrv_lag=1.0):
    """VP steps up at RISE and down at FALL and approaches each final value
    exponentially, with the given share of its step left when S4 opens."""
    times = np.arange(0, stop + 0.5e-9, 1e-9)
    vp = np.full(times.shape, V_LO)
    for edge, sign, error in ((RISE, 1, rise_error), (FALL, -1, fall_error)):
        tau = OPEN_DELAY / math.log(1 / error)
        after = times >= edge
        remaining = np.exp(-(times[after] - edge) / tau)
        start = vp[after][0]
        vp[after] = start + sign * step * (1 - remaining)
    xdrv = V_LO + (vp - V_LO) * xdrv_lag

    def logic(*spans):
        level = np.zeros(times.shape)
        for start, end in spans:
            level[(times >= start) & (times < end)] = VDD
        return level

    s4 = logic((0, 1e-6), (RISE - 0.5e-6, opens[0]), (FALL - 0.5e-6, opens[1]))
    return {
        "time": times,
        "vp": vp,
        "xdrv_v": xdrv,
        "step_v": logic((RISE, FALL)),
        "s4_v": s4,
        "pf_v": logic((0, pf_off)),
        "vdd_v": np.full(times.shape, VDD),
        "i_vdda": np.where(times < pf_off, -i_on, -i_off),
    }


# ----------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------

def test_remaining_error_of_each_edge():
    figures = buffer_figures(make_record(rise_error=2e-4, fall_error=5e-5))
    assert figures["vp_settle_rise_pct"] == pytest.approx(0.02, rel=1e-2)
    assert figures["vp_settle_fall_pct"] == pytest.approx(0.005, rel=1e-2)
    assert figures["vp_settle_pct"] == pytest.approx(0.02, rel=1e-2)
    assert figures["vp_step_mv"] == pytest.approx(2.0, rel=1e-3)


@pytest.mark.parametrize("rise, fall", [(3e-4, 1e-4), (1e-4, 3e-4)])
def test_worst_edge_in_both_orders(rise, fall):
    figures = buffer_figures(make_record(rise_error=rise, fall_error=fall))
    assert figures["vp_settle_rise_pct"] == pytest.approx(rise * 100, rel=1e-2)
    assert figures["vp_settle_fall_pct"] == pytest.approx(fall * 100, rel=1e-2)
    assert figures["vp_settle_pct"] == pytest.approx(0.03, rel=1e-2)


def test_factor_of_two_in_step_and_error():
    assert buffer_figures(make_record(step=4e-3))["vp_step_mv"] == pytest.approx(4.0, rel=1e-3)
    assert buffer_figures(make_record(rise_error=2e-4, fall_error=2e-4))["vp_settle_pct"] == \
        pytest.approx(0.02, rel=1e-2)


def test_read_at_the_opening_not_later():
    late = (RISE + 1.5 * OPEN_DELAY + LEAD, FALL + 1.5 * OPEN_DELAY + LEAD)
    figures = buffer_figures(make_record(rise_error=1e-3, fall_error=1e-3, opens=late))
    assert figures["vp_settle_pct"] == pytest.approx(1e-3 ** 1.5 * 100, rel=2e-2)


def test_xdrv_kept_apart():
    figures = buffer_figures(make_record(xdrv_lag=0.5))
    assert figures["xdrv_settle_pct"] == pytest.approx(figures["vp_settle_pct"], rel=1e-3)


def test_buffer_current_and_power():
    figures = buffer_figures(make_record(i_on=450e-6, i_off=300e-6))
    assert figures["i_xbuf_ua"] == pytest.approx(150.0, rel=1e-3)
    assert figures["p_pf_mw"] == pytest.approx(450e-6 * VDD * 1e3, rel=1e-3)


def test_record_from_file(tmp_path):
    write_record(make_record(rise_error=2e-4), tmp_path / "xbuf.dat")
    (tmp_path / "run.log").write_text("tran done\n")
    assert buffer_figures(load(tmp_path))["vp_settle_rise_pct"] == pytest.approx(0.02, rel=2e-2)


# ----------------------------------------------------------------------
# Bad records
# ----------------------------------------------------------------------

def test_vp_against_step_fails():
    record = make_record()
    record["vp"] = 2 * V_LO - record["vp"]
    with pytest.raises(RecordError):
        buffer_figures(record)


def test_no_step_fails():
    with pytest.raises(RecordError):
        buffer_figures(make_record(step=0.0, rise_error=0.5, fall_error=0.5))


def test_no_s4_opening_fails():
    record = make_record()
    record["s4_v"][:] = 0.0
    with pytest.raises(RecordError):
        buffer_figures(record)


def test_short_hold_fails():
    with pytest.raises(RecordError):
        buffer_figures(make_record(pf_off=FALL + OPEN_DELAY + 0.5e-6))


def test_pf_never_falling_fails():
    with pytest.raises(RecordError):
        buffer_figures(make_record(pf_off=20e-6))


def test_record_ending_after_pf_falls_fails():
    with pytest.raises(RecordError):
        buffer_figures(make_record(stop=PF_OFF + 0.6e-6))


def test_missing_column_fails(tmp_path):
    record = make_record()
    del record["s4_v"]
    write_record(record, tmp_path / "xbuf.dat")
    (tmp_path / "run.log").write_text("tran done\n")
    with pytest.raises(RecordError):
        load(tmp_path)


@pytest.mark.parametrize("case", ["garbled.dat", "short_row.dat", "no_header.dat"])
def test_garbled_record_fails(tmp_path, case):
    (tmp_path / "xbuf.dat").write_text((CASES / case).read_text())
    (tmp_path / "run.log").write_text("tran done\n")
    with pytest.raises(RecordError):
        load(tmp_path)


def test_missing_record_fails(tmp_path):
    with pytest.raises(RecordError):
        load(tmp_path)


def test_columns_named():
    assert set(COLUMNS) <= set(make_record())
